# KLU in the interpolator decks

`.option klu` was compared with ngspice's default solver on both interpolator decks. Each pair
of runs used the same deck, the same signoff header (models, corner, temperature, supply and
seed) and the same extracted netlists of commit e8fe060 (interpolator drawn with the two-column
sign drivers, divider and converter schematic). The only difference was one `.option klu` line
after `.option method=trap`. Every printed figure and every per-code line (phase, error, step,
I/Q lag, swing) was compared. The runs were made by hand from the decks that `signoff sim`
writes, one ngspice process per core, on the shared 8-core machine while other benches ran
beside them, so the CPU seconds are higher than on an idle machine.

## Results

| Run | Figure | Default solver | KLU | Difference |
|---|---|---|---|---|
| pi tt | inl_codes | 0.389016 | 0.389016 | 0 |
| pi tt | step_min_codes | 0.76608 | 0.76608 | 0 |
| pi tt | iq_error_deg | 0.199935 | 0.199935 | 0 |
| pi tt | swing_min_mvppd | 724.504 | 724.504 | 0 |
| pi tt | pi_power_mw | 4.1528 | 4.1528 | 0 |
| pi tt | div2_power_mw | 3.34764 | 3.34764 | 0 |
| pi tt | every code (phase, error, step, iq, swing) | | | 0 |
| pi ss_hot | inl_codes | 0.280654 | 0.280654 | 0 |
| pi ss_hot | step_min_codes | 0.824 | 0.824 | 0 |
| pi ss_hot | iq_error_deg | 0.0808988 | 0.0808988 | 0 |
| pi ss_hot | swing_min_mvppd | 526.151 | 526.151 | 0 |
| pi ss_hot | pi_power_mw | 3.80159 | 3.80159 | 0 |
| pi ss_hot | div2_power_mw | 3.07356 | 3.07356 | 0 |
| pi ss_hot | every code (phase, error, step, iq, swing) | | | 0 |
| pi ff_cold | inl_codes | 0.640572 | 0.640572 | 0 |
| pi ff_cold | step_min_codes | 0.609024 | 0.609024 | 0 |
| pi ff_cold | iq_error_deg | 0.340245 | 0.340245 | 0 |
| pi ff_cold | swing_min_mvppd | 863.39 | 863.39 | 0 |
| pi ff_cold | pi_power_mw | 4.64223 | 4.64223 | 0 |
| pi ff_cold | div2_power_mw | 3.72299 | 3.72299 | 0 |
| pi ff_cold | every code (phase, error, step, iq, swing) | | | 0 |
| pi_cell tt | inl_codes | 0.297859 | 0.297864 | 5e-06 |
| pi_cell tt | step_min_codes | 0.80848 | 0.80864 | 0.00016 |
| pi_cell tt | iq_error_deg | 0.646009 | 0.646009 | 0 |
| pi_cell tt | swing_min_mvppd | 728.528 | 728.529 | 0.0007 |
| pi_cell tt | pi_power_mw | 4.32194 | 4.32193 | 5.4e-06 |
| pi_cell tt | every code (phase, error, step, iq, swing) | | | 0.0018 |

On `pi` every difference is zero to the digits that the deck prints (ten significant digits
for the figures, six for the per-code lines). On `pi_cell` at tt the two solvers differ by up
to 0.0002 codes in phase, error and step and 0.0018° in the I/Q lag of single codes, which looks
like time-step noise and is far below every limit. The KLU run of `pi_cell` also wrote its
input, output and late sign waveforms after the measurements (`wrdata`), which does not touch
the solution. The default-solver run of `pi_cell` is the `spec` run
of `signoff run signoff/pi.toml` on the same commit, which records wall time only (705 s).

| Run | Default solver (CPU-s) | KLU (CPU-s) |
|---|---|---|
| pi, tt | 687 | 516 |
| pi, ss_hot | 699 | 495 |
| pi, ff_cold | 737 | 545 |
| pi_cell, tt | not recorded (705 s of wall time) | 636 |

## Not compared yet

- The ten mismatch samples of the `pi` bench (seeds 1 to 10 at tt). No sample was run with
  either solver in this comparison.
- The cell-alone deck `benches/pi_cell.sp` at ss_hot and ff_cold. The KLU run at ss_hot was
  stopped unfinished when the session's time ran out.

`benches/pi.sp` and `benches/pi_cell.sp` therefore keep the default solver. The switch needs
the ten samples of `pi` on both solvers, and `pi_cell` at every corner.
