# KLU in the interpolator decks

`.option klu` was compared with ngspice's default solver on both interpolator decks. On the
`pi` bench (`benches/pi.sp`) the two solvers give the same figures to every printed digit at
the three corners and on the ten mismatch samples, in about a fifth less CPU, so that deck now
uses KLU. The cell-alone deck (`benches/pi_cell.sp`) agrees within time-step noise at the three
corners, and uses KLU too.

## Corners

Each pair of runs used the same deck, the same signoff header (models, corner, temperature,
supply and seed) and the same extracted netlists of commit e8fe060 (interpolator drawn with the
two-column sign drivers, divider and converter schematic). The only difference was one
`.option klu` line after `.option method=trap`. Every printed figure and every per-code line
(phase, error, step, I/Q lag, swing) was compared. The runs were made by hand from the decks
that `signoff sim` writes, one ngspice process per core, on the shared 8-core machine while
other benches ran beside them, so the CPU seconds are higher than on an idle machine.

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

## Mismatch samples

The samples are those of the `pi_inl` and `pi_monotonic` rows, seeds 1 to 10 at tt. The decks
were written by `signoff sim signoff/orange_sweep.toml pi --corner tt --samples 10 -j 1` on
5032f96 (schematic, interpolator extracted), and differ from one sample to the next only in
the seed. Each KLU run took that deck with one `.option klu` line after `.option method=trap`
and a `wrdata` line after the measurements, and ran by hand with signoff's `.spiceinit`, one
ngspice process at a time on the shared machine (a load of 7 to 8 on 8 cores).

The default-solver figures are the sample runs of the clean-clone CI run of 06014eb. Its decks
and cells equal the ones above byte for byte, and no deck, cell or layout file has changed
since that commit. To check that these logs stand for the default solver on this branch,
sample 1 was run again here without KLU (601 CPU-s), and every printed figure and per-code line
came out identical to the CI log.

| Sample | inl_codes, default | inl_codes, KLU | step_min_codes, default | step_min_codes, KLU | iq_error_deg, default | iq_error_deg, KLU | swing_min_mvppd, default | swing_min_mvppd, KLU | KLU CPU-s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.587873 | 0.587873 | 0.663424 | 0.663424 | -1.1531475 | -1.1531475 | 747.0266 | 747.0266 | 493 |
| 2 | 0.6222035 | 0.6222035 | 0.68 | 0.68 | -1.9612575 | -1.9612575 | 662.26 | 662.26 | 524 |
| 3 | 0.6353945 | 0.6353945 | 0.74384 | 0.74384 | 1.1493225 | 1.1493225 | 695.1258 | 695.1258 | 524 |
| 4 | 0.435107 | 0.435107 | 0.72032 | 0.72032 | 0.3178125 | 0.3178125 | 715.7207 | 715.7207 | 452 |
| 5 | 0.521763 | 0.521763 | 0.70784 | 0.70784 | -0.61664625 | -0.61664625 | 800.22 | 800.22 | 492 |
| 6 | 0.5809355 | 0.5809355 | 0.7168 | 0.7168 | 2.773074375 | 2.773074375 | 737.4462 | 737.4462 | 473 |
| 7 | 0.4506275 | 0.4506275 | 0.6804 | 0.6804 | -1.3257 | -1.3257 | 676.2471 | 676.2471 | 517 |
| 8 | 0.578627 | 0.578627 | 0.75616 | 0.75616 | -0.850314375 | -0.850314375 | 753.9146 | 753.9146 | 513 |
| 9 | 0.6052365 | 0.6052365 | 0.71536 | 0.71536 | -2.190920625 | -2.190920625 | 693.2371 | 693.2371 | 505 |
| 10 | 0.485224 | 0.485224 | 0.76608 | 0.76608 | 2.87582625 | 2.87582625 | 728.3951 | 728.3951 | 482 |

| Sample | pi_power_mw, default | pi_power_mw, KLU | div2_power_mw, default | div2_power_mw, KLU | largest per-code difference |
|---|---|---|---|---|---|
| 1 | 4.2778656 | 4.2778656 | 3.3969204 | 3.3969204 | 0 |
| 2 | 3.9680514 | 3.9680514 | 3.13137 | 3.13137 | 0 |
| 3 | 4.1428494 | 4.1428494 | 3.2459112 | 3.2459112 | 0 |
| 4 | 4.1305536 | 4.1305536 | 3.3375078 | 3.3375078 | 0 |
| 5 | 4.4165538 | 4.4165538 | 3.5855568 | 3.5855568 | 0 |
| 6 | 4.1031018 | 4.1031018 | 3.421737 | 3.421737 | 0 |
| 7 | 4.0594878 | 4.0594878 | 3.1669146 | 3.1669146 | 0 |
| 8 | 4.216167 | 4.216167 | 3.4493634 | 3.4493634 | 0 |
| 9 | 4.0857912 | 4.0857912 | 3.2331582 | 3.2331582 | 0 |
| 10 | 4.0530006 | 4.0530006 | 3.4199658 | 3.4199658 | 0 |

