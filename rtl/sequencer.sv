// Start-up, band search, lock, standby and failure sequencing on ref_clk.
`timescale 1ns/1ps

module sequencer #(
  parameter int BIAS_CYCLES       = 125,    // bias settle, 1 us
  parameter int VCO_START_CYCLES  = 38,     // VCO start time, 0.3 us
  parameter int TIMEOUT_CYCLES    = 1250,   // acquisition timeout, 10 us
  parameter int SETTLE_CYCLES     = 8,      // band or level change before a race
  parameter int DIV12_LEAD_HALVES = 0,      // divider release ahead of its first fb edge, half periods
  parameter int REFRESH_CYCLES    = 125000  // preset refresh period in standby, 1 ms
) (
  input  logic       ref_clk,
  input  logic       rst_n,            // synchronised to ref_clk
  input  logic       race_done,        // fb domain
  input  logic       fb_seen,          // fb domain, the race has counted an fb edge
  input  logic       reference_lost,   // synchronised watchdog flag
  input  logic       stable,
  input  logic       slip,
  input  logic       window_ok,
  input  logic       standby_request,
  input  logic       band_override,
  input  logic [4:0] override_band,
  input  logic [2:0] override_level,
  input  logic       m_zero,
  output logic [3:0] state,
  output logic       en_bias,
  output logic       en,
  output logic       rst_div,
  output logic       rst_pfd,
  output logic       hold,
  output logic       preset_en,
  output logic [2:0] preset,
  output logic [4:0] band,
  output logic       run,
  output logic       tracking,         // counts compared by the lock detector
  output logic       lock,
  output logic       cal_fail,
  output logic [3:0] m_ceiling         // m allowed by the spreading path, rises from lock
);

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

  // Ref cycles from the divider release to the edge its first fb edge meets
  localparam int LEAD_CYCLES = (DIV12_LEAD_HALVES + 1) / 2;
  localparam int RACE_SAMPLE = LEAD_CYCLES + 127;
  localparam int CLOSE_EDGE  = SETTLE_CYCLES + LEAD_CYCLES;
  localparam int WAKE_CLOSE  = LEAD_CYCLES > 0 ? LEAD_CYCLES : 1;
  localparam int TIMER_BITS  = $clog2(REFRESH_CYCLES) > 16 ? $clog2(REFRESH_CYCLES) : 16;

  typedef logic [TIMER_BITS-1:0] count_t;

  logic [3:0]  state_next;
  count_t      timer;
  count_t      timer_next;
  logic        released;               // divider running in a race
  logic        released_next;
  logic [2:0]  bit_index;
  logic [2:0]  bit_next;
  logic [4:0]  band_code;
  logic [4:0]  band_next;
  logic [2:0]  level;
  logic [2:0]  level_next;
  logic [2:0]  kept_level;             // level restored when a refresh is abandoned
  logic [2:0]  kept_level_next;
  logic        race_fast;
  logic        race_fast_next;
  logic        silent;                 // the last race counted no fb edge
  logic        silent_next;
  logic        rerun;                  // the present race repeats a silent one
  logic        rerun_next;
  logic        timed_out;
  logic        timed_out_next;
  logic        end_check;              // the extra race at band 0
  logic        end_check_next;
  logic        parking;                // refinement ends in standby
  logic        parking_next;
  logic        div_hold;
  logic        div_hold_next;
  logic        loop_open;
  logic        loop_open_next;
  logic        div_hold_fall;
  logic [4:0]  trial_band;
  logic [2:0]  trial_level;
  logic [4:0]  trial_band_next;
  logic [2:0]  trial_level_next;
  logic [4:0]  race_result_band;
  logic [2:0]  race_result_level;

  // TRIALS
  // The band search keeps a bit when the trial band is still fast, so it ends
  // on the slowest fast band (band 31 is the slowest). Refinement clears a
  // level bit when the band is still fast there, so it ends on the lowest fast level.
  assign trial_band        = end_check ? band_code : band_code | (5'd1 << bit_index);
  assign trial_level       = level & ~(3'd1 << bit_index);
  assign race_result_band  = race_fast ? trial_band : band_code;
  assign race_result_level = race_fast ? trial_level : level;
  assign trial_band_next   = end_check_next ? band_next : band_next | (5'd1 << bit_next);
  assign trial_level_next  = level_next & ~(3'd1 << bit_next);

  // NEXT STATE
  // Each state names its steps in the flags below, which are applied after the
  // case in a fixed order.
  logic calibrate;                     // full search, or the override band
  logic refine;
  logic failing;
  logic opening;
  logic waking;
  logic lost;                          // loss of lock in LOCKED or PARK

  always_comb begin
    state_next      = state;
    timer_next      = timer + 1'b1;
    released_next   = released;
    bit_next        = bit_index;
    band_next       = band_code;
    level_next      = level;
    kept_level_next = kept_level;
    race_fast_next  = race_fast;
    silent_next     = silent;
    rerun_next      = rerun;
    timed_out_next  = timed_out;
    end_check_next  = end_check;
    parking_next    = parking;
    div_hold_next   = div_hold;
    loop_open_next  = loop_open;
    calibrate       = 1'b0;
    refine          = 1'b0;
    failing         = 1'b0;
    opening         = 1'b0;
    waking          = 1'b0;
    lost            = slip || !window_ok || reference_lost;

    case (state)
      RESET: begin
        state_next = BIAS;
        timer_next = '0;
      end

      BIAS:
        if (timer == count_t'(BIAS_CYCLES - 1)) begin
          state_next = START;
          timer_next = '0;
        end

      START:
        if (timer == count_t'(VCO_START_CYCLES - 1))
          calibrate = 1'b1;

      // A standby clear abandons a refresh and restores the level it started
      // from, so a wake never waits for the races.
      SEARCH, REFINE, REFRESH:
        if (state == REFRESH && !standby_request) begin
          waking     = 1'b1;
          level_next = kept_level;
        end else if (!released) begin
          if (timer == count_t'(SETTLE_CYCLES - 1)) begin
            released_next = 1'b1;
            timer_next    = '0;
            div_hold_next = 1'b0;
          end
        end else begin
          // The terminal flag is sampled directly on the 128th ref edge after
          // the one the first fb edge meets, so it gives the sign of the
          // frequency error.
          if (timer == count_t'(RACE_SAMPLE)) begin
            race_fast_next = race_done;
            silent_next    = !fb_seen;
          end
          if (timer == count_t'(RACE_SAMPLE + 1)) begin
            released_next = 1'b0;
            timer_next    = '0;
            div_hold_next = 1'b1;
            rerun_next    = 1'b0;
            // A race that counted no fb edge says nothing about the band, and the
            // VCO may have stopped, so it runs again once after the VCO start time.
            if (silent) begin
              if (rerun)
                failing = 1'b1;
              else begin
                rerun_next = 1'b1;
                timer_next = count_t'(-VCO_START_CYCLES);
              end
            end else if (state == SEARCH && end_check) begin
              // band 0 raced on its own, because the binary search never tries it
              if (race_fast) refine  = 1'b1;
              else           failing = 1'b1;
            end else if (state == SEARCH) begin
              band_next = race_result_band;
              if (bit_index != 3'd0)            bit_next       = bit_index - 3'd1;
              else if (race_result_band == 5'd0) end_check_next = 1'b1;
              else                               refine         = 1'b1;
            end else begin
              level_next = race_result_level;
              if (bit_index != 3'd0)
                bit_next = bit_index - 3'd1;
              else if (race_result_level == 3'd0) begin
                // Still fast at 0.85 V puts the lock point too near vlow for the
                // spread's swing, so the next, slower band is refined.
                if (band_code == 5'd31)
                  failing = 1'b1;
                else begin
                  band_next = band_code + 5'd1;
                  refine    = 1'b1;
                end
              end else if (parking && standby_request) begin
                state_next   = STANDBY;
                parking_next = 1'b0;
              end else begin
                state_next   = CLOSE;
                parking_next = 1'b0;
              end
            end
          end
        end

      // The aligned edge comes CLOSE_EDGE cycles after entry. The divider is
      // released LEAD_CYCLES before it, and a falling-edge copy takes off an
      // odd half period. The pump opens on the rising edge before it.
      CLOSE: begin
        if (timer == count_t'(CLOSE_EDGE - LEAD_CYCLES))
          div_hold_next = 1'b0;
        if (timer == count_t'(CLOSE_EDGE - 1))
          loop_open_next = 1'b0;
        if (timer == count_t'(CLOSE_EDGE)) begin
          state_next = ACQUIRE;
          timer_next = '0;
        end
      end

      // A standby request already waiting sends the loop to PARK, and lock
      // stays low.
      ACQUIRE:
        if (reference_lost)
          calibrate = 1'b1;
        else if (stable) begin
          state_next     = standby_request ? PARK : LOCKED;
          timed_out_next = 1'b0;
        end else if (timer == count_t'(TIMEOUT_CYCLES - 1)) begin
          if (timed_out || band_override)
            failing = 1'b1;
          else begin
            timed_out_next = 1'b1;
            calibrate      = 1'b1;
          end
        end

      LOCKED:
        if (lost)
          calibrate = 1'b1;
        else if (standby_request)
          state_next = PARK;

      // With the override the pump is held one cycle before en falls, so hold
      // and rst_pfd are high first.
      PARK:
        if (lost)
          calibrate = 1'b1;
        else if (!standby_request) begin
          state_next     = LOCKED;
          loop_open_next = 1'b0;
        end else if (m_zero) begin
          if (band_override) begin
            loop_open_next = 1'b1;
            if (loop_open) begin
              opening    = 1'b1;
              state_next = STANDBY;
            end
          end else begin
            opening      = 1'b1;
            refine       = 1'b1;
            parking_next = 1'b1;
          end
        end

      // The override level is never refreshed. A refresh waits the VCO start
      // time before its first settle, so its timer starts that many cycles
      // below zero.
      STANDBY:
        if (!standby_request)
          waking = 1'b1;
        else if (!band_override && timer == count_t'(REFRESH_CYCLES - 1)) begin
          refine          = 1'b1;
          parking_next    = 1'b1;
          kept_level_next = level;
          timer_next      = count_t'(-VCO_START_CYCLES);
        end

      // A wake skips the settling part of CLOSE.
      WAKE:
        if (timer == count_t'(VCO_START_CYCLES - 1)) begin
          state_next = CLOSE;
          timer_next = count_t'(CLOSE_EDGE - WAKE_CLOSE);
        end

      FAIL: ;

      default: failing = 1'b1;
    endcase

    // STEPS
    if (calibrate || failing)
      opening = 1'b1;
    if (opening) begin
      loop_open_next = 1'b1;
      div_hold_next  = 1'b1;
      released_next  = 1'b0;
      timer_next     = '0;
    end
    if (calibrate || failing || refine || waking)
      rerun_next = 1'b0;
    if (calibrate) begin
      end_check_next = 1'b0;
      parking_next   = 1'b0;
      if (band_override) begin
        state_next = CLOSE;
        band_next  = override_band;
        level_next = override_level;
      end else begin
        state_next = SEARCH;
        band_next  = 5'd0;
        bit_next   = 3'd4;
      end
    end
    if (refine) begin
      state_next     = state == STANDBY || state == REFRESH ? REFRESH : REFINE;
      end_check_next = 1'b0;
      bit_next       = 3'd2;
      level_next     = 3'd7;
    end
    if (waking) begin
      state_next    = WAKE;
      timer_next    = '0;
      released_next = 1'b0;
      div_hold_next = 1'b1;
      parking_next  = 1'b0;
    end
    if (failing)
      state_next = FAIL;
  end

  // STATE REGISTERS
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state      <= RESET;
      timer      <= '0;
      released   <= 1'b0;
      bit_index  <= 3'd4;
      band_code  <= 5'd0;
      level      <= 3'd7;
      kept_level <= 3'd7;
      race_fast  <= 1'b0;
      silent     <= 1'b0;
      rerun      <= 1'b0;
      timed_out  <= 1'b0;
      end_check  <= 1'b0;
      parking    <= 1'b0;
      div_hold   <= 1'b1;
      loop_open  <= 1'b1;
    end else begin
      state      <= state_next;
      timer      <= timer_next;
      released   <= released_next;
      bit_index  <= bit_next;
      band_code  <= band_next;
      level      <= level_next;
      kept_level <= kept_level_next;
      race_fast  <= race_fast_next;
      silent     <= silent_next;
      rerun      <= rerun_next;
      timed_out  <= timed_out_next;
      end_check  <= end_check_next;
      parking    <= parking_next;
      div_hold   <= div_hold_next;
      loop_open  <= loop_open_next;
    end

  // OUTPUT REGISTERS
  logic searching_next;
  logic refining_next;
  logic closed_next;                   // locked, codes running

  assign searching_next = state_next == START || state_next == SEARCH;
  assign refining_next  = state_next == REFINE || state_next == REFRESH;
  assign closed_next    = state_next == LOCKED || state_next == PARK;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      en_bias  <= 1'b0;
      en       <= 1'b0;
      band     <= 5'd0;
      preset   <= 3'd7;
      run      <= 1'b0;
      tracking <= 1'b0;
      lock     <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      en_bias  <= state_next != RESET;
      en       <= state_next != RESET && state_next != BIAS && state_next != STANDBY;
      band     <= searching_next ? trial_band_next : band_next;
      preset   <= searching_next ? 3'd7 : refining_next ? trial_level_next : level_next;
      run      <= closed_next;
      tracking <= closed_next || state_next == ACQUIRE;
      lock     <= state_next == LOCKED || (state_next == PARK && lock);
      cal_fail <= state_next == FAIL;
    end

  // m CEILING
  // One step each 128 ref cycles (64 updates) from lock, the profile's own rate.
  logic [6:0] ceiling_timer;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      m_ceiling     <= 4'd0;
      ceiling_timer <= 7'd0;
    end else if (!closed_next) begin
      m_ceiling     <= 4'd0;
      ceiling_timer <= 7'd0;
    end else begin
      ceiling_timer <= ceiling_timer + 7'd1;
      if (ceiling_timer == 7'd127 && m_ceiling != 4'd15)
        m_ceiling <= m_ceiling + 4'd1;
    end

  // HALF-PERIOD RELEASE
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) div_hold_fall <= 1'b1;
    else        div_hold_fall <= div_hold;

  assign rst_div = DIV12_LEAD_HALVES % 2 == 1 ? div_hold_fall : div_hold;

  // LOOP RELEASE
  // rst_pfd, hold and the preset switch open on the last ref rise that has no
  // fb partner, a whole period before the first aligned edge. The PFD counts an
  // edge only about 0.4 ns after rst falls, and fb may come 0.37 ns ahead of the
  // aligned edge, so the half period after a falling-edge release was too tight.
  assign rst_pfd   = loop_open;
  assign hold      = loop_open;
  assign preset_en = loop_open;

endmodule
