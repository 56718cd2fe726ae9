// Analog part of orange-sweep as real-number models, with the ports of the analog top level.
`timescale 1s/1fs

module orange_sweep_analog_model (
  input  logic       ref_clk,
  input  logic       en_bias,
  input  logic       en,
  input  logic       rst_div,
  input  logic       rst_pfd,
  input  logic       hold,
  input  logic       preset_en,
  input  logic [2:0] preset,
  input  logic [4:0] band,
  input  logic [1:0] icp_trim,
  input  logic       sel,
  input  logic [9:0] word_a,
  input  logic [9:0] word_b,
  input  logic [1:0] force_rail,      // 01 holds vctrl at ground, 10 at VDD
  input  logic [2:0] restart_phase,   // eighths of a 1.5 GHz cycle, taken at each VCO start
  output logic       fb,
  output logic       ref_match,       // the PFD's reference and the logic's clock
  output logic       vlow,
  output logic       vhigh
);

  model_parameters parameters ();

  logic up, dn;
  real  i_pump, vctrl, v_preset, v_tie, vdd_v;
  logic tie;
  int   trajectory, request, reached;
  real  v_line, v_slope, v_decay, tau, t_start;
  real  phase_target, phase_reached;
  logic waiting, align, running;
  logic rst_release;
  real  ref_rise_s, ref_fall_s, release_s;

  initial begin
    vdd_v      = parameters.value("vdd_v");
    ref_rise_s = parameters.value("ref_rise_delay_s");
    ref_fall_s = parameters.value("ref_fall_delay_s");
    release_s  = parameters.value("release_delay_s");
    if (!(release_s > 0.0 && ref_rise_s > release_s && ref_rise_s < 4e-9 &&
          ref_fall_s > 0.0 && ref_fall_s < 4e-9))
      $fatal(1, "orange_sweep_analog_model: reference delays %g and %g s, release %g s",
             ref_rise_s, ref_fall_s, release_s);
    ref_match   = 1'b0;
    rst_release = 1'b1;
  end

  // REFERENCE ALIGNMENT
  // The divider is released on a ref rise, and the replica delays ref like the divider's
  // first fb edge after a release, so both land together at the PFD and in the logic.
  always @(posedge ref_clk) ref_match <= #(ref_rise_s) 1'b1;
  always @(negedge ref_clk) ref_match <= #(ref_fall_s) 1'b0;
  always @(posedge ref_clk) rst_release <= #(release_s) rst_div;

  // PRESET LADDER AND SWITCH
  // Eight taps from 0.85 to 1.10 V, alive while the bias is on.
  assign v_preset = 0.85 + preset * 0.25 / 7.0;
  assign tie      = (force_rail != 2'b00) || (preset_en && en_bias);
  assign v_tie    = (force_rail == 2'b01) ? 0.0 : (force_rail == 2'b10) ? vdd_v : v_preset;

  // LOOP
  pfd_model phase_detector (
    .ref_clk (ref_match),
    .fb      (fb),
    .rst     (rst_pfd),
    .up      (up),
    .dn      (dn)
  );

  cp_model pump (
    .up       (up),
    .dn       (dn),
    .hold     (hold),
    .en_bias  (en_bias),
    .icp_trim (icp_trim),
    .vctrl    (vctrl),
    .i_pump   (i_pump),
    .vlow     (vlow),
    .vhigh    (vhigh)
  );

  lpf_model filter (
    .i_pump     (i_pump),
    .tie        (tie),
    .v_tie      (v_tie),
    .ref_clk    (ref_clk),
    .vctrl      (vctrl),
    .trajectory (trajectory),
    .v_line     (v_line),
    .v_slope    (v_slope),
    .v_decay    (v_decay),
    .tau        (tau),
    .t_start    (t_start)
  );

  vco_model oscillator (
    .en            (en),
    .band          (band),
    .restart_phase (restart_phase),
    .trajectory    (trajectory),
    .v_line        (v_line),
    .v_slope       (v_slope),
    .v_decay       (v_decay),
    .tau           (tau),
    .t_start       (t_start),
    .waiting       (waiting),
    .align         (align),
    .phase_target  (phase_target),
    .request       (request),
    .reached       (reached),
    .phase_reached (phase_reached),
    .running       (running)
  );

  dividers_model feedback (
    .rst_div       (rst_release),
    .sel           (sel),
    .word_a        (word_a),
    .word_b        (word_b),
    .running       (running),
    .reached       (reached),
    .phase_reached (phase_reached),
    .waiting       (waiting),
    .align         (align),
    .phase_target  (phase_target),
    .request       (request),
    .fb            (fb)
  );

endmodule
