* orange_sweep: IP top level
.subckt orange_sweep VDD VSS ref_clk rst_n
+ reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ reg_write
+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0
+ clk_out_p clk_out_n lock cal_fail

* ANALOG
* ref_clk enters the analog part only. The logic is clocked by ref_match, the reference after
* the ref_align replica, so its races and lock count see the edges that the PFD compares.
xanalog ref_clk fb ref_match vctrl clk_out_p clk_out_n vlow vhigh
+ en_bias en rst_div rst_pfd hold preset_en band4 band3 band2 band1 band0 preset2 preset1 preset0
+ icp_trim1 icp_trim0 sel
+ word_a9 word_a8 word_a7 word_a6 word_a5 word_a4 word_a3 word_a2 word_a1 word_a0
+ word_b9 word_b8 word_b7 word_b6 word_b5 word_b4 word_b3 word_b2 word_b1 word_b0
+ VDD VSS orange_sweep_analog

* LOGIC
* The routed gate-level netlist, written from the flow's final Verilog by make ip-top.
xlogic ref_match rst_n
+ reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ reg_write
+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0
+ fb vlow vhigh en_bias en rst_div rst_pfd hold preset_en preset2 preset1 preset0
+ band4 band3 band2 band1 band0 icp_trim1 icp_trim0 sel
+ word_a9 word_a8 word_a7 word_a6 word_a5 word_a4 word_a3 word_a2 word_a1 word_a0
+ word_b9 word_b8 word_b7 word_b6 word_b5 word_b4 word_b3 word_b2 word_b1 word_b0
+ lock cal_fail VDD VSS orange_sweep_logic

* ROUTING LOADS
* Lines between the logic block and the analog cells, about 100 um each.
Cwire_ref_match_logic ref_match VSS 10f
Cwire_fb_logic fb VSS 10f
Cwire_vlow vlow VSS 5f
Cwire_vhigh vhigh VSS 5f
Cwire_en_bias en_bias VSS 10f
Cwire_en en VSS 10f
Cwire_rst_div rst_div VSS 10f
Cwire_rst_pfd rst_pfd VSS 10f
Cwire_hold hold VSS 10f
Cwire_preset_en preset_en VSS 10f
Cwire_sel sel VSS 10f
Cwire_word_a9 word_a9 VSS 5f
Cwire_word_a8 word_a8 VSS 5f
Cwire_word_a7 word_a7 VSS 5f
Cwire_word_a6 word_a6 VSS 5f
Cwire_word_a5 word_a5 VSS 5f
Cwire_word_a4 word_a4 VSS 5f
Cwire_word_a3 word_a3 VSS 5f
Cwire_word_a2 word_a2 VSS 5f
Cwire_word_a1 word_a1 VSS 5f
Cwire_word_a0 word_a0 VSS 5f
Cwire_word_b9 word_b9 VSS 5f
Cwire_word_b8 word_b8 VSS 5f
Cwire_word_b7 word_b7 VSS 5f
Cwire_word_b6 word_b6 VSS 5f
Cwire_word_b5 word_b5 VSS 5f
Cwire_word_b4 word_b4 VSS 5f
Cwire_word_b3 word_b3 VSS 5f
Cwire_word_b2 word_b2 VSS 5f
Cwire_word_b1 word_b1 VSS 5f
Cwire_word_b0 word_b0 VSS 5f
.ends orange_sweep
