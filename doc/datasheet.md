# orange-sweep datasheet

orange-sweep is a 3 GHz spread-spectrum transmit clock for the serializer of a SATA 6 Gb/s PHY,
built on SKY130 (sky130A) from one 1.8 V supply. An integer-N charge-pump PLL with an LC VCO
multiplies a 125 MHz reference by 24 and spreads the output down by 4883 ppm with a 32.55 kHz
triangle. In PI mode the spread comes from moving the feedback phase in interpolator steps of
1/32 of the 1.5 GHz cycle (20.8 ps). In fallback mode the same interpolator moves in whole VCO
cycles of 16 codes, as a swallowing divider would. The mode is chosen by a register bit.

## Figures and runs

Every figure below names its run and its source:

- **CI run of bbf0fa2** is one `.ci/run` in a clean clone of commit bbf0fa2, with the PFD's
  matched output paths, the two-stage converter, the two-row interpolator and the model's pump
  on the delivered charge curve. Its model bench figures are named "model bench in the CI run of
  bbf0fa2". Its interpolator configuration could not run one fault (see the README).
- **CI run of 5021c31** is one `.ci/run` in a clean clone of commit 5021c31, read from its
  `build/signoff/` folder. Its loop figures come from the schematic with the interpolator
  simulated from its extracted layout (capacitance only).
- **Model bench on 2a3526f** is `signoff sim` of the `model` bench at each corner after the
  model's pump was put back on its DC sweep and its step response was started on an update
  edge. Its parameters are measured from the same netlists as the CI run.
- **Model runner on 139323b** is `model_run.model_figures` of the final tree at tt, run on the
  parameter folder that the CI run's `model` bench measured at tt. It made the spectra below.

The corners are tt (1.8 V, 25 °C), ss_hot (1.71 V, 125 °C, high R and C) and ff_cold (1.89 V,
−40 °C, low R and C). Random jitter and phase noise are estimates from the model's noise
budget, because ngspice has no periodic noise analysis.

## Pins

The IP's top level is the subcircuit `orange_sweep` in `spice/orange_sweep.spice`. It joins the
analog top level (`orange_sweep_analog`) and the routed logic (`orange_sweep_logic`), whose
gate-level SPICE on sky130_fd_sc_hd cells is written from the flow's final netlist by
`make ip-top-netlist`. A bus has one pin a bit, most significant first (reg_addr3 to
reg_addr0), and the pins follow the order of the table. The loop benches still join only the
logic's `spread_path` to the analog top level, through d_cosim.

| Pin | Direction | Function | Block |
|---|---|---|---|
| VDD | supply | 1.8 V, 1.71 to 1.89 V | analog top level |
| VSS | supply | ground | analog top level |
| ref_clk | input | 125 MHz reference | analog top level (`ref`) |
| rst_n | input | asynchronous reset, active low, released through a two-flop synchroniser | logic |
| reg_addr[3:0] | input | register address | logic |
| reg_wdata[7:0] | input | register write data | logic |
| reg_write | input | writes reg_wdata at reg_addr on the logic's clock edge | logic |
| reg_rdata[7:0] | output | register read data, combinational from reg_addr | logic |
| clk_out_p, clk_out_n | output | 3 GHz CML clock, at least 1.41 Vppd into 150 fF per side at tt | analog top level |
| lock | output | high in LOCKED and PARK, while the codes run | logic |
| cal_fail | output | band search or acquisition failed, held until rst_n | logic |

The logic is clocked by `ref_match`, which is the reference after the `ref_align` copy of the
divider's stages (1.00 ns later at tt in the CI run of 5021c31). The register port is
synchronous to that clock. The logic goes through the stock OpenROAD flow on sky130hd
(`flow/`, 1068 cells). Timed alone at the slow and at the fast corner with a 5 % derate, it
leaves 0.444 ns of setup slack and 0.151 ns of hold slack with no router violation
(`signoff sim` of the `flow` bench on e06de21). Its port budgets for the analog controls, the
register port and fb are assumed, not measured.

## Registers

