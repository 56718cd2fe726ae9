# Phase-domain stand-in against the 3 GHz stand-in

The settling run of the loop benches replaces the oscillator and the divider path by fb's phase (`standin_deck` in `benches/loop.py`). Before it, that path was a behavioural 3 GHz oscillator with behavioural dividers, interpolator and retime flops, which is kept as `spice/standin_3ghz.spice` for this comparison only. We run both at tt from the same start. The PFD, pump, filter and bias are on transistors in both, and the same loop logic runs in d_cosim.

Both runs use band 17 and preset level 7, start with codes at 0 and vctrl and C1 at the lock point (1.0688 V), and load vctrl with the varactor capacitance measured there (436.6 fF). The first fb edge comes 1.0 ns after the reference edge that starts the loop.

The 3 GHz oscillator's frequency and gain are set so that at its own time step (6.67 ps) it runs at 2.98535 GHz with the measured 77.21 MHz/V, which took parameters of 2.98929 GHz and 77.52 MHz/V. The phase-domain stand-in follows the ten-point tuning curve and the interpolator law measured at tt, and takes a maximum step of 100 ps.

Apart from the time step, the two stand-ins differ in three ways:

- The 3 GHz interpolator adds the behavioural I and Q waves in proportion to the weight, so its phase law is not that of the transistor interpolator. The phase-domain stand-in places each code by the law that the `pi` deck measures on the transistor cell.
- The 3 GHz oscillator's tuning law is a straight line through the lock point, where the phase-domain stand-in follows the measured curve.
- The 3 GHz stand-in's fb edge comes from behavioural flops through a dac_bridge with 30 ps edges, and the words reach the interpolator through behavioural retime flops. In the phase-domain stand-in fb is a tanh of the phase behind 50 Ω, and the codes come from the logic's retimed count.

A figure agrees when the two runs differ by at most 10 % of the 3 GHz stand-in's value, or by 5 ps for the phase error and 20 ppm for fout where that is larger.

## PI mode

| Figure | 3 GHz stand-in | Phase-domain stand-in | Difference | Tolerance | Result |
|---|---|---|---|---|---|
| lock_ns | 848.0 | 904.0 | +56.0 | 84.8 ns | pass |
| phase_error_ps | 29.0 | 33.8 | +4.8 | 5.0 ps | pass |
| fout_ppm | -4891.1 | -4891.0 | +0.1 | 489.1 ppm | pass |

| Also read | 3 GHz stand-in | Phase-domain stand-in |
|---|---|---|
| initial_error_ps | 999.1 | 1001.9 |
| vctrl_release_v | 1.0688 | 1.0688 |
| vctrl_final_v | 1.0618 | 1.0680 |
| cpu_s | 3724 | 452 |

The 3 GHz oscillator ran at 2985.93 MHz before the loop started, read from the probe run.

## Fallback mode

| Figure | 3 GHz stand-in | Phase-domain stand-in | Difference | Tolerance | Result |
|---|---|---|---|---|---|
| lock_ns | 144.0 | 144.0 | +0.0 | 14.4 ns | pass |
| phase_error_ps | 168.3 | 182.3 | +14.0 | 16.8 ps | pass |
| fout_ppm | -4895.9 | -4897.6 | -1.7 | 489.6 ppm | pass |

| Also read | 3 GHz stand-in | Phase-domain stand-in |
|---|---|---|
| initial_error_ps | 999.1 | 1001.9 |
| vctrl_release_v | 1.0688 | 1.0688 |
| vctrl_final_v | 1.0610 | 1.0677 |
| cpu_s | 3812 | 451 |

The 3 GHz oscillator ran at 2985.93 MHz before the loop started, read from the probe run.

## Run

Schematic, tt. The header and the twelve cells are those that signoff wrote at tt for the `model` bench, which takes the same cells as the loop benches, copied to a scratch folder first. The runs were made by `python3 benches/standin_compare.py --sim FOLDER --work FOLDER`, one ngspice thread each, two at a time. The phase-domain stand-in is that of `benches/loop.py` at commit 8716396, before the solver options (`.option klu`, `xtrtol`) now in the working copy, and the 3 GHz deck takes the top level at that commit, before the reference alignment cell. Since these runs the script has changed in the wording of this note, in the format of one printed line, in reading the top level's ports from its file, and in following the reference alignment (ref edges moved earlier by the replica's delay, the loop start placed after seven slow edges, arrival checked on ref_match). It has not been rerun since that last change.

## Reading

Every figure agrees in both modes. The margin is thin for the phase error in PI mode (4.8 ps against 5.0 ps) and in fallback mode (14.0 ps against 16.8 ps), and in both modes the phase-domain stand-in reads the larger error.

- The two interpolator laws differ by up to 0.32 codes (code 6), which is 6.7 ps at fb. The `pi` deck run on the 3 GHz stand-in's own interpolator (35 CPU-s) puts its codes within 0.79 codes of ideal, against 0.77 codes for the transistor law, with a different shape. This is the likely cause of the phase error difference, since the codes keep moving through the 500 ns in which the error is read.
- Before the loop started the 3 GHz oscillator ran at 2985.93 MHz, 194 ppm above the 2985.35 MHz that the fit aimed at, so it settled with vctrl 6.2 mV (PI) and 6.7 mV (fallback) lower than the phase-domain stand-in. The fit runs the oscillator alone at a fixed step, while in the loop the PFD, pump and logic events shorten some steps, and trapezoidal integration loses less frequency at a shorter step. The faster start is the likely cause of the earlier lock in PI mode (848 ns against 904 ns).
- fout agrees within 2 ppm in both modes, well inside the 20 ppm floor as well as the 10 % tolerance.