Every figure and every per-code line agrees to the digits that the deck prints, on every sample.
The worst sample reads 0.635 codes of INL against the limit of 1 and a smallest step of
0.663 codes against 0.1. For sample 1 the waveforms of both solvers (v(ip) − v(in),
v(qp) − v(qn), v(outp) − v(outn) and the converter output) fall on the same 27,774 time
points and differ by at most 42 nV, over the start-up and over the last codes alike.

The KLU runs took 452 to 524 CPU-s a sample, 4971 CPU-s for the ten. The one default-solver
sample run here took 601 CPU-s, against 493 CPU-s with KLU on the same sample. The CI log records wall time only,
598 to 643 s a sample beside the other benches.

## Cell-alone deck at ss_hot and ff_cold

The decks are those of the `spec` runs of `signoff/pi.toml` in the clean-clone CI run of
06014eb (interpolator extracted), each with one `.option klu` line after `.option method=trap`
and a `wrdata` line after the measurements, run by hand as above. The default-solver figures are
those CI logs. `benches/pi_cell.sp` and the cell's schematic and layout script are unchanged
since that commit, and the extracted interpolator netlist that signoff wrote on this branch
equals the CI run's.

| Corner | Figure | Default solver | KLU | Difference |
|---|---|---|---|---|
| ss_hot | inl_codes | 0.1646765 | 0.1646665 | −1e-05 |
| ss_hot | step_min_codes | 0.8992 | 0.8992 | 0 |
| ss_hot | iq_error_deg | 0.623525625 | 0.623638125 | 0.00011 |
| ss_hot | swing_min_mvppd | 675.4047 | 675.404 | −0.0007 |
| ss_hot | pi_power_mw | 3.87269685 | 3.87268488 | −1.2e-05 |
| ss_hot | every code (phase, error, step, iq, swing) | | | 0.00016 codes, 0.0018° |
| ff_cold | inl_codes | 0.5413975 | 0.5413975 | 0 |
| ff_cold | step_min_codes | 0.672 | 0.672 | 0 |
| ff_cold | iq_error_deg | 0.61126875 | 0.611274375 | 5.6e-06 |
| ff_cold | swing_min_mvppd | 770.1956 | 770.1956 | 0 |
| ff_cold | pi_power_mw | 4.65202143 | 4.65202143 | 0 |
| ff_cold | every code (phase, error, step, iq, swing) | | | 0.00018° |

The differences are of the size seen at tt and far inside the limit of 1 code (`pi_inl_drawn`).
The KLU runs took 476 CPU-s at ss_hot and 381 CPU-s at ff_cold. The CI logs record wall time
only (about 1310 s each, beside the sign-off). The waveforms of both KLU runs start up within
about 2 ns and hold a full output swing to the last code.

This deck also serves the `pi` configuration's unit fault (`pi_unit_drains_swapped`), which
read 2.15 to 2.34 codes of INL on the default solver in the same CI run. The fault was not
rerun with KLU.

## Model interpolator table

`python/orange_sweep/model_params.py` builds the interpolator table of the `model` bench and of
both loop benches from `benches/pi.sp`, with 3.5 ns codes, two cycles a code and a 13 ps step,
so that run takes the deck's solver too. At each corner we ran the CI run's own table deck of
the `model` bench (06014eb) again with `.option klu` added. Every figure and per-code line
matched its CI log.

| Corner | inl_codes | step_min_codes | KLU (CPU-s) | Default solver in CI (CPU-s, `cpu_s_pi_table`) |
|---|---|---|---|---|
| tt | 0.389448 | 0.76776 | 185 | 274 |
| ss_hot | 0.520439 | 0.30672 | 144 | 230 |
| ff_cold | 0.63483525 | 0.610344 | 160 | 252 |

The CI figures were taken beside the other benches of the sign-off, so part of the difference
is load.

## Not compared

- The `pi` configuration's unit fault with KLU.