| Address | Register | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | 0 spread_en, 1 mode (0 PI, 1 fallback), 2 standby, 3 m_hold | 0 | read, write |
| 1 | M_HOLD | 3:0 m held while m_hold is set | 0 | read, write |
| 2 | BAND | 7 band override enable, 4:0 band code | 0 | read, write |
| 3 | PRESET | 2:0 preset level used with the band override | 0 | read, write |
| 4 | ICP | 1:0 pump trim (00, 01, 10, 11 give 0.8, 1, 1.12 and 1.24 times 100 µA) | 01 | read, write |
| 5 | STATUS | 7:4 sequencer state, 2 active mode, 1 cal_fail, 0 lock | | read only |

Other addresses read 0 and ignore writes. The sequencer states read in STATUS are:

| Code | State | Code | State |
|---|---|---|---|
| 0 | RESET | 7 | LOCKED |
| 1 | BIAS | 8 | PARK |
| 2 | START | 9 | STANDBY |
| 3 | SEARCH | 10 | WAKE |
| 4 | REFINE | 11 | FAIL |
| 5 | CLOSE | 12 | REFRESH |
| 6 | ACQUIRE | | |

## Operation

After rst_n is released the sequencer turns on the bias and the VCO, picks the band by five
counter races of the divided VCO against 128 reference cycles, and picks the vctrl preset by
three more. It then closes the loop and flags lock when the reference and feedback counts stay
equal for 128 cycles with vctrl inside 0.5 to 1.2 V. Spreading is off at reset, so start-up and
relock are the same in both modes.

Spreading starts when spread_en is set and stops by ramping m back to 0. A mode change waits
for m = 0. With m_hold set, m stops at the M_HOLD value instead of following the triangle. A
standby request parks the loop with its band and preset level kept, and a wake restarts it from
them.

## The two modes

Both modes make the same mean frequency, 3 GHz·(1 − m/3072). In PI mode a multi-bit modulator
advances the interpolator by 0 to 4 codes an update, so the phase error seen by the PFD stays
within about one code. In fallback mode a modulator of modulus 128 advances it by 16 codes
(one VCO cycle) on its carry, as two 8-code halves in consecutive fb periods.

| Figure | Corner | PI mode | Fallback mode | Limit | Run, source |
|---|---|---|---|---|---|
| Down-spread (ppm) | tt, ss_hot, ff_cold | 4900, 4902, 4898 | 4914, 4916, 4913 | 4700 to 5000 | model bench in the CI run of bbf0fa2, model |
| Profile rate (kHz) | tt, ss_hot, ff_cold | 32.55, 32.56, 32.55 | 32.55, 32.55, 32.55 | 30 to 33 | model bench in the CI run of bbf0fa2, model |
| Peak power in 100 kHz (dB of the carrier) | tt | −18.7 | −11.6 | | model runner on 139323b, model |
| Peak density, fallback less PI (dB) | tt, ss_hot, ff_cold | 7.00, 6.34, 7.35 | | ≥ 2 (stretch) | model bench in the CI run of bbf0fa2, model |
| Lock on the settling run (ns) | tt, ss_hot, ff_cold | 832, 968, 768 | 144, 152, 432 | ≤ 1500 | CI run of bbf0fa2, schematic, interpolator extracted |
| Peak PFD error over the last 500 ns (ps) | tt, ss_hot, ff_cold | 30.9, 33.1, 47.9 | 175.5, 186.5, 185.1 | ≤ 100 PI, ≤ 400 fallback | CI run of bbf0fa2, schematic, interpolator extracted |
| Mean output frequency (ppm) | tt, ss_hot, ff_cold | −4891.1, −4906.1, −4883.5 | −4897.4, −4911.3, −4886.8 | −4983 to −4783 | CI run of bbf0fa2, schematic, interpolator extracted |
| Worst step landing (codes) | tt, ss_hot, ff_cold | 0.64, 0.44, 1.13 | 0.05, 0.06, 0.04 | ≤ 1 | CI run of bbf0fa2, transistor run, schematic, interpolator extracted |
| Supply power, locked (mW) | tt, ss_hot, ff_cold | 26.55, 24.24, 30.43 | 26.62, 24.28, 30.50 | ≤ 50 at tt | CI run of bbf0fa2, transistor run, schematic, interpolator extracted |
| Deterministic jitter over the profile, 10 kHz to 62.5 MHz (ps rms) | tt, ss_hot, ff_cold | 21.2, 29.2, 16.6 | 50.5, 53.6, 49.9 | | model bench in the CI run of bbf0fa2, model |
| The same through a 3.6 MHz first-order high-pass (ps rms) | tt, ss_hot, ff_cold | 3.26, 3.34, 3.36 | 14.9, 12.9, 16.4 | | model bench in the CI run of bbf0fa2, model |
| Peak power in 1 MHz (dB of the carrier) | tt, ss_hot, ff_cold | −11.2, −11.3, −11.2 | −8.8, −9.4, −8.5 | | model bench in the CI run of bbf0fa2, model |

