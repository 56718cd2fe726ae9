# IP top level

The IP's top level is `orange_sweep` in `spice/orange_sweep.spice`. It joins `orange_sweep_analog`
and the routed logic, whose gate-level SPICE `make ip-top-netlist` writes from the flow's
`6_final.v` into `build/ip_top/orange_sweep_logic.spice`. `make ip-top` builds that and runs
`signoff sim signoff/ip_top/ip_top.toml ip_top --corner tt -j 1`, whose bench
(`benches/ip_top.py`) has two runs of the same top level at tt, schematic with the interpolator
extracted:

- The co-simulated run puts the routed netlist with the kit's cell models in Icarus behind the
  pins of `orange_sweep_logic`, through d_cosim, and runs from the supply ramp past the
  sequencer's BIAS to START step to 160 ns after en rises (1210 ns in all).
- The gate run has the logic on std-cell transistors and stops at 80 ns, after reset, two
  register writes, their read-back and a STATUS read in BIAS.

Both start from every node at 0 V (`uic`), ramp VDD over 10 ns, hold rst_n low until 21 ns, and
feed ref_clk through 100 Ω with 50 ps edges. The host writes PRESET = 0xF5 and M_HOLD = 0x0A,
reads them back (0x05 and 0x0A expected), then reads STATUS. clk_out_p and clk_out_n carry
150 fF each. The bench fails on a wrong read-back, a STATUS other than BIAS (0x10) after reset or
START (0x20) at the end, en rising other than 125 ref cycles after en_bias, lock or cal_fail
rising, or div2 and clk_out off the VCO's frequency by more than 1 %.

## Flow run for the netlist

`flow/run.sh NUM_CORES=1` on 110b1f5 ended with no router violation in 1696 CPU-s (1974 s of
wall time). Its `6_final.v` holds 1276 cells and no fill, tap or decap cells, so the SPICE has
no on-chip decoupling of the logic. The generated SPICE holds 14925 transistors.

## Attempts

| Attempt | Tree | Run | Result | CPU |
|---|---|---|---|---|
| 1 | 110b1f5 and the first bench | gate run from an operating point, 40 ns | grew to 10 GB while read; after 8 CPU-minutes the operating point went to gmin stepping and stopped a varactor source on "out of range for cosh"; stopped by hand | 8 min |
| 2 | same | 200 dfrtp_1 cells alone, operating point | 3.1 GB, 65 CPU-s, about 0.5 MB and 11 ms a transistor with the combined models | 65 s |
| 3 | the tree just before 5cdb340, whose figure window would have failed on the last VCO cycle (mended in 5cdb340) | co-simulated run from 0 V with `uic` and `xtrtol` 7, 1210 ns | no figures; a SIGINT at 57 CPU-minutes did not stop the analysis, and the run was ended at 4078 CPU-s (4251 s of wall time) because the session ended; ngspice writes its data only at the end | 68 min |

The gate run from 0 V has not been run. The co-simulated run's 1210 ns cost more than
68 CPU-minutes, against about 7 ns a CPU-minute for the whole loop once the VCO runs
(`runs/whole_transistor_rate.md`). Where the time went is not known, because the run writes
nothing until it ends. A run that writes its data in parts, or stops in BIAS and goes on from
saved node voltages, is the next step.

## Not checked

No figure of the top level has been read from a simulation: the read-back, STATUS, en and
en_bias, the VCO start, clk_out_p/n, div2, fb, vctrl, lock and cal_fail. What is checked is the
top level's structure, by unit tests:

- every pin of `orange_sweep_analog` meets the logic bit of the same name (wa9..wa0 and wb9..wb0
  on word_a and word_b, ref on ref_clk, ref_match on the logic's clock), the logic's
  instance follows the RTL's port order, and the subcircuit that the make rule writes from a
  netlist in the flow's port order meets that instance pin for pin (`tests/test_ip_top_netlist.py`);
- the generator keeps the library's pin order, ties every supply and bulk pin to VDD or VSS,
  and fails on garbled or incomplete netlists (`tests/test_gate_spice.py`);
- the bench's figures have known answers and fail on a wrong byte, bit order, divider ratio or
  wait (`tests/test_ip_top_bench.py`, `tests/test_top_checks.py`).
