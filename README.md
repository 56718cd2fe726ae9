# orange-sweep

orange-sweep is a 3 GHz spread-spectrum transmit clock for the serializer of a SATA 6 Gb/s PHY
on SKY130 (sky130A). It runs from one 1.8 V supply. The loop is an integer-N charge-pump PLL
with an LC VCO that multiplies a 125 MHz reference by 24. The output is spread down by
4883 ppm with a 32.55 kHz triangle. The spread is made by moving the feedback phase in
phase-interpolator steps of 1/32 of the 1.5 GHz cycle (20.8 ps), with whole VCO cycles
(16 codes) kept as a fallback mode. A start-up sequencer picks the VCO band and the vctrl
preset by counter races, closes the loop, detects lock and its loss, and parks the loop in a
standby state that keeps its band.

```
 ref_clk ──►┌─────┐ up/dn ┌──────┐ icp ┌─────┐ vctrl ┌──────────┐ 3 GHz ┌────────┐
 125 MHz    │ pfd ├──────►│  cp  ├────►│ lpf ├──────►│ vco+coil ├───┬──►│ outbuf ├──► clk_out_p/n
        ┌──►└──▲──┘       └─▲──┬─┘     └─────┘       └────▲─────┘   │   └────────┘
        │      │ rst_pfd    │  │ vlow, vhigh              │ band    │
        │ fb 125 MHz ┌──────┴┐ │  1.5 GHz ┌──────────┐ I/Q ┌───────┐│
        ├────────────┤ div12 │◄┼──────────┤ pi+cml2  │◄────┤ div2  │◄┘
        │            │ TSPC  │ │    CMOS  │  cmos    │     │ CML   │
        │            └───▲───┘ │          └────▲─────┘     └───────┘
        │        rst_div │     │ hold, preset  │ PI words, caught on fb falls, applied on fb rises
        │            ┌───┴─────▼───────────────┴──────────────────────────────┐
        └───────────►│ logic on ref_clk: sequencer, band search, lock detect, │
                     │ standby, registers, profile, modulators, code sequencer│
                     └────────────────────────────────────────────────────────┘
```

The datasheet, [doc/datasheet.md](doc/datasheet.md), compares both modes at every corner.

## Results

The clean-clone CI run of bbf0fa2 (`.ci/run` with an empty HOME, 4840 s) ended SIGNOFF OPEN for
`orange_sweep.toml`, with 49 of 50 rows met and only loop_landing_pi at ff_cold (1.13 codes, a
row of `signoff/pending`) failing. Its figures at tt, ss_hot and ff_cold include
pump_charge_tracking 4.95, 1.86 and 9.35 %, div12_landing_codes 0.68, 0.45 and 0.87 codes,
loop_landing_pi 0.64, 0.44 and 1.13 codes, model_agreement 3.0, 4.5 and 8.3 %, loop_bw 1.70,
1.58 and 2.38 MHz, and power 26.6 mW at tt. Its logic rows read 22 cases and 0 failures, 0.396 ns
of setup slack, 0.131 ns of hold slack and no router violation. In the same run `pi.toml` passed
DRC, LVS, pex and its rows, but its unit fault's patch no longer applied to the two-row layout
script, so that configuration read SIGNOFF FAIL. The patch was mended in f5fdeb3, and
`signoff run signoff/pi.toml --only faults` on that commit caught both faults (824 s).

Every figure of the table below comes from the clean-clone CI run of bbf0fa2 (values.csv of
that run). Each figure is from the schematic, with the interpolator simulated from its extracted
layout (capacitance only) wherever it takes part, or from the real-number model, whose
parameters the `model` bench measures from the same netlists at the same corner. The corners
are tt (1.8 V, 25 °C), ss_hot (1.71 V, 125 °C, high R and C) and ff_cold (1.89 V, −40 °C, low R
and C).
Random jitter is an estimate from the model's noise budget.

The closed loop is judged by the two runs of the specification, because a whole-transistor
settling run costs about two CPU-hours per microsecond:

- The settling run keeps the PFD, pump, filter and bias on transistors and the logic in
  d_cosim. The oscillator and divider path is a phase-domain stand-in: fb's phase in cycles on
  a 1 F capacitor that integrates (f(vctrl) − 3 GHz)/24, with the tuning curve, the varactor
  load on vctrl and the interpolator's code law measured by the bench at its corner. It starts
  with fb 1 ns late and runs for 1500 ns plus 1024 ns. It gives lock_ns, phase_error_ps and
  fout_ppm.
