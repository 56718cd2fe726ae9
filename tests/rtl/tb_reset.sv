`timescale 1ns/1ps

module tb_reset;

  `include "checks.svh"

  logic       ref_clk   = 1'b0;
  logic       rst_n     = 1'b1;
  logic [3:0] reg_addr  = 4'd0;
  logic [7:0] reg_wdata = 8'bx;      // idle bus, never written
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;
  logic       fb        = 1'b0;
  logic       vlow      = 1'b0;
  logic       vhigh     = 1'b0;
  logic       en_bias;
  logic       en;
  logic       rst_div;
  logic       rst_pfd;
  logic       hold;
  logic       preset_en;
  logic [2:0] preset;
  logic [4:0] band;
  logic [1:0] icp_trim;
  logic       sel;
  logic [9:0] word_a;
  logic [9:0] word_b;
  logic       lock;
  logic       cal_fail;

  orange_sweep_logic dut (.*);

  always #4 ref_clk = ~ref_clk;

  // $isunknown on a concatenation misreads in Icarus 13, so the outputs are
  // gathered into one vector first.
  logic [47:0] all_outputs;
  assign all_outputs = {reg_rdata, en_bias, en, rst_div, rst_pfd, hold, preset_en, preset, band,
                        icp_trim, sel, word_a, word_b, lock, cal_fail};

  function automatic bit outputs_known();
    return !$isunknown(all_outputs);
  endfunction

  function automatic bit outputs_at_reset();
    return word_a === 10'b00_1111_1111 && word_b === 10'b00_1111_1111 && sel === 1'b0 &&
           band === 5'd0 && preset === 3'd7 && icp_trim === 2'b01 && en_bias === 1'b0 &&
           en === 1'b0 && rst_div === 1'b1 && rst_pfd === 1'b1 && hold === 1'b1 &&
           preset_en === 1'b1 && lock === 1'b0 && cal_fail === 1'b0 && reg_rdata === 8'd0;
  endfunction

  initial begin
    int edges;
    int unknown_updates;

    // ASSERTION
    #1 rst_n = 1'b0;
    #1;
    check("reset assertion is asynchronous", outputs_at_reset(),
          $sformatf("word_a %b sel %b", word_a, sel));
    repeat (3) @(posedge ref_clk);
    #1;
    check("outputs known during reset", outputs_known());

    // RELEASE
    // rst_n rises between edges, and the logic must stay in reset for two
    // ref edges, then toggle sel on the third.
    @(negedge ref_clk);
    #1.3 rst_n = 1'b1;
    edges = 0;
    while (sel !== 1'b1 && edges < 10) begin
      @(posedge ref_clk);
      #0.1;
      edges++;
    end
    check("release is synchronised over two ref edges", edges == 3,
          $sformatf("sel rose on edge %0d after release", edges));
    @(posedge sel);
    #1;
    check("no output unknown one update after release", outputs_known(),
          $sformatf("word_a %b word_b %b rdata %b", word_a, word_b, reg_rdata));

    // RUNNING
    // fb stays low, so the sequencer searches while the registers are written.
    reg_write = 1'b1;
    reg_addr  = 4'd1;
    reg_wdata = 8'd15;
    @(negedge ref_clk);
    reg_addr  = 4'd0;
    reg_wdata = 8'b0000_1001;
    @(negedge ref_clk);
    reg_write = 1'b0;
    reg_wdata = 8'bx;
    unknown_updates = 0;
    repeat (200) begin
      @(posedge sel);
      #1;
      if (!outputs_known()) unknown_updates++;
    end
    check("no output unknown over 200 updates", unknown_updates == 0,
          $sformatf("%0d updates", unknown_updates));

    // RESET WHILE RUNNING
    @(negedge ref_clk);
    #1.7 rst_n = 1'b0;
    #0.1;
    check("reset while spreading returns the outputs at once", outputs_at_reset(),
          $sformatf("word_a %b word_b %b sel %b", word_a, word_b, sel));
    check("reset while running opens the loop and holds the divider",
          rst_div === 1'b1 && rst_pfd === 1'b1 && hold === 1'b1 && preset_en === 1'b1,
          $sformatf("rst_div %b rst_pfd %b hold %b preset_en %b", rst_div, rst_pfd, hold, preset_en));

    summary();
    $finish;
  end

endmodule
