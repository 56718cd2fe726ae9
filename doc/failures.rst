Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix. The run
that showed it is named where one exists.

Two logic updates per reference cycle
-------------------------------------

- Seen: in the first behavioural closed loop the spread came out at -9790 ppm, twice the
  intended -4883 ppm. The retime select never toggled at 62.5 MHz, and the words moved on
  every reference edge.
- Cause: the adc_bridge that feeds ref_clk to the logic had an unknown band between 0.7 and
  1.1 V. A 50 ps reference edge spends a few time steps inside it, and Icarus sees both
  0 to X and X to 1 as posedges, so the ÷2 in the logic toggled twice per edge.
- Fix: one threshold (0.9 V) in every adc_bridge that feeds a clock to the logic.

Quadrature order of the behavioural divider
-------------------------------------------

- Seen: the first behavioural loop settled with the interpolator retarding the phase.
- Cause: the stand-in ÷2 was a Johnson counter with Q following I, so Q lagged I by 90°.
  The code convention needs Q to lead.
- Fix: the stand-in now takes I from Q on the rising edge and Q from the inverse of I on
  the falling edge.

Whole-transistor loop too slow for a settling run
-------------------------------------------------

- Seen: the first whole-transistor loop (about 1040 devices, logic in d_cosim) advanced
  about 7 ns per CPU-minute at tt, so a 1.8 µs settling run would take about four hours.
- Cause: every device is evaluated at every Newton iteration, about 6 µs per device in this
  netlist, at 50 time steps per VCO cycle. The interpolator (268 devices) and the ten
  retime flops (340) are more than half of the count.
- Fix: the loop benches use the two-run method of the specification. The settling run has a
  behavioural oscillator and divider path fitted at the corner, and a second run of twelve
  reference cycles on whole transistors checks the count and the sign of the correction. A
  leaner interpolator and retime flop are still open.

VCO detuned at the start of the loop run
----------------------------------------

- Seen: in the first whole-transistor run the VCO started some 15 MHz slow and drifted up
  over 100 ns, so the phase error grew while vctrl rose.
- Cause: the tank was started at VDD/2. Its oscillating common mode is near 0.6 VDD, and the
  step reaches the varactors through their coupling caps and decays over some 30 ns.
- Fix: the loop deck starts the tank at its oscillating common mode.

Stand-in oscillator slow by 0.14 %
----------------------------------

- Seen: the settling run read -4948 ppm in PI mode and -4981 ppm in fallback, where the loop
  should hold -4883 ppm, and vctrl drifted 40 mV from the measured lock point.
- Cause: the quadrature stand-in loses 0.14 % of its frequency to trapezoidal integration at
  50 steps a cycle, so the loop was still pulling in the frequency through the slow
  integral path.
- Fix: the loop bench simulates the stand-in alone at the same step and rescales it to the
  measured tuning before the settling run.

PFD reset pulse of 700 ps
-------------------------

- Cause: weak, heavily loaded flop nodes and a NAND with two slow delay inverters in the
  reset path.
- Fix: buffered flop outputs, ``rst`` straight into the flops, no added delay inverters.
  The pulse is 219 ps at tt.

Pump current low near the top of the range
------------------------------------------

- Seen: the up current fell about 3 % at vctrl = 1.25 V.
- Cause: the PMOS source had 0.23 V across it and the standard-Vt steering switch dropped
  0.22 V.
- Fix: a source twice as wide and low-Vt steering switches. Mismatch is now 1.4 % at tt.

Dummy node sag in the pump
--------------------------

- Seen: the dummy node fell to 0.63 V when a whole pump current was steered to it.
- Cause: the follower's 100 µA tail was at its limit.
- Fix: a 150 µA tail and wider devices. The dummy tracks vctrl within 9 mV in lock.

Comparator trip offset
----------------------

- Seen: vhigh tripped 15 mV early.
- Cause: low comparator gain, and an output inverter threshold far from the resting point.
- Fix: longer devices and a skewed inverter. It trips at 1.1985 V.

÷3 dividing by 2
----------------

- Cause: with the clock PMOS on the supply side of the first stack, the stack node shared
  its charge onto the floating latch node while clk was high.
- Fix: the clock PMOS sits next to the latch node, in both TSPC dividers.

Converter swallowing short segments
-----------------------------------

- Seen: 167 ps segments were lost at ss_hot, and a 300 mV near-sine lost segments when
  AC-coupled straight into the inverters.
- Cause: a first stage too small, hysteresis from the cross-coupled latch, and too little gain.
- Fix: a limiting NMOS-pair preamplifier ahead of the coupling and a wider gain stage.

Converter duty and standby current
----------------------------------

- Seen: 55 % duty at ss_hot, and 0.25 mA drawn with en low.
- Cause: the duty of a saturating self-biased inverter follows its trip point over VDD, and
  with en low the cross-coupling PMOS fought the parked inverters.
- Fix: weak cross-coupling between the two square nodes, and a header on the cross-coupling
  gated by en.

÷3 clock-to-output
------------------

- Seen: 175 ps from clk to fb.
- Fix: a wider third stage and fb driver. It is 102 ps at tt.

VCO start-up and bias
---------------------

- Seen: a differential start kick forced 170 mA through the coil, the cross-coupled pair
  left its tail in triode (start-up ratio 2.0 at ss_hot), and a 21 kΩ filter on the tail gate
  let frequencies read 20 MHz low for 30 ns.
- Fix: the benches start the tank with a 2 mA, 60 ps current pulse, the pair uses 8 µm
  fingers with an LVT NMOS pair, and the tail filter was removed.

VCO band steps and gain
-----------------------

- Seen: steps of up to 19 MHz at the carries, and Kvco of 63.4 MHz/V at ss_hot.
- Cause: fixed pull devices for every bit, and varactor taps set too low.
- Fix: the bank is one unit cell scaled by each bit's weight, and both taps were raised by
  50 mV, which gives 68 MHz/V at ss_hot.

Loop bench time-out
-------------------

- Seen: in a local run of ``.ci/run`` the PI-mode loop bench took 59.4 minutes at tt and
  the fallback bench passed the bench's 60 minute time-out before printing.
- Cause: the 2.54 µs settling run with a transistor PFD, pump, filter and bias, at 50 steps a
  VCO cycle, runs about 55 minutes beside the other benches.
- Fix: the loop benches' time-out is 100 minutes and they are declared first, so they start
  first. A faster settling run is still open.

Multi-finger devices in the kit's models
----------------------------------------

- Seen: during the first cell designs a W = 6, nf = 2 device carried a fifth of the expected
  current, and W = 4, nf = 4 at L = 0.5 stopped ngspice with a fatal Pclm error. A later
  check at the operating points did not reproduce the first figure (W = 6, nf = 2 carried
  the current of W = 3, nf = 1, m = 2 at tt).
- Cause: at ss and ff the combined models shift Vt by terms in 1/W that take the instance
  width, which is the total width when nf > 1, so narrow fingers lose their narrow-width
  shift.
