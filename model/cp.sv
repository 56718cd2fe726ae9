// Charge pump: measured currents and delivered charge law, leakage, window comparators.
`timescale 1s/1fs

module cp_model (
  input  logic       up,
  input  logic       dn,
  input  logic       hold,      // pump steered to its dummy
  input  logic       en_bias,
  input  logic [1:0] icp_trim,
  input  real        vctrl,
  output real        i_pump,    // into the vctrl node
  output logic       vlow,
  output logic       vhigh
);

  model_parameters parameters ();

  localparam int  POINTS  = 26;     // 0.30 to 1.55 V
  localparam real V_FIRST = 0.30;
  localparam real V_STEP  = 0.05;
  localparam real V_LOW   = 0.5;    // window comparator thresholds
  localparam real V_HIGH  = 1.2;
  localparam int  CHARGE_POINTS = 64;

  real  up_table [0:POINTS-1];
  real  down_table [0:POINTS-1];
  real  leak_a;
  real  vdd_v;
  real  reset_s;
  real  v_curve;                    // vctrl at which the charge curve was taken
  real  error_table [0:CHARGE_POINTS-1];
  real  charge_table [0:CHARGE_POINTS-1];
  int   charge_points;
  logic ready = 1'b0;

  // TABLE
  initial begin
    string file, line, extra;
    int    fd, fields, index;
    int    seen [0:POINTS-1];
    real   v, i_up, i_dn;

    leak_a = parameters.value("leak_a");
    vdd_v  = parameters.value("vdd_v");
    file   = parameters.table_file("pump_table");
    fd     = parameters.open(file);
    for (int k = 0; k < POINTS; k++) seen[k] = 0;
    while ($fgets(line, fd)) begin
      line   = parameters.strip(line);
      fields = $sscanf(line, "%f %f %f %s", v, i_up, i_dn, extra);
      if (fields <= 0) continue;
      index = $rtoi((v - V_FIRST) / V_STEP + 0.5);
      if (fields != 3 || index < 0 || index >= POINTS
          || (v - V_FIRST - index * V_STEP) > 1e-6 || (v - V_FIRST - index * V_STEP) < -1e-6)
        $fatal(1, "cp_model: %s: bad line '%s'", file, line);
      if (i_up < 0.0 || i_dn < 0.0)
        $fatal(1, "cp_model: %s: negative pump current at %g V", file, v);
      up_table[index]   = i_up;
      down_table[index] = i_dn;
      seen[index]++;
    end
    $fclose(fd);
    for (int k = 0; k < POINTS; k++)
      if (seen[k] != 1)
        $fatal(1, "cp_model: %s: %.2f V given %0d times", file, V_FIRST + k * V_STEP, seen[k]);
    read_charge_curve();
    ready = 1'b1;
  end

  // Charge per event against phase error at trim 01, fb later than ref positive.
  task automatic read_charge_curve();
    string file, line, extra;
    int    fd, fields;
    real   error, charge;

    reset_s       = parameters.value("pfd_reset_s");
    v_curve       = parameters.value("vctrl_lock_v");
    file          = parameters.table_file("charge_curve");
    fd            = parameters.open(file);
    charge_points = 0;
    while ($fgets(line, fd)) begin
      line   = parameters.strip(line);
      fields = $sscanf(line, "%f %f %s", error, charge, extra);
      if (fields <= 0) continue;
      if (fields != 2 || charge_points >= CHARGE_POINTS
          || (charge_points > 0 && error <= error_table[charge_points-1]))
        $fatal(1, "cp_model: %s: bad line '%s'", file, line);
      error_table[charge_points]  = error;
      charge_table[charge_points] = charge;
      charge_points++;
    end
    $fclose(fd);
    if (charge_points < 5 || error_table[0] >= 0.0 || error_table[charge_points-1] <= 0.0)
      $fatal(1, "cp_model: %s: %0d points do not span zero", file, charge_points);
  endtask

  // CURRENT LAWS
  // Above the sweep the up current falls linearly to zero at VDD, and below it the
  // down current falls to zero at ground, so vctrl can approach a rail but not cross it.
  function automatic real interpolate(input logic down, input real v);
    real x, low, high;
    int  k;
    x = (v - V_FIRST) / V_STEP;
    k = (x <= 0.0) ? 0 : (x >= POINTS - 1) ? POINTS - 2 : $rtoi(x);
    x = (x <= 0.0) ? 0.0 : (x >= POINTS - 1) ? POINTS - 1 : x;
    low  = down ? down_table[k] : up_table[k];
    high = down ? down_table[k+1] : up_table[k+1];
    return low + (x - k) * (high - low);
  endfunction

  function automatic real i_up(input real v);
    real v_last;
    v_last = V_FIRST + (POINTS - 1) * V_STEP;
    if (v <= v_last) return interpolate(1'b0, v);
    if (v >= vdd_v)  return 0.0;
    return up_table[POINTS-1] * (vdd_v - v) / (vdd_v - v_last);
  endfunction

  function automatic real i_dn(input real v);
    if (v >= V_FIRST) return interpolate(1'b1, v);
    if (v <= 0.0)     return 0.0;
    return down_table[0] * v / V_FIRST;
  endfunction

  // Leakage is taken at the lock point. It fades out towards the rail it pulls to
  // in the same way as the pump currents, because no junction leaks past its rail.
  function automatic real leakage(input real v);
    real v_last;
    v_last = V_FIRST + (POINTS - 1) * V_STEP;
    if (leak_a < 0.0 && v < V_FIRST) return (v <= 0.0) ? 0.0 : leak_a * v / V_FIRST;
    if (leak_a > 0.0 && v > v_last) return (v >= vdd_v) ? 0.0 : leak_a * (vdd_v - v) / (vdd_v - v_last);
    return leak_a;
  endfunction

  // Trim units of the cell: 20, 25, 28 and 31 against 25 at code 01, where the sweep is taken.
  function automatic real trim(input logic [1:0] code);
    case (code)
      2'b00:   return 0.80;
      2'b01:   return 1.00;
      2'b10:   return 1.12;
      default: return 1.24;
    endcase
  endfunction

  function automatic real curve(input real error);
    int k;
    k = 0;
    while (k < charge_points - 2 && error > error_table[k+1]) k++;
    return charge_table[k] + (error - error_table[k]) * (charge_table[k+1] - charge_table[k])
                             / (error_table[k+1] - error_table[k]);
  endfunction

  // CHARGE LAW
  // An event with error e, taken at vctrl v with I the DC current of the side that leads, delivers
  //   q(e, v) = (curve(e) - curve(0)) * I(v) / I(v_curve)
  // The flops alone give I(v) e, so the rest is added over the reset overlap, once the second
  // flop has set and e is known. Past the ends of the curve the rest is held at its end value.
  // The curve's charge at zero error is left out. It sets a static phase offset, which pfd_cp
  // reports, and not the settling of the loop.
  function automatic real rest_of_charge(input real error, input real v);
    real at_v, at_curve, law;
    if (error < error_table[0]) error = error_table[0];
    if (error > error_table[charge_points-1]) error = error_table[charge_points-1];
    at_v     = (error > 0.0) ? i_up(v) : i_dn(v);
    at_curve = (error > 0.0) ? i_up(v_curve) : i_dn(v_curve);
    if (at_curve <= 0.0) return 0.0;
    law = (curve(error) - curve(0.0)) / at_curve;   // seconds of DC current
    return at_v * (law - error);
  endfunction

  // PUMP
  // Edges and the overlap are tracked here rather than in blocks of their own, so that the
  // rest of the charge changes i_pump in the same update as the flops and the filter sees no
  // extra events.
  real  t_up, t_dn, correction_a;
  logic up_seen, dn_seen, both_seen;

  initial begin
    correction_a = 0.0;
    up_seen      = 1'b0;
    dn_seen      = 1'b0;
    both_seen    = 1'b0;
  end

  always @(up, dn, hold, en_bias, icp_trim, vctrl) begin
    real source, sink;
    wait (ready);
    if (up && !up_seen) t_up = $realtime;
    if (dn && !dn_seen) t_dn = $realtime;
    if (up && dn && !both_seen)
      correction_a = trim(icp_trim) * rest_of_charge(t_dn - t_up, vctrl) / reset_s;
    if (!(up && dn)) correction_a = 0.0;
    up_seen   = up;
    dn_seen   = dn;
    both_seen = up && dn;

    source = 0.0;
    sink   = 0.0;
    if (en_bias && !hold) begin
      source = up ? trim(icp_trim) * i_up(vctrl) : 0.0;
      sink   = dn ? trim(icp_trim) * i_dn(vctrl) : 0.0;
    end
    assert (source >= 0.0 && sink >= 0.0)
      else $error("cp_model: negative pump current (up %g A, down %g A) at %g V", source, sink, vctrl);
    i_pump = leakage(vctrl) + source - sink + ((en_bias && !hold) ? correction_a : 0.0);
  end

  // WINDOW COMPARATORS
  always @(vctrl) begin
    vlow  = vctrl < V_LOW;
    vhigh = vctrl > V_HIGH;
  end

endmodule