- The transistor run has every block on transistors and starts with fb 0.3 ns late. It counts
  the VCO cycles in each fb period against 24 less a sixteenth of the codes in force in it, so
  a lost 1.5 GHz edge reads 2 and a step that lands in the next period reads up to 8 codes
  (the landing rows, in codes). It checks that the error less the codes' own advance shrinks
  while vctrl rises, and gives the supply power. It runs twelve fb periods, which hold the two
  half-steps of a whole-cycle step with a rest period after them in fallback mode, and a
  sign-only step (code 7 to 9) in PI mode.

| Row | tt | ss_hot | ff_cold | Limit | Bench, source |
|---|---|---|---|---|---|
| band_low (GHz) | 2.777 | 2.687 | 2.844 | ≤ 2.96 | `vco`, schematic |
| band_high (GHz) | 3.193 | 3.122 | 3.231 | ≥ 3.04 | `vco`, schematic |
| band_overlap (MHz) | 42.9 | 37.2 | 46.3 | ≥ 1 | `vco`, schematic |
| lock_pi, lock_pi_tt (ns) | 832 | 968 | 768 | ≤ 1500 | `loop_pi` settling run, schematic, interpolator extracted |
| phase_error_pi, phase_error_pi_tt (ps) | 30.9 | 33.1 | 47.9 | ≤ 100 | `loop_pi` settling run, schematic, interpolator extracted |
| frequency_pi, frequency_pi_tt (ppm) | −4891.1 | −4906.1 | −4883.5 | −4983 to −4783 | `loop_pi` settling run, schematic, interpolator extracted |
| lock_fallback, lock_fallback_tt (ns) | 144 | 152 | 432 | ≤ 1500 | `loop_fallback` settling run, schematic, interpolator extracted |
| phase_error_fallback, phase_error_fallback_tt (ps) | 175.5 | 186.5 | 185.1 | ≤ 400 | `loop_fallback` settling run, schematic, interpolator extracted |
| frequency_fallback, frequency_fallback_tt (ppm) | −4897.4 | −4911.3 | −4886.8 | −4983 to −4783 | `loop_fallback` settling run, schematic, interpolator extracted |
| loop_count_pi, loop_count_fallback (VCO cycles) | 0, 0 | 0, 0 | 0, 0 | 0 | transistor runs, schematic, interpolator extracted |
| loop_landing_pi, loop_landing_fallback (codes) | 0.64, 0.05 | 0.44, 0.06 | 1.13, 0.04 | ≤ 1 | transistor runs, schematic, interpolator extracted (PI mode at ff_cold unmet) |
| loop_correction_pi, loop_correction_fallback | 1, 1 | 1, 1 | 1, 1 | 1 | transistor runs, schematic, interpolator extracted |
| power (mW) | 26.6 |  |  | ≤ 50 at tt | `loop_pi` transistor run, schematic, interpolator extracted (bound at tt only) |
| standin_pi (ps) | 33.6 | 11.0 | 37.6 | ≤ 100 | `loop_pi`, stand-in against the transistor run, schematic, interpolator extracted |
| model_agreement (%) | 3.0 | 4.5 | 8.3 | ≤ 20 | `loop_pi` settling run against the model (pump on the charge curve, started at its own 3 GHz point), both |
| cold_start (µs) | 11.27 | 11.27 | 11.27 | ≤ 20 | `model`, model |
| relock (µs) | 1.43 | 1.76 | 1.22 | ≤ 2 | `model`, model, worst of eight restart phases |
| spread_pi, spread_fallback (ppm) | 4900, 4914 | 4902, 4916 | 4898, 4913 | 4700 to 5000 | `model`, model |
| profile_pi, profile_fallback (kHz) | 32.55, 32.55 | 32.56, 32.55 | 32.55, 32.55 | 30 to 33 | `model`, model |
| loop_bw (MHz) | 1.70 | 1.58 | 2.38 | 1.4 to 2.6 | `model`, noise budget on measured parameters, pump gain from the delivered charge, at the end of vctrl 0.62 or 1.10 V nearer a limit, with the VCO gain of the 1 ns staircase table |
| phase_margin (°) | 65.3 | 67.6 | 61.2 | ≥ 55 | `model`, noise budget, at the end of vctrl 0.62 or 1.10 V nearer a limit, with the VCO gain of the 1 ns staircase table |
| peaking (dB, stretch) | 1.54 | 1.26 | 2.05 | ≤ 1 | `model`, noise budget, at the end of vctrl 0.62 or 1.10 V nearer a limit, with the VCO gain of the 1 ns staircase table, unmet stretch row |
| random_jitter (ps rms, estimate) | 0.48 | 0.49 | 0.47 | ≤ 2.0 | `model`, noise budget with the pushing term |
| psd_advantage (dB, stretch) | 7.00 | 6.34 | 7.35 | ≥ 2 | `model`, model and noise budget |
| pi_inl, pi_monotonic (codes, 10 samples at tt) | 0.43 to 0.56, ≥ 0.62 |  |  | ≤ 1, ≥ 0.1 | `pi`, interpolator extracted, divider and converter schematic, VCO replaced by a 3 GHz sine, 0.3 V a side through 100 Ω |
| pi_inl_corners, pi_monotonic_corners (codes) | 0.38, 0.76 | 0.26, 0.82 | 0.66, 0.59 | ≤ 1, ≥ 0.1 | `pi`, interpolator extracted, divider and converter schematic, VCO replaced by a 3 GHz sine, 0.3 V a side through 100 Ω |
| pi_inl_drawn (codes) | 0.35 | 0.20 | 0.60 | ≤ 1 | `pi` in `signoff/pi.toml`, the extracted cell alone, driven through the divider's load at the swing of that stand-in |
| reference_spur (dBc) | −85.3 | −78.1 | −74.3 | ≤ −42 | `pfd_cp`, schematic, with vctrl held at 0.9 V and fb aligned with ref, not at the corner's lock point |
| pump_mismatch (%) | 1.23 | 1.81 | 1.18 | ≤ 2 | `pfd_cp`, schematic, worst of the four trim codes |
| pump_charge_tracking (%) | 4.95 | 1.86 | 9.35 | ≤ 10 | `pfd_cp`, schematic, charge within 50 ps of zero against the DC current |
| pfd_reset_width (ps) | 198.2 | 244.5 | 160.7 | 150 to 250 | `pfd_cp`, schematic |
| div12_landing (lost or extra edges) | 0 | 0 | 0 | 0 | `div12`, schematic, interpolator extracted |
| div12_landing_codes (codes) | 0.68 | 0.45 | 0.87 | ≤ 1 | `div12`, schematic, interpolator extracted |
| logic_cases, logic_failures | 22, 0 |  |  | ≥ 4, 0 | `logic`, logic around the model in Icarus |
| logic_reset (unknown outputs) | 0 |  |  | 0 | `reset`, Icarus |
| logic_setup_slack, logic_hold_slack, logic_route (ns, ns, violations) | 0.396, 0.131, 0 |  |  | ≥ 0, ≥ 0, 0 | `flow`, stock OpenROAD flow on sky130hd, worst of the slow and fast corners each timed alone with a 5 % derate |
| logic_gate_reset (unknown outputs) | 0 |  |  | 0 | `flow`, reset test on the routed netlist in Icarus |

