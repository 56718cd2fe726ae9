# CLOCKS
create_clock -name ref_clk -period 8 [get_ports ref_clk]
create_clock -name fb -period 8 -waveform {0 5.333} [get_ports fb]

# ref_clk is ref_match, whose fall ref_align delays by up to 1.16 ns more than its rise
# (0.81, 1.16 and 0.57 ns at tt, ss_hot and ff_cold). The fall is given that much late source
# latency, plus the 0.2 ns margin that every measured figure below gets, so the negative-edge
# flops of the lock detector see their shortest half period.
set_clock_latency -source -fall -early 0    [get_clocks ref_clk]
set_clock_latency -source -fall -late  1.36 [get_clocks ref_clk]

# fb is timed as the same clock with 1 ns of early and late source latency. In lock fb rises
# within 0.2 ns of ref_clk, the first fb edge after a release within 0.37 ns, and the logic
# bench's starts with a replica 0.5 ns off within 0.73 ns. Its counts are sampled on the
# ref_clk fall, half a period from the edge they lock to.
set_clock_latency -source -early -1.0 [get_clocks fb]
set_clock_latency -source -late   1.0 [get_clocks fb]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# PI WORDS
# The retime flop catches sel and the words on the fb fall 5.3 ns after the update edge, and
# needs 43 ps of set-up at ss_hot (div12 in the clean-clone CI run of 5021c31, schematic with
# the interpolator extracted), so they must arrive by 5.257 ns.
set words_due [expr {5.3 - 0.043}]
set pi_ports [get_ports {sel word_a[*] word_b[*]}]
set_output_delay -clock ref_clk -max [expr {8 - $words_due}] $pi_ports
set_output_delay -clock ref_clk -min 0 $pi_ports

# REGISTER PORT AND DIVIDER RELEASE
# The host and ref_align's release latch run on the raw reference, which leads ref_clk by up to
# 1.20 ns (ss_hot). The port may change from that lead plus margin before the ref_clk rise, and
# reg_rdata, lock and cal_fail are due as early before the next one, with the host's own delays
# taken as zero. rst_div must also meet the latch's set-up of up to 0.27 ns (ss_hot).
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock ref_clk -max 0    $register_inputs
set_input_delay -clock ref_clk -min -1.4 $register_inputs

set raw_ref_outputs [get_ports {reg_rdata[*] lock cal_fail}]
set_output_delay -clock ref_clk -max 1.4 $raw_ref_outputs
set_output_delay -clock ref_clk -min 0   $raw_ref_outputs

set_output_delay -clock ref_clk -max 1.67 [get_ports rst_div]
set_output_delay -clock ref_clk -min 0    [get_ports rst_div]

# LOOP RELEASE
# rst_pfd, hold and preset_en fall on the ref_clk rise before the first aligned edge. The PFD
# needs rst_pfd down 0.83 ns before that edge when fb comes 0.37 ns early (ss_hot). It must not
# count the rise that launches the release, and it still ignores that rise with rst_pfd falling
# 0.25 ns before it (0.27 ns at ff_cold), so with the margin they may fall from 0.05 ns before it.
set loop_outputs [get_ports {rst_pfd hold preset_en}]
set_output_delay -clock ref_clk -max 1.03 $loop_outputs
set_output_delay -clock ref_clk -min 0.05 $loop_outputs

# Nothing samples the other analog controls on an edge, and they keep an assumed 0.5 ns.
set static_outputs [get_ports {en_bias en preset[*] band[*] icp_trim[*]}]
set_output_delay -clock ref_clk -max 0.5 $static_outputs
set_output_delay -clock ref_clk -min 0   $static_outputs

set_input_transition 0.15 [all_inputs]
set_load 0.02 [all_outputs]

# EXCEPTIONS
# rst_n, vlow and vhigh are asynchronous and each enters through two flops.
set_false_path -from [get_ports {rst_n vlow vhigh}]

# A race reads race_done on the ref_clk rise that its 129th fb edge races, and the side it
# lands on is the result. The path is not timed, because a hold buffer in it would offset
# every race.
set race_flop [get_cells {sequencer.race_fast*}]
if {[llength $race_flop] != 1} {
  error "race_fast flop not found"
}
set_false_path -from [get_clocks fb] -to $race_flop

# A register read is launched and caught by the same host edge, so the path from the address
# to reg_rdata has no hold requirement.
set_false_path -hold -from $register_inputs -to $raw_ref_outputs

# fb stands still while rst_div holds the divider, and its first edge comes a ref period
# after the release, so only recovery is checked on the fb counters' reset.
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]

# Every flop of the profile, both modulators and the code sequencer is enabled only on
# update edges, which come every second ref_clk rise, so paths among them have two periods.
set update_flops [get_cells {spread_path.profile.* spread_path.pi_modulator.* spread_path.fallback_modulator.* spread_path.code_sequencer.*}]
if {[llength $update_flops] == 0} {
  error "no update-edge flops found"
}
set_multicycle_path -setup 2 -from $update_flops -to $update_flops
set_multicycle_path -hold 1 -from $update_flops -to $update_flops
