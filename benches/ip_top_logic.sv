// IP top bench wrapper: the routed logic netlist behind one input and one output vector.
`timescale 1ns/1ps

module ip_top_logic (
  input  logic [17:0] din,   // {ref_clk, rst_n, reg_addr, reg_wdata, reg_write, fb, vlow, vhigh}
  output logic [46:0] dout   // {reg_rdata, en_bias, en, rst_div, rst_pfd, hold, preset_en, preset, band, icp_trim, sel, word_a, word_b, lock, cal_fail}
);

  logic       ref_clk, rst_n, reg_write, fb, vlow, vhigh;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic       en_bias, en, rst_div, rst_pfd, hold, preset_en, sel, lock, cal_fail;
  logic [2:0] preset;
  logic [4:0] band;
  logic [1:0] icp_trim;
  logic [9:0] word_a, word_b;

  assign {ref_clk, rst_n, reg_addr, reg_wdata, reg_write, fb, vlow, vhigh} = din;
  assign dout = {reg_rdata, en_bias, en, rst_div, rst_pfd, hold, preset_en, preset, band, icp_trim, sel,
                 word_a, word_b, lock, cal_fail};

  orange_sweep_logic logic_top (.*);

endmodule
