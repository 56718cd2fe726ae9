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
