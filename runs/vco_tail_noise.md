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
