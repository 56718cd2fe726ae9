// orange_sweep_model: ref_clk, rst_n, reg_addr[3:0], reg_wdata[7:0], reg_write, reg_rdata[7:0], lock, cal_fail, force_rail[1:0] (01 ground, 10 VDD), restart_phase[2:0] (eighths of a 1.5 GHz cycle), with +params=FOLDER and an optional +vco_table=FILE.
`timescale 1s/1fs

module orange_sweep_model (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic       cal_fail,
  input  logic [1:0] force_rail,
  input  logic [2:0] restart_phase
);

  logic       fb, ref_match, vlow, vhigh;
  logic       en_bias, en, rst_div, rst_pfd, hold, preset_en, sel;
  logic [2:0] preset;
  logic [4:0] band;
  logic [1:0] icp_trim;
  logic [9:0] word_a, word_b;

  model_parameters parameters ();

  // The sequencer's wait after en must cover the measured VCO start time.
  initial begin
    real start_s;
    start_s = parameters.value("vco_start_s");
    if (start_s > logic_top.VCO_START_CYCLES * 8e-9)
      $error("orange_sweep_model: the VCO starts in %g s, after the logic's %0d ref cycles",
             start_s, logic_top.VCO_START_CYCLES);
  end

  // LOGIC
  // The logic runs on the aligned reference, so its races and lock count see the PFD's edges.
  orange_sweep_logic logic_top (
    .ref_clk   (ref_match),
    .rst_n     (rst_n),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_write (reg_write),
    .reg_rdata (reg_rdata),
    .fb        (fb),
    .vlow      (vlow),
    .vhigh     (vhigh),
    .en_bias   (en_bias),
    .en        (en),
    .rst_div   (rst_div),
    .rst_pfd   (rst_pfd),
    .hold      (hold),
    .preset_en (preset_en),
    .preset    (preset),
    .band      (band),
    .icp_trim  (icp_trim),
    .sel       (sel),
    .word_a    (word_a),
    .word_b    (word_b),
    .lock      (lock),
    .cal_fail  (cal_fail)
  );

  // ANALOG
  orange_sweep_analog_model analog (
    .ref_clk       (ref_clk),
    .en_bias       (en_bias),
    .en            (en),
    .rst_div       (rst_div),
    .rst_pfd       (rst_pfd),
    .hold          (hold),
    .preset_en     (preset_en),
    .preset        (preset),
    .band          (band),
    .icp_trim      (icp_trim),
    .sel           (sel),
    .word_a        (word_a),
    .word_b        (word_b),
    .force_rail    (force_rail),
    .restart_phase (restart_phase),
    .fb            (fb),
    .ref_match     (ref_match),
    .vlow          (vlow),
    .vhigh         (vhigh)
  );

endmodule
