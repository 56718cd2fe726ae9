`timescale 1ns/1ps

module tb_release;

  `include "checks.svh"

  localparam logic [3:0] ACQUIRE = 4'd6;

  logic       ref_clk   = 1'b0;
  logic       rst_n     = 1'b0;
  logic [3:0] reg_addr  = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;

  always #4 ref_clk = ~ref_clk;

  // One logic for each divider lead from 0 to 3 half periods, all taken to
  // CLOSE by a band override, with fb idle.
  real div_release  [4];
  real pump_release [4];
  real aligned_edge [4];

  for (genvar lead = 0; lead < 4; lead++) begin : leads
    logic rst_div, rst_pfd, hold, preset_en;

    orange_sweep_logic #(.DIV12_LEAD_HALVES(lead)) dut (
      .ref_clk   (ref_clk),
      .rst_n     (rst_n),
      .reg_addr  (reg_addr),
      .reg_wdata (reg_wdata),
      .reg_write (reg_write),
      .reg_rdata (),
      .fb        (1'b0),
      .vlow      (1'b0),
      .vhigh     (1'b0),
      .en_bias   (),
      .en        (),
      .rst_div   (rst_div),
      .rst_pfd   (rst_pfd),
      .hold      (hold),
      .preset_en (preset_en),
      .preset    (),
      .band      (),
      .icp_trim  (),
      .sel       (),
      .word_a    (),
      .word_b    (),
      .lock      (),
      .cal_fail  ()
    );

    always @(negedge rst_div) div_release[lead] = $realtime;
    always @(negedge rst_pfd) pump_release[lead] = $realtime;
    always @(posedge ref_clk) begin
      #0.1;
      if (dut.sequencer.state == ACQUIRE && aligned_edge[lead] < 0.0)
        aligned_edge[lead] = $realtime - 0.1;
    end
  end

  task automatic write_register(input logic [3:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  initial begin
    int    wrong;
    string detail;

    for (int lead = 0; lead < 4; lead++) begin
      div_release[lead]  = -1.0;
      pump_release[lead] = -1.0;
      aligned_edge[lead] = -1.0;
    end
    #10 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    write_register(4'd3, 8'd3);
    write_register(4'd2, 8'h8C);
    repeat (300) @(posedge ref_clk);

    // The divider leads the aligned edge by the lead, and the pump always
    // opens on the rising edge before it.
    wrong  = 0;
    detail = "";
    for (int lead = 0; lead < 4; lead++)
      if (aligned_edge[lead] < 0.0 || aligned_edge[lead] - div_release[lead] != 4.0 * lead) begin
        if (wrong == 0)
          detail = $sformatf("lead %0d: divider released %.1f ns before the aligned edge", lead,
                             aligned_edge[lead] - div_release[lead]);
        wrong++;
      end
    check("divider released 0 to 3 half periods ahead of the aligned edge", wrong == 0, detail);

    wrong = 0;
    for (int lead = 0; lead < 4; lead++)
      if (aligned_edge[lead] - pump_release[lead] != 8.0) begin
        if (wrong == 0)
          detail = $sformatf("lead %0d: pump released %.1f ns before the aligned edge", lead,
                             aligned_edge[lead] - pump_release[lead]);
        wrong++;
      end
    check("rst_pfd released a whole period before the aligned edge", wrong == 0, detail);

    summary();
    $finish;
  end

endmodule
