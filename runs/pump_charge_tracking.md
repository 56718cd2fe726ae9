# pump_charge_tracking and pfd_reset_width

`pfd_cp` measures the charge that reaches the filter and the VCO load in each reference cycle,
against the phase error at the PFD inputs, from -1 to +1 ns with 5 to 10 ps steps within
50 ps of zero. Each error is held for two cycles and the second is measured. The row takes the
slope of a straight line through the points within 50 ps of zero, over the DC current at the
lock point, and reads its distance from 1.

Every attempt below is the schematic. The attempts before the last ran the curve's deck
(`python/orange_sweep/pump_charge.py`) by hand with the corner's `signoff sim` header and the
cells of that attempt. Their reset widths come from a shorter deck of the PFD with the pump,
the filter and the VCO load, which reads about 4 ps under the bench at ss_hot. Charge ratios
at ±1 ns are the charge over the DC current times the error, fb late and fb early. Where an
attempt had no DC sweep of its own, its ratios use the DC current of the nearest attempt,
which lay within 0.6 % at every corner.

| Attempt | Change | Gain near zero over DC, ss_hot | tt | ff_cold | At ±1 ns, ss_hot | Reset, ss_hot / ff_cold (ps) | Mismatch, ss_hot (%) |
|---|---|---|---|---|---|---|---|
| 0 | as landed | 1.07 | 1.10 | 1.06 | 0.84, 0.75 | 291 / 174 | 1.44 |
| 1 | cascodes at a quarter of their units, dummy capacitor 1.84 pF | 1.05 | 1.06 | | 0.91, 0.89 | 291 / 174 | 2.49 at tt |
| 2 | 1 with the reset loop's nmos doubled and Mu4, Md4 at 2.5 µm (`signoff sim` pfd_cp at ss_hot) | 1.25 | | | 0.91, 0.90 | 244 / 158 | 2.99 |
| 3 | cascodes at half their units, switch drivers two to three times wider, PFD output stages doubled | 1.17 | | | 0.89, 0.84 | 224 / 164 | 1.81 |
| 4 | 3 with Mu4 and Md4 at 2.2 µm | 1.13 | | | 0.88, 0.84 | 237 / 174 | 1.81 |
| 4, bench | the same cells, `signoff sim` pfd_cp at the three corners | 1.11 | 1.10 | 1.13 | 0.87, 0.83 | 240 / 173 (204 at tt) | 1.81 |
| 5 | the up vctrl switch's pull-up (Mguvpa) at 10 µm, the up dummy switch's pull-down (Mgudna) at 8 µm and the down dummy switch's pull-up (Mgddpa) at 8 µm | 1.14 | | | 0.84, 0.87 | 231 / | 1.81 |
| 6 | make-before-break by drive: turn-on edges strong and turn-off edges weak on the four switch gates (Mguvna, Mguvnb 10 µm, Mgudna 8, Mgudpa, Mgudpb 6, Mgdvna 1, Mgddpa 8, Mgddna, Mgddnb 2) | 1.13 | | | 0.84, 0.82 | 231 / | 1.81 |
| 7 | pump as in 4, every PFD output stage and first inverter doubled, transmission gates doubled | 1.08 | | | 0.90, 0.81 | 253 / | 1.81 |
| 8 | 7 with Mu4 and Md4 at 2.5 µm | 1.11 | | | 0.90, 0.81 | 241 / | 1.81 |
| 9 | 8 with the up vctrl switch's nand nmos at 16 µm and the down vctrl switch's nor pmos at 24 µm | 1.12 | | | 0.91, 0.80 | 233 / | 1.81 |
| 10 | pump as in 4, PFD first inverters at 3 / 1.5 µm (Muap, Muan, Mdap, Mdan), transmission gates at 1 / 2 µm, output stages as in 4 | 0.98 | | | 0.86, 0.81 | 278 / | 1.81 |
| 11 | 10 with Mu4 and Md4 at 3.4 µm | 1.004 | | | 0.86, 0.81 | 246 / | 1.81 |
| 11, bench | the same cells, `signoff sim` pfd_cp at the three corners | 1.004 | 1.037 | 1.081 | 0.86, 0.81 | 246 / 148 (195 at tt) | 1.81 |
| 12 | pump as in 4, PFD first inverters at 2 / 1 µm, transmission gates at 0.7 / 1.4 µm, Mu4 and Md4 at 2.8 µm (reset width alone) | | | | | 244.5 / 160.7 | |
| 12, bench | the same cells, `signoff sim` pfd_cp at the three corners | 1.019 | 1.050 | 1.094 | 0.86, 0.81 | 244.5 / 160.7 (198.2 at tt) | 1.81 |