- Fix: the cells were first drawn with nf = 1, but the VCO, the output buffer, the converter
  and the ÷3 kept some multi-finger devices. Every one of them was simulated against nf = 1
  with m at its operating point at the three corners (``runs/multifinger_check.md``). All
  agree within 2.5 % except the converter's two inverter nmos (1 µm fingers, 6.8 % at ss_hot
  and 7.4 % at ff_cold), which are now single 2 µm fingers.

Divider that did not divide
---------------------------

- Cause: body effect raised the sense-pair threshold to 0.87 V, so the latch loop gain stayed
  under one, and the VCO's common mode left the tails no headroom.
- Fix: low-Vt latch devices, an AC-coupled clock biased at 0.64 VDD, wider pairs and 600 Ω loads.

Interpolator headroom and linearity
-----------------------------------

- Seen: two stacked steering switches (weight, then sign) starved the tails, INL was 1.8 codes
  with sharp divider edges, and 1.13 codes under mismatch.
- Cause: fully switching pairs sum to a staircase, and the output pole passed the divider's DC
  offsets while attenuating the signal.
- Fix: a per-unit NOR decode driving one switch level, MIM caps shaping the divider and
  interpolator edges, graded tail units, and AC-coupled interpolator inputs. INL is 0.17 codes
  at tt and at most 0.35 over ten mismatch samples.

Divider quadrature spread
-------------------------

- Seen: I/Q error with a sigma of 1.4° under mismatch, mostly from the load resistors.
- Fix: 4.8 times the resistor area, which gave a sigma of 0.74° over ten seeds.

Varactor count squared
----------------------

- Seen: VM = 5 on a varactor gave 25 units.
- Cause: the kit's varactor symbol passes VM as both vm and m.
- Fix: the varactor counts are set for this, and the schematic notes it.

Interpolator step lost a 1.5 GHz edge
-------------------------------------

- Seen: on whole transistors in fallback mode every fb period that held an 8-code half-step
  counted 25.5 VCO cycles instead of 23.5, so fb fell back by about 1.2 % and vctrl railed.
  The new ``div12`` bench, which drives div2, the interpolator, the converter, the dividers
  and the retime flops with real retimed words, read 9 lost edges at tt and 12 at ss_hot on
  that design.
- Cause: the interpolator's output pole sat near 0.6 GHz. A 90° step that landed just after
  the new phase's rising crossing left the output drifting between the two waveforms, and it
  crossed zero by only 10 to 27 mV for under 110 ps. The converter dropped that runt. Delaying
  only the sign lines, or only shrinking the loads, did not cure it.
- Fix: output loads of a quarter of the area, weight lines that switch one unit after the
  other through their own delay stages, and sign lines that switch after every weight. An
  8-code step now moves the output one code at a time. ``div12`` reads 0 lost edges at tt,
  ss_hot and ff_cold.

A failed measure could pass a broken interpolator
-------------------------------------------------

- Seen: a deck whose output never crossed zero at one code read INL 0.97 codes, inside the
  1-code limit.
- Cause: ngspice keeps a failed ``meas``'s old value, and an open-ended ``meas`` finds a later
  code's crossing.
- Fix: every result is cleared before its ``meas`` and must fall within one spare cycle of its
  own, and no figure is printed when one is missing (``tests/cases/pi_missing_crossing.sp``).
  The slower, staggered control of the interpolator then needed each code to be held 5.5 ns
  and measured from 2.8 ns after its change.

Pump mismatch at ss_hot with the high trim codes
------------------------------------------------

- Seen: up/dn mismatch of 2.32 % at ss_hot with trim code 11 and 2.11 % with code 10, while
  the bench, which took code 01 alone, read 1.94 %.
- Cause: at 1.71 V and 125 °C only about 0.43 V is left across the up source and its cascode
  at vctrl = 1.25 V, so the up current droops by about 1.9 % across the range while the sink
  stays flat.
- Fix: the up mirror and its cascodes are drawn at half the current density (twice the units),
  the up source is 0.6 % wide, and ``pfd_cp`` takes the worst of all four trim codes. The
  worst is now 1.44 %.

A kick from the PFD's operating point in the pump bench
-------------------------------------------------------

- Seen: one locked-pump run had up high for 1.2 ns in its first cycle, which kicked vctrl by
  0.1 V and doubled the ripple read by the spur measurement.
- Cause: the DC operating point can leave a PFD flop set.
- Fix: the bench clears the PFD through its own reset input before the first edge.

Codes that started before the loop
----------------------------------

- Seen: in all four loop runs of the first landing the second compared fb edge was 184 to
  206 ps later than the first, and the settling run fell behind an ideal loop over its first
  200 ns.
- Cause: the retime flops held their first code until fb started, while the logic's code had
  been moving since its reset, so the first fb falls loaded a jump of many codes, and later the
  codes started one period behind the loop.
- Fix: the loop benches drive the spreading path's ``run`` input, raised between ref edges so
  that the loop starts on an update edge. The codes move from the first fb period and never
  load more than 8 codes at once.

Slower first response than the loop equations
---------------------------------------------

- Seen: against an ideal loop with the same R, C1, C2, Icp and Kvco, the tt settling run in PI
  mode lagged by 11.8 % of the step early on, and by 30 ps in the tail.
- Cause: not the codes. Over the first ten cycles the charge reaching the filter is 84 % of
  Icp times the error, because of the pump's switching edges and the reset pulse.
- Fix: none in the pump. The model takes the pump from its measured table, and the loop bench
  prints the gap as ``model_error_pct``.

A refused ``alter`` in pipe mode
--------------------------------

- Seen: the run of the old 3 GHz stand-in kept its start-up reference after an ``alter`` and
  gave meaningless figures.
- Cause: ngspice prints ``alter: too many args`` for a long line and carries on with status 0.
- Fix: the loop bench checks after each run that ref arrives at the loop start and fails the
  run if not. The stand-in comparison writes the realigned reference into a fresh deck after a
  short probe run, and uses no ``alter``.

More than 32 outputs from d_cosim
---------------------------------

- Seen: the loop logic with a 16-bit code count (37 outputs) never left the initial point.
- Fix: a 10-bit count (31 outputs).

Zero-time loop in the filter model near a rail
----------------------------------------------

- Seen: two logic bench cases with a railed loop (a band that cannot reach 3 GHz after a wake,
  and a BAND override that cannot) never advanced time.
- Cause: the pump and filter models re-triggered each other at one instant, because
  re-anchoring the filter's solution at the same time rounds vctrl by one ulp.
- Fix: the filter model re-anchors only when time has moved.

Measured leakage drove the model's vctrl below ground
-----------------------------------------------------

- Seen: the first cold start with measured leakage tripped the model's rail assertion while
  the pump and preset were off in reset.
- Fix: the leakage is taken at the lock point and fades to zero at the rail it pulls towards,
  as the pump currents do.

Wake and race release not centred on the reference edge
-------------------------------------------------------

- Seen: in the model at ss_hot, relock took 2.38 µs against 2 µs. After a wake fb started 0.69
  to 1.27 ns late across the eight VCO restart phases, where the plan wants ±0.33 ns, and the
  preset refinement kept a level two steps off.
- Cause: ``rst_div`` is released on the ref edge that the first fb must meet, and the logic
  can move that release only in 4 ns steps, so nothing takes off the divider's latency (0.49 to
  0.74 ns over the corners).
