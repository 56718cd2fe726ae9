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

The bench run of attempt 4 is the design as committed. It meets pfd_reset_width, pump_mismatch
(1.23, 1.81 and 1.18 % at tt, ss_hot and ff_cold) and reference_spur (-79.1, -78.3 and
-72.4 dBc), and misses pump_charge_tracking at ss_hot (11.3 %) and ff_cold (13.4 %), with tt at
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
