* orange_sweep_analog: analog top level
.subckt orange_sweep_analog ref fb ref_match vctrl clk_out_p clk_out_n vlow vhigh
+ en_bias en rst_div rst_pfd hold preset_en band4 band3 band2 band1 band0 preset2 preset1 preset0
+ icp_trim1 icp_trim0 sel
+ wa9 wa8 wa7 wa6 wa5 wa4 wa3 wa2 wa1 wa0 wb9 wb8 wb7 wb6 wb5 wb4 wb3 wb2 wb1 wb0
+ VDD VSS

* BIAS
xbias en_bias preset2 preset1 preset0 ibias_vco ibias_div2 ibias_pi ibias_out iref_cp vpreset vref_lo vref_hi
+ VDD VSS bias

* REFERENCE ALIGNMENT
* rst_div is retimed onto the ref rise, and ref reaches the pfd and the logic through a copy
* of the divider's stages, so the first fb edge after a release meets its ref_match edge.
xalign ref rst_div rep_a ref_match rst_release ref_start replica_rst VDD VSS ref_align
xrepa ref_start replica_rst rep_a rep_a_b VDD VSS tspc_div2
xrepb rep_a replica_rst rep_b rep_b_b VDD VSS tspc_div2
xrepc rep_b replica_rst ref_match ref_match_b VDD VSS tspc_div3

* LOOP
xpfd ref_match fb rst_pfd up up_b dn dn_b VDD VSS pfd
xcp up up_b dn dn_b vctrl iref_cp vref_lo vref_hi hold preset_en vpreset icp_trim1 icp_trim0 vlow vhigh
+ VDD VSS cp
xlpf vctrl VSS lpf

* OSCILLATOR
xvco vctrl band4 band3 band2 band1 band0 en vco_p vco_n ibias_vco VDD VSS vco
xcoil vco_p vco_n coil_ct coil
xout vco_p vco_n clk_out_p clk_out_n ibias_out VDD VSS outbuf

* FEEDBACK
xdiv2 vco_p vco_n i_p i_n q_p q_n ibias_div2 en VDD VSS div2
xpi i_p i_n q_p q_n sign_i sign_q weight7 weight6 weight5 weight4 weight3 weight2 weight1 weight0
+ pi_p pi_n ibias_pi VDD VSS pi
xc2c pi_p pi_n pi_clk en VDD VSS cml2cmos
xdiva pi_clk rst_release div_a div_a_b VDD VSS tspc_div2
xdivb div_a rst_release div_b div_b_b VDD VSS tspc_div2
xdivc div_b rst_release fb fb_b VDD VSS tspc_div3

* PI CONTROL RETIMING
xrt9 wa9 wb9 sel fb sign_i VDD VSS retime
xrt8 wa8 wb8 sel fb sign_q VDD VSS retime
xrt7 wa7 wb7 sel fb weight7 VDD VSS retime
xrt6 wa6 wb6 sel fb weight6 VDD VSS retime
xrt5 wa5 wb5 sel fb weight5 VDD VSS retime
xrt4 wa4 wb4 sel fb weight4 VDD VSS retime
xrt3 wa3 wb3 sel fb weight3 VDD VSS retime
xrt2 wa2 wb2 sel fb weight2 VDD VSS retime
xrt1 wa1 wb1 sel fb weight1 VDD VSS retime
xrt0 wa0 wb0 sel fb weight0 VDD VSS retime

* ROUTING LOADS
Cwire_fb fb VSS 20f
Cwire_vctrl vctrl VSS 10f
Cwire_vco_p vco_p VSS 10f
Cwire_vco_n vco_n VSS 10f
Cwire_i_p i_p VSS 5f
Cwire_i_n i_n VSS 5f
Cwire_q_p q_p VSS 5f
Cwire_q_n q_n VSS 5f
Cwire_pi_clk pi_clk VSS 5f
Cwire_ref ref VSS 10f
Cwire_ref_match ref_match VSS 20f
Cwire_ref_start ref_start VSS 5f
.ends orange_sweep_analog