The bench run of attempt 4 was the design as committed before attempt 5. It met pfd_reset_width, pump_mismatch
(1.23, 1.81 and 1.18 % at tt, ss_hot and ff_cold) and reference_spur (-79.1, -78.3 and
-72.4 dBc), and missed pump_charge_tracking at ss_hot (11.3 %) and ff_cold (13.4 %), with tt at
the limit (10.0 %). The excess sits on the fb-late side, where the points within 50 ps read
1.14 to 1.27 of the DC current at every corner, against 0.96 to 1.08 on the fb-early side.

Shortening the reset pulse raised the gain near zero. In the ss_hot waveforms of attempt 4 the
down switch turns on about 150 ps before the up switch inside the reset pulse, so the pump
pulls about 80 µA out of vctrl for that time, and at the end of the pulse upc rises to 1.09 V
while both up switches are off and then sends a 200 µA spike into vctrl. Both transients are
a few fC and move with the error, which adds to the slope within 50 ps of zero. The wider
drivers of attempt 3 took the excess from 1.25 to 1.17. The next step is make-before-break
steering, so the dummy switch is on before the vctrl switch turns off, and matched turn-on
of the up and down switches.

## Attempts 5 to 12

Attempts 5 to 11 ran the curve's deck by hand with the `signoff sim` header of ss_hot, the VCO
load the bench measured there (412.6 fF) and the errors within 50 ps of zero followed by
±1 ns. On the committed cells this shorter deck read the bench's figures exactly (1.1118 of
the DC current, 239.6 ps), because the points near zero come first in both. Its ±1 ns
points follow ±50 ps instead of ±500 ps, so they read up to 0.01 off the bench's. The
pump's DC sweep does not see the PFD or the switch drivers, so mismatch did not move.
Attempt 12 was screened for its reset width alone at ss_hot and ff_cold (244.5 and 160.7 ps)
before its bench runs.

In the ss_hot waveforms of the committed cells the two vctrl switches turn on within about
15 ps of each other at zero error (g_upv through 0.6 V at 396 ps, g_dnv through 0.8 V at
412 ps after ref). The down dummy switch turns off before its vctrl switch turns on, so dnc
sags from 0.80 to 0.62 V and draws on vctrl as it recovers. At the end of the pulse the up
vctrl switch turns off 26 ps before the down one, and upc rises to 1.09 V while both up
switches are off. The 200 µA spike into vctrl comes after g_upv has passed its threshold, so
we take it to be the up switch's channel charge.

Make-before-break by drive strength (attempts 5 and 6) cut the dnc sag to 0.68 V and the upc
bump to under 1.04 V but did not lower the gain near zero. It also shortened the reset pulse by 9 ps through the PFD's
heavier outputs. We then read the PFD outputs themselves. Up less down at half supply grew
by 1.30 ps per ps of error on the fb-late side and 1.25 on the fb-early side, because the
earlier output ended up to 11 ps after the later one. The first inverter of each output path
(1.1 / 0.55 µm into the 7.5 µm output stage) took some 150 ps to settle, so an output that had
been high for longer ended later. Wider first inverters (attempt 10) took the gain to 0.98
but loaded q, and the reset pulse grew to 278 ps. Attempt 11 brought it back with Mu4 and
Md4 at 3.4 µm but read 148 ps at ff_cold, which we take to mean that the pmos edge no longer set the width. Attempt
12 is the compromise that is committed.

The bench run of attempt 12 is the design as committed. It meets every `pfd_cp` row at the
three corners:

| Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| pump_charge_tracking (%) | 4.95 | 1.86 | 9.35 | ≤ 10 |
| pfd_reset_width (ps) | 198.2 | 244.5 | 160.7 | 150 to 250 |
| pump_mismatch (%) | 1.23 | 1.81 | 1.18 | ≤ 2 |
| reference_spur (dBc) | -85.3 | -78.1 | -74.3 | ≤ -42 |

The runs took 475, 408 and 539 CPU-s at tt, ss_hot and ff_cold. The margin at ff_cold is
thin, and the width difference at the PFD outputs still grows by 1.14 to 1.20 ps per ps of
error at ss_hot, so the pump's own conversion below 1 (0.81 to 0.92 of the DC current on long
pulses) now carries part of the match. The up switch's turn-off spike and the dnc sag are
still there. The switch drivers are as in attempt 4, because make-before-break by drive
strength alone gave nothing near zero.

At two of the crossings (`signoff sim signoff/crossings/crossings.toml pfd_cp --samples 0`)
the same cells read:

| Row | slow_cold | fast_hot_low | Limit |
|---|---|---|---|
| pump_charge_tracking (%) | 4.56 (7.00 before) | 6.93 (13.28 before) | ≤ 10 |
| pfd_reset_width (ps) | 253.2 (273.0 before) | 197.2 | 150 to 250 |
| pump_mismatch (%) | 1.39 | 2.22 | ≤ 2 |
| reference_spur (dBc) | -65.9 | -62.8 | ≤ -42 |

They took 436 and 355 CPU-s. rc_high and rc_low were not run again, and the `model` bench
was not run on these cells, so loop_bw, phase_margin and model_agreement are not known for
them.