The stand-in's limit of 100 ps is a third of the transistor run's 0.3 ns start error. Most of
the 9 to 44 ps read comes from the VCO running about 0.08 % faster in the transistor run than on
the `vco` bench, which the stand-in is fitted to, so the row catches a stand-in whose frequency law
or code law is wrong by more than that, but not a 20 % error in its gain. The gain is checked by
the model comparison over the whole step response instead.

The interpolator rows are now judged on the extracted cell. Against the schematic figures of
the previous CI run (0.42, 0.26 and 0.73 codes of INL at tt, ss_hot and ff_cold, 0.45 to 0.58
over the samples, and steps of at least 0.55 codes), they read 0.39, 0.28 and 0.64 codes,
0.42 to 0.76 over the samples, and steps of at least 0.61. The drawn cell has 92 and 97 fF of
wiring on outp and outn (`signoff extract` of eff7293, extracted layout), where the schematic's estimate was 10 fF, so the load capacitors were
made smaller (5.65 and 5.4 µm from 8.5 µm) to keep each output's load near 160 fF. The four gate
lines carry 68 to 73 fF each against an estimate of 12 fF, which lowers the swing at the input
pairs: the divider delivers a 0.300 V differential fundamental at tt into the drawn cell
against 0.363 V into the schematic (8 ns transients of the `pi` bench deck at tt, run while the
cell was drawn, with 8.5 µm loads). The pairs then switch less completely and the summed currents come closer to a
sinusoid, which lowers the INL at tt and ff_cold and leaves ss_hot within 0.02 codes. Over the
mismatch samples the INL spreads wider than on the schematic, which has not been traced yet.
The smallest output swing at tt falls from 904 mVppd (`signoff sim` of the `pi` bench at tt,
schematic without its wire estimates, 8.5 µm loads) to 724 mVppd.

