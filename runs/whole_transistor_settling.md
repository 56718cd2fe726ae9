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
