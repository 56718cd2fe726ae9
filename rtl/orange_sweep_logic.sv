// Logic of the orange-sweep PLL, from the register port to the analog controls and PI words.
`timescale 1ns/1ps

module orange_sweep_logic #(
  parameter int BIAS_CYCLES       = 125,    // bias settle, 1 us
  parameter int VCO_START_CYCLES  = 38,     // VCO start time, 0.3 us
  parameter int TIMEOUT_CYCLES    = 1250,   // acquisition timeout, 10 us
  parameter int DIV12_LEAD_HALVES = 2,      // divider release ahead of its first fb edge, half periods
  parameter int REFRESH_CYCLES    = 125000  // preset refresh period in standby, 1 ms
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  input  logic       fb,         // divider output, counted only
  input  logic       vlow,       // vctrl below 0.5 V
  input  logic       vhigh,      // vctrl above 1.2 V
  output logic       en_bias,
  output logic       en,
  output logic       rst_div,
  output logic       rst_pfd,
  output logic       hold,
  output logic       preset_en,
  output logic [2:0] preset,
  output logic [4:0] band,
  output logic [1:0] icp_trim,
  output logic       sel,
  output logic [9:0] word_a,     // {sign_i, sign_q, weight[7:0]}, taken while sel is high
  output logic [9:0] word_b,     // taken while sel is low
  output logic       lock,
  output logic       cal_fail
);

  logic [1:0] reset_pipe;
  logic       rst_sync_n;
  logic       run;
  logic       tracking;
  logic [3:0] state;
  logic       standby_request;
  logic       band_override;
  logic [4:0] override_band;
  logic [2:0] override_level;
  logic       m_zero;
  logic       race_done;
  logic       fb_seen;
  logic       reference_lost;        // fb domain
  logic [1:0] lost_pipe;
  logic       lock_held;             // the sequencer's lock, cleared at once by a lost reference
  logic [3:0] m_ceiling;
  logic [3:0] count_gray;
  logic       stable;
  logic       slip;
  logic       window_ok;

  // RESET SYNCHRONISER
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign rst_sync_n = reset_pipe[1];

  // FB COUNTERS
  fb_counter fb_counter (
    .fb         (fb),
    .rst_div    (rst_div),
    .race_done  (race_done),
    .fb_seen    (fb_seen),
    .count_gray (count_gray)
  );

  // REFERENCE WATCHDOG
  // lock is gated by the flag itself, since a stopped ref clocks nothing.
  ref_watchdog ref_watchdog (
    .ref_clk (ref_clk),
    .rst_n   (rst_sync_n),
    .fb      (fb),
    .arm     (tracking),
    .lost    (reference_lost)
  );

  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) lost_pipe <= 2'b00;
    else             lost_pipe <= {lost_pipe[0], reference_lost};

  assign lock = lock_held && !reference_lost;

  lock_detect lock_detect (
    .ref_clk    (ref_clk),
    .rst_n      (rst_sync_n),
    .enable     (tracking),
    .count_gray (count_gray),
    .vlow       (vlow),
    .vhigh      (vhigh),
    .stable     (stable),
    .slip       (slip),
    .window_ok  (window_ok)
  );

  // SEQUENCER
  sequencer #(
    .BIAS_CYCLES       (BIAS_CYCLES),
    .VCO_START_CYCLES  (VCO_START_CYCLES),
    .TIMEOUT_CYCLES    (TIMEOUT_CYCLES),
    .DIV12_LEAD_HALVES (DIV12_LEAD_HALVES),
    .REFRESH_CYCLES    (REFRESH_CYCLES)
  ) sequencer (
    .ref_clk         (ref_clk),
    .rst_n           (rst_sync_n),
    .race_done       (race_done),
    .fb_seen         (fb_seen),
    .reference_lost  (lost_pipe[1]),
    .stable          (stable),
    .slip            (slip),
    .window_ok       (window_ok),
    .standby_request (standby_request),
    .band_override   (band_override),
    .override_band   (override_band),
    .override_level  (override_level),
    .m_zero          (m_zero),
    .state           (state),
    .en_bias         (en_bias),
    .en              (en),
    .rst_div         (rst_div),
    .rst_pfd         (rst_pfd),
    .hold            (hold),
    .preset_en       (preset_en),
    .preset          (preset),
    .band            (band),
    .run             (run),
    .tracking        (tracking),
    .lock            (lock_held),
    .cal_fail        (cal_fail),
    .m_ceiling       (m_ceiling)
  );

  // SPREADING PATH
  spread_path spread_path (
    .ref_clk       (ref_clk),
    .rst_n         (rst_sync_n),
    .run           (run),
    .m_ceiling     (m_ceiling),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_write     (reg_write),
    .reg_rdata     (reg_rdata),
    .lock          (lock),
    .cal_fail      (cal_fail),
    .state         (state),
    .standby       (standby_request),
    .band_override (band_override),
    .band          (override_band),
    .preset        (override_level),
    .icp_trim      (icp_trim),
    .update        (),
    .m_zero        (m_zero),
    .word_a        (word_a),
    .word_b        (word_b),
    .sel           (sel)
  );

endmodule
