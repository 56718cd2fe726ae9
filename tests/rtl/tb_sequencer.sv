`timescale 1ns/1ps

module tb_sequencer;

  `include "checks.svh"

  localparam logic [3:0] RESET   = 4'd0;
  localparam logic [3:0] BIAS    = 4'd1;
  localparam logic [3:0] START   = 4'd2;
  localparam logic [3:0] SEARCH  = 4'd3;
  localparam logic [3:0] REFINE  = 4'd4;
  localparam logic [3:0] CLOSE   = 4'd5;
  localparam logic [3:0] ACQUIRE = 4'd6;
  localparam logic [3:0] LOCKED  = 4'd7;
  localparam logic [3:0] PARK    = 4'd8;
  localparam logic [3:0] STANDBY = 4'd9;
  localparam logic [3:0] WAKE    = 4'd10;
  localparam logic [3:0] FAIL    = 4'd11;
  localparam logic [3:0] REFRESH = 4'd12;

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

  orange_sweep_logic #(.DIV12_LEAD_HALVES(0)) dut (.*);

  // ref rises at 4 ns + k * 8 ns
  always #4 ref_clk = ~ref_clk;

  // BEHAVIOURAL VCO AND DIVIDER
  // f(band, vctrl) = f_top - band * 40 MHz + 80 MHz/V * (vctrl - 1.10 V). The
  // divider's first edge comes 0.25 ns after its release, so the logic is
  // built with no lead and releases it on the aligned ref edge. With the loop
  // closed, a band that reaches 3 GHz inside the window gives fb 0.3 ns after
  // the ref edges, and one that does not rails vctrl after 300 ns and runs at
  // the rail.
  localparam real BAND_STEP = 40e6;
  localparam real KVCO      = 80e6;
  localparam real TARGET    = 3e9;
  localparam real LATENCY   = 0.25;

  real f_top        = 3.49e9;
  bit  skip_edge    = 1'b0;        // drop the next fb edge once
  bit  force_vhigh  = 1'b0;
  bit  stuck        = 1'b0;        // closed loop never locks, as with a dead pump
  bit  end_checked  = 1'b0;        // band 0 raced on its own
  int  fb_edges     = 0;
  real close_time   = 0.0;

  function automatic real level_volts(input int level);
    return 0.85 + level * 0.25 / 7;
  endfunction

  function automatic real frequency(input int band_code, input real vctrl);
    return f_top - band_code * BAND_STEP + KVCO * (vctrl - 1.10);
  endfunction

  function automatic bit lockable(input int band_code);
    return !stuck && frequency(band_code, 0.5) <= TARGET && frequency(band_code, 1.2) >= TARGET;
  endfunction

  function automatic real rail(input int band_code);
    return frequency(band_code, 1.2) < TARGET ? 1.2 : 0.5;
  endfunction

  always @(negedge hold) close_time = $realtime;
  always @(posedge dut.sequencer.end_check) end_checked = 1'b1;

  logic rail_high = 1'b0;
  logic rail_low  = 1'b0;

  always @(posedge ref_clk) begin
    rail_high <= !hold && !lockable(band) && rail(band) > 1.0 && $realtime - close_time > 300.0;
    rail_low  <= !hold && !lockable(band) && rail(band) < 1.0 && $realtime - close_time > 300.0;
  end

  always @* begin
    vhigh = force_vhigh || rail_high;
    vlow  = rail_low;
  end

  real next_edge;
  real period;

  always begin
    fb = 1'b0;
    wait (rst_div === 1'b0 && en === 1'b1);
    next_edge = $realtime + LATENCY;
    while (1) begin
      #(next_edge - $realtime);
      if (rst_div !== 1'b0 || en !== 1'b1) break;
      if (!hold && lockable(band)) begin
        // closed and lockable: edges 0.3 ns after the ref edges
        next_edge = 8.0 * $floor(($realtime - 4.0) / 8.0 + 0.5) + 4.0 + 0.3;
        #(next_edge - $realtime);
        period = 8.0;
      end else if (!hold)
        period = 24e9 / frequency(band, rail(band));
      else
        period = 24e9 / frequency(band, level_volts(preset));
      if (skip_edge)
        skip_edge = 1'b0;
      else begin
        fb = 1'b1;
        fb_edges++;
        #(period / 2) fb = 1'b0;
      end
      next_edge = next_edge + period;
    end
  end

  // HELPERS
  task automatic write_register(input logic [3:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic wait_state(input logic [3:0] wanted, input int limit, output int cycles);
    cycles = 0;
    while (dut.sequencer.state !== wanted && cycles < limit) begin
      @(posedge ref_clk);
      #0.1;
      cycles++;
    end
  endtask

  task automatic restart(input real top);
    @(negedge ref_clk);
    rst_n = 1'b0;
    f_top = top;
    force_vhigh = 1'b0;
    skip_edge   = 1'b0;
    stuck       = 1'b0;
    end_checked = 1'b0;
    repeat (2) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (3) @(negedge ref_clk);   // reset synchroniser
  endtask

  task automatic wait_m(input logic [3:0] wanted, input int limit);
    int cycles;
    cycles = 0;
    while (dut.spread_path.m != wanted && cycles < limit) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  // Expected search result: the slowest band fast at 1.10 V, and the lowest
  // level at which it is still fast
  function automatic int expected_band();
    for (int b = 31; b >= 0; b--)
      if (frequency(b, 1.10) > TARGET) return b;
    return 0;
  endfunction

  function automatic int expected_level(input int b);
    for (int level = 0; level < 8; level++)
      if (frequency(b, level_volts(level)) > TARGET) return level;
    return 7;
  endfunction

  // RELEASE TIMING MONITOR
  real rst_div_fall;
  real rst_pfd_fall;
  always @(negedge rst_div) rst_div_fall = $realtime;
  always @(negedge rst_pfd) rst_pfd_fall = $realtime;

  // STATE LOG
  // Every transition of the sequencer is recorded as from * 16 + to.
  bit seen [256];
  logic [3:0] last_state = 4'd0;
  int refreshes = 0;
  int lock_falls = 0;
  always @(negedge lock) lock_falls++;
  always @(posedge ref_clk) begin
    #0.05;
    if (dut.sequencer.state !== last_state) begin
      seen[{last_state, dut.sequencer.state}] = 1'b1;
      last_state = dut.sequencer.state;
      if (last_state == REFRESH) refreshes++;
    end
  end

  function automatic bit went(input logic [3:0] from, input logic [3:0] to);
    return seen[{from, to}];
  endfunction

  initial begin
    int   cycles;
    int   b;
    int   level;
    int   moves;
    int   previous_code;
    int   refreshed;
    int   falls;
    logic [7:0] snapshot [6];
    logic [7:0] data;

    // COLD START
    // f_top of 3.49 GHz puts 3 GHz in band 12 at 1.10 V with 10 MHz to spare.
    restart(3.49e9);
    @(posedge ref_clk);
    wait_state(BIAS, 10, cycles);
    #1;
    check("BIAS turns the bias on and keeps the VCO off", en_bias === 1'b1 && en === 1'b0,
          $sformatf("en_bias %b en %b", en_bias, en));
    wait_state(START, 200, cycles);
    check("BIAS lasts 1 us", cycles >= 123 && cycles <= 126, $sformatf("%0d cycles", cycles));
    #1;
    check("START turns the VCO on at level 7 with the loop held",
          en === 1'b1 && preset === 3'd7 && preset_en === 1'b1 && hold === 1'b1 && rst_pfd === 1'b1,
          $sformatf("en %b preset %0d preset_en %b hold %b", en, preset, preset_en, hold));
    wait_state(SEARCH, 100, cycles);
    check("START lasts the VCO start time", cycles >= 36 && cycles <= 39, $sformatf("%0d cycles", cycles));
    #1;
    check("the search starts at band 16 and level 7", band === 5'd16 && preset === 3'd7,
          $sformatf("band %0d level %0d", band, preset));
    wait_state(REFINE, 5 * 160, cycles);
    b = expected_band();
    check("five races end on the slowest band still fast", dut.sequencer.band_code == b,
          $sformatf("band %0d, expected %0d, after %0d cycles", dut.sequencer.band_code, b, cycles));
    check("a race takes 1.1 us", cycles >= 5 * 130 && cycles <= 5 * 145,
          $sformatf("%0d cycles for five", cycles));
    wait_state(CLOSE, 3 * 160, cycles);
    level = expected_level(b);
    check("three races pick the lowest level still fast", dut.sequencer.level == level,
          $sformatf("level %0d, expected %0d", dut.sequencer.level, level));
    wait_state(ACQUIRE, 40, cycles);
    check("CLOSE releases the divider on the aligned ref edge",
          rst_div === 1'b0 && $realtime - rst_div_fall > 0.05 && $realtime - rst_div_fall < 0.15,
          $sformatf("released %.2f ns before the edge", $realtime - rst_div_fall - 0.1));
    check("rst_pfd and hold released a whole period before the first pair",
          rst_pfd === 1'b0 && hold === 1'b0 && preset_en === 1'b0 && rst_div_fall - rst_pfd_fall == 8.0,
          $sformatf("rst_pfd %b hold %b preset_en %b, %.2f ns before the divider", rst_pfd, hold,
                    preset_en, rst_div_fall - rst_pfd_fall));
    check("band and level held through CLOSE", band === 5'(b) && preset === 3'(level),
          $sformatf("band %0d level %0d", band, preset));
    check("codes still while acquiring", !dut.run && lock === 1'b0, $sformatf("run %b", dut.run));
    wait_state(LOCKED, 400, cycles);
    check("lock after 128 equal counts", lock === 1'b1 && cycles >= 128 && cycles <= 140,
          $sformatf("lock %b after %0d cycles", lock, cycles));
    @(negedge ref_clk);
    reg_addr = 4'd5;
    #1 data = reg_rdata;
    check("STATUS shows the state and lock", data[7:4] == LOCKED && data[0] === 1'b1,
          $sformatf("STATUS %b", data));

    // CODES AFTER LOCK
    // The held m climbs from 0 by one step each 128 cycles after lock.
    write_register(4'd1, 8'd15);
    write_register(4'd0, 8'b0000_1001);
    cycles = 0;
    while (dut.spread_path.m != 4'd15 && cycles < 2500) begin
      @(posedge ref_clk);
      #0.1;
      cycles++;
    end
    check("the held m reaches 15 by the profile's rate after lock",
          dut.spread_path.m == 4'd15 && cycles > 14 * 128 && cycles < 16 * 128 + 10,
          $sformatf("m %0d after %0d cycles", dut.spread_path.m, cycles));
    moves = 0;
    previous_code = word_to_code(word_b);
    repeat (64) begin
      @(posedge sel);
      #1;
      if (word_to_code(word_b) != previous_code) moves++;
      previous_code = word_to_code(word_b);
    end
    check("codes move once locked", moves > 40, $sformatf("%0d moves in 64 updates", moves));

    // LOSS BY A SLIP
    @(negedge ref_clk);
    skip_edge = 1'b1;
    wait_state(SEARCH, 20, cycles);
    check("one missing fb edge starts a new search", dut.sequencer.state === SEARCH && cycles <= 8,
          $sformatf("state %0d after %0d cycles", dut.sequencer.state, cycles));
    @(posedge ref_clk);
    #1;
    check("loss opens the loop and stops the codes", lock === 1'b0 && hold === 1'b1 && !dut.run,
          $sformatf("lock %b hold %b", lock, hold));
    wait_state(LOCKED, 12000, cycles);
    check("relock after the slip", lock === 1'b1, $sformatf("state %0d", dut.sequencer.state));

    // LOSS BY THE WINDOW
    @(negedge ref_clk);
    force_vhigh = 1'b1;
    wait_state(SEARCH, 20, cycles);
    check("vhigh in LOCKED starts a new search", dut.sequencer.state === SEARCH,
          $sformatf("state %0d", dut.sequencer.state));
    force_vhigh = 1'b0;
    wait_state(LOCKED, 12000, cycles);

    // STANDBY AND WAKE
    // Spreading is on at m = 15, so PARK must wait for m to ramp down to 0.
    write_register(4'd0, 8'b0000_1001);
    wait_m(4'd15, 2500);
    write_register(4'd0, 8'b0000_0101);
    wait_state(PARK, 10, cycles);
    check("standby request in LOCKED enters PARK", dut.sequencer.state === PARK,
          $sformatf("state %0d", dut.sequencer.state));
    wait_state(REFINE, 40000, cycles);
    check("PARK waits for m = 0 with the codes running",
          dut.spread_path.m == 4'd0 && cycles > 15 * 64 * 2 - 10,
          $sformatf("m %0d after %0d cycles", dut.spread_path.m, cycles));
    wait_state(STANDBY, 3 * 160, cycles);
    #1;
    check("STANDBY: VCO off, bias on, preset switch closed, band and level kept",
          en === 1'b0 && en_bias === 1'b1 && preset_en === 1'b1 && hold === 1'b1 &&
          band === 5'(b) && preset === 3'(level) && lock === 1'b0,
          $sformatf("en %b en_bias %b preset_en %b band %0d level %0d", en, en_bias, preset_en, band, preset));
    repeat (500) @(posedge ref_clk);
    check("STANDBY holds while requested", dut.sequencer.state === STANDBY, "");
    write_register(4'd0, 8'b0000_0001);
    wait_state(WAKE, 10, cycles);
    #1;
    check("clearing standby wakes the VCO", en === 1'b1 && rst_div === 1'b1, $sformatf("en %b", en));
    wait_state(ACQUIRE, 100, cycles);
    check("WAKE waits the VCO start time, then closes", cycles >= 37 && cycles <= 41,
          $sformatf("%0d cycles", cycles));
    wait_state(LOCKED, 400, cycles);
    check("relock after wake", lock === 1'b1, $sformatf("state %0d", dut.sequencer.state));

    // STANDBY REFRESH
    // A 3 MHz rise of the table during standby moves the lowest fast level of
    // the kept band down by one, and the refresh 1 ms into standby must find it.
    write_register(4'd0, 8'b0000_0100);
    wait_state(STANDBY, 40000, cycles);
    f_top = 3.493e9;
    refreshed = expected_level(b);
    wait_state(REFRESH, 130000, cycles);
    check("a refresh starts 1 ms into standby", dut.sequencer.state === REFRESH && cycles == 125000,
          $sformatf("state %0d after %0d cycles", dut.sequencer.state, cycles));
    #1;
    check("REFRESH: VCO on, loop held, preset switch closed, band kept",
          en === 1'b1 && en_bias === 1'b1 && rst_div === 1'b1 && hold === 1'b1 && rst_pfd === 1'b1 &&
          preset_en === 1'b1 && band === 5'(b) && lock === 1'b0,
          $sformatf("en %b rst_div %b hold %b preset_en %b band %0d", en, rst_div, hold, preset_en, band));
    @(negedge ref_clk);
    reg_addr = 4'd5;
    #1 data = reg_rdata;
    check("STATUS shows REFRESH", data[7:4] == REFRESH && data[0] === 1'b0, $sformatf("STATUS %b", data));
    cycles = 0;
    while (rst_div === 1'b1 && cycles < 100) begin
      @(posedge ref_clk);
      #0.1;
      cycles++;
    end
    check("the first race waits the VCO start time and the settle", cycles >= 44 && cycles <= 46,
          $sformatf("divider released after %0d cycles", cycles));
    wait_state(STANDBY, 3 * 160, cycles);
    #1;
    check("the refresh keeps the new level", refreshed == level - 1 && dut.sequencer.level == refreshed &&
          preset === 3'(refreshed), $sformatf("level %0d, expected %0d", dut.sequencer.level, refreshed));
    check("and returns to STANDBY with the band kept and the preset switch closed",
          dut.sequencer.state === STANDBY && en === 1'b0 && rst_div === 1'b1 && hold === 1'b1 &&
          preset_en === 1'b1 && band === 5'(b),
          $sformatf("state %0d en %b preset_en %b band %0d", dut.sequencer.state, en, preset_en, band));

    // A standby clear in the second race abandons the refresh, and the wake
    // closes the loop on the level kept before it.
    wait_state(REFRESH, 130000, cycles);
    repeat (46 + 136 + 40) @(posedge ref_clk);
    #1;
    check("second refresh racing", dut.sequencer.state === REFRESH && rst_div === 1'b0 &&
          preset !== 3'(refreshed), $sformatf("state %0d rst_div %b preset %0d", dut.sequencer.state, rst_div,
                                               preset));
    write_register(4'd0, 8'b0000_0001);
    wait_state(WAKE, 4, cycles);
    #1;
    check("a standby clear during a refresh goes to WAKE with the level kept",
          dut.sequencer.state === WAKE && preset === 3'(refreshed) && en === 1'b1 && rst_div === 1'b1 &&
          hold === 1'b1 && preset_en === 1'b1 && band === 5'(b),
          $sformatf("state %0d preset %0d rst_div %b", dut.sequencer.state, preset, rst_div));
    wait_state(ACQUIRE, 100, cycles);
    check("WAKE after a refresh waits the VCO start time, then closes", cycles >= 37 && cycles <= 41,
          $sformatf("%0d cycles", cycles));
    wait_state(LOCKED, 400, cycles);
    check("relock after the abandoned refresh", lock === 1'b1 && band === 5'(b),
          $sformatf("state %0d band %0d", dut.sequencer.state, band));

    // STANDBY CLEARED WHILE PARKING
    // Cleared before m reaches 0, the request leaves the loop locked.
    repeat (2500) @(posedge ref_clk);
    write_register(4'd0, 8'b0000_0101);
    wait_state(PARK, 10, cycles);
    repeat (100) @(posedge ref_clk);
    falls = lock_falls;
    write_register(4'd0, 8'b0000_0001);
    wait_state(LOCKED, 10, cycles);
    check("a standby clear in PARK returns to LOCKED", went(PARK, LOCKED) && lock === 1'b1 &&
          dut.spread_path.m != 4'd0, $sformatf("state %0d m %0d", dut.sequencer.state, dut.spread_path.m));
    repeat (4000) @(posedge ref_clk);
    check("and stays there with lock held", dut.sequencer.state === LOCKED && lock_falls == falls,
          $sformatf("state %0d, %0d lock falls", dut.sequencer.state, lock_falls - falls));

    // A standby clear while the VCO starts for a refresh wakes at once.
    write_register(4'd0, 8'b0000_0101);
    wait_state(STANDBY, 40000, cycles);
    wait_state(REFRESH, 130000, cycles);
    repeat (10) @(posedge ref_clk);
    write_register(4'd0, 8'b0000_0001);
    wait_state(WAKE, 4, cycles);
    #1;
    check("a standby clear before the first race goes to WAKE with the level kept",
          dut.sequencer.state === WAKE && dut.sequencer.level == refreshed && preset === 3'(refreshed) &&
          rst_div === 1'b1, $sformatf("state %0d level %0d preset %0d", dut.sequencer.state,
                                      dut.sequencer.level, preset));
    wait_state(LOCKED, 400, cycles);
    check("relock after it", lock === 1'b1 && band === 5'(b), $sformatf("state %0d", dut.sequencer.state));

    // ACQUISITION TIMEOUTS
    // Moving the table by 200 MHz after lock leaves the kept band out of
    // reach, so a standby and wake must time out, search again on the new
    // table and lock.
    write_register(4'd0, 8'b0000_0100);
    wait_state(STANDBY, 40000, cycles);
    f_top = 3.29e9;
    write_register(4'd0, 8'b0000_0000);
    wait_state(ACQUIRE, 100, cycles);
    wait_state(SEARCH, 1300, cycles);
    check("a wake on a band out of reach times out after 10 us", cycles >= 1245 && cycles <= 1252,
          $sformatf("%0d cycles", cycles));
    wait_state(LOCKED, 12000, cycles);
    check("the new search locks on the moved table", lock === 1'b1 && band == expected_band(),
          $sformatf("band %0d, expected %0d", band, expected_band()));

    // A closed loop that never locks gives two timeouts in a row.
    restart(3.49e9);
    stuck = 1'b1;
    wait_state(ACQUIRE, 20000, cycles);
    wait_state(SEARCH, 1300, cycles);
    wait_state(FAIL, 20000, cycles);
    check("two acquisition timeouts in a row end in FAIL", cal_fail === 1'b1 && dut.sequencer.state === FAIL,
          $sformatf("state %0d", dut.sequencer.state));
    @(negedge ref_clk);
    #0.1;
    check("FAIL holds the loop open with the preset on", hold === 1'b1 && preset_en === 1'b1 && rst_div === 1'b1,
          $sformatf("hold %b preset_en %b rst_div %b", hold, preset_en, rst_div));
    repeat (2000) @(posedge ref_clk);
    check("FAIL stays until rst_n", dut.sequencer.state === FAIL, "");

    // BAND 0 TOO SLOW
    restart(2.9e9);
    wait_state(FAIL, 10000, cycles);
    check("a search ending slow on band 0 sets cal_fail", cal_fail === 1'b1 && dut.sequencer.band_code == 0,
          $sformatf("state %0d band %0d", dut.sequencer.state, dut.sequencer.band_code));
    check("band 0 raced once more before failing", end_checked && went(SEARCH, FAIL),
          $sformatf("end check %b, SEARCH to FAIL %b", end_checked, went(SEARCH, FAIL)));

    // BAND 31 TOO FAST
    restart(3.0e9 + 31 * BAND_STEP + 0.30 * KVCO);
    wait_state(FAIL, 12000, cycles);
    check("band 31 still fast at level 0 sets cal_fail", cal_fail === 1'b1 && dut.sequencer.band_code == 31,
          $sformatf("state %0d band %0d level %0d", dut.sequencer.state, dut.sequencer.band_code,
                    dut.sequencer.level));

    // CLOSE TIES
    // Band 20 is 1.5 MHz fast at 1.10 V and band 21 is 38.5 MHz slow; at 0.5
    // ppm resolution on the race the search must still tell them apart.
    restart(3.0e9 + 20 * BAND_STEP + 1.5e6);
    wait_state(REFINE, 10000, cycles);
    check("a band 0.05 % fast is kept", dut.sequencer.band_code == 20,
          $sformatf("band %0d", dut.sequencer.band_code));
    restart(3.0e9 + 21 * BAND_STEP - 1.5e6);
    wait_state(REFINE, 10000, cycles);
    check("a band 0.05 % slow is dropped", dut.sequencer.band_code == 20,
          $sformatf("band %0d", dut.sequencer.band_code));

    // BAND OVERRIDE
    // Override band 12 at level 4 on the first table locks without races, and
    // band 30 on it cannot reach 3 GHz, so it fails after one timeout.
    restart(3.49e9);
    write_register(4'd3, 8'd4);
    write_register(4'd2, 8'h8C);
    wait_state(LOCKED, 2000, cycles);
    check("override band and level lock", lock === 1'b1 && band === 5'd12 && preset === 3'd4,
          $sformatf("band %0d level %0d lock %b", band, preset, lock));
    check("override skips the races", cycles < 125 + 38 + 8 + 2 + 140,
          $sformatf("locked %0d cycles after reset", cycles));
    // With the override a standby request parks without races.
    write_register(4'd0, 8'b0000_0100);
    wait_state(STANDBY, 100, cycles);
    check("override parks straight to STANDBY", went(PARK, STANDBY) && band === 5'd12 && preset === 3'd4,
          $sformatf("state %0d band %0d level %0d", dut.sequencer.state, band, preset));
    refreshed = refreshes;
    repeat (125100) @(posedge ref_clk);
    check("no refresh with the override", refreshes == refreshed && dut.sequencer.state === STANDBY,
          $sformatf("%0d refreshes", refreshes - refreshed));
    write_register(4'd0, 8'b0000_0000);
    wait_state(LOCKED, 400, cycles);
    check("override wake locks", lock === 1'b1, $sformatf("state %0d", dut.sequencer.state));

    restart(3.49e9);
    write_register(4'd2, 8'h9E);
    wait_state(ACQUIRE, 400, cycles);
    wait_state(FAIL, 1300, cycles);
    check("an override band out of reach fails after one timeout", cal_fail === 1'b1 && cycles >= 1245 &&
          cycles <= 1252, $sformatf("state %0d after %0d cycles", dut.sequencer.state, cycles));

    // LOSS WHILE PARKING
    // A slip while m ramps down starts a search, and the standby request
    // still parks the loop once it locks again.
    restart(3.49e9);
    write_register(4'd1, 8'd15);
    write_register(4'd0, 8'b0000_1001);
    wait_state(LOCKED, 12000, cycles);
    wait_m(4'd15, 2500);
    write_register(4'd0, 8'b0000_0101);
    wait_state(PARK, 10, cycles);
    repeat (200) @(posedge ref_clk);
    @(negedge ref_clk);
    skip_edge = 1'b1;
    wait_state(SEARCH, 20, cycles);
    check("a slip in PARK starts a new search", went(PARK, SEARCH) && lock === 1'b0,
          $sformatf("state %0d", dut.sequencer.state));
    wait_state(STANDBY, 60000, cycles);
    check("the standby request parks the loop after the relock", dut.sequencer.state === STANDBY,
          $sformatf("state %0d", dut.sequencer.state));

    // UNUSED ADDRESSES
    restart(3.49e9);
    write_register(4'd0, 8'b0000_1011);
    write_register(4'd1, 8'd9);
    write_register(4'd3, 8'd2);
    write_register(4'd4, 8'd2);
    for (int addr = 0; addr < 5; addr++) begin
      @(negedge ref_clk);
      reg_addr = addr[3:0];
      #1 snapshot[addr] = reg_rdata;
    end
    for (int addr = 6; addr < 16; addr++)
      write_register(addr[3:0], 8'hFF);
    moves = 0;
    for (int addr = 0; addr < 5; addr++) begin
      @(negedge ref_clk);
      reg_addr = addr[3:0];
      #1 if (reg_rdata !== snapshot[addr]) moves++;
    end
    check("writes to addresses 6 to 15 change no register", moves == 0, $sformatf("%0d changed", moves));

    // TRANSITIONS
    check("every transition was taken",
          went(RESET, BIAS) && went(BIAS, START) && went(START, SEARCH) && went(SEARCH, REFINE) &&
          went(REFINE, CLOSE) && went(CLOSE, ACQUIRE) && went(ACQUIRE, LOCKED) && went(LOCKED, SEARCH) &&
          went(LOCKED, PARK) && went(PARK, REFINE) && went(REFINE, STANDBY) && went(STANDBY, WAKE) &&
          went(WAKE, CLOSE) && went(ACQUIRE, SEARCH) && went(ACQUIRE, FAIL) && went(SEARCH, FAIL) &&
          went(REFINE, FAIL) && went(START, CLOSE) && went(PARK, STANDBY) && went(PARK, SEARCH) &&
          went(FAIL, RESET) && went(STANDBY, REFRESH) && went(REFRESH, STANDBY) && went(REFRESH, WAKE) &&
          went(PARK, LOCKED), "");

    summary();
    $finish;
  end

endmodule