- Fix: ``rst_div`` is retimed onto the ref rise, and the PFD and the logic take the reference
  through a copy of the divider's stages plus about half a 1.5 GHz cycle (``ref_align``). In the
  model runner the first error after a wake is now within 0.30 to 0.34 ns over the eight restart
  phases, and relock takes 1.19 to 1.79 µs (``runs/model_rows.md``, attempts 2 and 3). An RC
  with a MIM capacitor in the replica's front stage spread 171 ps over the corners, and a gate
  capacitor brought that to 45 ps.

Oscillator drift read as sensitivity
------------------------------------

- Seen: the first impulse sensitivity run of the VCO read about 1e12 rad/C.
- Cause: the tank's frequency settles by about 1500 ppm over its first 12 ns, and kicks from
  6 ns with a quadratic drift fit took that settling for the response.
- Fix: kicks from 13 ns, an order-6 drift fit and a stride of 7/20 of a cycle. A run with no
  charge reads 6e-5 rad against a signal of 1.2e-2 rad, and 10 fC and 20 fC kicks agree within
  2 %.

Flicker upconversion added coherently
-------------------------------------

- Seen: L(1 MHz) of -94 dBc/Hz from the first budget.
- Cause: every device's noise was lumped into one figure per bias point, so independent
  devices added as if correlated.
- Fix: each device is taken alone with its own share from ``.noise``, which gives
  -118.9 dBc/Hz at tt. The coil alone agrees with Leeson's formula within 2 dB.

Clearing m while the codes are held
-----------------------------------

- Seen: the loop benches' start, with m held at 15 and ``run`` low, failed its logic test once
  the profile cleared m whenever the codes were still.
- Fix: a hold takes precedence over the clear.

Correction read on a rippling vctrl
-----------------------------------

- Seen: in the CI run the transistor runs at tt read a correction flag of 0 in both modes,
  with vctrl 28 to 33 mV lower at the fourth ref edge than at the first, although the error
  shrank from 298 ps to 103 and 120 ps.
- Cause: vctrl carries some 60 mV of pump ripple, and its value at a ref edge falls anywhere
  on a ripple. The mean vctrl over each ref period and C1's top plate both rose.
- Fix: the loop benches judge the integral state on C1's top plate from the first compared
  edge to the last. Read again from that run's saved waveforms, C1 rose by 8.7 to 22.9 mV in
  all six transistor runs.

CI longer than its limit
------------------------

- Seen: the first clean-clone run of these benches took about two hours, the limit of CI.
  The loop benches started some 15 to 20 minutes into the run, and the fault that reruns the
  `model` bench at three corners added about 30 minutes after every bench had finished.
- Fix: the `model` bench measures its parameters in parallel (the VCO table beside the
  interpolator and divider runs, then the start, pump, load, PFD and filter runs side by side),
  and the two sign-off configurations run side by side. The `model` bench's own cost then came
  down to about 9 to 13 CPU-minutes a corner. Only bands 0 and 31 and the lock band with its
  neighbours get a staircase, the last three chained from band 0 so that they read as in a full
  table, and the others are filled linear in 1/f². The interpolator deck runs with 3.5 ns codes
  and 13 ps steps, the PFD run is four reference periods, and the budget's sensitivity run uses
  6 ps steps. Every model figure moved by less than 0.15 % at tt and ss_hot.

Transistor run over its CPU budget
----------------------------------

- Seen: in CI the whole-transistor run took 1445 to 2081 CPU-s against 900 and the settling
  run up to 630 against 600, so each loop bench took 43 to 55 minutes of wall time.
- Cause: ngspice lowers trtol from 7 to 1 in any circuit with an XSPICE device. The
  truncation error then set the transistor run's step instead of the 50 steps a VCO cycle,
  at about 65 steps a cycle with one step in five rejected. The Sparse solver spent a third
  of the time factoring and solving.
- Fix: the transistor run sets xtrtol to 7 and the stand-in to 2, and both use KLU. At tt in
  PI mode the transistor run fell from 1702 to 652 CPU-s and the settling run from 479 to 352
  on the same machine. The transistor run's VCO now runs 0.048 % slower, as on the `vco`
  bench, so its fb edges drift 3 to 4 ps a period from the earlier run's (36.6 ps at the
  twelfth), with the same count.

div2 bias starved at ss_hot
---------------------------

- Seen: with the `pi` bench fed from the bias cell in place of ideal 50 µA sources, div2 drew
  2.38 mW instead of 3.04 mW at ss_hot and the interpolator's smallest swing fell from 640 to
  388 mVppd. At the operating point div2's ibias pin sat at 1.54 V of 1.71 V and took 36.8 µA.
- Cause: the series enable switch (W 2, L 0.15) sits on the mirror diode's 0.77 V, so at ss and
  125 °C its overdrive is about 0.19 V and it saturates below 50 µA, which drove the bias cell's
  PMOS output into triode. The ideal source raised the pin to 3.2 V and hid this. The loop
  benches always took div2's bias from the bias cell, so they ran with the starved divider.
- Fix: the switch is W 8. The `pi` bench at ss_hot then reads 3.08 mW for div2 and a smallest
  swing of 653 mVppd (`signoff sim signoff/pi.toml pi --corner ss_hot`, schematic).

Pump sweep source values rounded
--------------------------------

- Seen: the model bench stopped at ss_hot with "the pump sweep returned 2 points, not 2" once
  the lock point moved with the bias cell in the `vco` bench.
- Cause: the leakage run sweeps two points 1 mV apart at the lock point, and the deck wrote the
  sweep's start and step with six significant digits, so the swept values missed the asked ones
  by more than the 1 µV the check allows.
- Fix: the sweep's values are written with ten significant digits.

Standby cleared while parking
-----------------------------

- Seen: in the sequencer bench, a standby request cleared while m was still ramping down left
  the sequencer in PARK. When m reached 0 it parked and woke unasked, and lock fell once.
- Cause: PARK only left on m = 0 or a loss of lock, never on the request going away.
- Fix: PARK returns to LOCKED when the standby request is cleared (checked in
  ``tests/rtl/tb_sequencer.sv``).


Interpolator passives the generators cannot draw
-------------------------------------------------

- Seen: the kit's Magic generator refused the 1.64 µm delay capacitor of unit 1, and a
  high-poly resistor of 4 µm width extracted under no model name that the schematic used.
- Cause: the MIM generator draws no side below 2 µm, and Magic extracts high and extra-high
  poly resistors only in the kit's fixed widths, under width-specific names.
- Fix: the loads are 2.85 µm high-poly devices of L 2.14 (387.0 Ω against 387.3 Ω at tt), the
  bias resistors 0.35 µm devices of the same lengths. Every delay chain carries 4 µm² more
  capacitor, unit 0 a 2 x 2 µm one of its own, so the stagger between units is unchanged.

MIM capacitors too close to other metal3
----------------------------------------

- Seen: the first drawn `pi` failed capm.2b_a in the KLayout deck and capm.11 in Magic, 17 and
  449 times (`signoff run signoff/pi.toml --only drc`).
