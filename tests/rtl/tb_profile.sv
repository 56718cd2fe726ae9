`timescale 1ns/1ps

module tb_profile;

  `include "checks.svh"

  localparam int PERIOD = 1920;

  logic       ref_clk      = 1'b0;
  logic       rst_n        = 1'b0;
  logic       update       = 1'b1;
  logic       run          = 1'b1;
  logic       spread_en    = 1'b0;
  logic       m_hold       = 1'b0;
  logic [3:0] m_hold_value = 4'd0;
  logic       mode_request = 1'b0;
  logic [3:0] m;
  logic       mode;

  profile dut (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .update       (update),
    .run          (run),
    .spread_en    (spread_en),
    .m_hold       (m_hold),
    .m_hold_value (m_hold_value),
    .m_ceiling    (4'd15),
    .mode_request (mode_request),
    .m            (m),
    .mode         (mode)
  );

  always #4 ref_clk = ~ref_clk;

  // Every ref edge is an update edge here, with inputs changed on the falling edge
  task automatic next_update();
    @(posedge ref_clk);
    #1;
  endtask

  // Runs updates until m is wanted, at most 2000, and clears ok if m moves by
  // more than one level or two moves come closer than 64 updates.
  task automatic ramp_to(input int wanted, output int updates, output bit ok);
    int previous;
    int last_move;
    previous  = m;
    last_move = -64;
    updates   = 0;
    ok        = 1'b1;
    while (m != wanted && updates < 2000) begin
      next_update();
      updates++;
      if (m != previous) begin
        if ((m != previous + 1 && m != previous - 1) || updates - last_move < 64) ok = 1'b0;
        last_move = updates;
      end
      previous = m;
    end
  endtask

  function automatic int triangle(input int update_index);
    int level;
    level = (update_index / 64) % 30;
    return level <= 15 ? level : 30 - level;
  endfunction

  initial begin
    int    mismatches;
    int    peak;
    int    count;
    int    previous;
    bit    ramp_ok;
    bit    early_switch;
    string detail;

    #10 rst_n = 1'b1;
    @(negedge ref_clk);

    // TRIANGLE
    // Two periods from the start of spreading must follow 0, 1, .. 15, 14, .. 1
    // with 64 updates a level. The m = 0 before the first update counts as the
    // first of those 64, so update k shows the level of update k + 1.
    spread_en  = 1'b1;
    mismatches = 0;
    peak       = 0;
    detail     = "";
    for (int k = 0; k < 2 * PERIOD; k++) begin
      next_update();
      if (m != triangle(k + 1)) begin
        if (mismatches == 0)
          detail = $sformatf("update %0d: m = %0d, expected %0d", k, m, triangle(k + 1));
        mismatches++;
      end
      if (m > peak) peak = m;
    end
    check("triangle period is 1920 updates", mismatches == 0, detail);
    check("m peaks at 15", peak == 15, $sformatf("peak %0d", peak));

    // HOLD
    // Hold set on the way up at m = 5 climbs to M_HOLD at the profile's rate.
    while (m != 4'd5) next_update();
    @(negedge ref_clk);
    m_hold       = 1'b1;
    m_hold_value = 4'd15;
    ramp_to(15, count, ramp_ok);
    check("hold climbs to 15 one level per 64 updates", ramp_ok && m == 4'd15,
          $sformatf("m = %0d after %0d updates", m, count));
    check("the climb from 5 takes 10 steps of 64 updates", count > 9 * 64 && count <= 10 * 64,
          $sformatf("%0d updates", count));
    count = 0;
    repeat (500) begin
      next_update();
      if (m != 4'd15) count++;
    end
    check("hold keeps m = 15", count == 0, $sformatf("%0d updates off 15", count));

    // MODE CHANGE WHILE HELD
    // The request overrides the hold, m ramps down one level per 64 updates,
    // the mode switches at m = 0 and the hold then returns m to M_HOLD.
    @(negedge ref_clk);
    mode_request = 1'b1;
    ramp_ok      = 1'b1;
    early_switch = 1'b0;
    previous     = m;
    count        = 0;
    while (mode != 1'b1 && count < 2000) begin
      next_update();
      count++;
      if (mode == 1'b1 && previous != 0) early_switch = 1'b1;
      if (m != previous && (m != previous - 1 || count % 64 != 0)) ramp_ok = 1'b0;
      previous = m;
    end
    check("mode change ramps m down at one level per 64 updates", ramp_ok,
          $sformatf("left the ramp at update %0d", count));
    check("mode switches only at m = 0", mode == 1'b1 && !early_switch && m == 4'd0,
          $sformatf("mode %0d, m %0d, after %0d updates", mode, m, count));
    check("hand-over takes 15 x 64 + 1 updates", count == 15 * 64 + 1,
          $sformatf("%0d updates", count));
    ramp_to(15, count, ramp_ok);
    check("hold climbs back to 15 after the change one level per 64 updates", ramp_ok && m == 4'd15,
          $sformatf("m = %0d after %0d updates", m, count));
    check("the climb back takes 15 steps of 64 updates", count == 15 * 64,
          $sformatf("%0d updates", count));

    // M_HOLD WRITES
    // A new level is reached at the same rate, down and then up.
    @(negedge ref_clk);
    m_hold_value = 4'd9;
    ramp_to(9, count, ramp_ok);
    check("a lower M_HOLD is reached one level per 64 updates", ramp_ok && m == 4'd9 && count == 6 * 64,
          $sformatf("m = %0d after %0d updates", m, count));
    @(negedge ref_clk);
    m_hold_value = 4'd12;
    ramp_to(12, count, ramp_ok);
    check("a higher M_HOLD is reached one level per 64 updates", ramp_ok && m == 4'd12 && count == 3 * 64,
          $sformatf("m = %0d after %0d updates", m, count));
    count = 0;
    repeat (300) begin
      next_update();
      if (m != 4'd12) count++;
    end
    check("m stays at the new M_HOLD", count == 0, $sformatf("%0d updates off 12", count));
    @(negedge ref_clk);
    m_hold_value = 4'd15;
    ramp_to(15, count, ramp_ok);

    // STOP
    // Clearing spread_en ramps m down and leaves it at 0, and hold is ignored.
    @(negedge ref_clk);
    spread_en = 1'b0;
    count     = 0;
    while (m != 4'd0 && count < 2000) begin
      next_update();
      count++;
    end
    check("stop ramps down to m = 0", m == 4'd0 && count == 15 * 64,
          $sformatf("m = %0d after %0d updates", m, count));
    count = 0;
    repeat (200) begin
      next_update();
      if (m != 4'd0) count++;
    end
    check("m stays 0 while stopped, hold set", count == 0, $sformatf("%0d updates off 0", count));

    // RESTART AND CHANGE BACK
    // With hold cleared, spreading restarts from m = 0, and a change back to
    // PI mode at m = 0 with spreading off applies on the next update.
    @(negedge ref_clk);
    mode_request = 1'b0;
    next_update();
    check("change with spreading off applies at once", mode == 1'b0, $sformatf("mode %0d", mode));
    @(negedge ref_clk);
    m_hold    = 1'b0;
    spread_en = 1'b1;
    mismatches = 0;
    for (int k = 0; k < PERIOD; k++) begin
      next_update();
      if (m != triangle(k + 1)) mismatches++;
    end
    check("spreading restarts from m = 0", mismatches == 0, $sformatf("%0d mismatches", mismatches));

    // CODES STILL
    // With run low m waits at 0 and a mode request applies at once, so the
    // spread starts from m = 0 when the codes start.
    while (m != 4'd9) next_update();
    @(negedge ref_clk);
    run          = 1'b0;
    mode_request = 1'b1;
    next_update();
    check("run low returns m to 0 at once", m == 4'd0, $sformatf("m = %0d", m));
    check("run low applies a mode request at once", mode == 1'b1, $sformatf("mode %0d", mode));
    count = 0;
    repeat (300) begin
      next_update();
      if (m != 4'd0) count++;
    end
    check("m stays 0 while run is low", count == 0, $sformatf("%0d updates off 0", count));
    @(negedge ref_clk);
    run = 1'b1;
    mismatches = 0;
    for (int k = 0; k < 200; k++) begin
      next_update();
      if (m != triangle(k + 1)) mismatches++;
    end
    check("spreading starts from m = 0 when run rises", mismatches == 0,
          $sformatf("%0d mismatches", mismatches));

    // HOLD WITH CODES STILL
    // The loop benches' start: with run low a hold takes M_HOLD at once, and
    // m stays there when run rises.
    @(negedge ref_clk);
    run          = 1'b0;
    m_hold       = 1'b1;
    m_hold_value = 4'd15;
    next_update();
    check("hold with run low gives M_HOLD at once", m == 4'd15, $sformatf("m = %0d", m));
    @(negedge ref_clk);
    run   = 1'b1;
    count = 0;
    repeat (200) begin
      next_update();
      if (m != 4'd15) count++;
    end
    check("m stays at M_HOLD when run rises", count == 0, $sformatf("%0d updates off 15", count));

    summary();
    $finish;
  end

endmodule
