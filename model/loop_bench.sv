// Closed loop from the loop benches' start: spread_path with run high, preset band and vctrl, fb late by a set error.
`timescale 1s/1fs

module loop_bench;

  localparam real T_REF = 8e-9;

  // Plusargs: +params=FOLDER +mode=pi|fallback +band=B +vctrl0=V +initial_error=S +length=S
  // +spread=held|running +record=FILE
  string mode_name, spread_name, record_name;
  int    band_code;
  real   initial_error, length;
  logic  fallback, held;
  int    record;

  logic       ref_pre, ref_aligned, aligned, ref_clk, ref_match;
  logic       rst_n, run, rst_div, rst_pfd, hold, en;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_write;
  logic [9:0] word_a, word_b;
  logic       sel, fb, vlow, vhigh;
  logic [4:0] band;
  real        t_loop;
  real        ref_rise_s;

  model_parameters parameters ();

  // DEVICE UNDER TEST
  spread_path logic_core (
    .ref_clk       (ref_match),
    .rst_n         (rst_n),
    .run           (run),
    .m_ceiling     (4'd15),          // m = 15 from the start, as in the loop benches
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_write     (reg_write),
    .reg_rdata     (),
    .lock          (1'b0),
    .cal_fail      (1'b0),
    .state         (4'd0),
    .standby       (),
    .band_override (),
    .band          (),
    .preset        (),
    .icp_trim      (),
    .update        (),
    .m_zero        (),
    .word_a        (word_a),
    .word_b        (word_b),
    .sel           (sel)
  );

  orange_sweep_analog_model analog (
    .ref_clk       (ref_clk),
    .en_bias       (1'b1),
    .en            (en),
    .rst_div       (rst_div),
    .rst_pfd       (rst_pfd),
    .hold          (hold),
    .preset_en     (1'b0),
    .preset        (3'd0),
    .band          (band),
    .icp_trim      (2'b01),
    .sel           (sel),
    .word_a        (word_a),
    .word_b        (word_b),
    .force_rail    (2'b00),
    .restart_phase (3'd0),
    .fb            (fb),
    .ref_match     (ref_match),
    .vlow          (vlow),
    .vhigh         (vhigh)
  );

  // REFERENCE
  // A free clock runs the logic's reset and register writes. Once the divider runs,
  // a second clock takes over, placed so that fb is late by initial_error at t_loop on
  // the aligned reference that the PFD and the logic see.
  assign ref_clk = aligned ? ref_aligned : ref_pre;

  initial begin
    ref_pre = 1'b0;
    #(2e-9);
    forever begin
      ref_pre = 1'b1;
      #(T_REF / 2.0) ref_pre = 1'b0;
      #(T_REF / 2.0);
    end
  end

  // SET-UP
  initial begin
    real t_fb0, t_fb1, t_first;

    if (!$value$plusargs("mode=%s", mode_name)) $fatal(1, "loop_bench: +mode is missing");
    if (!$value$plusargs("spread=%s", spread_name)) $fatal(1, "loop_bench: +spread is missing");
    if (!$value$plusargs("band=%d", band_code)) $fatal(1, "loop_bench: +band is missing");
    if (!$value$plusargs("initial_error=%f", initial_error)) $fatal(1, "loop_bench: +initial_error is missing");
    if (!$value$plusargs("length=%f", length)) $fatal(1, "loop_bench: +length is missing");
    if (!$value$plusargs("record=%s", record_name)) $fatal(1, "loop_bench: +record is missing");
    if (mode_name != "pi" && mode_name != "fallback") $fatal(1, "loop_bench: mode %s", mode_name);
    if (spread_name != "held" && spread_name != "running") $fatal(1, "loop_bench: spread %s", spread_name);
    if (band_code < 0 || band_code > 31) $fatal(1, "loop_bench: band %0d", band_code);
    if (!(initial_error > -3e-9 && initial_error < 3e-9)) $fatal(1, "loop_bench: initial error %g s", initial_error);
    fallback = mode_name == "fallback";
    held     = spread_name == "held";
    band     = band_code[4:0];
    record   = $fopen(record_name, "w");
    if (record == 0) $fatal(1, "loop_bench: cannot write %s", record_name);

    aligned     = 1'b0;
    ref_aligned = 1'b0;
    rst_n       = 1'b0;
    run         = 1'b0;
    rst_div     = 1'b1;
    rst_pfd     = 1'b1;
    hold        = 1'b1;
    en          = 1'b1;
    reg_write   = 1'b0;
    reg_addr    = 4'd0;
    reg_wdata   = 8'd0;

    // logic reset and registers: M_HOLD = 15, then CTRL, half a period after ref_clk
    ref_rise_s = parameters.value("ref_rise_delay_s");
    #(5e-9) rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);
    #(T_REF / 2.0);
    reg_write = 1'b1;
    reg_addr  = 4'd1;
    reg_wdata = 8'd15;
    @(posedge ref_clk) #(T_REF / 2.0);
    reg_addr  = 4'd0;
    reg_wdata = {4'b0000, held, 1'b0, fallback, 1'b1};
    @(posedge ref_clk) #(T_REF / 2.0);
    reg_write = 1'b0;

    // divider release once the VCO runs
    wait (analog.oscillator.running);
    @(posedge ref_clk);
    rst_div = 1'b0;
    @(posedge fb) t_fb0 = $realtime;
    @(posedge fb) t_fb1 = $realtime;

    // With codes still and the pump held, fb keeps its period, so the rise two periods
    // on is known, and the loop starts on a ref edge initial_error before it.
    // The loop-start edge must be an update edge, as in the loop benches' settling run, so the
    // codes move from the first fb period. With sel low now, two more edges would land the
    // start on a non-update edge, so the aligned clock then starts one period earlier and the
    // loop one fb period later.
    wait (!ref_pre);
    t_loop  = t_fb1 + 2.0 * (t_fb1 - t_fb0) - initial_error;
    t_first = t_loop - T_REF - ref_rise_s;
    if (!sel) begin
      t_loop  = t_loop + (t_fb1 - t_fb0);
      t_first = t_loop - 2.0 * T_REF - ref_rise_s;
    end
    if (t_first <= $realtime) $fatal(1, "loop_bench: no room for the ref edge before the loop start");
    aligned = 1'b1;
    fork
      forever begin
        #(t_first - $realtime) ref_aligned = 1'b1;
        #(T_REF / 2.0) ref_aligned = 1'b0;
        t_first = t_first + T_REF;
      end
    join_none

    #(t_loop - T_REF / 2.0 - $realtime);
    rst_pfd = 1'b0;
    hold    = 1'b0;
    #(T_REF / 2.0 - 1e-12) run = 1'b1;
    #(length + 1e-12);
    $fclose(record);
    $finish;
  end

  // RECORD
  // Edge times, and the VCO's mean frequency over each ref period.
  real phase_last, t_last;
  logic recording = 1'b0;

  always @(posedge ref_match)
    if (aligned && $realtime > t_loop - T_REF / 4.0) begin
      real phase;
      phase = analog.oscillator.phase_at($realtime);
      $fdisplay(record, "ref %.15e", $realtime);
      if (recording)
        $fdisplay(record, "frequency %.15e %.12e", $realtime, (phase - phase_last) / ($realtime - t_last));
      phase_last = phase;
      t_last     = $realtime;
      recording  = 1'b1;
    end

  always @(posedge fb)
    if (aligned && $realtime > t_loop - T_REF / 2.0)
      $fdisplay(record, "fb %.15e", $realtime);

endmodule
