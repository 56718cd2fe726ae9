# VCO tail noise through frequency pushing

The tail current of the VCO pushes its frequency, so low-frequency noise in the tail reaches
the phase directly. We estimate that part of the free-running phase noise as

L(f) = K² · S_i(f) / (2 f²)

with K the pushing in Hz per ampere of tail current and S_i the current density into the tail.
Both come from the `vco` bench circuit (`vco_char`, schematic, with the bias cell, output
buffer and ÷2 as loads) at tt (band 17) and ss_hot (band 12), with vctrl at 1.0 V:

- K is the frequency difference between two 40 ns transients with +0.25 µA and −0.25 µA
  added at the VCO's bias input, counted over the last 25 ns, divided by the difference in the
  VCO supply current over the same cycles. With the filter the injected current is in the
  operating point, so it reaches the tail at DC. The local mirror branches (8 times the
  injected current) are taken out of the supply difference.
- S_i is `.noise` of the current into the tail's drain, with the cross-coupled nmos pair taken
  out and the tail node held at its mean oscillating voltage from the same transients.

Referring the noise to the tail gate instead (the pushing over the DC gain from the bias input
to the tail) gives figures within 1.1 dB of those below. The estimate leaves out every other
VCO noise source, which the noise budget takes from its impulse sensitivity function.

| Design | Corner | Pushing at the bias input (MHz/µA) | K (MHz/mA) | S_i at 100 kHz (A²/Hz) | S_i at 1 MHz (A²/Hz) | L(100 kHz) (dBc/Hz) | L(1 MHz) (dBc/Hz) |
|---|---|---|---|---|---|---|---|
| unfiltered gate, 5/0.25 diode, 92:1 into a 460/0.25 tail (eff7293) | tt | −3.89 | −53.8 | 3.0e-17 | 5.8e-18 | −53.6 | −80.8 |
| the same | ss_hot | −3.28 | −47.8 | 2.3e-17 | 5.1e-18 | −55.7 | −82.4 |
| the same, with an ideal 1 F on the tail gate (the tail device alone) | tt | −3.88 | −53.6 | 2.4e-19 | 3.7e-20 | −74.6 | −102.8 |
| filtered gate (about 6 kHz), 30:1 into 240 units of 5/0.5, foot switch | tt | −3.90 | −66.9 | 8.1e-20 | 8.8e-21 | −77.4 | −107.0 |
| the same | ss_hot | −3.12 | −58.4 | 4.7e-20 | 6.2e-21 | −81.0 | −109.7 |

The third row shows that filtering the old tail's gate would have left −102.8 dBc/Hz, short
of −105, because the 0.25 µm tail's own flicker passes no filter. The larger, longer tail cuts
that by about 4 dB. The filtered design meets −105 dBc/Hz at 1 MHz at both corners. ff_cold
was not run.

## Tuning, wake and loop figures

Band rows from `signoff sim signoff/orange_sweep.toml vco` on the schematic, against the
clean-clone CI run of eff7293 before the change:

| Row | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after | Limit |
|---|---|---|---|---|---|---|---|
| band_low (GHz) | 2.789 | 2.777 | 2.679 | 2.687 | 2.880 | 2.844 | ≤ 2.96 |
| band_high (GHz) | 3.220 | 3.193 | 3.117 | 3.122 | 3.295 | 3.231 | ≥ 3.04 |
| band_overlap (MHz) | 45.5 | 42.9 | 36.3 | 37.2 | 52.8 | 46.3 | ≥ 1 |
| Kvco in the locking bands, 0.62 to 1.10 V (MHz/V) | | 75.6 to 81.4 | | 71.3 to 75.6 | | 71.2 to 87.6 | |
| VCO power (mW) | 7.75 | 8.24 | | 7.69 | | 9.28 | |

The `model` bench at tt, before (the eff7293 VCO netlist in the present tree) and after:

| Figure | Before | After |
|---|---|---|
| vco_start_ns | 133.2 | 130.6 |
| relock_us | 1.441 | 1.321 |
| cold_lock_us | 11.271 | 11.271 |
| kvco_low_mhz_v, kvco_high_mhz_v (staircase at 0.62 and 1.10 V) | 78.3, 79.9 | 64.4, 76.4 |
| Kvco at the lock point (MHz/V) | 79.5 | 72.8 |
| bw_mhz (worst of the two Kvco ends) | 1.95 | 1.62 |
| peaking_db | 1.39 | 1.59 |
| rj_ps, without the pushing term | 0.368 | 0.362 |
| free-running VCO at 1 MHz in the budget, without pushing (dBc/Hz) | −118.9 | −117.8 |

The tt figures above come from the first version of the circuit (a 380 kΩ window resistor,
about 130 ns at tt) and the 250 ns start run. The present circuit (230 kΩ) with the 350 ns
start run gave these at ss_hot, against the README's eff7293 figures: vco_start_ns 168.7,
relock_us 1.745 (1.78), cold_lock_us 11.271 (11.27), loop_bw 1.55 MHz (1.55), peaking 1.28 dB
(1.27), rj_ps 0.399 without the pushing term (0.39), kvco_low and kvco_high 69.8 and
66.0 MHz/V. The model was not rerun at tt or ff_cold with the present circuit.

The staircase gain fell most at low vctrl. With the bypass switch held closed, so that the tail
gate follows the diode as before, band 13 read 3 to 4 MHz/V more between 0.6 and 1.1 V than
with the filter working, and still 1 to 12 MHz/V less than the old tail. A 60 ns warm-up
before the staircase changed the slopes by under 1.5 MHz/V between 0.6 and 1.4 V, so the loss
is not a start-up transient of the run. The likely cause of the first part is that the
filtered gate follows the tail node through the tail device's gate-drain capacitance above
the filter's pole, so the tail current, and with it the frequency, also moves with vctrl at
loop frequencies. The rest was not traced.
