// LC oscillator: frequency from the measured band table, phase integrated between events.
`timescale 1s/1fs

module vco_model (
  input  logic       en,
  input  logic [4:0] band,
  input  logic [2:0] restart_phase,   // eighths of a 1.5 GHz cycle
  input  int         trajectory,      // the vctrl law below has changed
  input  real        v_line,
  input  real        v_slope,
  input  real        v_decay,
  input  real        tau,
  input  real        t_start,
  input  logic       waiting,         // the dividers wait for phase_target
  input  logic       align,           // any phase equal to phase_target modulo 2 cycles will do
  input  real        phase_target,    // VCO cycles
  input  int         request,
  output int         reached,         // set to request when the phase reaches the target
  output real        phase_reached,
  output logic       running
);

  // A band named by +silent_band=N never oscillates, and +vco_dead=1 keeps the
  // whole VCO from starting, for the logic bench's fault cases.
  int   silent_band = -1;
  int   dead        = 0;
  logic live;

  assign live = en && !dead && band != silent_band;

  model_parameters parameters ();

  localparam int  BANDS   = 32;
  localparam int  POINTS  = 13;       // 0.30 to 1.50 V
  localparam real V_FIRST = 0.30;
  localparam real V_STEP  = 0.10;
  localparam real CHUNK_S = 1e-9;     // integration step

  real frequency_table [0:BANDS*POINTS-1];
  real start_s;

  // Law in use since the anchor, copied so that a change can be integrated up to its time.
  real  line, slope, decay, tau_law, t_law;
  logic [4:0] band_law;
  real  t_anchor;
  real  phase_anchor;                 // VCO cycles
  int   generation;
  int   hit;
  int   start_epoch;
  int   start_due;
  logic ready = 1'b0;

  // TABLE
  initial begin
    string file, line_text, extra;
    int    fd, fields, b, index;
    int    seen [0:BANDS*POINTS-1];
    real   v, f;

    if (!$value$plusargs("silent_band=%d", silent_band)) silent_band = -1;
    if (!$value$plusargs("vco_dead=%d", dead)) dead = 0;
    start_s = parameters.value("vco_start_s");
    if (!(start_s >= 0.0))
      $fatal(1, "vco_model: vco_start_s = %g s", start_s);
    file = parameters.table_file("vco_table");
    fd   = parameters.open(file);
    for (int k = 0; k < BANDS * POINTS; k++) seen[k] = 0;
    while ($fgets(line_text, fd)) begin
      line_text = parameters.strip(line_text);
      fields    = $sscanf(line_text, "%d %f %f %s", b, v, f, extra);
      if (fields <= 0) continue;
      index = $rtoi((v - V_FIRST) / V_STEP + 0.5);
      if (fields != 3 || b < 0 || b >= BANDS || index < 0 || index >= POINTS
          || (v - V_FIRST - index * V_STEP) > 1e-6 || (v - V_FIRST - index * V_STEP) < -1e-6
          || !(f > 1e9 && f < 1e10))
        $fatal(1, "vco_model: %s: bad line '%s'", file, line_text);
      frequency_table[b * POINTS + index] = f;
      seen[b * POINTS + index]++;
    end
    $fclose(fd);
    for (int k = 0; k < BANDS * POINTS; k++)
      if (seen[k] != 1)
        $fatal(1, "vco_model: %s: band %0d at %.2f V given %0d times", file, k / POINTS,
               V_FIRST + (k % POINTS) * V_STEP, seen[k]);

    running      = 1'b0;
    phase_anchor = 0.0;
    t_anchor     = 0.0;
    generation   = 0;
    reached      = 0;
    start_epoch  = 0;
    line = 0.0; slope = 0.0; decay = 0.0; tau_law = 1.0; t_law = 0.0;
    band_law = 5'd0;
    ready = 1'b1;
  end

  // TUNING LAW
  // Outside 0.3 to 1.5 V the frequency stays at the table's end value.
  function automatic real frequency(input real v);
    real x;
    int  k, base;
    base = band_law * POINTS;
    x = (v - V_FIRST) / V_STEP;
    k = (x <= 0.0) ? 0 : (x >= POINTS - 1) ? POINTS - 2 : $rtoi(x);
    x = (x <= 0.0) ? 0.0 : (x >= POINTS - 1) ? POINTS - 1 : x;
    return frequency_table[base + k] + (x - k) * (frequency_table[base + k + 1] - frequency_table[base + k]);
  endfunction

  function automatic real vctrl_at(input real t);
    if (decay == 0.0)
      return line + slope * (t - t_law);
    return line + slope * (t - t_law) + decay * $exp(-(t - t_law) / tau_law);
  endfunction

  function automatic real rate(input real t);
    return frequency(vctrl_at(t));
  endfunction

  // PHASE
  // Simpson's rule over steps of at most CHUNK_S. A flat law needs one product.
  function automatic real cycles(input real t0, input real t1);
    int  n;
    real h, sum;
    if (t1 <= t0) return 0.0;
    if (slope == 0.0 && decay == 0.0) return (t1 - t0) * rate(t0);
    n   = 2 * ($rtoi((t1 - t0) / (2.0 * CHUNK_S)) + 1);
    h   = (t1 - t0) / n;
    sum = rate(t0) + rate(t1);
    for (int i = 1; i < n; i++)
      sum += ((i % 2) ? 4.0 : 2.0) * rate(t0 + i * h);
    return sum * h / 3.0;
  endfunction

  function automatic real phase_at(input real t);
    return running ? phase_anchor + cycles(t_anchor, t) : phase_anchor;
  endfunction

  task automatic anchor_now();
    phase_anchor = phase_at($realtime);
    t_anchor     = $realtime;
  endtask

  // HIT PREDICTION
  // The phase is stepped in chunks until the target falls inside one, and the
  // crossing is then solved on the quadratic through the chunk's three rates.
  task automatic predict();
    real target, t, phase, f0, fm, f1, h, chunk, rest, u, a, b, residual;
    generation++;
    if (!running || !waiting) return;
    target = phase_target;
    if (align)
      target = phase_target + 2.0 * $ceil((phase_anchor - phase_target) / 2.0);
    t     = t_anchor;
    phase = phase_anchor;
    h     = CHUNK_S;
    f0    = rate(t);
    if (!(f0 > 0.0) || target - phase > 1e6)
      $fatal(1, "vco_model: no hit for a target %g cycles ahead at %g Hz", target - phase, f0);
    if (slope == 0.0 && decay == 0.0) begin
      u = (target > phase) ? (target - phase) / f0 : 0.0;
      hit <= #(t + u - $realtime) generation;
      return;
    end
    forever begin
      if (target - phase <= 0.0) begin
        u = 0.0;
        break;
      end
      fm    = rate(t + h / 2.0);
      f1    = rate(t + h);
      chunk = h * (f0 + 4.0 * fm + f1) / 6.0;
      if (phase + chunk >= target) begin
        rest = target - phase;
        b = 2.0 * (f1 - 2.0 * fm + f0) / (h * h);
        a = (f1 - f0) / h - b * h;
        u = rest / f0;
        for (int i = 0; i < 4; i++) begin
          residual = f0 * u + a * u * u / 2.0 + b * u * u * u / 3.0 - rest;
          u = u - residual / (f0 + a * u + b * u * u);
        end
        u = (u < 0.0) ? 0.0 : (u > h) ? h : u;
        break;
      end
      phase = phase + chunk;
      t     = t + h;
      f0    = f1;
    end
    hit <= #(t + u - $realtime) generation;
  endtask

  always @(hit)
    if (hit == generation && running && waiting) begin
      anchor_now();
      phase_reached = phase_anchor;
      reached       = request;
    end

  // EVENTS
  always @(trajectory) begin
    wait (ready);
    anchor_now();
    line    = v_line;
    slope   = v_slope;
    decay   = v_decay;
    tau_law = tau;
    t_law   = t_start;
    predict();
  end

  always @(band) begin
    wait (ready);
    anchor_now();
    band_law = band;
    predict();
  end

  always @(request, waiting) begin
    wait (ready);
    anchor_now();
    predict();
  end

  // START AND STOP
  // The oscillation builds up for vco_start_s after en, or after leaving a silent
  // band, and the restart phase sets where the first 1.5 GHz edge falls in the cycle.
  always @(posedge live) begin
    wait (ready);
    start_epoch++;
    start_due <= #(start_s) start_epoch;
  end

  always @(start_due)
    if (start_due == start_epoch && live && !running) begin
      real offset;
      offset       = 2.0 * restart_phase / 8.0 - phase_anchor;
      phase_anchor = phase_anchor + offset - 2.0 * $floor(offset / 2.0);
      t_anchor     = $realtime;
      running      = 1'b1;
      predict();
    end

  always @(negedge live) begin
    wait (ready);
    anchor_now();
    running = 1'b0;
    start_epoch++;
    generation++;
  end

endmodule