Note that the settling run declares lock when the PFD error stays within 100 ps in PI mode and
within 400 ps in fallback mode, so the two lock times are not taken against the same window.
Fallback mode also leaves its codes at rest for the first nine fb periods while its accumulator
fills. The mean frequency is taken over the last 1024 ns, a whole number of modulator periods,
with m held at 15.

The PI-mode landing of 1.09 codes at ff_cold misses its limit. There every step still lands in
its own fb period, and the worst periods follow the interpolator's own phase law at that
corner.

### Spectra

![output spectrum of both modes](plots/spectrum_tt.png)

The spectra are the VCO's output over two profile periods with m following the triangle, from
the model at tt (model runner on 139323b), in a 100 kHz resolution bandwidth. They are computed
by the same code as the peak density row. The model has no random noise, so the plot shows only
the spreading and the patterns of the modulators. We see the following:

- Both modes fill 2.985 to 3.000 GHz at a median of −21.8 dB (PI) and −22.2 dB (fallback) in
  100 kHz, close to the −21.7 dB of an ideal flat spread over 14.65 MHz.
- The PI-mode peak (−18.7 dB) is one of the ripples near the low edge, at 2.986 GHz.
- The fallback peak (−11.6 dB) is a line at 3.000 GHz. At m = 1 and 2 the whole-cycle steps
  come 1.02 and 0.51 µs apart, against a loop bandwidth of 1.77 MHz, and we read the line as
  the VCO returning to 3 GHz between steps.
- Outside the spread the fallback skirts are far higher. At 3 MHz beyond either edge the PI
  mode is below −55 dB and fallback reaches −39 dB, and at 10 MHz the figures are −70 and
  −45 dB.

The spectra were not made again on bbf0fa2. Its model bench reads a peak density advantage of
7.00 dB at tt in 100 kHz.

## Figures common to both modes

| Figure | tt | ss_hot | ff_cold | Limit | Run, source |
|---|---|---|---|---|---|
| Cold start to lock, band search included (µs) | 11.27 | 11.27 | 11.27 | ≤ 20 | model bench in the CI run of bbf0fa2, model |
| Relock from standby to under 20 ps, spreading off (µs) | 1.43 | 1.76 | 1.22 | ≤ 2 | model bench in the CI run of bbf0fa2, model, worst of eight restart phases |
| Loop bandwidth (MHz) | 1.70 | 1.58 | 2.38 | 1.4 to 2.6 | model bench in the CI run of bbf0fa2, noise budget, at the end of vctrl 0.62 or 1.10 V nearer a limit, with the VCO gain of the 1 ns staircase table |
| Phase margin (°) | 65.3 | 67.6 | 61.2 | ≥ 55 | model bench in the CI run of bbf0fa2, noise budget, at the end of vctrl 0.62 or 1.10 V nearer a limit, with the VCO gain of the 1 ns staircase table |
| Closed-loop peaking (dB) | 1.54 | 1.26 | 2.05 | ≤ 1 (stretch, not met) | model bench in the CI run of bbf0fa2, noise budget, at the end of vctrl 0.62 or 1.10 V nearer a limit, with the VCO gain of the 1 ns staircase table |
| Random jitter, 10 kHz to 62.5 MHz, spreading off (ps rms, estimate) | 0.48 | 0.49 | 0.47 | ≤ 2.0 | model bench in the CI run of bbf0fa2, noise budget |
| Reference spur (dBc) | −85.3 | −78.1 | −74.3 | ≤ −42 | CI run of bbf0fa2, `pfd_cp`, schematic, with vctrl held at 0.9 V and fb aligned with ref, not at the corner's lock point |
| Lowest band, lowest frequency (GHz) | 2.777 | 2.687 | 2.844 | ≤ 2.96 | CI run of 5021c31, `vco`, schematic |
| Highest band, highest frequency (GHz) | 3.193 | 3.122 | 3.231 | ≥ 3.04 | CI run of 5021c31, `vco`, schematic |
| Smallest overlap of neighbouring bands (MHz) | 42.9 | 37.2 | 46.3 | ≥ 1 | CI run of 5021c31, `vco`, schematic |
| Kvco in the bands that can lock (MHz/V) | 75.6 to 81.4 | 71.2 to 75.6 | 71.2 to 87.6 | | CI run of 5021c31, `vco`, schematic |