- Cause: the via3 pad on each top-plate strap stood 0.6 µm from its own bottom plate, and the
  coupling capacitors stood 1 µm apart. Unrelated metal3 must keep 1.2 µm from a bottom plate
  and 1.34 µm from the capacitor.
- Fix: the via3 pads sit 1.6 µm clear of the plates and the capacitors 1.5 µm apart.

Dummy gate contact on a decode source contact
----------------------------------------------

- Seen: one via1 spacing error and eight metal1 spacing errors at one place in the T channel.
- Cause: a dummy tail's gate stub and a decode nfet's source stub both land on the VSS track,
  0.28 µm apart, which is closer than two via1 cuts may be even on one net.
- Fix: the layout script merges two vias of one net that close into one, bridging the second
  stub to the first on metal1, and stops on two of different nets.

Output and gate tracks coupled to their neighbours
--------------------------------------------------

- Seen: in the first extraction (`signoff extract signoff/pi.toml`), outp and outn were
  coupled by 30.9 fF and gate_ip to outn by
  12.4 fF, and gate_qn had 10 fF less wiring than gate_ip.
- Cause: the output tracks ran side by side at the 0.48 µm pitch, and the gate tracks each had
  different neighbours.
- Fix: each output and gate track now runs between two VSS shields, and the loads sit under the
  output verticals. The coupling between outp and outn fell to 7.1 fF, and the four gate
  lines carry 67.5 to 72.9 fF.

Cell bench inputs started off their mean
----------------------------------------

- Seen: the first run of the cell-alone bench (`benches/pi_cell.sp`, in `signoff/pi.toml`)
  read an INL of 1.31 codes at ss_hot on the extracted cell and a step of −0.08 codes from
  code 31 to code 0, while the `pi` bench with the divider read 0.19.
- Cause: the ideal quadrature sources started at their t = 0 values, so the Q inputs sat a full
  amplitude off their mean when the operating point charged the coupling capacitors. The
  offset settled through the 30 kΩ bias resistors during the first codes and bent the early
  codes' phases.
- Fix: the sources fade their swing in over 0.5 ns from the common mode. The bench then reads
  0.28, 0.15 and 0.48 codes at tt, ss_hot and ff_cold (`signoff run signoff/pi.toml --only
  spec`, extracted layout with the 8.5 µm loads).

Edges lost behind the drawn output wiring
-----------------------------------------

- Seen: in the clean-clone CI run of 6bfb4cf, with the extracted interpolator in every bench,
  `div12` lost one 1.5 GHz edge on an 8-code step at ff_cold, and the fallback transistor run
  counted one lost edge at ss_hot. The interpolator's smallest output swing over the ten
  samples at tt fell from 802 to 558 mVppd.
- Cause: the drawn cell carries 96 fF of wiring on outp and 103 fF on outn, against the 10 fF
  that the schematic's wire estimate gave, on top of the 8.5 µm load capacitors. The output
  could no longer follow the staggered weight steps, and the runt that this leaves is dropped
  by the converter, as with the 17 µm capacitors of the first design.
- Fix: the load capacitors are 5.65 µm (outp) and 5.4 µm (outn), so that capacitor and wire
  again make about 160 fF on each output. In the CI run of eff7293 `div12` lost no edge at any
  corner. The fallback count at ss_hot still reads 1, with a residual of 0.51 cycles rather
  than a whole edge, and stays open in `signoff/pending`.

Slow edges on the late sign lines
---------------------------------

- Seen: in a 22 ns transient of the extracted cell alone at ss_hot, with the inputs held at DC
  and a sign-only step from code 7 to code 9, sign_i_late crossed mid-supply 3.98 ns after
  sign_i with a 1.0 ns rise, and sign_i_late_b fell over 1.7 ns. A weight line (weight1_late)
  switched in 1.26 ns with a 0.24 ns edge.
- Cause: each late sign line runs the whole array and carries 42 to 52 fF of drawn wiring
  and eight decode gates, and it was driven by a minimum inverter. The first driver also takes
  its input from the slow delay node, so its own edge follows that ramp.
- Fix: both line drivers of each chain are two units wide. The same run reads 3.35 ns with a
  0.61 ns rise on sign_i_late and 2.86 ns with a 1.24 ns fall on sign_i_late_b. The fall on
  sign_i_late_b shrank by only a quarter, so most of it seems to follow the slow input ramp.


Tail current noise missing from the budget
------------------------------------------

- Seen: the budget gave 0.33 to 0.39 ps of random jitter at the three corners, while 0.25 µA
  into the VCO's bias input moved the VCO by about 1 MHz.
- Cause: the sensitivity path took the square root of each device's ``.noise`` density, which
  drops the sign of its transfer to the tank. The tail current reaches the tank on whichever
  side conducts, so its transfer turns over every half cycle, and without the sign its mean and
  its upconverted noise came to zero. The budget had no pushing term either.
- Fix: the model bench measures the pushing by the bias current and by the supply, and the
  budget refers the noise of the bias cell, the VCO's mirror and its tail to the bias input and
  adds it through the measured pushing. These devices keep only their carrier terms in the
  sensitivity path, so nothing is counted twice. With the sign kept, the sensitivity alone gives
  −1.30 MHz/µA against −4.25 MHz/µA measured at tt. The present tail then gives −81.1 dBc/Hz
  at 1 MHz free-running and 7.19 ps of random jitter at tt (model bench, schematic). The
  mirror diode makes 59 % of the noise power into the bias input and the bias cell most of
  the rest. With the filtered tail gate below, the budget reads 0.50 ps at tt, ss_hot and
  ff_cold (``runs/random_jitter.md``).

VCO tail noise reaching the phase by frequency pushing
------------------------------------------------------

- Seen: ±0.25 µA at the VCO's bias input moved the VCO by 3.9 MHz/µA at tt and 3.3 MHz/µA
  at ss_hot. With the `.noise` current density into the tail, the free-running VCO came to
  −80.8 dBc/Hz at 1 MHz at tt and −82.4 dBc/Hz at ss_hot, against the −105 dBc/Hz that the
  jitter budget gives the VCO.
- Cause: the tail current pushes the frequency by 54 MHz/mA at tt, and the mirror gate had no
  filter, so the noise of the 5/0.25 diode and of the bias cell reached the tail multiplied
  by 92. The 0.25 µm tail device's own flicker alone gave −102.8 dBc/Hz at tt.
- Fix: the tail gate is fed through 2.6 MΩ of res_xhigh_po onto 8 pF of MIM, a pole near
  6 kHz. A local ×4 mirror raises the diode current to about 190 µA, so the tail mirror is
  30:1, and the diode and tail are W = 5, L = 0.5 units (240 in the tail) to cut the tail's
  own flicker. The oscillator is now stopped by a foot switch in the tail's source, so the
  filtered gate stays charged in standby. A low-Vt switch shorts the resistor while en is
  low and for about 80 ns after it rises, which returns the channel charge that the tail
  takes from the gate at wake. The VCO then reads −107.0 dBc/Hz at 1 MHz at tt and
  −109.7 dBc/Hz at ss_hot by the same method (`runs/vco_tail_noise.md`). The change costs
  tuning gain. The model's staircase at tt reads 64.4 MHz/V at 0.62 V against 78.3 before,
  which takes the loop bandwidth from 1.95 to 1.62 MHz, and this is still open.

