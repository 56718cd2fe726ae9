# Attempts on the crossing misses

The first `make crossings` run on 139323b (`runs/crossings.md`) missed four rows. We made one
attempt on `pfd_reset_width`, and one rerun of `div12` with its stimulus mended. Both ran as
`signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER --samples 0 -j 1` in a
copy of the tree with the one change, on the schematic with the interpolator extracted.
Neither change is committed.

## pfd_reset_width at slow_cold

The reset pulse reads 273 ps at slow_cold against 150 to 250 ps. Over the seven corners that
have run it spans 173 ps (ff_cold) to 273 ps (slow_cold), so a common cut of 8 to 13 % would fit
the window. We widened the pmos that clears each PFD flop (Mu4, Md4), which sets most of the
width.

| Attempt | Change | Reset, slow_cold / tt / ff_cold (ps) | Charge tracking, slow_cold / tt / ff_cold (%) | CPU (s) |
|---|---|---|---|---|
| 0 | as committed (`make crossings`, CI run of 5021c31 for tt and ff_cold) | 273.0 / 204.2 / 173.1 | 7.00 / 9.94 / 13.36 | 339 at slow_cold |
| 1 | Mu4 and Md4 at 2.8 µm in place of 2.2 µm | 244.9 / 185.0 / 155.2 | 14.95 / 16.20 / 18.74 | 521, 493, 608 |
| 2 | PFD first output inverters at 2 / 1 µm, their transmission gates at 0.7 / 1.4 µm, Mu4 and Md4 at 2.8 µm (committed, `runs/pump_charge_tracking.md` attempt 12) | 253.2 / 198.2 / 160.7 | 4.56 / 4.95 / 9.35 | 436, 475, 539 |

Attempt 1 meets the reset row at the three corners, but `pump_charge_tracking` moves from met
to missed at slow_cold and tt. The shorter pulse raises the charge delivered near zero error,
as in `runs/pump_charge_tracking.md`, so it was not taken. Mismatch did not move (1.39, 1.23
and 1.18 %), and the spur moved by less than 0.7 dB. The reset width has to be set
together with the pump's make-before-break steering. Attempt 2 is the PFD change that
brought the charge tracking within its limit. It takes slow_cold from 273 to 253 ps, which is
still 3 ps over, and leaves tt and ff_cold with 48 and 11 ps of margin.

## div12 at fast_hot_low

The bench's landing-delay stage settled at a false operating point at fast_hot_low, so rt_clk
never toggled and no step was applied (`doc/failures.rst`). With an initial condition of 0 V
on land_x, land_rc and land_c0 to land_c3 added to its `landing_delay`, the same bench read:

| Figure | Value |
|---|---|
| edge_errors | 0 (row div12_landing met) |
| landing_codes | 0.66 (row div12_landing_codes met) |
| eight_code_steps, pi_steps, unread_periods | 16, 10, 0 |
| count_error_max_cycles | 0.041 |
| landing_gap_cycles | 0.162 |
| stimulus_margin_ns, landing_margin_ns | 3.770, 0.965 |
| retime_clock_to_q_ps, retime_setup_ps | 191, 10 |
| CPU (s) | 505 |

So the block meets both rows at fast_hot_low once the bench applies its steps.

The same initial condition is now in `benches/div12.py`. On the tree that holds it, with the
logic changes merged (the div12 bench does not use the logic), `signoff sim
signoff/crossings/crossings.toml div12 --corner fast_hot_low --samples 0 -j 1` read 0 edges
and 0.66 codes (517 CPU-s), and `signoff sim signoff/orange_sweep.toml div12 --corner tt -j 1`
read 0 edges and 0.62 codes, with every printed figure as in the clean-clone CI run of
5021c31 (534 CPU-s). `runs/crossings.md` still shows the first run, before the change.

## div12 at slow_cold