The tuning range is taken over vctrl from 0.45 to 1.25 V, the pump's control range. The
reference spur is taken from the ripple of vctrl on the `pfd_cp` bench, with vctrl held at
0.9 V and fb aligned with ref, not at the corner's lock point, and from the VCO gain at the
corner. The relock case starts with the lock point just above a ladder tap,
so the preset is a whole step off.

### Random jitter by source

The budget integrates each source's phase noise at the output from 10 kHz to 62.5 MHz with
spreading off. The reference is an assumed −135 dBc/Hz at 10 kHz with a −150 dBc/Hz floor, and
the divider chain is a stated 0.2 ps rms a stage. Every other source comes from the schematic's
`.noise` and the VCO's impulse sensitivity at the corner. The figures are from the CI run of
5021c31. The pump's charge law has changed since, and the model bench in the CI run of bbf0fa2
printed totals of 0.48, 0.49 and 0.47 ps, against 0.47, 0.47 and 0.46 ps; the table by source
was not made again.

| Source (ps rms, estimate) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Reference (assumed) | 0.107 | 0.102 | 0.114 |
| PFD and pump | 0.283 | 0.308 | 0.248 |
| Bias | 0.007 | 0.005 | 0.008 |
| Filter resistor | 0.085 | 0.105 | 0.068 |
| VCO tank and pair | 0.117 | 0.132 | 0.105 |
| VCO pushing by the tail current | 0.324 | 0.278 | 0.342 |
| Divider chain (stated) | 0.084 | 0.078 | 0.091 |
| Total, root sum square | 0.474 | 0.466 | 0.464 |

![phase noise by source](plots/phase_noise_tt.png)

The phase noise plot is the same budget at tt (CI run of 5021c31). The total is −104 dBc/Hz
at 10 kHz, −108 dBc/Hz at 1 MHz and −130 dBc/Hz at 10 MHz. The assumed reference leads at
10 kHz. From about 50 kHz to 10 MHz the pump and the VCO's pushing by its tail current lie
within 4 dB of each other and set the total, and above 10 MHz the pushing and the VCO's own
noise lead. Pushing is the largest share of the jitter at tt and ff_cold, and the pump's is the
largest at ss_hot.

### Tuning curves

The tuning curves come from the plot script's own sweep of all 32 bands at five vctrl points
from 0.45 to 1.25 V, run on the header and cells of the CI run's `vco` bench at each corner
(schematic). Its lowest and highest frequencies agree with the bench's within 1 MHz.

- Each band tunes 47 to 71 MHz over the range, while neighbouring bands lie 9 to 15 MHz apart
  at 0.85 V.
- Four to six bands reach 3 GHz inside the 0.5 to 1.2 V window at every corner (bands 11 to 14
  at tt, 5 to 8 at ss_hot and 15 to 20 at ff_cold).
- The gain falls from about 68 to 58 MHz/V across the range at ss_hot and rises from about 60
  to 86 MHz/V at ff_cold. At tt it rises from about 65 to 74 MHz/V.

![tuning at tt](plots/tuning_tt.png)
![tuning at ss_hot](plots/tuning_ss_hot.png)
![tuning at ff_cold](plots/tuning_ff_cold.png)

### Lock transients

The lock transients at tt are from the CI run of 5021c31 (schematic, interpolator extracted).
Each shows the settling run, whose oscillator and dividers are a phase-domain stand-in fitted at
the corner, and the whole-transistor run of twelve fb periods started 0.3 ns late.