VCO start run too short at ss_hot
---------------------------------

- Seen: with the filtered tail the `model` bench stopped at ss_hot, because the VCO
  frequency still moved 0.023 % over the last quarter of its 250 ns start run, against the
  0.02 % that the run allows. The unfiltered tail read 0.016 % in the same deck.
- Cause: the varactor bias network settles over some 200 ns after enable, and with the
  filtered tail the frequency starts 1.5 % off its end value 50 ns after enable against 1.0 %
  before. A shorter bypass window did not change the drift.
- Fix: the start run is 350 ns long. The `model` bench then passed at ss_hot, tt and ff_cold
  (`signoff sim`, schematic, on the merged design).


Pump charge lost on long pulses
-------------------------------

- Seen: over the first ten cycles of the loop benches' settling runs the charge reaching the
  filter was 0.75, 0.55 and 1.21 of the nominal 100 µA times the PFD error at tt, ss_hot and
  ff_cold, against DC currents of 1.0, 0.8 and 1.24 of nominal. With 0.55 of the charge at
  ss_hot the loop equations put the bandwidth at 1.08 to 1.25 MHz, under its 1.4 MHz floor.
- Cause: the charge curve of `pfd_cp` (schematic, before the fix) shows a pump that tracks
  its DC current within 50 ps of zero (1.07 to 1.10 of it) but delivers only 0.75 to 0.84 of
  it for errors of 0.5 to 1 ns at tt and ss_hot, which are the errors of the first cycles.
  During a long pulse vctrl rises by about 95 mV/ns on C2 and the source node upc follows it.
  The cascode's 64 units put about 175 fF on upc, which took some 10 µA of the 80 µA at
  ss_hot. When the pulse ended, upc went back to the dummy, which had drooped by up to 70 mV
  because the other side kept drawing on it alone, so that charge went to the dummy.
- Fix: the cascodes have half their units, with their bias replicas at the same density, and
  the dummy capacitor is 1.84 pF. The vctrl and dummy switches get drivers two to three
  times wider, and the PFD's output stages twice the width to drive them. At ss_hot the pump
  now delivers 0.87 and 0.83 of its DC current for fb 1 ns late and 1 ns early (`pfd_cp`).
- Open: within 50 ps of zero the pump delivered 1.10 to 1.13 of its DC current (`pfd_cp`,
  schematic, all corners), mostly on the fb-late side. Most of that came from the PFD and not
  from the switches (see "PFD pulse longer the earlier it started" below).

PFD reset pulse too long at ss_hot
----------------------------------

- Seen: the reset pulse read 291 ps at ss_hot (`pfd_cp`, schematic) and 174 ps at ff_cold (a
  deck of the PFD with the pump, the filter and the VCO load, schematic), against 150 to 250 ps. The ratio of the two is 1.67, which leaves no room to scale it.
- Cause: most of the reset loop's delay sat in nmos pull-downs (the nand, the discharge of x
  and the flop's output inverter), whose delay grows 1.8 times from ff_cold to ss_hot. A
  pmos pull-up grows only about 1.5 times.
- Fix: the nmos of those stages are twice as wide and the pmos that clears each flop (Mu4,
  Md4) is narrower, so the pmos edge sets the width. `pfd_cp` reads 240, 204 and 173 ps at ss_hot,
  tt and ff_cold.

PFD pulse longer the earlier it started
---------------------------------------

- Seen: near zero error the up pulse less the down pulse at the PFD outputs grew by 1.25 to
  1.30 ps per ps of error at ss_hot, on both sides of zero (`pfd_cp` charge run, schematic).
  At 50 ps the earlier output fell about 11 ps after the later one. Steering the pump's
  switches make-before-break did not help, and the charge near zero stayed at 1.13 to 1.14 of
  the DC current (`runs/pump_charge_tracking.md`, attempts 5 and 6).
- Cause: the first inverter of each output path (Muap, Muan and Mdap, Mdan at 1.1 and 0.55 µm)
  drove the 7.5 µm output stage, so upa and dna took some 150 ps to settle. An output that had
  been high for longer started its fall from a settled node and ended later.
- Fix: the first inverters are 2 and 1 µm and the transmission gates beside them 0.7 and
  1.4 µm. The heavier q nodes stretch the reset pulse, so Mu4 and Md4 went from 2.2 to 2.8 µm.
  At 3 and 1.5 µm the gain near zero was 1.004 of the DC current at ss_hot, but the reset pulse
  then needed Mu4 and Md4 at 3.4 µm and fell to 148 ps at ff_cold. The width difference now
  grows by 1.14 to 1.20 ps per ps at ss_hot, and `pfd_cp` reads 1.050, 1.019 and 1.094 of
  the DC current at tt, ss_hot and ff_cold, with reset pulses of 198, 245 and 161 ps.

Steps landing in the next fb period
-----------------------------------

- Seen: in the clean-clone CI run of eff7293 the fallback transistor run at ss_hot counted
  +0.511, -0.081 and -0.432 VCO cycles of error over the three periods around one whole-cycle
  step, so both 8-code half-steps were counted in the period after their own. The PI-mode
  transistor runs of the same CI run showed this for every sign-only step (7 to 9, 15 to 17,
  23 to 25, 31 to 1) at every corner, by up to 0.15 VCO cycles.
- Cause: the retime flop caught its word on the fb fall and drove the interpolator at once,
  so a step had only the 2.67 ns of fb low time to land before the ÷12 counted the edge it
  moves. Clock-to-q, the converter and the ÷12 take 0.93 ns of that at ss_hot, while the
  interpolator switches its unit 7 weight 2.3 to 2.4 ns after the flop and its sign lines 3.8
  to 4.0 ns after.
- Fix: the retime cell still catches the word on the fb fall, in a TSPC flop behind a
  transmission-gate select, and a clocked-inverter latch that is open while fb is high applies
  it on the next fb rise. A step now has a whole fb period to land. The cell has 23 devices
  instead of 34. With it the fallback transistor run at ss_hot read a worst count error of
  0.003 cycles, and `div12` at ss_hot 0.034 cycles (0.54 codes), both from `signoff sim` on
  the schematic with the extracted interpolator. `div12` reads 0.62 codes at tt and 1.02 at
  ff_cold, where the worst pair of periods looks like the interpolator's own phase error
  between codes 8, 12 and 16 (`runs/div12_landing_codes.md`).
- Open: the first stage's evaluation nodes and q itself are held only by charge while fb is
  low, so the operating point leaves them wherever leakage puts them. The benches start them on
  code 0 by initial conditions. After a long divider reset, as in standby, q can leak towards
  mid-rail at the interpolator's decode inputs and the first word applied may not be the one
  caught before the reset. This has not been simulated in the loop. A version with ten keeper
  devices held every node within a few mV over 5 µs stops at all three corners, but its catch
  was about 120 ps slower and the `div12` bench at ss_hot then stopped on its own check that the
  16 landing phases cover the fb cycle (largest gap 0.196 cycles against 3/16), so it was not
  taken (`runs/div12_landing_codes.md`).


