// Loop filter R-C1 in parallel with C2, solved exactly for a constant current between events.
`timescale 1s/1fs

module lpf_model (
  input  real  i_pump,       // into vctrl
  input  logic tie,          // vctrl held by the preset switch or forced to a rail
  input  real  v_tie,
  input  logic ref_clk,      // vctrl is published on every edge for the comparators
  output real  vctrl,
  output int   trajectory,   // counts changes of the law below
  output real  v_line,       // vctrl(t) = v_line + v_slope (t - t_start) + v_decay exp(-(t - t_start) / tau)
  output real  v_slope,
  output real  v_decay,
  output real  tau,
  output real  t_start
);

  model_parameters parameters ();

  localparam real REFRESH_S = 200e-12;  // vctrl step while the pump runs
  localparam real PUMPING_A = 1e-6;

  real  r, c1, c2, c_total, c_series, vdd_v;
  real  v1;                  // C1 top plate at t_start
  real  v2;                  // vctrl at t_start
  real  current;
  logic tied;
  real  v_held;
  logic pumping;
  logic ready = 1'b0;

  initial begin
    real v0;
    r     = parameters.value("r_ohm");
    c1    = parameters.value("c1_f");
    c2    = parameters.value("c2_f") + parameters.value("c_vco_f");
    vdd_v = parameters.value("vdd_v");
    if (!(r > 0.0 && c1 > 0.0 && c2 > 0.0 && vdd_v > 0.0))
      $fatal(1, "lpf_model: R, C1, C2 and VDD must be positive");
    c_total  = c1 + c2;
    c_series = c1 * c2 / c_total;
    if (!$value$plusargs("vctrl0=%f", v0)) v0 = 0.0;
    v1         = v0;
    v2         = v0;
    current    = 0.0;
    tied       = 1'b0;
    v_held     = 0.0;
    t_start    = 0.0;
    trajectory = 0;
    publish_law();
    vctrl      = v2;
    ready      = 1'b1;
  end

  // NETWORK
  // With a constant current I the charge q = C1 v1 + C2 v2 ramps at I, and the
  // difference d = v2 - v1 settles to I R C1 / (C1 + C2) with tau = R C1 C2 / (C1 + C2).
  // With vctrl held, C1 charges through R alone.
  function automatic real difference_at(input real t);
    real d_end;
    d_end = current * r * c1 / c_total;
    return d_end + (v2 - v1 - d_end) * $exp(-(t - t_start) / (r * c_series));
  endfunction

  function automatic real vctrl_at(input real t);
    if (tied) return v_held;
    return (c1 * v1 + c2 * v2 + current * (t - t_start) + c1 * difference_at(t)) / c_total;
  endfunction

  function automatic real c1_voltage_at(input real t);
    if (tied) return v_held + (v1 - v_held) * $exp(-(t - t_start) / (r * c1));
    return (c1 * v1 + c2 * v2 + current * (t - t_start) - c2 * difference_at(t)) / c_total;
  endfunction

  task automatic publish_law();
    real d_end;
    if (tied) begin
      v_line  = v_held;
      v_slope = 0.0;
      v_decay = 0.0;
      tau     = r * c1;
    end else begin
      d_end   = current * r * c1 / c_total;
      v_line  = (c1 * v1 + c2 * v2 + c1 * d_end) / c_total;
      v_slope = current / c_total;
      v_decay = c1 * (v2 - v1 - d_end) / c_total;
      tau     = r * c_series;
    end
    pumping = !tied && (current > PUMPING_A || current < -PUMPING_A);
    trajectory++;
  endtask

  // EVENTS
  always @(i_pump, tie, v_tie) begin
    real v1_now, v2_now;
    wait (ready);
    // Re-anchor only when time has moved. A second event at the same instant would
    // otherwise round vctrl by one ulp and re-trigger the pump model forever.
    if ($realtime != t_start) begin
      v1_now  = c1_voltage_at($realtime);
      v2_now  = vctrl_at($realtime);
      v1      = v1_now;
      v2      = v2_now;
      t_start = $realtime;
    end
    current = i_pump;
    tied    = tie;
    v_held  = v_tie;
    if (tied) v2 = v_held;
    publish_law();
    vctrl = v2;
  end

  always @(posedge ref_clk) if (ready) vctrl = vctrl_at($realtime);

  always begin
    wait (pumping);
    #(REFRESH_S) vctrl = vctrl_at($realtime);
  end

  // RAILS
  always @(vctrl)
    assert (vctrl >= 0.0 && vctrl <= vdd_v)
      else $error("lpf_model: vctrl = %g V is outside the rails", vctrl);

endmodule
