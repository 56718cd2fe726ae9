# div12_landing_codes with the retime pipeline

The row takes the largest count error of any fb period in the `div12` bench, in codes (16 a VCO
cycle). A step that spills into the next period reads up to 8 codes there. Before the retime
change the same bench read 0.505 cycles at ss_hot, which is 8.08 codes.

| Attempt | Change | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| 1 | retime words caught on the fb fall and applied on the next fb rise | 0.62 | 0.54 | 1.02 | `signoff sim` of div12, fb44e65 at ss_hot, c156b32 at tt and ff_cold |
| 2 | keepers on catch_y, caught and q (33 devices), not taken | not run | 0.53, bench stopped | 1.02 | `signoff sim` of div12 with the keeper cell |
| 3 | `cml2cmos` with a second gain stage (`runs/crossing_attempts.md`), retime as in attempt 1 | 0.72 | 0.48 | 0.90 | `signoff sim` of div12, abd02a9 at every corner |

At ff_cold the worst periods are the two 4-code PI-mode steps from code 8 to 12 and from 12 to
16, at +0.064 and -0.059 cycles. The 8-code fallback steps read at most 0.015 cycles there, and
every 8-code step at ss_hot, where the interpolator is slowest, read at most 0.009. We take the
ff_cold pair to be the interpolator's own phase error between those codes rather than a late
landing, but this was not checked against the `pi` bench at ff_cold. The row counts both.

With the two-stage converter of attempt 3 the same two steps read +0.056 and -0.053 cycles
at ff_cold. The interpolator's swing there moves between about 440 and 620 mV from code to
code. We take the smaller error to come from the second stage, which limits that swing before
the inverters, but this was not checked on its own.

| Corner | retime_setup_ps | retime_clock_to_q_ps | fb_fall_ps | edge_errors | cpu_s |
|---|---|---|---|---|---|
| tt | 16 | 213 | 69 | 0 | 546 |
| ss_hot | 43 | 281 | 87 | 0 | 507 |
| ff_cold | 5 | 166 | 58 | 0 | 600 |

The set-up time is that of the retime cell's first flop against the fb fall, by bisection over
eight runs between 1.0 ns and -0.4 ns of data lead, with a rising and a falling data edge in
each run and fb's own fall time at the corner. Clock-to-q is from the fb fall to the first
flop's output.

## Attempt 2, keepers

The keeper cell is not in the design, which keeps the 23-device cell of attempt 1.
With the keepers the catch delay grew by some 120 ps at every corner. At ss_hot div12 read
0 lost edges and 0.53 codes, but the bench stopped before its set-up runs because the 16
landing phases left a gap of 0.196 cycles (between 0.155 and 0.351), over the 3/16 the bench
accepts for coverage. So retime_setup_ps and retime_clock_to_q_ps were not measured at
ss_hot. The stimulus was not changed.

At ff_cold the same run read 0 lost edges, 1.02 codes, retime_setup_ps 5 and
retime_clock_to_q_ps 282 (166 before the keepers), in 570 CPU-s.

On b88e24c, which joins the two-stage converter with the two-row interpolator, `signoff sim`
of `div12` read 0.68 codes at tt and 0.87 codes at ff_cold with no lost edge (schematic,
interpolator extracted). ss_hot was not run on that tree; the converter alone read 0.48 and the
two-row interpolator alone 0.50 there.