Model pump on the measured charge curve
---------------------------------------

- Seen: in the clean-clone CI run of 5021c31 the model read 14.5 %, 11.0 % and 24.4 % against
  the settling runs of `loop_pi` at tt, ss_hot and ff_cold, where the same comparison had read
  8.1 % and 15.8 % at tt and ff_cold before the charge law went into the model's pump.
- Cause: two faults. The model's step response raised `run` for the logic edge at the loop
  start whatever its update phase, so on a non-update edge its codes moved one fb period after
  the settling run's, which always starts on an update edge (38 ps of the 78 ps gap at 32 ns
  at tt). And the charge curve, taken with each error repeated at the lock point, gives less
  charge for errors of 0.5 to 1 ns (0.82 to 0.94 of the DC current at ff_cold) than the pump
  delivers in the first cycles of a settling run, where vctrl rises by 0.3 V.
- Fix: the model's loop start now lands on an update edge. The model's pump keeps its DC
  sweep, and the loop equations of the noise budget take their gain from the curve within
  50 ps of zero. Rerun on the saved settling runs of the same CI run, the model then reads
  10.1 %, 5.7 % and 18.3 % at tt, ss_hot and ff_cold (18.2 % at ff_cold with the curve
  replaced by the DC current, 22.6 % with the curve). The model's pump on the delivered law
  stays open (`model_charge_law` in `signoff/pending`).

Model step response started off its own lock frequency
------------------------------------------------------

- Seen: with the model's pump on the measured charge curve, the model read 13.0 %, 9.5 % and
  22.6 % against the saved `loop_pi` settling runs of the clean-clone CI run of 06014eb at tt,
  ss_hot and ff_cold. The settling run led the model from the first reference period, by 228 ps
  at 184 ns at ff_cold (184 ps with the DC sweep in the pump).
- Cause: the model started at the settling run's vctrl_lock, where the stand-in's tuning curve
  gives F_TARGET. The model's VCO table is a staircase that reads low, by 2.8, 1.2 and 4.2 MHz
  in the lock band at tt, ss_hot and ff_cold, so the model also saw a frequency step. The curve
  itself is the loop's law. Its deck, driven through the settling run's own first 30 errors,
  followed the settling run's vctrl within 1.5 mV from the eighth event on
  (`runs/model_charge_law.md`).
- Fix: the loop bench starts the model where its own table gives F_TARGET in the same band.
  Rerun on the same settling runs, the model with its pump on the curve reads 3.0 %, 4.8 % and
  9.3 %. The loop bench's own `loop_pi` runs have not been repeated with it.

Lock held through a lost reference
----------------------------------

- Seen: in the `lost_reference` case of the `logic` bench, with ref_clk stopped for 2 µs
  while locked, lock stayed high for the whole stop while vctrl fell to 3 mV, and for 17 ns
  more once ref returned.
- Cause: lock is a flop on the aligned reference, so it holds its value when ref stops, and
  after ref returns the slip and window detectors need their pipelines before the sequencer
  sees the loss.
- Fix: an fb-clocked watchdog (`ref_watchdog`) counts fb rises that see no new ref count. Four
  in a row set a flag that gates lock off at once and is taken by the sequencer as a loss of
  lock. The flag is cleared only when the sequencer leaves ACQUIRE, LOCKED or PARK, so lock
  stays low until a new search has locked. Lock now falls 54 ns after the stop and stays low
  after ref returns.

Reference toggle aliased by a slow fb
-------------------------------------

- Seen: the first watchdog sampled a ref toggle on fb. In `tb_sequencer` an override band out
  of reach, whose fb ran 1.3 times slower than ref in ACQUIRE, flagged a lost reference eight
  cycles after CLOSE, so the timeout came 17 cycles late.
- Cause: when two ref edges fall between fb rises the toggle reads unchanged. Together with
  the reset state of the synchroniser this gave four quiet rises in a row.
- Fix: the ref side counts in a two-bit Gray code, which reads unchanged only for four ref
  edges between fb rises. `tb_watchdog` holds fb 1.3 and 1.9 times slower and 1.3 times
  faster than ref without a flag.

Held m applied whole at lock
----------------------------

- Seen: in the `m_ramp` case, with m_hold set and M_HOLD = 15 from reset, m was already 15
  when lock rose.
- Cause: the profile loaded M_HOLD whenever the hold was on, whether or not the codes ran.
- Fix: the sequencer drives an m ceiling into `spread_path`. It is 0 until lock and then
  rises by one every 64 updates, and the hold takes the lower of M_HOLD and the ceiling. m now
  reaches 15 16.0 µs after lock in single steps. The loop benches and the model's loop bench
  tie the ceiling at 15, and the codes of `loop_logic` over 70 µs in both modes are the same
  as before.

Short pulses on the standby path
--------------------------------

- Seen: in the `standby_early` case, with standby requested before lock and cleared during
  the park races, lock pulsed high for 16 ns and en dropped for 8 ns. In `standby_override`
  en fell before hold and rst_pfd rose.
- Cause: ACQUIRE always went through LOCKED, the park races always ended in STANDBY, and on
  the override path en (a rising-edge flop) fell half a period before the falling-edge copy
  of the loop's hold.
- Fix: ACQUIRE goes to PARK with lock low when standby is already requested. The park races
  end in CLOSE when standby has been cleared. On the override path PARK holds the pump one
  cycle before it enters STANDBY. The bench counts levels of two ref periods or less on lock,
  en, hold, rst_pfd and rst_div, and finds none.

Silent races
------------

- Seen: in the `silent_band` case, with band 16 not oscillating, the next race began 64 ns
  after it while the VCO needs 200 ns to start again. The search took eight races and was
  still in ACQUIRE 20 µs after reset, with no cal_fail. With a VCO that never starts
  (`dead_vco`) the six races ran 64 ns apart, each read as slow.
- Cause: a race that counted no fb edge was read as a slow band.
- Fix: `fb_counter` reports whether any fb edge came in the race. A silent race is run again
  on the same band after the VCO start time and the settle (368 ns), and a second silent race
  sets cal_fail. Both cases now end in cal_fail after two races, 3.8 µs after reset. A band
  that never oscillates is therefore a calibration failure, like a dead VCO.

No room below the lock point for the spread
-------------------------------------------

- Seen: in the `wide_step` case, on a table whose band step is 0.6 V of vctrl, the search
  kept band 10 at level 0 and the loop locked at 0.549 V. The 0.19 V of the spread took vctrl
  under vlow, lock was lost and the phase error reached 3969 ps.
- Cause: refinement ending at level 0 was a failure on band 31 only, and was taken as it was
  on every other band.
- Fix: a band still fast at level 0 (0.85 V) gives way to the next, slower band, which is
  refined again, on any band. Band 31 at level 0 still sets cal_fail. A lock point above
  about 0.85 V leaves 0.35 V above vlow, more than the spread's swing for any Kvco above
  42 MHz/V.
  The case now locks on band 11 at 1.151 V and holds lock at m = 15 with vctrl at 0.960 V.

Lost edges on whole-cycle half-steps at slow_cold
-------------------------------------------------