- In PI mode the settling run's error falls steadily from 1.0 ns, with no jump, and its tail
  stays between −34 and +2 ps. The transistor run's error falls from 324 to 142 ps over its
  twelve periods.
- In fallback mode the codes rest for the first nine periods, so the transistor run's error
  first grows from 324 to 472 ps. Each 16-code step then arrives as two 8-code halves of about
  167 ps in consecutive periods. The tail is a sawtooth from −178 to +154 ps.
- On the settling run vctrl overshoots to 1.31 V (PI) and 1.35 V (fallback) and settles near
  1.03 V.

![lock transient, PI mode](plots/lock_transient_pi.png)
![lock transient, fallback mode](plots/lock_transient_fallback.png)

## Crossings of the ranges

The block benches also ran once at four crossings of the ranges, outside CI (`make crossings`,
block benches on 139323b, schematic, interpolator extracted, `runs/crossings.md`): ss at 1.71 V
and −40 °C, ff at 1.71 V and 125 °C, and tt with resistors and capacitors both high and both
low. The `vco` and `pi` benches meet every row there. The misses are listed at the end of this
page. The `div12` bench itself stopped at ff, 1.71 V and 125 °C, where its landing delay found a
false operating point, and with that stage started discharged it meets both rows there
(`runs/crossing_attempts.md`).

## Whole-transistor settling

`make whole-settling` settles the loop at tt with every analog block on transistors beside the
settling run from the same start. In fallback mode (runs/whole_transistor_settling.md,
attempt 2, schematic with the interpolator extracted) the whole run counted 24 or 23 VCO cycles
in every fb period with no lost edge, and followed the settling run for its first 300 ns.
It then settled more slowly. Its error stayed under 400 ps from 472 ns after the loop start,
against 144 ns for the settling run, and its last 500 ns peaked at 246.4 ps against 180.7 ps.
Its tank read −5015.4 ppm over the last 1024 ns while C1 was still falling, against −4895.7 ppm
for the settling run. vctrl carries about 100 mV of ripple at 6 GHz from the varactors, which
the stand-in does not model. The run cost 8292 CPU-s, and the PI-mode run was not made.

## Layout

Only the interpolator is drawn (`layout/pi.tcl`), as two rows of slices facing a central spine
that carries the outputs and the gate lines. The cell covers 12547 µm² (125.5 × 100.0 µm), and
its extraction holds 1359 fF of wiring, 85.8 and 88.4 fF of it on outp and outn, with 16.7 fF
between them (`signoff extract`, capacitance only). `signoff run signoff/pi.toml`, one corner at
a time on the spine layout, read an INL of 0.35, 0.20 and 0.60 codes at tt, ss_hot and ff_cold
(extracted), against 1 code, and no code step smaller than 0.65 codes, so the cell is monotonic.
There the cell is driven at the swing that the `pi` bench gives with the VCO replaced by a 3 GHz
sine, 0.3 V a side through 100 Ω. Four mismatch samples at tt read 0.45 to 0.53 codes, and the
ten samples of the sign-off were not run on this layout by then. Every other block is simulated
from its schematic with estimated wire loads.

![interpolator layout](plots/pi_layout.png)

## Not met, not measured or not built

- The PI-mode step landing reads 1.13 codes at ff_cold against 1 code (CI run of bbf0fa2).
- Closed-loop peaking (a stretch row) is 1.26 to 2.05 dB against 1 dB.
- The IP top level (`spice/orange_sweep.spice`) is built, but its bench has given no figures.
- In standby and during the band races the retime cells hold their code word only by charge.
- At the crossings of the ranges (block benches, schematic) the pump's mismatch reads 2.22 % at
  ff, 1.71 V and 125 °C against 2 %, and the PFD reset pulse 253.2 ps at ss, 1.71 V and
  −40 °C against 250 ps. The crossings with res and cap high and low were not run again after
  the PFD and converter changes.
- The whole-transistor settling run locks in fallback mode 472 ns after the loop start, against
  the 300 ns allowance.
- No block but the interpolator is drawn, and the coil is a pi model of Q 10.