The fallback transistor run at ss_hot now counts at most 0.003 VCO cycles of error in any fb
period, where both half-steps of every whole-cycle step used to land 0.51 cycles late, so
loop_count_fallback is met at every corner (`runs/loop_count_fallback.md`, attempt 3). The PI-mode
landing row reads 1.09 codes at ff_cold. There every sign-only step lands in its own period, and
the worst periods are the 2-code steps 5 to 7 and 13 to 15, which follow the interpolator's own
INL at that corner (`runs/loop_landing.md`). The row stays in `signoff/pending`, as do
div12_landing_codes at ff_cold (1.02 codes, the 4-code steps 8 to 12 and 12 to 16) and
pump_charge_tracking at ss_hot and ff_cold.

Both loop runs use the KLU solver. ngspice lowers trtol to 1 in any circuit with an XSPICE
device, so the transistor run sets it back to 7 and steps at exactly 50 a VCO cycle, as the
`vco` bench does, and the stand-in takes 2. The transistor run starts its loop after three slow
reference edges for the `ref_align` replica, and the interpolator law of both loop benches comes
from the model's own interpolator run. In the clean-clone CI run of 89efa19, with both
configurations side by side on eight cores, a settling run cost 234 to 279 CPU-s against its
10 CPU-minute budget, a transistor run 384 to 477 CPU-s against 15, and the `model` bench 314 to
350 CPU-s a corner against 12. The same code cost 685 to 836, 833 to 953 and 874 to 963 CPU-s in
the CI run above, so these figures move with the machine.

Lock transients at tt, schematic with the interpolator extracted, from the CI run above
(`doc/plots/lock_transient_pi.png` and `doc/plots/lock_transient_fallback.png`, made by
`benches/plot_loop.py`). In PI mode the error falls from the first compared edge with no jump,
and the tail sits between −33 and +1 ps with the modulator's pattern. In fallback mode the codes
rest for the first nine periods while the modulator's accumulator fills, then each 16-code step
arrives as two 8-code halves in consecutive periods, and the tail is a sawtooth within ±160 ps.
The same plots at ss_hot and ff_cold show the same shapes, with PI-mode tails of −26 to +6 ps
and −54 to −9 ps. The VCO tuning curves at tt (`doc/plots/tuning_tt.png`, schematic, all 32
bands) are below them.

![lock transient, PI mode](doc/plots/lock_transient_pi.png)
![lock transient, fallback mode](doc/plots/lock_transient_fallback.png)
![tuning](doc/plots/tuning_tt.png)

### Blocks

| Block | Cell | Power at tt | Layout | Run |
|---|---|---|---|---|
| PFD, tri-state with reset input, 204 ps reset pulse | `pfd` | 1.40 mW with the pump and bias | not drawn | `pfd_cp`, CI run of 5021c31, schematic |
| Cascoded current-steering pump, 100 µA, 2-bit trim, window comparators, preset switch, 1.84 pF dummy capacitor | `cp` | (above) | not drawn | `pfd_cp`, CI run of 5021c31, schematic |
| Filter, 27 kΩ, 19.2 pF, 0.44 pF | `lpf` | | not drawn | |
| Beta-multiplier bias, pump reference of VDD over a resistor replica, preset ladder | `bias` | (above) | not drawn | `pfd_cp`, CI run of 5021c31, schematic |
| Complementary LC VCO with split varactor, 5-bit MIM bank, 30:1 tail mirror with its gate filtered near 6 kHz and a foot switch (coil outside) | `vco` | 8.24 mW | not drawn | `vco`, CI run of 5021c31, schematic |
| CML output buffer, 1.41 Vppd into 150 fF per side | `outbuf` | 6.51 mW | not drawn | `vco`, CI run of 5021c31, schematic (swing from the CI run of eff7293) |
| CML ÷2, quadrature | `div2` | 3.35 mW | not drawn | `pi`, CI run of eff7293, schematic |
| CML interpolator, 32 codes, staggered weight and sign switching | `pi` | 4.15 mW | 11097 µm², 1430 fF of extracted wiring, of which 116.5 fF is the plate-to-plate capacitance that extraction adds beside the 17 MIM devices, so 1314 fF without it (`signoff/pi.toml` pex, extracted, capacitance only) | `pi`, CI run of eff7293 (before the wider sign drivers), extracted; wiring from the pex of the current cell |
| CML to CMOS converter, two CML gain stages ahead of AC-coupled self-biased inverters | `cml2cmos` | 2.52 mW | not drawn | converter deck at 1.5 GHz, 125 mV per side through 387 Ω, ÷2 load, run by hand at tt, schematic (1.37 mW for the one-stage cell on the same deck) |
| TSPC ÷2, ÷2, ÷3 (high 2 of 3) | `tspc_div2`, `tspc_div3` | 0.22 mW | not drawn | `div12` bench run while the cells were designed, schematic |
| Retime stage with A/B select, one per PI control line: TSPC flop on the fb fall, latch applying on the fb rise | `retime` | | not drawn | `div12`, schematic |
| Release flop and reference replica of the divider (`ref_match`) | `ref_align` | 0.13 mW with the PFD's ref side | not drawn | `reference_alignment` step of the `model` bench, schematic |