- Seen: at slow_cold (ss, 1.71 V, −40 °C) the `div12` bench lost a 1.5 GHz edge on 7 of the
  14 fallback half-steps of 8 codes that it applied, so `div12_landing` read 7 edges and
  `div12_landing_codes` 32.13 codes (`make crossings`, schematic, interpolator extracted). The
  PI-mode steps of 2 and 4 codes landed with no lost edge. The same bench loses no edge at
  rc_high and rc_low, nor at tt, ss_hot and ff_cold in the clean-clone CI run of 5021c31.
- Cause: when a half-step flips a sign line and the weights together, the interpolator's
  output makes one half-cycle of 220 to 240 ps whose differential peak is only 88 to 96 mV
  at slow_cold, against a steady peak of 345 mV. `cml2cmos` does not toggle on it. The same
  half-cycle peaks at 132 mV at rc_high and 159 mV at ss_hot, where the converter passes it.
  At slow_cold the interpolator's swing and supply current are also at their lowest (`pi`
  bench, 458 mVppd and 3.11 mW against 526 mVppd and 3.80 mW at ss_hot).
- Fix: `cml2cmos` has a second CML gain stage ahead of its AC-coupled inverters. The first
  stage alone gave the runt 0.37 V differential, which did not reach the inverters' trip
  point. The first stage's loads are 1.5 kΩ and the second stage's tail is twice as wide,
  because with equal stages the second tail fell to about 0.2 V at the crossover and only
  runts of one polarity passed. The bench now reads 0 edges and 0.72 codes at slow_cold
  (`runs/crossing_attempts.md`). A PI tail that holds its swing in the cold would not have
  been enough, since 1.4 times the recorded swing recovered one edge of four.

Up pump current short at the top of the range, fast and hot at low supply
--------------------------------------------------------------------------

- Seen: `pump_mismatch` read 2.22 % at fast_hot_low (ff, 1.71 V, 125 °C) against 2 %, with
  trim code 00 at vctrl = 1.25 V, and 2.20 % with code 11 (`make crossings`, schematic). It
  reads 1.81 % at ss_hot and 1.39 % at slow_cold.
- Cause: the same headroom as at ss_hot. At 1.71 V only about 0.46 V is left across the up
  source and its cascode at vctrl = 1.25 V, and the up current bends down above 1.15 V while
  the sink stays flat. The droop at fast_hot_low is larger than at ss_hot.
- Fix: not made. The pump's cascode bias and switch drivers also set `pump_charge_tracking`,
  which is still open, so the two should be sized together.

Landing delay of the div12 bench stuck at fast_hot_low
------------------------------------------------------

- Seen: at fast_hot_low the `div12` bench applied no step. Every fb period read an advance
  of 0 codes, two periods had words that were not a code, and one period counted a VCO cycle
  too many, so `div12_landing` read 1 edge and `landing_codes` was not printed (`make
  crossings`). The retime clock rt_clk stayed at 0 V for the whole run.
- Cause: the bench's landing-delay stage has nodes that are defined only through an off
  pmos and the resistor while fb is low. At this corner the operating point needed gmin
  stepping and settled with land_x at 9.05 V and land_rc at −2.14 V, and the transient kept
  them there. With the retime flops never clocked, sign_i and sign_q, held low by charge
  alone, leaked past 0.3 V after 82 to 87 ns and past mid-rail after 147 to 150 ns.
- Fix: an initial condition of 0 V on land_x, land_rc and the four landing capacitors. With
  it the bench at fast_hot_low lost no edge and read 0.66 codes, and at tt it read as in CI
  (0 edges, 0.62 codes). The condition is in `benches/div12.py` (`runs/crossing_attempts.md`).

PFD reset pulse too long at slow_cold
-------------------------------------

- Seen: `pfd_reset_width` read 273 ps at slow_cold against 150 to 250 ps (`make crossings`,
  schematic). It reads 204 to 205 ps at fast_hot_low, rc_high and rc_low, and 173 to 240 ps
  at the sign-off corners.
- Cause: the pmos that clears each flop (Mu4, Md4) sets the width, and a pmos edge is slowest
  with slow devices at −40 °C and 1.71 V. Over the seven corners the width spans 173 to
  273 ps, which fills the window.
- Fix: not made. Mu4 and Md4 at 2.8 µm put the width at 245, 185 and 155 ps at slow_cold, tt
  and ff_cold, but `pump_charge_tracking` then read 15.0, 16.2 and 18.7 %, so the row went
  from met to missed at slow_cold and tt (`runs/crossing_attempts.md`). The width has to be
  set together with the pump's make-before-break steering.


Lock detector and sequencer in one reference period
---------------------------------------------------

