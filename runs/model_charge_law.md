# Model pump on the delivered charge law

model_agreement compares the model's phase-step response with the `loop_pi` settling run, which
keeps the PFD, pump, filter and bias on transistors. With the measured charge curve in the
model's pump it read 22.6 % at ff_cold, and the curve was taken to under-state the charge of the
first cycles. We checked that, found the gap elsewhere, and put the model's pump on the curve.

## Is the curve the loop's law?

We ran the curve's deck (`pump_charge.deck_lines` with the header and cells of the clean-clone
CI run of 06014eb at ff_cold) with fb driven through the settling run's own first 30 errors,
one event each, from the same vctrl after two lead-in events at zero error. The deck's vctrl
starts 5.7 mV high from the lead-in and then follows the settling run's, within 1.5 mV from the
eighth event on, so the deck's pump delivers what the loop's pump delivers. Its
charge per event lies within 2 % of the curve (114.6 fC at 1011 ps against 117.1 fC at 1003 ps
on the curve) while vctrl rises from 1.01 to 1.28 V.

| Event of the settling run | Error at the deck's PFD (ps) | vctrl, deck (V) | vctrl, settling run (V) | Charge, deck (fC) |
|---|---|---|---|---|
| 0 | 1010.6 | 1.0206 | 1.0149 | 114.59 |
| 2 | 996.4 | 1.1734 | 1.1692 | 119.63 |
| 7 | 721.9 | 1.2779 | 1.2765 | 88.45 |
| 14 | 308.1 | 1.2250 | 1.2242 | 44.54 |
| 22 | -17.6 | 1.1459 | 1.1455 | 3.70 |
| 29 | -134.1 | 1.0830 | 1.0829 | -11.91 |

The same replay at tt starts 2.8 mV high and stays within 3.0 mV of the settling run's vctrl,
and there its charge matches the charge read from the settling run's filter voltages with the
drawn C1 and C2 within 1 %. At ff_cold, with the corner's lower capacitors, the drawn values
read 7 to 14 % more than the deck.

The curve therefore does not under-state the first cycles. The `pump_charge_ratio` that the loop
bench prints (1.341 at ff_cold) reads the charge from the drawn C1 and C2 and sets it against the
nominal 100 µA, so it is not the pump's delivered charge over its DC current.

## Where the gap comes from

The model's VCO table is a staircase that reads low, because the varactor bias cannot settle
within a level. In the lock band it lies below the vco bench's tuning curve, which the settling
run's stand-in uses, by about the same amount at every level.

| Corner | Lock band | Table against tuning curve at 1.0 V (MHz) | model_agreement, DC pump (%) |
|---|---|---|---|
| tt | 15 | -2.83 | 10.1 |
| ss_hot | 8 | -1.18 | 5.7 |
| ff_cold | 20 | -4.24 | 18.3 |

The loop bench started the model at the settling run's vctrl_lock, where the stand-in runs at
F_TARGET, so the model's VCO started 1 to 4 MHz slow. At ff_cold the model's mean frequency was
3.5 MHz below the settling run's from the first reference period on, which is 9 ps of fb phase
a period, and the gap reached 184 ps at 184 ns. A slower pump law added to it.

The loop bench now starts the model where its own table gives F_TARGET in the same band
(1.0685, 0.9214 and 1.0682 V at tt, ss_hot and ff_cold), so both runs see the same phase step
from a locked frequency.

## Attempts

Every figure is model_error_pct from the model's step response, run again on the saved settling
runs of the clean-clone CI run of 06014eb with that run's measured parameters (model against
schematic, interpolator extracted). Each replay costs about 3 CPU-s a corner.

| Attempt | Pump law | Model start | tt (%) | ss_hot (%) | ff_cold (%) |
|---|---|---|---|---|---|
| 0 | DC sweep, as committed before | settling run's vctrl_lock | 10.1 | 5.7 | 18.3 |
| 1 | charge curve less its charge at zero error, scaled with vctrl by the DC sweep | settling run's vctrl_lock | 13.0 | 9.5 | 22.6 |
| 2 | DC sweep | the model's own F_TARGET point | 4.9 | 4.9 | 6.1 |
| 3 | as attempt 1 | the model's own F_TARGET point | 3.0 | 4.8 | 9.3 |
| check | DC sweep, the model's lock band replaced by the tuning curve | settling run's vctrl_lock | 5.7 | 4.9 | 5.9 |
| check | as attempt 1, the same table | settling run's vctrl_lock | 2.6 | 4.6 | 7.3 |

Attempt 3 is committed. The two checks give the model the stand-in's own VCO and agree with
attempts 2 and 3, so the start is what moved the figures. At ff_cold the settling run still
leads the model by up to 90 ps between 100 and 300 ns, and its tail sits about 30 ps below the
model's. The tail offset is the curve's charge at zero error (about 4 fC at ff_cold), which the
model leaves out.

## Model bench on the charge law

`signoff sim signoff/orange_sweep.toml model -j 1` at each corner, with the pump on the charge
law (model on parameters measured from the schematic). The loop equations of the noise budget
already took their gain from the curve, so loop_bw, phase_margin and peaking are unchanged.

| Row | tt | ss_hot | ff_cold | CI run of 06014eb, tt / ss_hot / ff_cold |
|---|---|---|---|---|
| cold_start (µs) | 11.271 | 11.271 | 11.271 | 11.271 at each |
| relock (µs) | 1.393 | 1.681 | 1.201 | 1.433 / 1.737 / 1.225 |
| spread_pi (ppm) | 4899.5 | 4901.3 | 4897.8 | 4900.7 / 4902.4 / 4899.2 |
| spread_fallback (ppm) | 4914.1 | 4915.4 | 4912.8 | 4914.1 / 4915.6 / 4913.0 |
| profile_pi, profile_fallback (kHz) | 32.552 | 32.552 | 32.552 | 32.552 to 32.561 |
| loop_bw (MHz) | 1.7747 | 1.7265 | 2.4775 | the same |
| phase_margin (°) | 65.443 | 67.505 | 61.543 | the same |
| peaking (dB, stretch) | 1.488 | 1.183 | 1.999 | the same, unmet |
| random_jitter (ps) | 0.474 | 0.466 | 0.464 | the same |
| psd_advantage (dB) | 7.21 | 6.61 | 7.59 | 7.09 / 6.53 / 7.31 |
| dj_pi, dj_fallback (ps) | 20.3, 50.5 | 26.9, 53.1 | 16.0, 50.1 | 22.2, 50.1 / 29.6, 52.5 / 18.0, 49.7 |
| cpu_s | 910 | 816 | 1206 | 1030 / 897 / 994 |

The ff_cold bench read 1206 CPU-s against 994 in the CI run. CPU-seconds move with the load of
the shared machine, and every ngspice part of that bench but the 7 CPU-s divider latency read 13 to
50 % above the CI run (interpolator table 288 against 252, VCO start 164 against 128, charge curve 247 against 218),
though none of its decks changed. The model runs alone, timed back to back on the ff_cold
parameters, took 73.7 CPU-s with the DC pump and 77.4 with the charge law. A first version of
the law, which gave its rest of charge as a separate update of the pump current, took 83.7 and
gave the same figures. The ff_cold CPU figure against 994 is not met as measured here.
