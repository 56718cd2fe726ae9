Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and
who read only the requirements and the plan. They worked concrete cases by hand and with small
linear loop models, and ran no circuit simulation. A second reading of the plan added cases
R2-1 to R2-6. The table keeps each failing case, its severity, the fix taken and the bench or
run that covers it. A case whose test is not built yet says so, and its part stands in
``signoff/pending``.

After the first loop landed, its netlists, benches and lock transient were read, its CI was
run once on a clean clone, and the plan was revised for the logic, the model and the corners.
A reviewer with no part in the revision worked cases through it by hand and with a small
linear loop model. Those findings are 10 to 22.

The landed design, with every corner and the drawn interpolator, was then run once in CI on a
clean clone and read block by block: the fallback transistor run at ss_hot, the drawn cell, the
VCO and its noise budget, the logic around the model, and CI's own schedule. Chain-only decks,
``.noise`` and small pushing transients were run outside the project. Those are findings 24 to
38, and a reviewer with no part in the revision of the plan that followed added 39 to 43.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The filter was sized at the bottom of the VCO gain range, and a beta-multiplier pump
       current made Icp·R follow 1/(µR), so the closed-loop bandwidth reached 2.8 to 4.6 MHz
       at ss_hot against 2.6 MHz.
     - serious
     - Size at 80 MHz/V (R 27 kΩ, C1 19 pF, b = 20). The pump reference is a VDD fraction
       across a res_high_po replica, so Icp·R holds within a few percent. The loop benches
       measure Kvco at the lock point of their own corner.
     - ``loop_pi`` and ``loop_fallback`` measure Kvco at the lock point of their corner from the
       ``vco`` cell (``kvco_mhz_v``, 77 MHz/V at tt), and ``pfd_cp`` prints Icp at each corner.
       The model's ``loop_bw`` and ``phase_margin`` rows use Kvco at both ends of the vctrl
       range in use.
   * - 2
     - The varactors load vctrl with 0.2 to 0.6 pF, so a filter C2 drawn as C1/20 leaves an
       effective b of 8 to 12 and a phase margin near 51°.
     - serious
     - The drawn C2 is C1/20 less the vctrl load that the ``vco`` bench measures.
     - ``vco`` bench (``cvctrl_ff``, 0.53 pF at tt, 0.42 to 0.65 pF over the corners). The
       drawn C2 is 0.42 pF. The model's ``phase_margin`` row counts the load.
   * - 3
     - Band search on 64-cycle counts could not resolve one band's reach and could end on a
       band that misses 3 GHz.
     - serious
     - Race the released divider against 128 reference cycles, search at 1.10 V for the
       slowest band still fast, then refine among eight preset levels.
     - The sequencer's races (``rtl/sequencer.sv``), the ``logic`` bench's cold start cases on
       the tt, ss_hot and ff_cold VCO tables, and the model's ``cold_start`` row.
   * - 4
     - A lock detector with a one-in-32 window read a railed loop as locked.
     - serious
     - Lock is equal ref and fb counts over 128 cycles with vctrl inside 0.5 to 1.2 V.
       The window comparators are in ``cp``.
     - ``rtl/lock_detect.sv``, ``tests/rtl/tb_sequencer.sv``, and the ``logic`` bench's
       loss-of-lock case with vctrl forced to a rail and its calibration failure case.
   * - 5
     - An 8-code step shortens a PI half-cycle to 167 ps, and a single 16-code step can
       leave a runt of any width.
     - serious
     - Each update's step is applied in two halves on the two fb falls of the update, and
       ``cml2cmos`` and the first ÷2 pass a 150 ps segment.
     - ``div12`` bench (row ``div12_landing``), ``loop_fallback`` at tt.
   * - 6
     - With a 1/3-duty ÷3 the first fb fall comes 2.67 ns after the update edge, too soon
       for the logic's clock-to-output path at the slow corner.
     - serious
     - The ÷3 is high for 2 of 3 cycles (first fall at 5.3 ns), and both words are
       flop outputs with no gate after them.
     - ``div12`` bench (fb high 2 of 3 at every corner), the logic tests in ``tests/rtl``
       (words are flop outputs), ``loop_pi`` phase error at tt. The flow's output-delay
       constraint is not built yet.
   * - 7
     - Standby leakage drifts vctrl, and a random VCO restart phase exceeds the 0.5 ns
       wake budget.
     - serious
     - Preset vctrl on wake and release ÷12 on a reference edge advanced by its latency.
     - The model's ``relock`` row, with leakage from ``pfd_cp``, and the release centred by
       ``ref_align`` (finding 15).
   * - 8
     - CI time counted only the transistor decks.
     - minor
     - A CPU table in the plan, loop benches first, faults aimed at short benches.
     - The CI wall time recorded for each landing.
   * - 9
     - Peaking is 1.4 dB at b = 20, against the 1 dB stretch row.
     - minor
     - None. A higher b slows relock, which binds.
     - Model ``peaking`` row (stretch), 1.27 to 1.94 dB over the corners in the noise
       budget's own runs.
   * - R2-1
     - The PFD had no reset, so a wake with fb slightly early was read as almost a whole
       cycle late and drove vctrl to a rail.
     - serious
     - ``pfd`` has a reset input. The loop benches hold it, with the pump in hold, until
       between the last unpaired reference edge and the first aligned pair.
     - ``loop_pi`` and ``loop_fallback`` start this way with fb 1 ns late, and the ``logic``
       bench has a start with fb early and one with fb late through the sequencer.
   * - R2-2
     - After a warm wake with a band that no longer reaches 3 GHz, lock never comes and no
       search restarts, with cal_fail low.
     - serious
     - Arm loss detection only after lock, and add an acquisition timeout that starts a
       full band search.
     - The ``logic`` bench's case of a wake whose kept band no longer reaches 3 GHz.
   * - R2-3
     - A preset stored at calibration is stale after the die temperature moves, so wake
       starts 40 MHz off.
     - serious
     - Refine the preset again on a standby request, and periodically during standby.
     - PARK runs the three refinement races again on a standby request, and REFRESH runs
       them every 1 ms of standby on the kept band (``logic`` bench case ``standby_refresh``,
       the sequencer bench under ``tests/rtl``).
   * - R2-4
     - The preset switch charges C1 through R with a 0.5 µs time constant, longer than the
       0.3 µs wake.
     - serious
     - Keep the preset switch closed through standby and open it when the loop closes.
       The model keeps C1 and C2 as separate states.
     - STANDBY keeps the preset switch closed, and the model's filter keeps C1 and C2 as
       separate states (``model/lpf.sv``).
   * - R2-5
     - The relock measure subtracted the settled phase error, so a loop settling at 30 ps
       would pass a 20 ps row.
     - serious
     - Relock is timed on the absolute PFD error against 20 ps, with the pump's mismatch
       and leakage in the model.
     - The model's ``relock`` row, on the absolute error with the measured mismatch and
       leakage.
   * - R2-6
     - With m held, a mode change or a spreading stop waited for m = 0 and never happened.
     - serious
     - A pending mode change or a cleared spread_en overrides the hold and takes m to 0,
       applies the change, and returns to M_HOLD.
     - Logic test ``tests/rtl`` (profile case).
   * - 10
     - A settling run whose stand-in oscillator runs at 3 GHz forced 6.7 ps steps over 2.5 µs,
       so one loop bench took 60 minutes of wall time at tt and six would not fit CI.
     - serious
     - A phase-domain stand-in whose fastest signal is fb, fitted to the corner's ``vco`` and
       ``pi`` figures, taking and unwrapping the same retimed words.
     - ``loop_pi`` and ``loop_fallback`` print ``settling_cpu_s`` (447 to 576 CPU-s over the
       corners and modes in the bench's own runs). Against the old 3 GHz stand-in from the
       same start at tt (``make standin-compare``, ``runs/standin_comparison.md``), lock time,
       phase error and fout agree within 10 % or 5 ps in both modes.
   * - 11
     - ``pi.sp`` and ``div12`` looped over ``meas``, and a failed ``meas`` kept its old value,
       so a code with no crossing passed INL.
     - serious
     - Each result is cleared first and must fall within one spare cycle of its own, and no
       figure is printed when one is missing.
     - ``tests/cases/pi_missing_crossing.sp`` (INL 0.97 before, no figure after) and its
       pytest, and the planted fault on the ``pi`` bench.
   * - 12
     - The failure notes said every device had nf = 1, while the VCO had nf = 12, 60 and 92.
     - minor
     - Every multi-finger device was simulated against nf = 1 with m at three corners. The
       converter's two 1 µm-finger nmos (7.4 % off) became single fingers.
     - ``runs/multifinger_check.md`` and its decks under ``tests/cases/``.
   * - 13
     - Through the real sequencer m reaches 15 only after about 16 µs, so a loop run of lock
       plus 1024 ns would read 0 ppm.
     - serious
     - The logic is split into ``spread_path`` (with a ``run`` input) and the sequencer. The
       loop benches instantiate ``spread_path`` alone from the preset start.
     - The loop rows at every corner, and the ``logic`` bench's cold start cases.
   * - 14
     - Over a ten-cycle run a model with half the loop gain still agrees within 20 %.
     - serious
     - ``model_error_pct`` is taken over the settling run's whole step response, and the
       stand-in is checked against the transistor run by fb edge times.
     - ``model_agreement`` and ``standin_pi`` on ``loop_pi``.
   * - 15
     - One relock case per corner is not the worst case, and the start error sets the worst
       case far more than the preset.
     - serious
     - relock_us is the worst of eight restart phases with the lock point just under a
       ladder tap, and the pump mismatch is held to 2 %.
     - The model's ``relock`` row, on the eight restart phases with the release centred by
       ``ref_align`` (1.79 µs at ss_hot in the model runner), and ``pump_mismatch`` on
       ``pfd_cp``, which found 2.32 % at ss_hot with trim code 11 and now holds.
   * - 16
     - CI time was counted low: about 375 to 500 CPU-minutes with the model and the faults.
     - minor
     - CI aims at 45 to 50 minutes.
     - The CI wall time and CPU times recorded for each landing.
   * - 17
     - The loop runs started with a jump of about nine codes at the second compared edge.
     - serious
     - The codes start with the loop through ``run``, and no more than 8 codes load at once.
     - The first cycles of each loop run (``doc/plots/lock_transient_pi.png``), and
       ``tests/rtl/tb_loop_logic.sv``.
   * - 18
     - The fallback transistor run showed no whole-cycle step, and its correction row passed
       on the rise of vctrl alone.
     - serious
     - The correction is judged on the PFD error less the codes' own advance. The cause was
       the lost edge of finding 21.
     - ``loop_correction_fallback`` at every corner.
   * - 19
     - The settling stand-in left out the varactor's load on vctrl.
     - minor
     - The stand-in loads vctrl with the capacitance that the loop bench measures on the
       ``vco`` cell at its corner.
     - ``standin_pi`` on ``loop_pi``.
   * - 20
     - The first response was slower than the loop's own equations by up to a fifth of the
       step.
     - serious
     - Not the codes: the pump delivers 84 % of Icp times the error over the first cycles.
       The model takes the measured pump.
     - ``model_agreement`` over the whole step.
   * - 21
     - Fallback mode lost one 1.5 GHz edge on every 8-code half-step on whole transistors,
       and ``div12`` passed because its input was an ideal phase-stepped source.
     - serious
     - Interpolator loads of a quarter of the area, staggered weight switching and late
       signs. ``div12`` now drives div2, the PI, the converter, the dividers and the retime
       flops with real retimed words.
     - ``div12_landing`` at every corner (9 and 12 lost edges before the fix at tt and
       ss_hot, 0 after), and ``loop_count_fallback``.
   * - 22
     - The ten-cycle count compared fb and ref edges and could not see a lost 1.5 GHz edge.
     - serious
     - Count VCO cycles in each fb period against 24 less a sixteenth of the codes advanced.
     - ``loop_count_pi`` and ``loop_count_fallback`` at every corner.
   * - 24
     - In the fallback transistor run at ss_hot both 8-code half-steps spilled into the
       next fb period (+0.51, −0.08, −0.43 VCO cycles), and in PI mode every sign-only
       step spilled at every corner. A step clocked on the fb fall had 4 of the 12
       pi_clk cycles, 1.57 ns at ss_hot, while the last weight switches 2.3 ns and the
       signs 3.8 ns after the flop.
     - serious
     - A second flop in ``retime`` applies the word caught on the fb fall at the next fb
       rise, so a step has a whole fb period. The stand-in's count, the model's dividers
       and the ``div12`` bench follow the new timing.
     - ``loop_count_fallback`` at every corner (0.003 cycles at ss_hot, 0.511 before), and
       ``loop_landing_pi``, ``loop_landing_fallback`` and ``div12_landing_codes`` at every
       corner (the PI-mode and ``div12`` rows miss at ff_cold on the interpolator's own
       law and stand in ``signoff/pending``). The transistor runs hold both half-steps of
       a whole-cycle step and the sign-only steps 7 to 9 and 15 to 17.
   * - 25
     - The tail mirror of the VCO (92:1, nothing on its gate) is the largest low-
       frequency noise source, and the tail current pushes the frequency by 3.3 to 3.8
       MHz/µA. The budget's ISF lost the sign of each density, so the tail's up-
       converted term read zero, and random jitter is about 6 ps with pushing.
     - serious
     - The ``model`` bench measures pushing by the bias current and by VDD, the budget
       adds pushing times the ``.noise`` density with signed tail transfers, and the
       tail gate is filtered with a lower mirror ratio.
     - ``random_jitter`` at every corner with the pushing term, and the pushing term's
       unit test in ``tests/test_noise_budget.py``.
   * - 26
     - Over the first ten cycles of the settling runs the pump delivered 0.75, 0.55 and
       1.21 of Icp·Δt at tt, ss_hot and ff_cold, against DC currents of 1.0, 0.8 and
       1.24. The model and the budget took the DC sweep.
     - moderate
     - ``pfd_cp`` measures the delivered charge against phase error from −1 to +1 ns at
       every corner, and the model's pump and the budget's loop gain use that law.
     - ``pump_charge_tracking`` and ``pfd_reset_width`` on ``pfd_cp``, and
       ``model_agreement``.
   * - 27
     - Lock stays high when the reference stops, because the lock flop is clocked by
       ref.
     - serious
     - An fb-clocked watchdog that clears lock.
     - The ``lost_reference`` case of the ``logic`` bench.
   * - 28
     - With m_hold set m is already 15 at lock, so the whole spread starts at once.
     - moderate
     - m ramps to M_HOLD at the profile's rate from lock.
     - The ``m_ramp``, ``mode_spread``, ``standby_return`` and ``m_hold_write`` cases of
       the ``logic`` bench.
   * - 29
     - lock, en, hold and rst_pfd pulse for less than a ref period on the standby path.
     - moderate
     - No state change pulses those lines for less than a ref period.
     - The ``standby_early`` and ``standby_override`` cases of the ``logic`` bench.
   * - 30
     - A race after a band that does not oscillate reads slow, and REFINE ending at
       level 0 fails only on band 31.
     - moderate
     - A silent race waits the VCO start time and runs once more.
     - The ``silent_band`` and ``dead_vco`` cases of the ``logic`` bench.
   * - 31
     - A lock point near the window's bottom leaves no room for the spread's 0.19 V
       swing.
     - moderate
     - The search keeps the lock point that swing above the window's bottom.
     - The ``wide_step`` case of the ``logic`` bench.
   * - 32
     - The interpolator's single 148 µm row puts 92 and 97 fF on outp and outn and 40 to
       52 fF on each gate and late sign line.
     - moderate
     - Two rows of slices around a central output and gate spine.
     - ``signoff extract`` reads 86 and 88 fF on outp and outn, 43 to 48 fF on the gate
       lines and 49 to 63 fF on the late sign lines (README), and ``pi_inl_drawn`` in
       ``signoff/pi.toml``.
   * - 33
     - About 240 lines of the layout script are a track packer and a spacing checker.
     - moderate
     - Tracks from a table for this cell, no spacing checker.
     - DRC and LVS of ``signoff/pi.toml``.
   * - 34
     - Extraction counts each MIM capacitor's plate-to-plate capacitance as wiring
       beside the kit's device.
     - minor
     - The README gives the drawn cell's wiring with and without it.
     - The README's block table, from ``signoff extract``.
   * - 35
     - The mode advantage is 7.4 dB at 100 kHz resolution bandwidth but 2.1 to 3.1 dB at
       1 MHz.
     - minor
     - The datasheet gives both.
     - The datasheet's spectrum table, from the model bench.
   * - 36
     - No jitter figure is given with spreading on.
     - moderate
     - The model reports deterministic jitter over the profile in each mode.
     - ``dj_pi_ps``, ``dj_fallback_ps`` and their high-passed figures, printed by the
       ``model`` bench at every corner.
   * - 37
     - ``pi_cell.sp`` drove the drawn cell from sources with no impedance.
     - minor
     - The cell is driven through the divider's output resistance.
     - ``pi_inl_drawn`` in ``signoff/pi.toml``.
   * - 38
     - The landed CI took 6199 s of its 7200 s, the loop benches waited behind short
       benches, and the faults ran last with two jobs each.
     - serious
     - The locked file lists the loop rows first, the interpolator's unit fault moved to
       ``signoff/pi.toml``, KLU in the interpolator decks, a shorter loop pre-run, and
       no other run on the machine while CI runs.
     - The CI wall time and CPU recorded for each landing.
   * - 39
     - Launching the words on a ref_match fall leaves 2.84 ns at ss_hot, because
       ``ref_align`` delays the fall by 2.36 ns.
     - serious
     - The words leave on the update edge, are caught on the fb fall and applied on the
       next fb rise.
     - The landing rows, and ``retime_setup_ps`` on ``div12`` for the flow's output-
       delay constraint in ``flow/orange_sweep_logic.sdc``.
   * - 40
     - An m ramp inside ``spread_path`` would leave m at 0 for the first microsecond of
       the loop runs.
     - serious
     - The sequencer drives an m ceiling into ``spread_path`` and the loop benches tie
       it at 15.
     - The ``m_ramp`` case of the ``logic`` bench, and the loop benches, which start at
       m = 15 as before.
   * - 41
     - With 0.55 of the nominal charge at ss_hot the loop equations give 1.08 to 1.25
       MHz against the 1.4 MHz floor, and the PFD's reset pulse is 289 ps.
     - serious
     - The lost charge is recovered until the delivered charge per unit of phase error
       tracks the DC current, and ``loop_bw`` and ``phase_margin`` are judged on the
       delivered law.
     - ``pump_charge_tracking``, ``pfd_reset_width``, ``loop_bw``, ``phase_margin`` and
       ``model_agreement`` at every corner.
   * - 42
     - When the reference returns, the watchdog releases at once and lock reads high for
       1 to 3 ref periods.
     - moderate
     - The watchdog's flag is sticky until the sequencer leaves LOCKED.
     - The ``lost_reference`` case of the ``logic`` bench, which counts lock's high time
       after the reference returns.
   * - 43
     - A VCO that never starts makes every race silent, so a rule that reruns silent
       races never ends.
     - moderate
     - One re-race only, and a second silent race raises cal_fail.
     - The ``dead_vco`` case of the ``logic`` bench.
