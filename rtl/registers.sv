// Control and status registers on the reference clock.
`timescale 1ns/1ps

module registers (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  input  logic       lock,
  input  logic       cal_fail,
  input  logic       active_mode,
  input  logic [3:0] state,
  output logic       spread_en,
  output logic       mode,          // 0 PI, 1 fallback
  output logic       standby,
  output logic       m_hold,
  output logic [3:0] m_hold_value,
  output logic       band_override,
  output logic [4:0] band,
  output logic [2:0] preset,
  output logic [1:0] icp_trim
);

  localparam logic [3:0] ADDR_CTRL   = 4'd0;
  localparam logic [3:0] ADDR_M_HOLD = 4'd1;
  localparam logic [3:0] ADDR_BAND   = 4'd2;
  localparam logic [3:0] ADDR_PRESET = 4'd3;
  localparam logic [3:0] ADDR_ICP    = 4'd4;
  localparam logic [3:0] ADDR_STATUS = 4'd5;

  // WRITE
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      spread_en     <= 1'b0;
      mode          <= 1'b0;
      standby       <= 1'b0;
      m_hold        <= 1'b0;
      m_hold_value  <= 4'd0;
      band_override <= 1'b0;
      band          <= 5'd0;
      preset        <= 3'd0;
      icp_trim      <= 2'b01;   // 100 uA nominal
    end else if (reg_write) begin
      case (reg_addr)
        ADDR_CTRL:   {m_hold, standby, mode, spread_en} <= reg_wdata[3:0];
        ADDR_M_HOLD: m_hold_value <= reg_wdata[3:0];
        ADDR_BAND:   {band_override, band} <= {reg_wdata[7], reg_wdata[4:0]};
        ADDR_PRESET: preset <= reg_wdata[2:0];
        ADDR_ICP:    icp_trim <= reg_wdata[1:0];
        default: ;
      endcase
    end

  // READ
  always_comb
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {4'd0, m_hold, standby, mode, spread_en};
      ADDR_M_HOLD: reg_rdata = {4'd0, m_hold_value};
      ADDR_BAND:   reg_rdata = {band_override, 2'd0, band};
      ADDR_PRESET: reg_rdata = {5'd0, preset};
      ADDR_ICP:    reg_rdata = {6'd0, icp_trim};
      ADDR_STATUS: reg_rdata = {state, 1'b0, active_mode, cal_fail, lock};
      default:     reg_rdata = 8'd0;
    endcase

endmodule
