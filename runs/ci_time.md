# CI time

The CI runs `make ci`, which builds the netlists, logic and drawn interpolator, runs the unit
tests and then `signoff run` on `signoff/orange_sweep.toml` and `signoff/pi.toml` side by side.
The clean-clone run of 1ab81ce took 3567 s alone on 8 cores and 372 CPU-minutes. We aim at
300 CPU-minutes and 45 minutes of wall time alone on 8 cores, with no check eased.

## Cuts in the loop benches

- The transistor run starts its loop after three slow reference edges instead of seven. At tt
  the loop now starts at 50.0 ns and the run stops at 142.0 ns, against 82.1 ns and 174.1 ns in
  a run of the same tree before the change (stopped once its loop had started). The loop part is
  unchanged at 11.5 reference periods, so the run simulates 18 % less time. In every run below
  `ref_match` followed `ref` by its replica delay from the first slow edge on, and
  `check_alignment` passed on the two edges before the start.
- The interpolator law of both loop benches comes from the model's own interpolator run
  (`model_params.pi_table`, 3.5 ns codes and 13 ps steps) instead of the whole `pi` bench deck.
  Earlier runs on the schematic at tt put these at about 175 and 297 CPU-s, a ratio of 0.59.
- The model comparison of `loop_pi` measures only the step response's parameters
  (`model_params.STEP_RESPONSE`). The VCO start time is left out and written as zero, because
  the step response is placed on fb's own edges. On the ideal test folder the step response moves
  by 0.001 ps when the start time goes from 100 ns to zero, and a unit test holds it under
  0.1 ps. The divider latency stays in, since 900 ps in place of 217 ps moved the same response
  by 4.2 ps. The interpolator table, the reference alignment and the VCO's load on vctrl are
  passed in from the bench's own runs at the same corner.

We kept a third slow edge as margin. With two, the loop would start one period earlier, which
saves about 5 % of the run.

## Runs

Each run is `signoff sim signoff/orange_sweep.toml BENCH --corner CORNER` on this branch,
schematic with the interpolator extracted. The machine was shared with other work at a load
of 9 to 12 on 8 cores, so every CPU figure here reads higher than it would alone. At tt the
settling run took 818 CPU-s here, while the six settling runs took 366 to 492 CPU-s each alone.

| Figure | loop_pi tt | loop_pi ff_cold | loop_fallback ss_hot |
|---|---|---|---|
| loop start, stop of the transistor run (ns) | 50.0, 142.0 | 49.9, 141.8 | 50.2, 142.2 |
| ref_match_delay_ns | 1.004 | 0.825 | 1.197 |
| pi_law_worst_codes | 0.709 | 1.003 | 0.782 |
| lock_ns | 896.0 | 824.0 | 200.0 |
| phase_error_ps | 22.6 | 48.2 | 176.8 |
| fout_ppm | −4890.2 | −4883.3 | −4917.0 |
| transistor_count_error (residual) | 0 (0.124) | 0 (0.124) | 1 (0.511), a known miss |
| transistor_correction, C1 rise | 1, 10.97 mV | 1, 18.00 mV | 1, 10.48 mV |
| transistor_error_first_ps, last | 312.8, 154.4 | 324.8, 142.8 | 305.2, 209.3 |
| power_mw | 24.675 | 27.773 | 23.099 |
| standin_error_ps | 29.2 | 34.1 | 144.1 (no row in this mode) |
| model_error_pct | 8.1 | 15.8 | |
| pi_law_cpu_s | not recorded | 273 | 257 |
| model_params_cpu_s (VCO table) | 152 (90) | 188 (124) | |
| settling_cpu_s | 818 | 947 | 758 |
| transistor_cpu_s | 1002 | 1116 | 973 |
| standin_cpu_s | 47 | 64 | 45 |
| cpu_s | 2468 | 2871 | 2252 |
| wall_s | 1699 | 2250 | 1715 |

The model comparison at tt failed in the run itself, because the bench handed the model its
interpolator table shifted by the law's mean, which the model rejected. The fixed code was then
run on the same settling run, header and cells, outside signoff (`model_error_pct` and the
parameter CPU in the tt column come from that run, with one worker). The tt cpu_s includes the
parameter runs of the failed comparison.

