// Charge pump: up and down currents from the measured sweep, leakage, window comparators.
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

  real  up_table [0:POINTS-1];
  real  down_table [0:POINTS-1];
  real  leak_a;
  real  vdd_v;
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
    ready = 1'b1;
  end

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

  // PUMP
  always @(up, dn, hold, en_bias, icp_trim, vctrl) begin
    real source, sink;
    wait (ready);
    source = 0.0;
    sink   = 0.0;
    if (en_bias && !hold) begin
      source = up ? trim(icp_trim) * i_up(vctrl) : 0.0;
      sink   = dn ? trim(icp_trim) * i_dn(vctrl) : 0.0;
    end
    assert (source >= 0.0 && sink >= 0.0)
      else $error("cp_model: negative pump current (up %g A, down %g A) at %g V", source, sink, vctrl);
    i_pump = leakage(vctrl) + source - sink;
  end

  // WINDOW COMPARATORS
  always @(vctrl) begin
    vlow  = vctrl < V_LOW;
    vhigh = vctrl > V_HIGH;
  end

endmodule