An 8-code step of the interpolator moves its output one code at a time, because each weight
line switches one unit after the other and the sign lines switch last. Without this, a step
that landed just after the new phase's rising crossing left a runt that the converter dropped,
and fallback mode lost one 1.5 GHz edge per half-step (`doc/failures.rst`).

The code words leave the logic on the update edge. Each `retime` cell (23 devices) catches the
selected word in a TSPC flop on the fb fall, word A while sel is high and word B while it is
low, and a latch that is open while fb is high applies it to the interpolator on the next fb
rise. A step therefore has a whole fb period to land before the ÷12 counts the edge it moves.
The earlier single flop drove the interpolator from the fb fall, which left a step only the
2.67 ns of fb low time less 0.93 ns of converter and ÷12 at ss_hot, while the interpolator
switches its last weight 2.3 ns and its sign lines up to 4 ns after the flop. Both half-steps
of every whole-cycle step then counted in the period after their own at ss_hot (0.51 VCO
cycles). The `div12` bench measures the first flop's set-up against the fb fall for the logic
flow's output-delay constraint: 16, 43 and 5 ps at tt, ss_hot and ff_cold (schematic). While fb
is stopped the cell holds its word only by charge, which is listed in `signoff/pending`
(`retime_hold`). The late sign lines of the drawn interpolator carry 42 to 52 fF of wiring,
and their drivers are two units wide, so a sign-only step (code 7 to 9) switches its line
3.35 ns after the flop at ss_hot (4.0 ns before). A bypass that would switch it at once is not
built (`pi_sign_bypass`).

## Interpolator layout

The interpolator is drawn by `layout/pi.tcl`, a Magic script that places the kit's generated
devices in two halves facing a central spine. The spine carries outp, outn and the four gate
lines (ip, in, qp, qn), each between VSS shields, and the bottom half is the top half
mirrored. Each channel's tracks come from a table in the script, and DRC and LVS report any
short or spacing error. From the spine outward, each half holds:

- The 64 input-pair devices and the switches of its four weights, in slices with their branches
  in the order ip, qp, in, qn. Alternate slices are mirrored, so outp and outn see the same
  neighbours. Every pair drain drops straight into the spine on metal3.
- The tail row of the half's 24 unit current sources (W 5 L 0.5 at a 1.4 µm pitch), placed
  mirror-symmetric about the centre of the slices with two dummies at each end. The bottom half
  holds weights 0, 3, 4 and 7 with the bias diode, and the top half weights 1, 2, 5 and 6 with
  the vbias mirror.
- The decode, with a column of gates per slice, and the sign chain of its own axis (I below,
  Q above), whose late lines cross the spine on metal3 left of the first slice.

The passives stand beside the array on both sides of the spine: the two loads first (387 Ω and
5.45 µm capacitors each), then the four 15 µm coupling capacitors two deep with their bias
resistors, then the vbias filter. The top half sits 0.8 µm right of the bottom half, so stubs
that enter the spine from opposite sides never share an x, and the shields are therefore tied
to VSS only at the two ends of the spine.

