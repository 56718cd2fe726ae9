# Phase-domain stand-in for the loop settling run

The settling run of `loop_pi` and `loop_fallback` keeps the PFD, pump, filter and bias on
transistors and the logic in d_cosim. The oscillator and the divider path are replaced by fb's
phase in cycles, held on a 1 F capacitor that integrates (f(vctrl) − 3 GHz)/24. The frequency law
is the tuning curve that the bench measures in the locking band (ten points, 0.45 to 1.35 V). The
phase also gains the retimed code count over 384, with each code placed by the interpolator law
that the `pi` deck measures at the corner. The count comes from the loop logic wrapper, which
takes word A or B on every fb fall as the retime flops do. The stand-in loads vctrl with the
varactor capacitance measured at the lock point. Its fastest signal is fb, so the run takes a
100 ps maximum step instead of 6.7 ps.

All runs below are schematic. They were made with the functions of `benches/loop.py` called from
a scratch script, with the corner headers that signoff writes and the twelve cell netlists
concatenated, and not through `signoff sim`.

## Against the 3 GHz stand-in at tt

Made in `runs/standin_comparison.md` (`make standin-compare`). Every figure agrees in both modes,
with 3724 and 3812 CPU-s for the 3 GHz runs against 452 and 451 for the phase-domain ones.

## Runs at tt

| Run | Figures | CPU |
|---|---|---|
| settling, PI | lock 912.0 ns, phase error 35.8 ps, fout -4891.0 ppm, largest code step 2 | 494 s |
| settling, fallback | lock 144.0 ns, phase error 191.5 ps, fout -4896.5 ppm, largest code step 8 | 469 s |
| transistor, PI, 13 cycles | count error 0 cycles (worst 0.028), error 300.8 to 39.3 ps, less the codes' advance 300.8 to 53.3 ps, vctrl +105 mV, 24.45 mW | 1756 s |
| transistor, fallback, 11 cycles | count error 2 cycles (2.039 and 2.001 in the two half-step periods), error 301.5 to 1414 ps, correction flag 0, 24.47 mW | 1798 s |
| stand-in from the PI transistor run's start | 79.4 ps largest fb edge difference over 13 cycles | 23 s |

The transistor runs were made before the pre-run was shortened (divider released at 16 ns
instead of 8 ns, two more cycles in PI mode), so the bench's own transistor run is some 20 %
shorter than these.

In the first cycles of the PI settling run the second compared edge is 17 ps earlier than the
first, and the codes advance from the first fb period (0, 2, 3, 5, 7 at the first edges). The
whole-cycle run holds its codes for the first nine periods, as its modulator starts from zero,
and drifts about 5 ps a cycle late until the first 16-code step, which comes as two 8-code halves.

## Against an ideal loop at tt

A linear charge-pump loop with the drawn R, C1 and C2, the measured varactor load and Kvco, the
nominal 100 uA and the settling run's own code sequence runs ahead of the PI settling run by up
to 11.8 % of the 1 ns step over the first 200 ns, and agrees within 30.1 ps after 1 us. The
charge that reached the drawn filter caps over the first ten cycles is 0.842 of 100 uA times the
PFD error. With the pump scaled by that ratio the gap is 3.7 % and 14.0 ps.

The model's step response (`step_response` of `python/orange_sweep/model_run.py`, with the
parameter folder that the `model` bench had measured at tt) differs from the same PI settling
run by at most 9.0 % of the initial error over the whole 2.5 us.

## Corners, settling run only

| Corner | band, vctrl at lock, Kvco, varactor load | Mode | lock_ns | phase_error_ps | fout_ppm | CPU |
|---|---|---|---|---|---|---|
| ss_hot | 8, 0.968 V, 67.1 MHz/V, 385 fF | PI | 1096.0 | 34.7 | -4906.3 | 460 s |
| ss_hot | | fallback | 200.0 | 196.1 | -4914.9 | 447 s |
| ff_cold | 25, 1.056 V, 89.5 MHz/V, 568 fF | PI | 784.0 | 46.6 | -4884.3 | 501 s |
| ff_cold | | fallback | 488.0 | 199.4 | -4885.6 | 576 s |

At ff_cold the PI run printed a largest code step of 3. That figure was taken from the phase
sum, in which the interpolator law moves codes by up to 0.62 at ff_cold, so rounding gave 3 for a
step of 2. The bench now takes it from the count itself.

The transistor runs and the stand-in check were not run away from tt.

## CI run of the landing, every corner

One `.ci/run` in a clean clone, schematic. Settling and transistor runs of both modes at each
corner, through `signoff run`.

| Corner | Mode | lock_ns | phase_error_ps | fout_ppm | count error (worst residual) | C1 rise, error first to last | power_mw | standin_error_ps | model_error_pct | settling / transistor CPU-s | bench wall-s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PI | 904 | 33.9 | −4890.9 | 0 (0.095) | 10.9 mV, 298 to 103 ps | 24.49 | 62.0 | 7.9 | 575 / 1943 | 3153 |
| tt | fallback | 144 | 182.4 | −4897.6 | 0 (0.010) | 14.4 mV, 298 to 120 ps | 24.53 | 62.5 | | 571 / 1954 | 3176 |
| ss_hot | PI | 1040 | 30.8 | −4905.7 | 0 (0.173) | 8.7 mV, 315 to 149 ps | 22.07 | 55.2 | 11.3 | 530 / 1445 | 2871 |
| ss_hot | fallback | 200 | 187.9 | −4916.1 | 0 (0.179) | 11.1 mV, 315 to 189 ps | 22.10 | 49.6 | | 577 / 1476 | 2571 |
| ff_cold | PI | 824 | 54.0 | −4883.9 | 0 (0.081) | 16.6 mV, 302 to 96 ps | 27.58 | 25.2 | 16.4 | 630 / 2081 | 3256 |
| ff_cold | fallback | 488 | 200.0 | −4884.9 | 0 (0.010) | 22.9 mV, 302 to 78 ps | 27.60 | 32.0 | | 609 / 2051 | 3185 |

The transistor runs in fallback mode now show the two 8-code halves of each whole-cycle step
and the error falling after them, with 23.5 VCO cycles in each period that holds a half-step.
The C1 rise was read after the run from the saved waveforms. The run itself judged the
correction on vctrl sampled at the ref edges, which carries some 60 mV of pump ripple, and gave
0 at tt in both modes although the error shrank, so the bench now reads C1's top plate.
