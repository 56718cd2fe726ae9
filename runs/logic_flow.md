# logic_setup_slack, logic_hold_slack and logic_route

The `flow` bench runs `flow/run.sh`, the stock OpenROAD flow on sky130hd with CORNERS = slow
fast (ss_100C_1v60 and ff_n40C_1v95), and then times the routed design once for each corner
in its own OpenROAD session with only that corner's Liberty, the kit's maximum (slow) or
minimum (fast) RC rules from its calibre decks, and a 5 % derate. Figures are in ns. Runs 1 to 5
were started by hand from the worktree, and run 6 is `signoff sim` of the bench on 0a6127c.

| Run | Change | Slow setup | Slow hold | Fast setup | Fast hold | Router violations |
|---|---|---|---|---|---|---|
| 1 | first constraints, every output but the words due 1.5 ns before the next ref_clk rise | −0.928 | 0.309 | not timed | not timed | 0 |
| 2 | analog controls due 0.5 ns before it, register port settled by the ref_clk rise, abc at 4 ns, slip registered | −0.40 after global routing | | | | stopped |
| 3 | two periods among the update-edge flops | −0.041 after CTS | | | −0.423 after CTS | stopped |
| 4 | no hold requirement from the register address to reg_rdata | −0.092 after global routing | | | | stopped |
| 5 | loop release in a falling-edge flop with a reset | 0.215 | 0.240 | 1.547 | −0.062 | 0 |
| 6 | hold repaired to 0.3 ns in the flow | 0.215 | 0.544 | 1.547 | 0.208 | 0 |

Runs 2 to 4 were stopped once the flow's own timing after CTS or global routing showed a
miss. Their figures are the flow's, from both corners in one session with its own RC.

In run 1 the worst paths were rst_pfd, hold and preset_en, and inside the logic the lock
detector's count comparison into the sequencer's next state (−0.33 ns into run). In run 5 the
fast corner missed hold by 62 ps from reg_addr[0] to a band register, where the flow's own
extraction had left 0.17 ns after global routing.

Run 6 met all three rows, and its routed netlist (1068 cells) left no output unknown in the
reset test. The bench took 12.5 minutes of wall time and 1075 CPU-s on 2 cores. `signoff sim`
of the bench on faefb42, whose constraints differ only in comments, read the same figures in
12.1 minutes and 1080 CPU-s. Pin access took about 2.3 minutes before each of global and
detailed routing, and detailed routing about 7 minutes, so the bench is longer than the few
minutes planned for it.
