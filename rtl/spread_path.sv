// Spreading path: registers, profile, both modulators and the PI code words.
`timescale 1ns/1ps

module spread_path (
  input  logic       ref_clk,
  input  logic       rst_n,          // synchronised to ref_clk
  input  logic       run,            // codes move while high
  input  logic [3:0] m_ceiling,      // highest held m
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  input  logic       lock,
  input  logic       cal_fail,
  input  logic [3:0] state,          // sequencer state, read in STATUS
  output logic       standby,
  output logic       band_override,
  output logic [4:0] band,
  output logic [2:0] preset,
  output logic [1:0] icp_trim,
  output logic       update,         // the next ref_clk edge is an update edge
  output logic       m_zero,         // spreading at rest
  output logic [9:0] word_a,         // {sign_i, sign_q, weight[7:0]}, taken while sel is high
  output logic [9:0] word_b,         // taken while sel is low
  output logic       sel
);

  logic       spread_en;
  logic       mode_request;
  logic       m_hold;
  logic [3:0] m_hold_value;
  logic [3:0] m;
  logic       fallback;
  logic       aligned;
  logic [4:0] pi_step;
  logic [4:0] fallback_step;

  // REGISTERS
  registers registers (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_write     (reg_write),
    .reg_rdata     (reg_rdata),
    .lock          (lock),
    .cal_fail      (cal_fail),
    .active_mode   (fallback),
    .state         (state),
    .spread_en     (spread_en),
    .mode          (mode_request),
    .standby       (standby),
    .m_hold        (m_hold),
    .m_hold_value  (m_hold_value),
    .band_override (band_override),
    .band          (band),
    .preset        (preset),
    .icp_trim      (icp_trim)
  );

  // UPDATE PHASE
  ref_divider ref_divider (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .sel     (sel),
    .update  (update)
  );

  // PROFILE
  // A standby request ramps m to 0 like a cleared spread_en, and the profile
  // waits at m = 0 while the codes are still.
  assign m_zero = m == 4'd0;

  profile profile (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .update       (update),
    .run          (run),
    .spread_en    (spread_en && !standby),
    .m_hold       (m_hold),
    .m_hold_value (m_hold_value),
    .m_ceiling    (m_ceiling),
    .mode_request (mode_request),
    .m            (m),
    .mode         (fallback)
  );

  // MODULATORS
  pi_modulator pi_modulator (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .enable  (update && run && !fallback),
    .m       (m),
    .step    (pi_step)
  );

  fallback_modulator fallback_modulator (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .enable  (update && run && fallback && aligned),
    .m       (m),
    .step    (fallback_step)
  );

  // CODE WORDS
  code_sequencer code_sequencer (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .update   (update),
    .run      (run),
    .fallback (fallback),
    .step     (fallback ? fallback_step : pi_step),
    .aligned  (aligned),
    .word_a   (word_a),
    .word_b   (word_b)
  );

endmodule
