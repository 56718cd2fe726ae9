# Port budgets of the logic flow

The logic runs on ref_match, which `ref_align` makes from the raw reference through a copy of
the divider's stages. The analog cells and the host see the logic's ports against edges of
ref_match or of the raw reference, so each port's due time in `flow/orange_sweep_logic.sdc`
comes from a short ngspice deck of the schematic cells (`benches/port_budgets.py`). Every due
time is the worst of tt, ss_hot and ff_cold plus a margin of 0.2 ns, which covers wiring
between the logic and the cells and the difference between the flow's delay model and the
transistors.

## What is measured

- `ref_align` with its replica stages and the top level's loads gives the delays from the raw
  reference to ref_match on each edge, and from the ref rise to the divider release (the
  model bench's own deck).
- The same cell with rst_div falling at a swept lead before a raw ref rise gives the release
  latch's set-up. A release passes when it lands on that rise within 4 ps of the release with
  rst_div 2 ns ahead.
- The PFD, pump, filter and bias, with fb's first edge 0.37 ns before the aligned ref rise (the
  bound of the wake alignment over a continuous restart phase), give the latest that each of
  rst_pfd, hold and preset_en may fall before that rise. A release passes when the charge of
  the first edge pair into the filter is within 1 fC (10 ps at 100 µA) of that with all three
  released 4 ns early.
- The same deck with all three released together near the ref rise a period earlier gives how
  soon before that rise rst_pfd may fall without the PFD counting it.

A bisection finds each figure. A run whose time step stalled was counted as too late, which
errs towards a longer budget.

## Results

Schematic with wire estimates, `python3 benches/port_budgets.py --corners tt`, then
`--corners ss_hot` and `--corners ff_cold` on the worktree of this change. At tt the leads were
bisected over 2 to −0.2 ns in six steps (34 ps), and the removal was not measured. At ss_hot
and ff_cold they were bisected over 2 to −1 ns in seven steps (23 ps).

| Figure (ns) | tt | ss_hot | ff_cold |
|---|---|---|---|
| raw ref rise to ref_match rise | 1.004 | 1.197 | 0.825 |
| raw ref fall to ref_match fall | 1.812 | 2.359 | 1.396 |
| fall delay less rise delay | 0.808 | 1.162 | 0.571 |
| raw ref rise to divider release | 0.134 | 0.178 | 0.105 |
| rst_div set-up before the raw ref rise | 0.099 | 0.125 (0.271) | 0.102 |
| rst_pfd lead before the aligned rise | 0.795 | 0.826 | 0.756 |
| hold lead | 0.310 | 0.237 | 0.330 |
| preset_en lead | −0.030 | −0.322 | −0.041 |
| earliest rst_pfd fall before the unpaired rise | not measured | 0.254 | 0.267 |
| charge of the first pair, released early (fC) | −31.55 | −25.30 | −37.61 |

The rst_div set-up at ss_hot is not monotonic in the lead. A first run at ss_hot, on the tt
grid, stalled at 0.212 ns, counted that as too late and read 0.271 ns, and the second passed
at 0.125 and 0.149 ns but missed at 0.102 ns. We take the longer figure. The first run stopped
when preset_en still passed at −0.2 ns, which is why the later corners use the wider range.

The PFD sets the loop's budget. It counts an edge only about 0.4 ns after rst falls, so with fb
0.37 ns early rst_pfd must fall about 0.8 ns before the aligned rise at every corner. The pump's
hold needs about 0.3 ns, and the preset switch may open up to the ref rise itself.

## Due times in the SDC

| Constraint (ns) | Before | Now | From |
|---|---|---|---|
| ref_clk fall, late source latency | 1.16 | 1.36 | fall less rise delay at ss_hot, plus margin |
| rst_pfd, hold, preset_en, max output delay | 0.5 | 1.03 | rst_pfd lead at ss_hot, plus margin |
| rst_pfd, hold, preset_en, min output delay | 0 | 0.05 | rst_pfd removal at ss_hot, less margin |
| rst_div, max output delay | 1.5 | 1.67 | rise delay and set-up at ss_hot, plus margin |
| reg_rdata, lock, cal_fail, max output delay | 1.5 | 1.4 | rise delay at ss_hot, plus margin, host delays taken as zero |
| register inputs, min input delay | −1.0 | −1.4 | rise delay at ss_hot, plus margin |
| en_bias, en, preset, band, icp_trim, max output delay | 0.5 | 0.5 | assumed, nothing samples them on an edge |
| fb, source latency either side | 1.0 | 1.0 | recorded figures below |

rst_pfd, hold and preset_en were released on the ref_match fall half a period before the
aligned edge. That path set the slow corner's setup slack in runs 1 and 5 of
`runs/logic_flow.md`, and the CI run of 06014eb left 0.444 ns over the whole design, against
the 0.73 ns more that the measured lead and the later fall ask for. We did not time that case.
The sequencer now releases them on the ref rise a period ahead (`doc/failures.rst`).

fb was not simulated here. Its latency rests on figures already recorded: in lock the settling
runs read phase errors up to 54 ps in PI mode and 195 ps in fallback mode, the first fb edge
after a release lands within 0.30 to 0.335 ns of its ref_match edge over eight restart phases
and within 0.37 ns over a continuous phase (model runner on measured parameters), and the logic
bench's close and wake errors reach 0.73 ns only with a replica made 0.5 ns slow or fast on
purpose (logic bench on the model at tt). The 1 ns either side covers the largest of these with
0.27 ns to spare.

## Flow run

`signoff sim signoff/orange_sweep.toml flow -j 1` on e2d2b9d, which brought these constraints
and the release on the rise (14.9 minutes of wall time, 1185 CPU-s on 2 cores). All four rows
stay met.

| Row | Figure | CI run of 06014eb | Limit |
|---|---|---|---|
| logic_setup_slack (ns) | 0.396 | 0.444 | ≥ 0 |
| logic_hold_slack (ns) | 0.131 | 0.151 | ≥ 0 |
| logic_route (violations) | 0 | 0 | 0 |
| logic_gate_reset (unknown outputs) | 0 | 0 | 0 |

The worst setup path is now the watchdog's crossing from its ref_gray flops, clocked on the
ref_clk fall, into the fb-clocked synchroniser (slow corner), which the later fall latency
shortens. The worst hold path runs from reg_addr[0] to the BAND register (fast corner), which
the earlier change of the register inputs tightens. The loop outputs and rst_div are not among
the five worst paths of any path group at either corner.