`signoff extract` of the cell (capacitance only, on the spine branch's last commit) reads:

| Figure | Two rows around the spine | Earlier single row |
|---|---|---|
| Area (µm²) | 12547 (125.5 × 100.0 µm) | 11097 |
| outp, outn (fF) | 85.8, 88.4 | 92, 97 |
| Gate lines, without the 20.6 fF MIM plate-to-plate each (fF) | 43.0 to 48.4 | 47 to 52 |
| Late sign lines (fF) | 48.8 to 63.0 | 40 to 52 |
| outp to outn (fF) | 16.7 | 7.1 |
| All wiring (fF) | 1359, of which 82.6 between coupling capacitor plates | 1430 |

The outputs couple more than in the single row, through the parallel metal3 drops of opposite
outputs, and the late sign lines are heavier because they cross the spine on 65 µm verticals.
Both loads are sized so the differential load of the single row is kept with the coupling
counted twice. `signoff run signoff/pi.toml` (one corner at a time) read pi_inl_drawn 0.35, 0.20
and 0.60 codes at tt, ss_hot and ff_cold, with DRC, LVS and pex clean.

![interpolator layout](doc/plots/pi_layout.png)

## Logic

The logic runs on `ref_match`, the reference delayed by `ref_align` through a copy of the
divider's stages, so the races, the lock detector and the PFD see the edge that the first fb
edge after a release meets. `ref_align` also retimes rst_div onto the ref rise. `spread_path` holds the registers, the profile generator, both
modulators and the code words, with a `run` input. The sequencer around it drives `run` and the
analog controls. The loop benches instantiate `spread_path` alone with `run` raised at the loop
start and its m ceiling tied at 15, because through the sequencer m climbs from 0 at lock and
reaches 15 only after about 16 µs.

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | m_hold, standby, mode (0 PI, 1 fallback), spread_en |
| 1 | M_HOLD | m held when m_hold is set (4 bits) |
| 2 | BAND | bit 7 override enable, bits 4:0 band code |
| 3 | PRESET | preset level used with the override (3 bits) |
| 4 | ICP | pump trim (2 bits, reset 01) |
| 5 | STATUS | bits 7:4 sequencer state, active mode, cal_fail, lock |

A BAND override written while locked takes effect at the next calibration, which a loss of lock
or an acquisition timeout starts. Until then the loop stays on the band and level of the last
search. With the override set, a standby request parks without the refinement races, the level
is not refreshed in standby, and a wake that times out ends in FAIL instead of a search.

| Code | State | Leaves when |
|---|---|---|
| 0 | RESET | rst_n released |
| 1, 2 | BIAS, START | 1 µs of bias, then 0.3 µs of VCO start |
| 3 | SEARCH | five races of ÷12 against 128 ref cycles, MSB first; a race that counts no fb edge runs again once after the VCO start time, and a second silent race ends in FAIL |
| 4 | REFINE | three races for the lowest preset level still fast; a band still fast at level 0 gives way to the next band, which is refined again (FAIL at band 31); the park races end in STANDBY, or in CLOSE when standby has been cleared |
| 5 | CLOSE | ÷12 released on a ref edge, PFD, pump and preset switch released on the ref rise before the first aligned pair |
| 6 | ACQUIRE | 128 equal counts with vctrl inside 0.5 to 1.2 V (to PARK with lock low when standby is already requested), a lost reference or a 10 µs timeout, either of which starts a full search |
| 7 | LOCKED | a slip of one count, vctrl leaving its window, a lost reference, or a standby request |
| 8 | PARK | m ramped to 0 and the three refinement races run again; with the override, the pump is held for one cycle, then STANDBY |
| 9 | STANDBY | standby cleared, or 1 ms in standby without the band override (REFRESH); en low, band and level kept, preset switch closed |
| 10 | WAKE | VCO start time, then CLOSE |
| 11 | FAIL | rst_n; cal_fail high |
| 12 | REFRESH | VCO start time, then the three refinement races on the kept band; back to STANDBY with the new level, or to WAKE with the previous level when standby is cleared |

An fb-clocked watchdog (`ref_watchdog`) counts fb rises that see no new ref count through a
two-flop synchroniser. Four in a row, 48 to 56 ns after the last ref fall (`logic` bench on the model, clean-clone CI run of 06014eb), set a flag that clears
lock at once and that the sequencer takes as a loss of lock. The flag holds until the sequencer
leaves ACQUIRE, LOCKED or PARK, so lock stays low after ref returns until a new search has
locked. With m_hold set, the held m is limited by a ceiling from the sequencer that is 0 until
lock and rises by one every 64 updates, so m reaches 15 16.0 µs after lock (`logic` bench on the model, same run). The profile moves m
towards M_HOLD one step each 64 updates, so m also ramps back after a mode change, after a
standby request cleared while PARK ramps m down, and after an M_HOLD write while locked, up or
down. Only while the codes are still does m take M_HOLD at once, which gives the loop benches
their start at m = 15.

The `logic` bench closes the logic's loops around the model in Icarus. Its twenty-two cases are cold
starts on the tt, ss_hot and ff_cold VCO tables (measured from the schematic by the `model`
bench's parameter step, `tests/cases/vco_table_*.txt`), a table that cannot reach 3 GHz, loss of
lock with vctrl forced to a rail, standby and wake, a wake whose kept band no longer reaches
3 GHz, a mode change and a spreading stop with m held, starts with fb early and late, bad
register input, and a 1 ms standby in which the VCO table moves by one preset level, where the
refresh must find the new level before the wake locks and a second refresh is cut short by the
wake. Nine more cases stop the reference for 2 µs while locked, hold m at 15
from reset, clear a standby request while PARK ramps m down, write M_HOLD down and up while
locked, request standby before lock and clear it during the park races, request standby with
the band override, give a band that never oscillates and a VCO that never starts, and use a
synthetic table whose band step is 0.6 V of vctrl.

## Model and noise budget

The model (`model/`) is the real RTL around real-number SystemVerilog block models run in
Icarus, one file a block, with assertions on the pump current, the rails and the VCO cycles per
fb period. The `model` bench measures every parameter from the schematic at its corner (the VCO
table, the pump sweep, R, C1, C2 and the varactor load, the PFD reset, leakage, VCO start time,
÷12 latency, the delays of `ref_align` and the interpolator's code law), runs the model's cases,
and runs the noise budget (`model/noise_budget.py`). The VCO table simulates bands 0 and 31 and
the lock band with its two neighbours, and fills the others linear in 1/f² across the band code.
The budget takes the loop's transfer functions from the same parameters, pump and bias noise
from `.noise`, the VCO's phase noise from an impulse sensitivity function and `.noise` at 16 bias
points of the cycle, a stated figure for the divider chain, and an assumed reference of
−135 dBc/Hz at 10 kHz with a −150 dBc/Hz floor.

The VCO's tail current pushes its frequency, so the noise of every device behind the tail
reaches the phase directly. The `model` bench measures the pushing by the bias current and by
VDD at the lock point, with two 20 ns transients each (−3.60, −2.98 and −3.78 MHz/µA, and
−308, −284 and −345 MHz/V at tt, ss_hot and ff_cold, schematic). The budget refers the `.noise`
density of those devices at the tail node to the bias input, keeps the sign of each transfer,
and adds K²·S/f² as its own source (`pushing`), high-passed by the loop like the VCO. Those
devices keep only their carrier terms in the impulse-sensitivity path, so nothing is counted
twice. The benches' supply is an ideal source, so the supply pushing is printed and no supply
noise term is added.

The pump's gain in the loop equations comes from the charge that the pump delivers per event
against the phase error (`python/orange_sweep/pump_charge.py`, −1 to +1 ns, 5 to 10 ps steps
within 50 ps of zero, real ref and fb edges, the filter at the corner and the VCO's load). The
loop gain is the slope of that curve within 50 ps of zero: 109.7, 88.7 and 141.7 µA at tt,
ss_hot and ff_cold, against DC currents of 99.7, 79.9 and 124.8 µA (`model` bench, schematic).
The model's pump still takes the DC sweep. With the curve in its pump the model read 22.6 %
against the ff_cold settling run, because the curve, taken with each error repeated at the lock
point, under-states the charge of a settling run's first cycles (`model_charge_law` in
`signoff/pending`).

![phase noise](doc/plots/phase_noise_tt.png)

With spreading on, the `model` bench also gives the deterministic jitter of each mode from the
model's own VCO phase (`python/orange_sweep/spread_jitter.py`). The phase at each ref edge is
the sum of the model's mean frequency over each ref period. We subtract the ideal spread phase,
that of F_OUT0·(1 − m(t)/3072) with the profile's m(t), and integrate the rest from 10 kHz to
62.5 MHz. Any time shift of the ideal spread clock is as ideal as another, so the ideal phase
takes the delay that leaves the least in-band jitter. The window is two profile periods, from
the end of the first m = 0 dwell to the end of the dwell after the second period, so the loop
has settled from the last carry at both ends. The same residual is also taken through a
first-order high-pass at 3.6 MHz (6 Gb/s over 1667), which stands for a serial receiver's clock
recovery, so the spread's slow wander is not counted. These figures are deterministic, because
the model has no noise sources.

| Spreading on (`model` bench on 0da2dd4, model on schematic parameters) | tt | ss_hot | ff_cold |
|---|---|---|---|
| dj_pi_ps, 10 kHz to 62.5 MHz | 22.2 | 29.6 | 18.0 |
| dj_fallback_ps | 50.1 | 52.5 | 49.7 |
| dj_pi_hp_ps, through the 3.6 MHz high-pass | 3.32 | 3.35 | 3.45 |
| dj_fallback_hp_ps | 15.3 | 13.6 | 16.7 |
| peak density in 100 kHz, PI and fallback (dB) | −18.7, −11.6 | −18.6, −12.1 | −18.6, −11.3 |
| peak density in 1 MHz, PI and fallback (dB) | −11.2, −8.7 | −11.3, −9.2 | −11.2, −8.5 |

In PI mode the full-band figure is mostly the loop lagging the profile. On each ramp the
residual sits 13 to 27 ps to one side, the constant phase error of a type-2 loop on a frequency
ramp, and each step of m adds a transient of about 20 ps. Both lie far below 3.6 MHz, so a
receiver tracks them. In fallback each carry moves the phase by a whole VCO cycle (333 ps). At
m = 1 the carries are 1 µs apart, so the residual ramps by a whole cycle before the loop pulls it
back, and much of that lies near 1 MHz, where the high-pass removes only part of it.


## Building and running

The project needs the sky130A PDK under `PDK_ROOT`, ngspice 45 with the XSPICE `d_cosim`
model, Icarus Verilog 13 (`ivlng`), xschem, Magic, KLayout, Python 3 with NumPy (SciPy and
matplotlib for the plots), and `signoff`, the project's sign-off command. Only a `signoff run` whose last line
reads `SIGNOFF PASS` is signed off. Every row that is not met yet is listed in
`signoff/pending`, which CI prints.

Run the typical closed loop in PI mode and write the lock transient plot
(`doc/plots/lock_transient_pi.png`, needs matplotlib):

```
make loop-plot
```

Run the tests exactly as CI does:

```
make ci
```

`make ci` builds the netlists from the xschem schematics, the logic and the interpolator's
layout (`make layout`, which writes `build/layout/pi.mag` and `pi.gds`), runs the unit tests
(`python3 -m pytest -q`), runs `signoff run` whole on each configuration in `signoff/` side by
side (`orange_sweep.toml`, and `pi.toml` for the drawn interpolator's DRC, LVS, extraction and
`pi_inl_drawn`), and prints `signoff/pending`. `make layout-plot` redraws
`doc/plots/pi_layout.png` from the GDS.

The `flow` bench of `make ci` runs `flow/run.sh`, the stock OpenROAD flow on sky130hd for
`orange_sweep_logic`, with `$FLOW_HOME` pointing at the flow scripts (`make flow` runs it alone).
Longer runs stay out of CI and record their results under `runs/`, failures too:

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | the `vco`, `pi`, `pfd_cp` and `div12` benches at the four crossings of the ranges in `signoff/crossings/crossings.toml`, about 2 CPU-hours | `runs/crossings.md` |
| `make whole-settling` | the loop settled on every analog block's transistors at tt, beside the settling run from the same start, about 2.5 CPU-hours in fallback mode (`WHOLE_MODE=pi` for the interpolator) | `runs/whole_transistor_settling.md` |
| `make ip-top` | the logic's gate-level SPICE from the routed netlist, and the IP top level from reset at tt (an 80 ns gate run and a 1210 ns co-simulated run, over an hour of one core and about 10 GB) | `runs/ip_top.md` |
| `make standin-compare` | the phase-domain stand-in against the 3 GHz stand-in at tt | `runs/standin_comparison.md` |
| `make datasheet-plots` | the tuning curves, lock transients, phase noise and spectra of `doc/datasheet.md`, from a CI run's `build/signoff/` folder | `doc/plots/` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `spice/` | the coil model, the analog top level `orange_sweep_analog.spice` and the IP top level `orange_sweep.spice` |
| `rtl/` | the logic in SystemVerilog |
| `layout/` | the Magic script that draws the interpolator, and the script that plots it |
| `model/` | the real-number block models, the model top levels and the noise budget |
| `benches/` | ngspice decks, bench scripts, the loop logic wrapper and the logic bench |
| `python/orange_sweep/` | measurements, VCO characterisation, model parameters and the model runner |
| `tests/` | unit tests, logic testbenches, planted faults and test inputs (`tests/cases/`) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, plots |
| `flow/` | the OpenROAD flow's configuration, constraints and timing script |
| `runs/` | records of loop runs, model rows, crossings, the flow and the multi-finger check |