- Seen: in the first run of the logic through the stock flow (sky130hd, routed, slow corner
  ss_100C_1v60 with the kit's largest wiring RC and a 5 % derate) the sequencer's run,
  tracking, band and preset flops missed set-up by up to 0.33 ns at 8 ns.
- Cause: the Gray decode of the fb count, the count difference, its comparison and the
  sequencer's next state made one path of about 8.2 ns at that corner.
- Fix: the lock detector registers slip, so the sequencer sees a slip one reference cycle
  later. The `logic` bench still reads 13 cases and no failure.

Loop release late for its half period
-------------------------------------

- Seen: in the same flow runs rst_pfd, hold and preset_en reached their ports 0.09 ns after
  they were due, 0.5 ns before the ref_clk rise that follows the fall they leave on.
- Cause: their flop resets to 1, so synthesis built it from a set flop behind a clock
  inverter, whose clock-to-q is about 1.2 ns at the slow corner. The ref_clk fall already
  comes up to 1.16 ns late, because ref_align delays the fall more than the rise.
- Fix: the sequencer keeps the loop state inverted in a falling-edge flop with a reset, and
  the three outputs take its inverse.

Jitter window cut inside a fallback carry
-----------------------------------------

- Seen: the first deterministic jitter figure from the model at tt read 105 ps rms in
  fallback over the first two profile periods, and the phase less the ideal spread phase
  drifted from +150 to −200 ps across the record.
- Cause: the spread run ended on the last update of the m = 1 dwell, whose carry had moved
  the interpolator a whole VCO cycle that the loop had not yet followed. The record began
  at rest, so its ends differed by 308 ps, and the line through the ends that makes the
  record periodic tilted the whole residual.
- Fix: the spread run goes on for the m = 0 dwell after the second period, and the window
  starts one dwell in, so both ends are at m = 0 after the loop has settled. The ends now
  differ by 16 ps and fallback reads 50 ps rms. The spread figures and the density still
  take the first two periods.

Whole-transistor run on a refused reference
-------------------------------------------

- Seen: the first `make whole-settling` run in fallback mode ran 2.5 hours and ended with
  "alter: too many args" in its log and no figures (`runs/whole_transistor_settling.md`).
- Cause: the reference is moved to the loop start by one `alter` of its PWL source. A 1.34 µs
  run needs about 1600 numbers, and ngspice takes fewer than 1000. It refused the list with only
  a log message, so the run went on with the pre-run's 500 MHz reference, and the log was read
  only at the end.
- Fix: the reference moves in chunks of 100 pulses, each altered in the low gap before its first
  edge, and the log is checked after every alter. A unit test runs a chunked reference and a
  refused alter through ngspice. The loop benches' runs fit in one chunk and are unchanged.


Gate stubs of the two halves met in the spine
---------------------------------------------

- Seen: the first two-row drawing of `pi` failed LVS with gate_ip joined to gate_qp and gate_in
  joined to gate_qn, each net with 32 gates and the two bias resistors merged into one
  (`signoff run signoff/pi.toml --only drc,lvs`).
- Cause: both halves had their slices at the same x. Gate stubs rise into the spine from below
  and fall into it from above, so a bottom stub to a Q gate track and a top stub to an I gate
  track at the same x overlapped on metal1 over the rows between their tracks. The drain drops
  on metal3 had the same hazard between the output tracks.
- Fix: the top half sits 0.8 µm right of the bottom half, which keeps gate stubs 0.8 µm apart
  and drain drops at least 0.76 µm apart. The spine's shields are tied to VSS at its two ends
  only, because a VSS vertical at a slice boundary would now cross a drop.

NOR inner node on the output row
--------------------------------

- Seen: the same LVS run found each NOR's output joined to its series pfet node.
- Cause: the track table put the series node and the output on one row of the PD channel, and
  the two spans touch at the middle column.
- Fix: the series nodes have a row of their own.

Output drops coupled to each other
----------------------------------

- Seen: `signoff extract signoff/pi.toml` of the two-row cell reads 16.7 fF between outp and
  outn, against 7.1 fF for the single row.
- Cause: every pair drain reaches the spine on a metal3 drop, and the drops of outp and outn
  run side by side 1.56 and 2.44 µm apart over 5 to 8 µm. Each branch's two drains belong to
  opposite outputs, so half the neighbouring drops are of the other net.
- Fix: none in the drawing yet. The loads count the coupling twice, as a differential swing
  sees it, so both are 5.45 µm and each output keeps the differential load of the single row.

IP top level with the logic on transistors
------------------------------------------

- Seen: the first run of the IP top level with the routed logic on std-cell transistors grew
  to 10 GB while ngspice read it. After 8 CPU-minutes its operating point had gone to gmin
  stepping, where a varactor source of the VCO stopped on "out of range for cosh".
- Cause: with the kit's combined models every transistor instance carries its own model, about
  0.5 MB and 11 ms of set-up each (a chain of 200 dfrtp_1 cells took 3.1 GB and 65 CPU-s before
  its operating point), and the logic holds 14925 of them against about 1040 in the analog part.
  The operating point also has to settle every latch that no reset reaches.
- Fix: the bench starts from every node at 0 V with `uic` and ramps the supply, so no operating
  point is solved, and the run with the logic on transistors stops once the register port has
  been read back. The sequencer's first step and the VCO start run with the same routed netlist
  in Icarus behind the logic's pins of the same top level. The gate run with `uic` has not been
  run yet (`runs/ip_top.md`).

m jumping back to M_HOLD
------------------------

- Seen: with m_hold set and M_HOLD at 15, m went from 0 to 15 in one update after a mode
  change, and a standby cleared during PARK or an M_HOLD write while locked moved m to the new
  level at once. The logic bench's `mode_spread`, `standby_return` and `m_hold_write` cases
  each counted one jump of m while locked on the RTL before the fix (15 levels after the mode
  change, 3 after the standby clear, 3 down and then 6 up after the writes).
- Cause: the profile loaded the held level directly whenever the hold was in force. Only the
  sequencer's ceiling after lock limited it, and the ceiling stays high through a mode change,
  PARK and a register write.
- Fix: a hold moves m one step towards its level at each end of a 64-update dwell, up or
  down. The dwell waits at 0 only while m sits at M_HOLD, so steps are never closer than 64
  updates. With the codes still (run low) m takes the level at once, which keeps the loop
  benches' start at m = 15.

Loop released too close to an early fb edge
-------------------------------------------

- Seen: with fb 0.37 ns ahead of the aligned ref edge, the first edge pair delivered the
  right charge only when rst_pfd fell at least 0.80 ns before that ref edge at tt
  (`benches/port_budgets.py`, schematic). The logic flow had rst_pfd, hold and preset_en due
  0.5 ns before the edge, and the falling-edge release left about that much at the slow corner.
- Cause: the PFD counts an edge only about 0.4 ns after its rst input falls, because the
  release runs through its own reset delay, and the first fb edge after a release may come
  0.37 ns before its ref edge.
- Fix: rst_pfd, hold and the preset switch open on the last ref rise without an fb partner, a
  whole period before the aligned edge. The flow now checks that they fall late enough after
  that rise for the PFD not to count it.

Whole-transistor loop settling slower than the settling run
------------------------------------------------------------

- Seen: `make whole-settling` in fallback mode at tt (runs/whole_transistor_settling.md,
  attempt 2) locked 472 ns after the loop start against 144 ns for the settling run from the
  same start and the 300 ns allowance, with a tail of −246 to +126 ps, vctrl settling at
  1.011 V against 1.030 V, and C1 still falling at the end. vctrl carries about 100 mV peak to
  peak at 6 GHz, the tank's second harmonic.
- Cause: we take the ripple to come from the varactors, whose control node sees only the
  filter's 0.43 pF C2. The tank then runs at a lock point 19 mV below the VCO bench's curve
  that the stand-in is fitted to, so the loop walks C1 down after the step, slowly.
- Fix: not made. A local RC at the varactors' control node, or a larger C2 with the loop's zero
  kept, are the candidates; either moves the loop rows, which would have to be run again.

Unit fault patch left on the single-row layout script
------------------------------------------------------

- Seen: in the clean-clone CI run of bbf0fa2 the `pi` configuration's fault
  `pi_unit_drains_swapped` did not apply ("1 out of 1 hunk FAILED" on `layout/pi.tcl`), so its
  faults check failed and the configuration read SIGNOFF FAIL.
- Cause: the two-row layout script replaced the single-row one, and only the layout fault's
  patch was carried over. The unit fault patches the schematic and the layout script together.
- Fix: the patch swaps the two drains of unit 7's +Q pair at the same place in the new
  script's branch loop.

Logic joined to the IP top level in the flow's port order
---------------------------------------------------------

- Seen: the logic's gate-level subcircuit from `make ip-top-netlist` listed its pins in the
  header order of the flow's final netlist, the scalar ports by name and then the buses, while
  the xlogic line of `spice/orange_sweep.spice` follows the RTL's declaration order. Joined by
  position, 65 of the 67 pins landed on another port (ref_match on cal_fail, rst_n on en), so
  the delivered top level could not reset, start or lock.
- Cause: `gate_spice.py` kept the netlist's header order, and the join test compared xlogic
  with the RTL header only. The co-simulated `ip_top` run defines its own subcircuit in RTL
  order, and the gate run has not run.
- Fix: `gate_spice.py` takes the RTL (`--rtl`) and writes the pins in its header order, and
  stops when the two pin sets differ. A unit test runs the make rule on a netlist in the flow's
  port order and compares the generated pin list with xlogic position by position.
