// Counts the logic outputs still unknown one update after reset, from an all-unknown start.
`timescale 1ns/1ps

module reset_tb;

  logic       ref_clk   = 1'b0;
  logic       rst_n     = 1'bx;
  logic [3:0] reg_addr  = 4'bx;
  logic [7:0] reg_wdata = 8'bx;
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;
  logic       fb        = 1'bx;
  logic       vlow      = 1'bx;
  logic       vhigh     = 1'bx;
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

  logic [47:0] outputs;
  assign outputs = {reg_rdata, en_bias, en, rst_div, rst_pfd, hold, preset_en, preset, band, icp_trim,
                    sel, word_a, word_b, lock, cal_fail};

  function automatic int unknown_bits();
    int count = 0;
    for (int index = 0; index < $bits(outputs); index++)
      if ($isunknown(outputs[index])) count++;
    return count;
  endfunction

  initial begin
    // POWER-UP, RESET, RELEASE
    repeat (3) @(posedge ref_clk);
    rst_n = 1'b0;
    {fb, vlow, vhigh} = 3'b000;
    repeat (4) @(posedge ref_clk);
    reg_addr = 4'd5;
    @(negedge ref_clk);
    rst_n = 1'b1;

    // ONE UPDATE AFTER THE FIRST
    @(posedge sel);
    @(posedge sel);
    #1;
    $display("unknown_outputs = %0d", unknown_bits());
    $display("output_bits = %0d", $bits(outputs));
    $finish;
  end

endmodule
