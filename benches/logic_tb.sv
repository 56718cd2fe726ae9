// Self-checking cases of the logic closed around the real-number model, one case a run.
`timescale 1s/1fs

module logic_tb;

  `include "checks.svh"

  parameter int LEAD = 2;                  // the logic's DIV12_LEAD_HALVES for this run

  defparam dut.logic_top.DIV12_LEAD_HALVES = LEAD;

  localparam real T_REF       = 8e-9;
  localparam real COLD_LIMIT  = 20e-6;     // cold start, from rst_n
  localparam real RELOCK_S    = 2e-6;      // wake to a phase error under 20 ps
  localparam real TIMEOUT_S   = 10e-6;
  localparam real REFRESH_S   = 1e-3;      // standby to the first preset refresh

  localparam logic [3:0] SEARCH  = 4'd3;
  localparam logic [3:0] REFINE  = 4'd4;
  localparam logic [3:0] ACQUIRE = 4'd6;
  localparam logic [3:0] LOCKED  = 4'd7;
  localparam logic [3:0] PARK    = 4'd8;
  localparam logic [3:0] STANDBY = 4'd9;
  localparam logic [3:0] WAKE    = 4'd10;
  localparam logic [3:0] FAIL    = 4'd11;
  localparam logic [3:0] REFRESH = 4'd12;

  localparam logic [3:0] CTRL    = 4'd0;
  localparam logic [3:0] M_HOLD  = 4'd1;
  localparam logic [3:0] BAND    = 4'd2;
  localparam logic [3:0] PRESET  = 4'd3;
  localparam logic [3:0] STATUS  = 4'd5;

  logic       ref_clk   = 1'b0;
  logic       rst_n     = 1'b0;
  logic [3:0] reg_addr  = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;
  logic       lock;
  logic       cal_fail;
  logic [1:0] force_rail    = 2'b00;
  logic [2:0] restart_phase = 3'd0;
  string      case_name;
  real        t_release;

  orange_sweep_model dut (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_write     (reg_write),
    .reg_rdata     (reg_rdata),
    .lock          (lock),
    .cal_fail      (cal_fail),
    .force_rail    (force_rail),
    .restart_phase (restart_phase)
  );

  // The reference can be stopped low for whole periods.
  logic ref_stopped = 1'b0;

  initial begin
    #(2e-9);
    forever begin
      if (!ref_stopped) ref_clk = 1'b1;
      #(T_REF / 2.0) ref_clk = 1'b0;
      #(T_REF / 2.0);
    end
  end

  // MONITORS
  // The PFD error is taken at every fb rise against the nearest ref_match rise,
  // which the PFD and the logic see, and code changes are counted apart while
  // lock is low.
  real  t_ref_last   = -1.0;
  real  error_s      = 0.0;
  real  error_max    = 0.0;          // largest |error| since the last clear
  int   fb_rises     = 0;
  int   moves        = 0;            // code changes while locked
  int   moves_idle   = 0;            // code changes while lock is low
  int   searches     = 0;            // entries to SEARCH
  int   timeouts     = 0;            // ACQUIRE to SEARCH or FAIL
  int   losses       = 0;            // LOCKED or PARK to SEARCH
  int   lock_rises   = 0;
  real  t_lock       = -1.0;
  real  t_close      = -1.0;
  real  first_error  = 0.0;
  logic first_pending = 1'b0;
  logic [3:0] state_seen = 4'd0;
  logic [9:0] word_last  = 10'b00_1111_1111;   // the reset word
  int   bad_words    = 0;            // words off a multiple of 8 in fallback, or outside the table

  always @(posedge dut.ref_match) t_ref_last = $realtime;

  always @(posedge dut.fb) begin
    error_s = $realtime - t_ref_last;
    if (error_s > T_REF / 2.0) error_s = error_s - T_REF;
    if ((error_s < 0.0 ? -error_s : error_s) > error_max)
      error_max = error_s < 0.0 ? -error_s : error_s;
    if (first_pending) begin
      first_error   = error_s;
      first_pending = 1'b0;
    end
    fb_rises++;
  end

  always @(negedge dut.hold) begin
    t_close       = $realtime;
    first_pending = 1'b1;
  end

  always @(posedge lock) begin
    lock_rises++;
    t_lock = $realtime;
  end

  always @(posedge dut.ref_match) begin
    #(1e-12);
    if (dut.word_b !== word_last) begin
      if (lock) moves++;
      else      moves_idle++;
      if (word_to_code(dut.word_b) < 0) bad_words++;
      if (dut.logic_top.spread_path.fallback && dut.logic_top.spread_path.aligned &&
          word_to_code(dut.word_b) % 8 != 0) bad_words++;
      word_last = dut.word_b;
    end
    if (dut.logic_top.sequencer.state !== state_seen) begin
      if (dut.logic_top.sequencer.state == SEARCH) begin
        searches++;
        if (state_seen == ACQUIRE) timeouts++;
        if (state_seen == LOCKED || state_seen == PARK) losses++;
      end
      if (dut.logic_top.sequencer.state == FAIL && state_seen == ACQUIRE) timeouts++;
      state_seen = dut.logic_top.sequencer.state;
    end
  end

  // SHORT PULSES
  // Every level on lock, en, hold, rst_pfd and rst_div is timed, and one that
  // lasts two ref periods or less is counted, which is stricter than the one
  // period the logic must keep. en falling before hold and rst_pfd are high is
  // counted apart.
  real   t_line [0:4] = '{-1.0, -1.0, -1.0, -1.0, -1.0};
  int    short_pulses = 0;
  string short_lines  = "";
  int    en_first     = 0;
  int    en_falls     = 0;

  task automatic line_edge(input int index, input string name);
    if (t_line[index] >= 0.0 && $realtime - t_line[index] < 2.0 * T_REF + 1e-12) begin
      short_pulses++;
      short_lines = {short_lines, $sformatf(" %s %.1f ns at %.3f us", name,
                                            ($realtime - t_line[index]) * 1e9, $realtime * 1e6)};
    end
    t_line[index] = $realtime;
  endtask

  always @(lock)        if (rst_n) line_edge(0, "lock");
  always @(dut.en)      if (rst_n) line_edge(1, "en");
  always @(dut.hold)    if (rst_n) line_edge(2, "hold");
  always @(dut.rst_pfd) if (rst_n) line_edge(3, "rst_pfd");
  always @(dut.rst_div) if (rst_n) line_edge(4, "rst_div");

  always @(negedge dut.en)
    if (rst_n) begin
      en_falls++;
      #(1e-15);
      if (dut.hold !== 1'b1 || dut.rst_pfd !== 1'b1) en_first++;
    end

  // RACES
  // A race runs from a divider release to the next hold in SEARCH, REFINE or
  // REFRESH, and its fb rises are counted.
  real        race_start [$];
  real        race_end [$];
  int         race_edges [$];
  logic [4:0] race_band [$];
  logic       racing = 1'b0;
  int         edges  = 0;

  always @(negedge dut.rst_div) begin
    #(1e-12);
    if (dut.logic_top.sequencer.state == SEARCH || dut.logic_top.sequencer.state == REFINE ||
        dut.logic_top.sequencer.state == REFRESH) begin
      racing = 1'b1;
      edges  = 0;
      race_start.push_back($realtime);
      race_band.push_back(dut.band);
    end
  end

  always @(posedge dut.fb) if (racing) edges++;

  always @(posedge dut.rst_div)
    if (racing) begin
      racing = 1'b0;
      race_end.push_back($realtime);
      race_edges.push_back(edges);
    end

  // m STEPS
  // Steps of m while lock is high, the smallest time between them, and m when
  // lock rises.
  int  m_last     = 0;
  int  m_jumps    = 0;
  real t_m_step   = -1.0;
  real m_gap_min  = 1.0;
  int  m_at_lock  = -1;

  always @(dut.logic_top.spread_path.m) begin
    if (lock === 1'b1) begin
      if (dut.logic_top.spread_path.m > m_last + 1 || dut.logic_top.spread_path.m + 1 < m_last) m_jumps++;
      if (t_m_step >= 0.0 && $realtime - t_m_step < m_gap_min) m_gap_min = $realtime - t_m_step;
      t_m_step = $realtime;
    end
    m_last = dut.logic_top.spread_path.m;
  end

  always @(posedge lock) if (m_at_lock < 0) m_at_lock = dut.logic_top.spread_path.m;

  task automatic clear_m_steps();
    m_jumps   = 0;
    t_m_step  = -1.0;
    m_gap_min = 1.0;
  endtask

  // Waits until m reaches wanted, at most limit seconds, and checks that it got
  // there one step at a time at the profile's rate with lock held.
  task automatic m_ramp_to(input int wanted, input real limit, input string what);
    real t_start;
    int  rises, lost;
    t_start = $realtime;
    rises   = lock_rises;
    lost    = losses;
    while (dut.logic_top.spread_path.m != wanted && $realtime < t_start + limit) @(posedge dut.ref_match);
    $display("%s_us = %.2f", what, ($realtime - t_start) * 1e6);
    check($sformatf("%s: m reaches %0d", what, wanted), dut.logic_top.spread_path.m == wanted,
          $sformatf("m %0d after %.2f us", dut.logic_top.spread_path.m, ($realtime - t_start) * 1e6));
    check($sformatf("%s: one step at a time, at most one each 64 updates", what),
          m_jumps == 0 && m_gap_min > 64 * 2 * T_REF - T_REF,
          $sformatf("%0d jumps, %.3f us between steps", m_jumps, m_gap_min * 1e6));
    check($sformatf("%s: lock held", what), lock === 1'b1 && lock_rises == rises && losses == lost,
          $sformatf("lock %b, %0d losses", lock, losses - lost));
  endtask

  // TRACE
  // +trace=FILE writes vctrl, lock, en, m and the state every 4 ns, for plots.
  int trace = 0;

  initial begin
    string file;
    if ($value$plusargs("trace=%s", file)) begin
      trace = $fopen(file, "w");
      if (trace == 0) $fatal(1, "logic_tb: cannot write %s", file);
      forever begin
        #(T_REF / 2.0);
        $fdisplay(trace, "%.4e %.4f %0d %0d %0d %0d %0d", $realtime, dut.analog.vctrl, lock, dut.en,
                  dut.logic_top.spread_path.m, dut.logic_top.sequencer.state, ref_clk);
      end
    end
  end

  // ZERO-TIME WATCHDOG
  // A model loop that keeps changing vctrl without time advancing would hang
  // the run, so the case ends as a miss after 10000 changes at one instant.
  real t_change = -1.0;
  int  changes  = 0;

  always @(dut.analog.vctrl) begin
    if ($realtime == t_change)
      changes++;
    else begin
      t_change = $realtime;
      changes  = 0;
    end
    if (changes == 10000) begin
      check("model time advances", 1'b0,
            $sformatf("vctrl changed 10000 times at %.6f us, near %.4f V", $realtime * 1e6, dut.analog.vctrl));
      summary();
      $finish;
    end
  end

  // HELPERS
  // The logic takes the port on ref_match, up to 1.5 ns after ref_clk, so the
  // port changes half a period after ref_clk.
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(posedge ref_clk) #(T_REF / 2.0);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(posedge ref_clk) #(T_REF / 2.0);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(posedge ref_clk) #(T_REF / 2.0);
    reg_addr = address;
    #(1e-9) data = reg_rdata;
  endtask

  // A negative delay would wait for ever in Icarus, so a wake that locks late
  // goes straight on to its checks.
  task automatic run_for(input real seconds);
    if (seconds > 0.0) #(seconds);
  endtask

  // Waits for lock or cal_fail, at most limit seconds
  task automatic wait_lock(input real limit);
    real t_end;
    t_end = $realtime + limit;
    while (!lock && !cal_fail && $realtime < t_end) @(posedge dut.ref_match);
  endtask

  task automatic wait_state(input logic [3:0] wanted, input real limit);
    real t_end;
    t_end = $realtime + limit;
    while (dut.logic_top.sequencer.state !== wanted && $realtime < t_end) @(posedge dut.ref_match);
    #(1e-12);
  endtask

  // Largest |PFD error| over the next seconds
  task automatic error_over(input real seconds, output real worst);
    error_max = 0.0;
    #(seconds);
    worst = error_max;
  endtask

  task automatic start(input logic [7:0] ctrl, input logic [3:0] m_held);
    #(5e-9) rst_n = 1'b1;
    t_release = $realtime;
    repeat (3) @(posedge ref_clk);
    write_register(M_HOLD, {4'd0, m_held});
    write_register(CTRL, ctrl);
  endtask

  task automatic report_calibration();
    $display("calibrated band %0d level %0d", dut.logic_top.sequencer.band_code,
             dut.logic_top.sequencer.level);
  endtask

  // VCO table swap: a moved table replaces the present one while the VCO is
  // off, which stands for a temperature change during standby.
  task automatic load_table(input string file);
    int    fd, fields, b, index, loaded;
    real   v, f;
    string line;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "logic_tb: cannot open %s", file);
    loaded = 0;
    while ($fgets(line, fd)) begin
      if (line[0] == "#") continue;
      fields = $sscanf(line, "%d %f %f", b, v, f);
      if (fields <= 0) continue;
      index = $rtoi((v - 0.30) / 0.10 + 0.5);
      if (fields != 3 || b < 0 || b > 31 || index < 0 || index > 12)
        $fatal(1, "logic_tb: %s: bad line '%s'", file, line);
      dut.analog.oscillator.frequency_table[b * 13 + index] = f;
      loaded++;
    end
    $fclose(fd);
    if (loaded != 32 * 13) $fatal(1, "logic_tb: %s holds %0d points, not %0d", file, loaded, 32 * 13);
  endtask

  // COLD START
  task automatic cold_start(input logic [7:0] ctrl, input logic [3:0] m_held);
    start(ctrl, m_held);
    wait_lock(COLD_LIMIT + 1e-6);
    check("cold start locks within 20 us", lock === 1'b1 && t_lock - t_release <= COLD_LIMIT,
          $sformatf("lock %b at %.2f us", lock, (t_lock - t_release) * 1e6));
    $display("cold_lock_us = %.3f", (t_lock - t_release) * 1e6);
    report_calibration();
    check("no cal_fail on a reachable table", cal_fail === 1'b0, "");
    check("no acquisition timeout", timeouts == 0, $sformatf("%0d timeouts", timeouts));
    check("codes still until lock", moves_idle == 0, $sformatf("%0d code changes before lock", moves_idle));
    check("CLOSE start error under 4 ns", first_error < 4e-9 && first_error > -4e-9,
          $sformatf("%.3f ns", first_error * 1e9));
    $display("close_error_ns = %.3f", first_error * 1e9);
  endtask

  task automatic hold_lock(input real seconds, input real limit_ps);
    real worst;
    int  rises, lost;
    rises = lock_rises;
    lost  = losses;
    run_for(1e-6);
    error_over(seconds - 1e-6, worst);
    check("lock held", lock === 1'b1 && lock_rises == rises && losses == lost,
          $sformatf("lock %b, %0d losses", lock, losses - lost));
    check($sformatf("phase error under %0.0f ps while locked", limit_ps), worst < limit_ps * 1e-12,
          $sformatf("%.1f ps", worst * 1e12));
    check("vctrl inside 0.5 to 1.2 V while locked", dut.analog.vctrl > 0.5 && dut.analog.vctrl < 1.2,
          $sformatf("%.3f V", dut.analog.vctrl));
  endtask

  // CASES
  task automatic case_cold();
    int previous;
    cold_start(8'b0000_1001, 4'd15);
    previous = moves;
    hold_lock(4e-6, 100.0);
    check("codes run once locked", moves - previous > 50, $sformatf("%0d changes in 4 us", moves - previous));
  endtask

  task automatic case_cal_fail();
    real t_fail;
    logic [7:0] status;
    start(8'b0000_0001, 4'd0);
    while (!cal_fail && $realtime < t_release + COLD_LIMIT) @(posedge dut.ref_match);
    t_fail = $realtime;
    check("a table out of reach ends in cal_fail", cal_fail === 1'b1,
          $sformatf("state %0d", dut.logic_top.sequencer.state));
    check("cal_fail after the search and the band 0 race, under 10 us", t_fail - t_release < 10e-6,
          $sformatf("%.2f us", (t_fail - t_release) * 1e6));
    report_calibration();
    run_for(3e-6);
    check("lock never set", lock_rises == 0, "");
    check("FAIL holds the pump and the preset", dut.hold === 1'b1 && dut.preset_en === 1'b1 &&
          dut.logic_top.sequencer.state == FAIL, "");
    check("vctrl held on the 1.10 V tap, not railed", dut.analog.vctrl > 1.09 && dut.analog.vctrl < 1.11,
          $sformatf("%.3f V", dut.analog.vctrl));
    read_register(STATUS, status);
    check("STATUS reads cal_fail and FAIL", status[1] === 1'b1 && status[0] === 1'b0 && status[7:4] == FAIL,
          $sformatf("STATUS %b", status));
  endtask

  task automatic case_loss();
    real t_force;
    int  idle, searched;
    cold_start(8'b0000_1001, 4'd15);
    searched = searches;
    run_for(2e-6);
    t_force    = $realtime;
    force_rail = 2'b01;
    while (lock && $realtime < t_force + 1e-6) @(posedge dut.ref_match);
    check("vctrl forced to ground drops lock within 100 ns", !lock && $realtime - t_force < 100e-9,
          $sformatf("lock %b after %.1f ns", lock, ($realtime - t_force) * 1e9));
    idle = moves_idle;
    run_for(200e-9);
    force_rail = 2'b00;
    check("loss of lock starts a new search", losses == 1 && searches == searched + 1,
          $sformatf("%0d losses, %0d searches", losses, searches - searched));
    wait_lock(40e-6);
    check("relock after the rail is released", lock === 1'b1 && cal_fail === 1'b0,
          $sformatf("lock %b cal_fail %b", lock, cal_fail));
    report_calibration();
    check("codes still from the loss to the relock", moves_idle == idle,
          $sformatf("%0d changes", moves_idle - idle));
    hold_lock(3e-6, 100.0);
  endtask

  task automatic standby_and_wake(output real wake_lock, output real worst);
    real t_wake;
    logic [4:0] kept;
    write_register(CTRL, 8'b0000_0100);
    wait_state(PARK, 1e-6);
    check("standby request parks the loop", dut.logic_top.sequencer.state == PARK, "");
    wait_state(STANDBY, 40e-6);
    kept = dut.band;
    check("STANDBY: VCO off, bias and preset on, band kept",
          dut.en === 1'b0 && dut.en_bias === 1'b1 && dut.preset_en === 1'b1 && lock === 1'b0,
          $sformatf("en %b en_bias %b preset_en %b", dut.en, dut.en_bias, dut.preset_en));
    report_calibration();
    run_for(5e-6);
    check("band and level kept through standby", dut.band === kept && dut.logic_top.sequencer.state == STANDBY,
          $sformatf("band %0d", dut.band));
    restart_phase = restart_phase + 3'd3;
    write_register(CTRL, 8'b0000_0000);
    t_wake = $realtime;
    wait_lock(20e-6);
    wake_lock = t_lock - t_wake;
    run_for(t_wake + RELOCK_S - $realtime);
    error_over(1e-6, worst);
  endtask

  task automatic case_standby();
    real wake_lock, worst;
    int  previous;
    cold_start(8'b0000_0001, 4'd0);
    run_for(2e-6);
    previous = searches;
    standby_and_wake(wake_lock, worst);
    $display("wake_lock_us = %.3f", wake_lock * 1e6);
    check("wake locks within 2 us without a search", lock === 1'b1 && wake_lock < 2e-6 && searches == previous,
          $sformatf("lock %b after %.2f us, %0d searches", lock, wake_lock * 1e6, searches - previous));
    check("phase error under 20 ps from 2 us after wake", worst < 20e-12, $sformatf("%.1f ps", worst * 1e12));
    check("wake start error under 1 ns", first_error < 1e-9 && first_error > -1e-9,
          $sformatf("%.3f ns", first_error * 1e9));
    $display("wake_error_ns = %.3f", first_error * 1e9);
  endtask

  task automatic case_wake_moved(input string moved_table);
    real t_wake;
    cold_start(8'b0000_0001, 4'd0);
    run_for(1e-6);
    write_register(CTRL, 8'b0000_0100);
    wait_state(STANDBY, 40e-6);
    report_calibration();
    load_table(moved_table);
    $display("table swapped");
    run_for(2e-6);
    write_register(CTRL, 8'b0000_0000);
    t_wake = $realtime;
    wait_state(ACQUIRE, 2e-6);
    wait_state(SEARCH, TIMEOUT_S + 1e-6);
    check("a wake on a band out of reach times out after 10 us",
          timeouts == 1 && $realtime - t_wake > TIMEOUT_S && $realtime - t_wake < TIMEOUT_S + 1e-6,
          $sformatf("%0d timeouts, search %.2f us after wake", timeouts, ($realtime - t_wake) * 1e6));
    wait_lock(COLD_LIMIT);
    check("the full search locks on the moved table", lock === 1'b1 && cal_fail === 1'b0 && timeouts == 1,
          $sformatf("lock %b, %0d timeouts", lock, timeouts));
    report_calibration();
    hold_lock(2e-6, 100.0);
  endtask

  // Wake with the level of the last refresh, from 2 us after the refresh or
  // from a standby clear in its first race
  task automatic wake_after_refresh(input string name, input int searched);
    real t_wake, wake_lock, worst;
    restart_phase = restart_phase + 3'd3;
    write_register(CTRL, 8'b0000_0000);
    t_wake = $realtime;
    wait_lock(20e-6);
    wake_lock = t_lock - t_wake;
    run_for(t_wake + RELOCK_S - $realtime);
    error_over(1e-6, worst);
    $display("%s_lock_us = %.3f", name, wake_lock * 1e6);
    $display("%s_error_ps = %.1f", name, worst * 1e12);
    check($sformatf("%s locks within 2 us without a search", name),
          lock === 1'b1 && wake_lock < 2e-6 && searches == searched && cal_fail === 1'b0,
          $sformatf("lock %b after %.2f us, %0d searches", lock, wake_lock * 1e6, searches - searched));
    check($sformatf("%s: phase error under 20 ps from 2 us after wake", name), worst < 20e-12,
          $sformatf("%.1f ps", worst * 1e12));
  endtask

  task automatic case_standby_refresh(input string moved_table);
    real t_standby, t_refresh;
    int  searched;
    logic [7:0] status;
    logic [4:0] kept;
    logic [2:0] parked;
    cold_start(8'b0000_0001, 4'd0);
    run_for(1e-6);
    write_register(CTRL, 8'b0000_0100);
    wait_state(STANDBY, 40e-6);
    t_standby = $realtime;
    kept      = dut.band;
    parked    = dut.logic_top.sequencer.level;
    searched  = searches;
    report_calibration();
    load_table(moved_table);
    $display("table swapped");

    // first refresh
    wait_state(REFRESH, REFRESH_S + 1e-6);
    t_refresh = $realtime;
    check("a refresh starts 1 ms into standby", dut.logic_top.sequencer.state == REFRESH &&
          t_refresh - t_standby > REFRESH_S - T_REF && t_refresh - t_standby < REFRESH_S + 2 * T_REF,
          $sformatf("state %0d after %.4f us", dut.logic_top.sequencer.state, (t_refresh - t_standby) * 1e6));
    check("REFRESH: VCO on, loop held, preset switch closed, band kept",
          dut.en === 1'b1 && dut.en_bias === 1'b1 && dut.hold === 1'b1 && dut.preset_en === 1'b1 &&
          dut.band === kept && lock === 1'b0,
          $sformatf("en %b hold %b preset_en %b band %0d", dut.en, dut.hold, dut.preset_en, dut.band));
    read_register(STATUS, status);
    check("STATUS reads REFRESH", status[7:4] == REFRESH && status[1:0] == 2'b00, $sformatf("STATUS %b", status));
    wait_state(STANDBY, 10e-6);
    $display("refresh_us = %.3f", ($realtime - t_refresh) * 1e6);
    report_calibration();
    check("the refresh ends in STANDBY with the band kept and the preset switch closed",
          dut.logic_top.sequencer.state == STANDBY && dut.en === 1'b0 && dut.preset_en === 1'b1 &&
          dut.band === kept && searches == searched,
          $sformatf("state %0d en %b preset_en %b band %0d", dut.logic_top.sequencer.state, dut.en,
                    dut.preset_en, dut.band));
    check("the refresh moves the level by one step", dut.preset === dut.logic_top.sequencer.level &&
          (dut.preset == parked + 3'd1 || dut.preset == parked - 3'd1),
          $sformatf("level %0d, %0d at PARK", dut.preset, parked));
    run_for(2e-6);
    wake_after_refresh("wake", searched);

    // refresh abandoned in its first race
    hold_lock(2e-6, 100.0);
    write_register(CTRL, 8'b0000_0100);
    wait_state(STANDBY, 40e-6);
    parked = dut.logic_top.sequencer.level;
    report_calibration();
    wait_state(REFRESH, REFRESH_S + 1e-6);
    run_for(1.3e-6);
    check("standby cleared in the first race of a refresh",
          dut.logic_top.sequencer.state == REFRESH && dut.rst_div === 1'b0,
          $sformatf("state %0d rst_div %b", dut.logic_top.sequencer.state, dut.rst_div));
    fork
      wake_after_refresh("abandoned_wake", searched);
      begin
        wait_state(WAKE, 100e-9);
        check("the standby clear abandons the refresh for WAKE with the level kept",
              dut.logic_top.sequencer.state == WAKE && dut.preset === parked && dut.en === 1'b1 &&
              dut.rst_div === 1'b1 && dut.preset_en === 1'b1,
              $sformatf("state %0d preset %0d, %0d kept", dut.logic_top.sequencer.state, dut.preset, parked));
      end
    join
    report_calibration();
  endtask

  task automatic case_mode_spread();
    logic [7:0] status;
    int previous;
    real t_request;
    cold_start(8'b0000_1001, 4'd15);
    hold_lock(3e-6, 100.0);
    while (dut.logic_top.spread_path.m != 4'd15 && $realtime < t_lock + 20e-6) @(posedge dut.ref_match);
    check("m held at 15 once the ramp from lock ends", dut.logic_top.spread_path.m == 4'd15,
          $sformatf("m %0d", dut.logic_top.spread_path.m));

    // PI to fallback with m held at 15: ramp to 0, switch, ramp back to 15
    t_request = $realtime;
    clear_m_steps();
    write_register(CTRL, 8'b0000_1011);
    while (!dut.logic_top.spread_path.fallback && $realtime < t_request + 22e-6) @(posedge dut.ref_match);
    check("fallback becomes active after the ramp to m = 0", dut.logic_top.spread_path.fallback === 1'b1,
          $sformatf("m %0d", dut.logic_top.spread_path.m));
    m_ramp_to(15, 17.5e-6, "mode_return");
    read_register(STATUS, status);
    check("STATUS shows fallback active and lock", status[2] === 1'b1 && status[0] === 1'b1,
          $sformatf("STATUS %b", status));
    hold_lock(4e-6, 400.0);
    check("fallback codes on quadrature phases", bad_words == 0, $sformatf("%0d words", bad_words));

    // spreading stop with m held
    t_request = $realtime;
    write_register(CTRL, 8'b0000_1010);
    while (dut.logic_top.spread_path.m != 4'd0 && $realtime < t_request + 36e-6) @(posedge dut.ref_match);
    check("spreading stop ramps m to 0 with hold set", dut.logic_top.spread_path.m == 4'd0, "");
    hold_lock(2e-6, 400.0);
    previous = moves;
    run_for(1e-6);
    check("codes still once spreading stops", moves == previous, $sformatf("%0d changes", moves - previous));
  endtask

  // A standby request cleared while PARK is still ramping m down
  task automatic case_standby_return();
    cold_start(8'b0000_1001, 4'd6);
    m_ramp_to(6, 8e-6, "lock_ramp");
    clear_m_steps();
    write_register(CTRL, 8'b0000_1101);
    wait_state(PARK, 1e-6);
    while (dut.logic_top.spread_path.m > 4'd3 && $realtime < t_lock + 20e-6) @(posedge dut.ref_match);
    check("PARK ramps m down", dut.logic_top.sequencer.state == PARK && dut.logic_top.spread_path.m == 4'd3,
          $sformatf("state %0d, m %0d", dut.logic_top.sequencer.state, dut.logic_top.spread_path.m));
    write_register(CTRL, 8'b0000_1001);
    wait_state(LOCKED, 1e-6);
    check("a standby clear during PARK returns to LOCKED", dut.logic_top.sequencer.state == LOCKED, "");
    m_ramp_to(6, 5e-6, "park_return");
    hold_lock(2e-6, 100.0);
    check("no pulse of two ref periods or less on lock, en, hold, rst_pfd or rst_div", short_pulses == 0,
          $sformatf("%0d:%s", short_pulses, short_lines));
  endtask

  // M_HOLD written while locked, down and then up
  task automatic case_m_hold_write();
    cold_start(8'b0000_1001, 4'd4);
    m_ramp_to(4, 6e-6, "lock_ramp");
    clear_m_steps();
    write_register(M_HOLD, 8'd1);
    m_ramp_to(1, 4.5e-6, "hold_down");
    run_for(2e-6);
    check("m stays at the new M_HOLD", dut.logic_top.spread_path.m == 4'd1,
          $sformatf("m %0d", dut.logic_top.spread_path.m));
    clear_m_steps();
    write_register(M_HOLD, 8'd7);
    m_ramp_to(7, 7.5e-6, "hold_up");
    hold_lock(2e-6, 100.0);
  endtask

  task automatic case_start_error(input bit early);
    real wake_lock, worst;
    cold_start(8'b0000_0001, 4'd0);
    check(early ? "fb starts early" : "fb starts late", early ? first_error < 0.0 : first_error > 0.0,
          $sformatf("%.3f ns", first_error * 1e9));
    hold_lock(2e-6, 100.0);
    standby_and_wake(wake_lock, worst);
    $display("wake_lock_us = %.3f", wake_lock * 1e6);
    $display("wake_error_ns = %.3f", first_error * 1e9);
    check(early ? "wake with fb early relocks within 2 us" : "wake with fb late relocks within 2 us",
          lock === 1'b1 && wake_lock < 2e-6, $sformatf("lock %b after %.2f us", lock, wake_lock * 1e6));
    check("phase error under 20 ps from 2 us after wake", worst < 20e-12, $sformatf("%.1f ps", worst * 1e12));
  endtask

  task automatic case_unused_address();
    logic [39:0] registers;
    logic [7:0] data;
    logic [4:0] band_before;
    logic [3:0] state_before;
    int changed;
    cold_start(8'b0000_1001, 4'd9);
    run_for(1e-6);
    for (int address = 0; address < 5; address++) begin
      read_register(address[3:0], data);
      registers[8 * address +: 8] = data;
    end
    band_before = dut.band;
    for (int address = 6; address < 16; address++)
      write_register(address[3:0], 8'hFF);
    changed = 0;
    for (int address = 0; address < 5; address++) begin
      read_register(address[3:0], data);
      if (data !== registers[8 * address +: 8]) changed++;
    end
    check("writes to addresses 6 to 15 change no register", changed == 0, $sformatf("%0d changed", changed));
    check("and leave band and state alone", dut.band === band_before &&
          dut.logic_top.sequencer.state == LOCKED, "");
    hold_lock(2e-6, 100.0);
  endtask

  task automatic case_override_fail(input int band_code, input int level);
    real t_fail;
    #(5e-9) rst_n = 1'b1;
    t_release = $realtime;
    repeat (3) @(posedge ref_clk);
    write_register(PRESET, level[7:0]);
    write_register(BAND, {3'b100, band_code[4:0]});
    write_register(CTRL, 8'b0000_0001);
    while (!cal_fail && $realtime < t_release + 2 * TIMEOUT_S) @(posedge dut.ref_match);
    t_fail = $realtime;
    check("override band out of reach ends in cal_fail", cal_fail === 1'b1 && lock_rises == 0,
          $sformatf("cal_fail %b, %0d lock rises", cal_fail, lock_rises));
    check("after one timeout, with no search", searches == 0 && timeouts == 1 &&
          t_fail - t_release > TIMEOUT_S && t_fail - t_release < TIMEOUT_S + 2e-6,
          $sformatf("%0d searches, %0d timeouts, %.2f us", searches, timeouts, (t_fail - t_release) * 1e6));
    run_for(2e-6);
    check("vctrl back on the preset tap, not railed",
          dut.analog.vctrl > 0.85 + level * 0.25 / 7 - 0.01 && dut.analog.vctrl < 0.85 + level * 0.25 / 7 + 0.01,
          $sformatf("%.3f V", dut.analog.vctrl));
  endtask

  task automatic case_lost_reference();
    real t_stop, t_return, lock_high;
    int  lost, searched;
    cold_start(8'b0000_0001, 4'd0);
    run_for(2e-6);
    lost     = losses;
    searched = searches;
    @(negedge ref_clk) ref_stopped = 1'b1;
    t_stop = $realtime;
    while (lock && $realtime < t_stop + 2e-6) #(1e-9);
    $display("lock_fall_ns = %.0f", ($realtime - t_stop) * 1e9);
    check("lock falls within 100 ns of the reference stopping", !lock && $realtime - t_stop < 100e-9,
          $sformatf("lock %b after %.1f ns", lock, ($realtime - t_stop) * 1e9));
    run_for(t_stop + 2e-6 - $realtime);
    $display("stopped_vctrl_v = %.3f", dut.analog.vctrl);
    ref_stopped = 1'b0;
    @(posedge ref_clk);
    t_return  = $realtime;
    lock_high = 0.0;
    while ($realtime < t_return + 1e-6) begin
      #(0.1e-9);
      if (lock === 1'b1) lock_high += 0.1e-9;
    end
    $display("return_lock_high_ns = %.1f", lock_high * 1e9);
    check("lock stays low for 1 us after the reference returns", lock_high == 0.0,
          $sformatf("lock high for %.1f ns", lock_high * 1e9));
    check("the lost reference counts as one loss and starts a new search",
          losses == lost + 1 && searches == searched + 1,
          $sformatf("%0d losses, %0d searches", losses - lost, searches - searched));
    wait_lock(40e-6);
    check("relock after the reference returns", lock === 1'b1 && cal_fail === 1'b0,
          $sformatf("lock %b cal_fail %b", lock, cal_fail));
    report_calibration();
    hold_lock(3e-6, 100.0);
  endtask

  task automatic case_m_ramp();
    real t_full;
    cold_start(8'b0000_1001, 4'd15);
    check("m is 0 when lock rises", m_at_lock == 0, $sformatf("m %0d", m_at_lock));
    while (dut.logic_top.spread_path.m != 4'd15 && $realtime < t_lock + 20e-6) begin
      hold_lock(2e-6, 100.0);
    end
    t_full = $realtime;
    $display("m_ramp_us = %.2f", (t_full - t_lock) * 1e6);
    check("m reaches 15 within 20 us of lock", dut.logic_top.spread_path.m == 4'd15,
          $sformatf("m %0d", dut.logic_top.spread_path.m));
    check("m climbs one step at a time, at most one step each 64 updates",
          m_jumps == 0 && m_gap_min > 64 * 2 * T_REF - T_REF,
          $sformatf("%0d jumps, %.3f us between steps", m_jumps, m_gap_min * 1e6));
    hold_lock(2e-6, 100.0);
  endtask

  task automatic case_standby_early();
    int parked_races;
    start(8'b0000_0101, 4'd0);
    while (!(dut.logic_top.sequencer.state == REFINE && dut.logic_top.sequencer.parking) &&
           !cal_fail && $realtime < t_release + COLD_LIMIT) @(posedge dut.ref_match);
    check("standby requested before lock parks the loop without raising lock",
          dut.logic_top.sequencer.state == REFINE && dut.logic_top.sequencer.parking && lock_rises == 0,
          $sformatf("state %0d, %0d lock rises", dut.logic_top.sequencer.state, lock_rises));
    parked_races = race_start.size();
    run_for(0.5e-6);
    write_register(CTRL, 8'b0000_0001);
    wait_lock(10e-6);
    check("a standby cleared during the park races closes the loop and locks",
          lock === 1'b1 && race_start.size() == parked_races + 3 && en_falls == 0,
          $sformatf("lock %b, %0d park races, en fell %0d times", lock, race_start.size() - parked_races,
                    en_falls));
    report_calibration();
    hold_lock(2e-6, 100.0);
    check("no pulse of two ref periods or less on lock, en, hold, rst_pfd or rst_div", short_pulses == 0,
          $sformatf("%0d:%s", short_pulses, short_lines));
  endtask

  task automatic case_standby_override();
    logic [4:0] band_code;
    logic [2:0] level;
    real wake_lock, worst;
    cold_start(8'b0000_0001, 4'd0);
    band_code = dut.logic_top.sequencer.band_code;
    level     = dut.logic_top.sequencer.level;
    write_register(PRESET, {5'd0, level});
    write_register(BAND, {3'b100, band_code});
    run_for(1e-6);
    check("a BAND override written while locked leaves the loop locked on its band",
          lock === 1'b1 && dut.band === band_code && losses == 0, $sformatf("band %0d", dut.band));
    standby_and_wake(wake_lock, worst);
    $display("wake_lock_us = %.3f", wake_lock * 1e6);
    check("wake with the override locks within 2 us", lock === 1'b1 && wake_lock < 2e-6,
          $sformatf("lock %b after %.2f us", lock, wake_lock * 1e6));
    check("hold and rst_pfd rise no later than en falls", en_falls == 1 && en_first == 0,
          $sformatf("en fell %0d times, %0d before hold", en_falls, en_first));
    check("no pulse of two ref periods or less on lock, en, hold, rst_pfd or rst_div", short_pulses == 0,
          $sformatf("%0d:%s", short_pulses, short_lines));
  endtask

  // Races up to cal_fail, for a band or a VCO that never oscillates
  task automatic silent_races(input string what);
    start(8'b0000_0001, 4'd0);
    while (!cal_fail && !lock && $realtime < t_release + COLD_LIMIT) @(posedge dut.ref_match);
    for (int i = 0; i < race_start.size() && i < race_end.size(); i++)
      $display("race %0d: band %0d, %0d fb edges, %.3f to %.3f us", i, race_band[i], race_edges[i],
               race_start[i] * 1e6, race_end[i] * 1e6);
    check($sformatf("%s ends in cal_fail without lock", what), cal_fail === 1'b1 && lock_rises == 0,
          $sformatf("cal_fail %b, %0d lock rises, state %0d", cal_fail, lock_rises,
                    dut.logic_top.sequencer.state));
    check("the silent race runs once more on the same band, then no other race",
          race_end.size() == 2 && race_start.size() == 2 && race_edges[0] == 0 && race_edges[1] == 0 &&
          race_band[1] == race_band[0],
          $sformatf("%0d races", race_start.size()));
    if (race_start.size() >= 2 && race_end.size() >= 1) begin
      $display("rerun_wait_ns = %.1f", (race_start[1] - race_end[0]) * 1e9);
      check("the second race waits the VCO start time", race_start[1] - race_end[0] > 200e-9,
            $sformatf("%.1f ns", (race_start[1] - race_end[0]) * 1e9));
    end
  endtask

  task automatic case_wide_step();
    real lock_vctrl;
    cold_start(8'b0000_1001, 4'd15);
    lock_vctrl = dut.analog.vctrl;
    $display("lock_vctrl_v = %.3f", lock_vctrl);
    check("lock point at least 0.2 V above the window's bottom", lock_vctrl > 0.7,
          $sformatf("%.3f V", lock_vctrl));
    while (dut.logic_top.spread_path.m != 4'd15 && $realtime < t_lock + 20e-6) hold_lock(2e-6, 100.0);
    hold_lock(2e-6, 100.0);
    check("lock held through the ramp to m = 15", losses == 0 && lock_rises == 1 &&
          dut.logic_top.spread_path.m == 4'd15,
          $sformatf("%0d losses, %0d lock rises, m %0d", losses, lock_rises, dut.logic_top.spread_path.m));
    $display("spread_vctrl_v = %.3f", dut.analog.vctrl);
  endtask

  // RUN
  initial begin
    int band_code, level;
    string moved_table;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_tb: +case is missing");
    $display("case %s, lead %0d half periods", case_name, LEAD);
    if (case_name == "cold")
      case_cold();
    else if (case_name == "cal_fail")
      case_cal_fail();
    else if (case_name == "loss")
      case_loss();
    else if (case_name == "standby")
      case_standby();
    else if (case_name == "wake_moved") begin
      if (!$value$plusargs("moved_table=%s", moved_table)) $fatal(1, "logic_tb: +moved_table is missing");
      case_wake_moved(moved_table);
    end else if (case_name == "standby_refresh") begin
      if (!$value$plusargs("moved_table=%s", moved_table)) $fatal(1, "logic_tb: +moved_table is missing");
      case_standby_refresh(moved_table);
    end else if (case_name == "mode_spread")
      case_mode_spread();
    else if (case_name == "fb_early")
      case_start_error(1'b1);
    else if (case_name == "fb_late")
      case_start_error(1'b0);
    else if (case_name == "lost_reference")
      case_lost_reference();
    else if (case_name == "m_ramp")
      case_m_ramp();
    else if (case_name == "standby_return")
      case_standby_return();
    else if (case_name == "m_hold_write")
      case_m_hold_write();
    else if (case_name == "standby_early")
      case_standby_early();
    else if (case_name == "standby_override")
      case_standby_override();
    else if (case_name == "silent_band")
      silent_races("a band that never oscillates");
    else if (case_name == "dead_vco")
      silent_races("a VCO that never starts");
    else if (case_name == "wide_step")
      case_wide_step();
    else if (case_name == "unused_address")
      case_unused_address();
    else if (case_name == "override_fail") begin
      if (!$value$plusargs("override_band=%d", band_code)) $fatal(1, "logic_tb: +override_band is missing");
      if (!$value$plusargs("override_level=%d", level)) $fatal(1, "logic_tb: +override_level is missing");
      case_override_fail(band_code, level);
    end else
      $fatal(1, "logic_tb: unknown case %s", case_name);
    summary();
    $finish;
  end

endmodule
