# loop_count_fallback with the extracted interpolator

The row counts the VCO cycles in each fb period of the fallback transistor run against 24 less
a sixteenth of the codes advanced in it. Before the interpolator was drawn, the clean-clone CI
run of 0deae20 read 0 at every corner, with a worst residual of 0.17 cycles.

| Attempt | Change | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| 1 | extracted interpolator, 8.5 µm load capacitors | 0 (0.153) | 1 (0.561) | 0 (0.006) | clean-clone CI run of 6bfb4cf |
| 2 | load capacitors 5.65 and 5.4 µm, for the drawn output wiring | 0 (0.141) | 1 (0.511) | 0 (0.005) | clean-clone CI run of eff7293 |
| 3 | retime words caught on the fb fall and applied on the next fb rise | not run | 0 (0.003) | not run | `signoff sim` of loop_fallback at ss_hot, 4bfe976 |

Residuals in parentheses are the worst count error in VCO cycles before rounding. The second
attempt brought div12_landing back to 0 at ff_cold, but not this row. The fallback mode steps
16 codes a period as two 8-code halves, and a half-step is half a VCO cycle, so a residual
just over 0.5 points at one half-step counted in the period after its own. The extracted cell
has about 7.5 fF of wiring on each weight chain's slow node, which delays every staggered step.
The next attempt is to take that wiring out of the delay capacitors.

The third attempt moves the step instead of speeding it up. The retime cell catches its word on
the fb fall as before, and applies it to the interpolator on the next fb rise, so a step has a
whole fb period to land before the ÷12 counts the edge it moves. At ss_hot the transistor run
held both half-steps in periods 9 and 10 and a rest period after them. The worst period read
0.003 cycles (transistor_landing_codes 0.05), against 0.511 in the second attempt. The same run
read standin_error_ps 32.0, lock_ns 208, phase_error_ps 170.6 and fout_ppm -4916.9, with
settling_cpu_s 793, transistor_cpu_s 1122 and cpu_s 2892 on a machine shared with other runs.
The corners tt and ff_cold were not run with this change.