At ss_hot in fallback mode the count row reads 1 with a residual of 0.511, as in the second
attempt of `runs/loop_count_fallback.md`, and the stand-in's fb edges differ from the
transistors' by 144.1 ps. A half-step counted in the next period moves one fb edge by up to half
a VCO cycle (167 ps), which is the likely cause of both, not shown here.

The README's figures for the same design (clean-clone CI of eff7293, six loop runs side by side
on eight cores) were: at tt lock 896 ns, phase error 28.8 ps, −4891.7 ppm, power 24.7 mW,
standin_pi 28.9 ps and model_agreement 8.4 %; at ff_cold 792 ns, 47.6 ps, −4884.7 ppm, 27.8 mW,
35.4 ps and 15.9 %; in fallback mode at ss_hot 200 ns, 171.9 ps and −4916.7 ppm. A settling run then cost 831 to 1039 CPU-s and a transistor run 1230 to
1421 CPU-s.

## Expected total

CPU-minutes alone on 8 cores. The column before the change takes the middle of each range
measured on a clean clone of 1ab81ce, which adds up to 377 against the 372 measured. The loop
benches' range of 8 to 15 is split as 14 for `loop_pi`, which carries the model comparison, and
9 for `loop_fallback`. The model comparison measured the whole parameter set before, about the
`model` bench's own parameter runs (6 CPU-minutes), and now costs 152 and 188 CPU-s here,
which we take as 1.8 CPU-minutes alone. The pre-run cut is taken as the 0.82 ratio of
simulated time. Changes made on other branches are estimates, from their own figures where
they exist (KLU) and otherwise from device counts or run lengths, and are marked with the
branch.

| Bench | Runs | Before, each | Change | After, each | After, total |
|---|---|---|---|---|---|
| `vco`, `pfd_cp`, `div12` | 9 | 4.4 | charge law in `pfd_cp` (pump, estimate +1.5 a run), second retime flop in `div12` (retime, estimate +10 %) | 5.0 | 45 |
| `pi`, 3 corners and 10 samples | 13 | 5.0 | KLU (pi, 297 to 229 CPU-s at tt on the schematic) | 3.85 | 50 |
| `model` | 3 | 7.0 | KLU in its interpolator table (−0.7), charge law (pump, estimate +1.5), pushing transients (budget, estimate +1.5) | 9.3 | 28 |
| `loop_pi` block figures, law and model comparison | 3 | 14 | law on the model's settings (−2.05) and KLU (−0.7), model comparison on the step response's parameters (−4.2), charge law (pump, estimate +1.5) | 8.6 | 26 |
| `loop_fallback` block figures and law | 3 | 9 | law on the model's settings (−2.05) and KLU (−0.7) | 6.25 | 19 |
| loop benches, settling run | 6 | 7.15 | none | 7.15 | 43 |
| loop benches, transistor run | 6 | 14.25 | pre-run cut (× 0.82), second retime flop (retime, estimate × 1.15) | 13.4 | 81 |
| `logic`, `reset` | 2 | under 1 | none | under 1 | 1 |
| faults, rerun at three corners | 9 | 5.95 | KLU in the interpolator fault's deck (−1.4 on three runs), model fault with the larger `model` bench (+2.3 on three runs) | 6.25 | 56 |
| total | | | | | 349 |

The cuts on this branch alone bring the middle figures from 377 to about 337 CPU-minutes:
12.6 from the model comparison, 12.3 from the interpolator law and 15.4 from the pre-run.
We have not run the whole sign-off, so the wall time is not measured. With the loop benches
queued first, a loop bench needs about 17 minutes of its own (block runs, then the transistor
run beside the settling run), and 349 CPU-minutes spread over 8 cores take at least 44 minutes,
so the wall time should land near the 45-minute aim only if the faults, which run last, fill
the cores.

## Not met

The expected total of 349 CPU-minutes misses the 300 CPU-minute aim by about 50. The largest
parts left are the transistor runs (81), the faults, which rerun whole benches at three corners
(56), the `pi` bench with its mismatch samples (50) and the settling runs (43), in which the
`ref_align` replica about doubled the cost.