At slow_cold the interpolator leaves one half-cycle of 220 to 240 ps at a fallback half-step
that flips a sign line, with a differential peak of only 88 to 103 mV. We first drove copies
of `cml2cmos` with the interpolator outputs recorded in the failing bench run (an ngspice
deck of the converter and its ÷2 load, run by hand with the corner's header, not committed).
That replay lost exactly the edges that the bench lost, so it served to sort the candidates:

- The first stage passed the runt at 0.37 V differential, and the AC-coupled inverters behind
  it never crossed their trip point on it.
- A 3 kΩ first-stage load or a weaker cross-coupled pair recovered no edge.
- Scaling the recorded differential signal by 1.4, which stands for a PI tail current that
  holds its swing in the cold, recovered one edge of four. So the bias route would need far
  more than the 13 % by which the swing falls from ss_hot, and we left `cells/bias.sch` alone.
- A second CML stage, a copy of the first, recovered the positive runts only. Its tail
  dropped to about 0.2 V while the first stage crossed over, so the output that had to fall
  swung half as far as the one that rose.

The bench runs below are `signoff sim signoff/crossings/crossings.toml div12 --corner
slow_cold --samples 0 -j 1` on the schematic with the interpolator extracted.

| Attempt | Change to `cml2cmos` | Edges | Landing (codes) | 8-code steps | CPU (s) |
|---|---|---|---|---|---|
| 0 | as on 5032f96, one stage | 7 | 32.13 | 14 | 489 |
| 1 | a second stage, a copy of the first | 3 | 32.02 | 16 | 514 |
| 2 | attempt 1, first-stage loads 1.5 kΩ, second tail twice as wide | 0 | 0.72 | 16 | 510 |

In attempts 0 and 1 the periods after the first lost edge drift against the bench's word
timeline, so the later steps land at other phases than planned (landing_margin_ns 0.009 and
0.006). With attempt 2 every half-step lands in its own period (landing_margin_ns 1.136,
stimulus_margin_ns 3.845, count_error_max_cycles 0.045). Attempt 2 is committed.

The same cell at the three corners of `signoff/orange_sweep.toml` (`signoff sim
signoff/orange_sweep.toml div12 --corner CORNER -j 1`, schematic, interpolator extracted),
against the clean-clone CI run of 5021c31 with the one-stage cell:

| Corner | Edges | Landing (codes) | Before (codes) | landing_gap_cycles | landing_margin_ns | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0 | 0.72 | 0.62 | 0.161 | 0.988 | 501 |
| ss_hot | 0 | 0.48 | 0.54 | 0.169 | 1.146 | 516 |
| ff_cold | 0 | 0.90 | 1.02 | 0.142 | 0.838 | 635 |

At tt and ff_cold the worst periods are still the 4-code steps from code 8 to 12 and 12 to 16.
Retime set-up and clock-to-q read as before (16 and 213 ps at tt, 43 and 281 ps at ss_hot, 5
and 167 ps at ff_cold). A hand-run deck of the converter alone, driven at 1.5 GHz with
125 mV per side through 387 Ω and loaded by its ÷2, draws 2.52 mW at tt against 1.37 mW for
the one-stage cell.

`signoff sim signoff/orange_sweep.toml loop_pi --corner ss_hot -j 1` with the two-stage cell
met every row it holds (2317 CPU-s):

| Figure | Value |
|---|---|
| lock_ns, phase_error_ps, fout_ppm | 856, 31, -4902.1 |
| transistor_count_error, transistor_correction | 0, 1 |
| transistor_landing_codes | 0.41 |
| power_mw | 24.229 |
| model_error_pct, standin_error_ps | 5.6, 10.2 |
| pi_law_worst_codes | 0.781 |

Its own run of the interpolator deck at ss_hot, with the converter as load, read an INL of
0.520 codes, a smallest step of 0.307 codes and 3.81 mW in the interpolator.

`signoff sim signoff/orange_sweep.toml pi --corner tt --samples 0 -j 1` read an INL of 0.392
codes, a smallest step of 0.763 codes, 725 mVppd of least swing and 4.15 mW in the
interpolator, so both corner rows stay met. The `pi` bench was not rerun at ss_hot, at ff_cold
or over its mismatch samples.
