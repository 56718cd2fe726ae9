# Whole-transistor settling run

`make whole-settling` (benches/whole_settling.py) settles the loop at tt with every analog block
on transistors and the logic in d_cosim, and runs the loop bench's settling run (phase-domain
stand-in for the oscillator and divider path) beside it from the same start: band and lock
point from the bench's own VCO runs, vctrl and C1 at the lock point, m held at 15, and the
first fb edge 1.0 ns after its reference edge. The whole run lasts the lock allowance (300 ns
in fallback, 1100 ns with the interpolator) plus the 1024 ns frequency window and two reference
periods, and reads fout off the tank. The script writes this file's table when it runs whole.

## Attempt 1 (failed, no whole-transistor figures)

`python3 benches/whole_settling.py --sim <the loop_fallback tt folder of the clean-clone CI run
of 5021c31> --mode fallback`, on 2ccf732, schematic with the interpolator extracted. It ran
from 18:46 to 21:13 (8844 s of wall time, one core for the whole run).

| Figure | Settling run | Whole transistors |
|---|---|---|
| band, vctrl_lock_v, kvco_mhz_v, c_vco_ff, ref_match_delay_ns | 15, 1.0307, 77.96, 453.9, 1.004 | same start |
| initial_error_ps | 1009.5 | not given |
| lock_ns | 144.0 | not given |
| phase_error_ps | 180.7 | not given |
| fout_ppm | −4895.7 | not given |
| vctrl_final_v | 1.0299 | not given |
| cpu_s | 541 | not given |

The whole run is void. Its reference is moved to the loop start by one `alter` of the PWL
source, and for a 1.34 µs run that list held about 1600 numbers. ngspice took fewer than 1000
(480 points passed and 500 were refused in a separate check) and refused it with only
"alter: too many args" in the log, so the run went on for 1.39 µs with the 500 MHz reference
of the pre-run, and the log check found the message only at the end (`doc/failures.rst`).
Its waveforms show it: ref kept the pre-run's 2 ns period until that list ran out near
380 ns and stayed low after, vctrl was pumped to about 1.7 V and then fell to 0 V, and fb ran
on at about 8 ns to the end. The script now moves the reference in chunks of 100 pulses and checks the log after each
alter, and a unit test runs a chunked reference and a refused alter through ngspice
(`tests/test_whole_settling.py`). The run was not repeated in this session, because it takes
about 2.5 hours of one core and the CI run had to follow alone on the machine.

The settling run read 180.7 ps and −4895.7 ppm against 177.4 ps and −4896.7 ppm in the CI run
of 5021c31 from the same deck. Outside signoff the bench wrote its own `.spiceinit` without
signoff's `numdgt=10`, so wrdata kept six digits and moved the edges by picoseconds. The
bench's `.spiceinit` now sets it.

## Attempt 2

`python3 benches/whole_settling.py --sim <the loop_fallback tt folder of the clean-clone CI run
of 06014eb> --mode fallback`, on 5032f96, schematic with the interpolator extracted (the
single-row layout of that commit). It ran from 00:47 to 03:21 (9258 s of wall time), one core
for the whole run and a second for the settling run beside it. The reference moved in seven
chunks of at most 100 pulses, and no alter was refused.

| Figure | Settling run | Whole transistors |
|---|---|---|
| band, vctrl_lock_v, kvco_mhz_v, c_vco_ff, ref_match_delay_ns | 15, 1.0307, 77.96, 453.9, 1.004 | same start |
| initial_error_ps | 1009.5 | 1024.1 |
| lock_ns (error under 400 ps to the end, within the 300 ns allowance) | 144.0 | not given (472 ns after the loop start) |
| phase_error_ps (peak over the last 500 ns) | 180.7 | 246.4 |
| fout_ppm (tank, last 1024 ns) | −4895.7 | −5015.4 |
| vctrl_final_v | 1.0299 | 1.0111 |
| cpu_s | 715 | 8292 |

We plotted the PFD error, vctrl, C1 and the VCO cycles in each fb period of both runs over the
whole run, and vctrl, fb, ref_match and the tank over the first and last 50 ns and a 2 ns window
of the tail. They show:

- The whole run follows the settling run for the first 300 ns. Both errors fall from about
  1 ns, C1 peaks at 1.104 V near 300 ns in both, and the fallback's sawtooth of one VCO cycle
  takes over from about 350 ns.
- Every fb period of the whole run counts 24 or 23 VCO cycles, with no lost or extra edge, and a
  23 comes every eight or nine periods as m = 15 asks.
- The whole run's tail sits lower, from −246 to +126 ps against −181 to +154 ps, and its last
  excursion beyond 400 ps comes at 537 ns against 209 ns. Its C1 was still falling at the end
  (1.023 V against 1.031 V), so fout_ppm reads the loop still pulling its frequency down, and
  the 1024 ns window is not a settled figure.
- vctrl carries a 6 GHz ripple of about 100 mV peak to peak in the whole run, at the second
  harmonic of the tank, which the stand-in does not have. We take it to come from the
  varactors, which see only the filter's 0.43 pF C2 (62 Ω at 6 GHz) on that node. The whole
  run's lock point is 19 mV below the stand-in's, and we take the ripple to be the reason: the
  real tank runs slightly fast at the stand-in's lock point, so the loop has to walk C1 down
  after the step. This was not checked by a run with the ripple filtered.

The whole loop locks and holds its count on every period, but it settles more slowly than the
settling run, and its lock comes after the fallback's 300 ns allowance. The shift of the lock
point by the varactor's 2f ripple is listed in `signoff/pending` (`whole_settling_lock`) and in
`doc/failures.rst`. A longer run, or a start at the whole run's own lock point, would give a
settled fout. The PI-mode run (about 4 hours) was not made.
