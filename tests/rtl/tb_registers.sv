`timescale 1ns/1ps

module tb_registers;

  `include "checks.svh"

  logic       ref_clk   = 1'b0;
  logic       rst_n     = 1'b0;
  logic [3:0] reg_addr  = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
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

  task automatic write_register(input logic [3:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] addr, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    #1 data = reg_rdata;
  endtask

  // Bits compared on read: STATUS carries the sequencer state in its upper bits
  function automatic logic [7:0] compared(input int addr, input logic [7:0] data);
    return addr == 5 ? data & 8'h0F : data;
  endfunction

  // Writable bits of CTRL, M_HOLD, BAND, PRESET, ICP and STATUS
  function automatic logic [7:0] writable(input int addr);
    case (addr)
      0, 1:    return 8'h0F;
      2:       return 8'h9F;
      3:       return 8'h07;
      4:       return 8'h03;
      default: return 8'h00;
    endcase
  endfunction

  function automatic logic [7:0] pattern_of(input int index);
    case (index)
      0:       return 8'hFF;
      1:       return 8'h00;
      2:       return 8'hA5;
      default: return 8'h5A;
    endcase
  endfunction

  initial begin
    logic [7:0] data;
    int         mismatches;
    string      detail;

    #10 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);

    // RESET VALUES
    mismatches = 0;
    detail     = "";
    for (int addr = 0; addr < 6; addr++) begin
      read_register(addr[3:0], data);
      if (compared(addr, data) !== (addr == 4 ? 8'h01 : 8'h00)) begin
        if (mismatches == 0)
          detail = $sformatf("address %0d reads %h", addr, data);
        mismatches++;
      end
    end
    check("reset values, ICP = 01 and the rest 0", mismatches == 0, detail);
    check("icp_trim output resets to 01", icp_trim === 2'b01, $sformatf("%b", icp_trim));

    // READ-BACK
    // CTRL patterns keep spread_en and mode low so that STATUS stays still.
    mismatches = 0;
    for (int addr = 0; addr < 6; addr++)
      for (int p = 0; p < 4; p++) begin
        logic [7:0] pattern;
        pattern = addr == 0 ? pattern_of(p) & 8'hFC : pattern_of(p);
        write_register(addr[3:0], pattern);
        read_register(addr[3:0], data);
        if (compared(addr, data) !== (pattern & writable(addr))) begin
          if (mismatches == 0)
            detail = $sformatf("address %0d wrote %h, read %h", addr, pattern, data);
          mismatches++;
        end
      end
    check("read-back of every register", mismatches == 0, detail);

    // UNUSED ADDRESSES
    mismatches = 0;
    for (int addr = 6; addr < 16; addr++) begin
      write_register(addr[3:0], 8'hFF);
      read_register(addr[3:0], data);
      if (data !== 8'h00) mismatches++;
    end
    check("addresses 6 to 15 read 0", mismatches == 0, $sformatf("%0d addresses", mismatches));

    // OUTPUTS
    write_register(4'd4, 8'd3);
    check("icp_trim follows ICP", icp_trim === 2'b11, $sformatf("%b", icp_trim));
    check("lock reads 0 with fb idle", lock === 1'b0, $sformatf("%b", lock));

    // STATUS
    // With spreading off the mode change applies on the next update, and
    // STATUS bit 2 reports the active mode. The sequencer state in the upper
    // bits moves on its own, so only the lower bits are compared.
    write_register(4'd0, 8'b0000_0010);
    repeat (4) @(posedge ref_clk);
    read_register(4'd5, data);
    check("STATUS shows the active mode", data[3:0] === 4'b0100, $sformatf("%b", data));
    check("STATUS shows the sequencer state", data[7:4] === dut.sequencer.state,
          $sformatf("%b against %b", data[7:4], dut.sequencer.state));
    write_register(4'd5, 8'h00);
    read_register(4'd5, data);
    check("STATUS is read-only", data[3:0] === 4'b0100, $sformatf("%b", data));

    summary();
    $finish;
  end

endmodule
