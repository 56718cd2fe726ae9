`timescale 1ns/1ps

module tb_watchdog;

  `include "checks.svh"

  logic ref_clk     = 1'b0;
  logic rst_n       = 1'b0;
  logic fb          = 1'b0;
  logic arm         = 1'b0;
  logic lost;
  logic ref_stopped = 1'b0;
  logic fb_stopped  = 1'b0;
  real  fb_period   = 8.0;
  real  t_last_ref  = 0.0;
  int   lost_rises  = 0;

  ref_watchdog dut (.*);

  // ref rises at 4 ns + k * 8 ns and can stop low
  initial begin
    #4;
    forever begin
      if (!ref_stopped) begin
        ref_clk = 1'b1;
        #4 ref_clk = 1'b0;
        t_last_ref = $realtime;
        #4;
      end else
        #8;
    end
  end

  // fb rises 0.3 ns after ref near lock, at fb_period, high for two thirds of it
  initial begin
    #4.3;
    forever begin
      if (!fb_stopped) fb = 1'b1;
      #(fb_period * 2.0 / 3.0) fb = 1'b0;
      #(fb_period / 3.0);
    end
  end

  always @(posedge lost) lost_rises++;

  task automatic run_with(input real period, input real microseconds, input string name);
    int rises;
    rises     = lost_rises;
    fb_period = period;
    #(microseconds * 1000.0);
    check(name, lost_rises == rises && lost === 1'b0, $sformatf("%0d flags", lost_rises - rises));
  endtask

  initial begin
    real t_stop;

    #20 rst_n = 1'b1;

    // IDLE WHILE NOT ARMED
    #100;
    ref_stopped = 1'b1;
    #500;
    check("no flag while not armed", lost === 1'b0 && lost_rises == 0, "");
    ref_stopped = 1'b0;
    #100;

    // FB NEAR AND FAR FROM REF
    arm = 1'b1;
    run_with(8.0, 2.0, "no flag with fb at the ref rate");
    run_with(10.4, 2.0, "no flag with fb 1.3 times slower");
    run_with(15.2, 2.0, "no flag with fb 1.9 times slower");
    run_with(6.2, 2.0, "no flag with fb 1.3 times faster");
    fb_stopped = 1'b1;
    run_with(8.0, 1.0, "no flag with fb stopped");
    fb_stopped = 1'b0;
    #100;

    // REF STOPS
    @(negedge ref_clk) ref_stopped = 1'b1;
    t_stop = $realtime;
    wait (lost === 1'b1 || $realtime > t_stop + 1000.0);
    // The count crosses two flops and is compared with the one before, so four
    // quiet fb rises end 48 to 56 ns after the last ref fall.
    check("ref stopped: flag 48 to 56 ns after the last ref edge",
          lost === 1'b1 && $realtime - t_stop >= 48.0 && $realtime - t_stop <= 56.5,
          $sformatf("%.1f ns", $realtime - t_stop));
    #2000;
    ref_stopped = 1'b0;
    #200;
    check("the flag holds after ref returns while armed", lost === 1'b1, "");
    @(posedge ref_clk) arm = 1'b0;
    #10;
    check("the flag clears once arm falls", lost === 1'b0, "");
    #100;
    arm = 1'b1;
    run_with(8.0, 1.0, "no flag once armed again");

    summary();
    $finish;
  end

endmodule
