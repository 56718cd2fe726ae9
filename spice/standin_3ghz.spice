* Older 3 GHz behavioural stand-in for the oscillator and divider path, kept only for the comparison with the phase-domain stand-in

* DIGITAL PRIMITIVES
.model os_in adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model os_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p input_load=1e-15)
.model os_ff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0)
.model os_and d_and(rise_delay=1p fall_delay=1p)
.model os_or d_or(rise_delay=1p fall_delay=1p)
.model os_inv d_inverter(rise_delay=1p fall_delay=1p)
.model os_nor d_nor(rise_delay=1p fall_delay=1p)

* Quadrature oscillator from two integrators. The band offset and gain are those of a plain
* linear tuning law, so the loop script sets them by parameter.
.subckt vco vctrl band4 band3 band2 band1 band0 en outp outn ibias VDD VSS
.param beh_f0=2.985e9 beh_kvco=80e6 beh_v0=0.95
rbias ibias VSS 10k
cx x 0 1p
cy y 0 1p
bx 0 x i = 1p*(-6.2832*({beh_f0}+{beh_kvco}*(v(vctrl)-{beh_v0}))*v(y) + 2e8*v(x)*(1-v(x)*v(x)-v(y)*v(y)))
by 0 y i = 1p*( 6.2832*({beh_f0}+{beh_kvco}*(v(vctrl)-{beh_v0}))*v(x) + 2e8*v(y)*(1-v(x)*v(x)-v(y)*v(y)))
.ic v(x)=1 v(y)=0
bp outp VSS v = 0.9 + 0.5*v(x)
bn outn VSS v = 0.9 - 0.5*v(x)
.ends vco

.subckt coil a b ct
rab a b 1meg
.ends coil

.subckt div2 inp inn ip in qp qn ibias en VDD VSS
rbias ibias VSS 10k
bclk clk VSS v = 0.9*(1+tanh(30*(v(inp)-v(inn))))
ain [clk] [clk_d] os_in
aclkb clk_d clk_b os_inv
ai q_d clk_d null null i_d i_bd os_ff
aq i_bd clk_b null null q_d q_bd os_ff
aout [i_d i_bd q_d q_bd] [ip_r in_r qp_r qn_r] os_out
* CML levels, edges slowed by two RC poles so the interpolator sees near-sinusoidal inputs
rip ip_r ip_1 1k
cip ip_1 VSS 80f
rin in_r in_1 1k
cin in_1 VSS 80f
rqp qp_r qp_1 1k
cqp qp_1 VSS 80f
rqn qn_r qn_1 1k
cqn qn_1 VSS 80f
bip ip VSS v = 1.4 + 0.25*v(ip_1)/1.8
bin in VSS v = 1.4 + 0.25*v(in_1)/1.8
bqp qp VSS v = 1.4 + 0.25*v(qp_1)/1.8
bqn qn VSS v = 1.4 + 0.25*v(qn_1)/1.8
.ends div2

.subckt pi ip in qp qn sign_i sign_q weight7 weight6 weight5 weight4 weight3 weight2 weight1 weight0
+ outp outn ibias VDD VSS
rbias ibias VSS 10k
bw w VSS v = (v(weight7)>0.9)+(v(weight6)>0.9)+(v(weight5)>0.9)+(v(weight4)>0.9)
+ +(v(weight3)>0.9)+(v(weight2)>0.9)+(v(weight1)>0.9)+(v(weight0)>0.9)
bmix mix VSS v = (v(w)*(1-2*(v(sign_i)>0.9))*(v(ip)-v(in)) + (8-v(w))*(1-2*(v(sign_q)>0.9))*(v(qp)-v(qn)))/8
rmix mix mixf 1k
cmix mixf VSS 80f
bp outp VSS v = 1.5 + v(mixf)
bn outn VSS v = 1.5 - v(mixf)
.ends pi

.subckt cml2cmos inp inn out en VDD VSS
bout outr VSS v = 0.9*(1+tanh(40*(v(inp)-v(inn))))
rout outr out 200
cout out VSS 10f
.ends cml2cmos

.subckt tspc_div2 clk rst q q_b VDD VSS
ain [clk rst] [clk_d rst_d] os_in
anrst rst_d rst_bd os_inv
aflop d clk_d null null q_d q_bd os_ff
ad [q_bd rst_bd] d os_and
aout [q_d q_bd] [q q_b] os_out
.ends tspc_div2

.subckt tspc_div3 clk rst q q_b VDD VSS
ain [clk rst] [clk_d rst_d] os_in
anrst rst_d rst_bd os_inv
* 00 -> 01 -> 10 -> 00, q = s0 | s1
anext0 [s0_d s1_d] n0 os_nor
ad0 [n0 rst_bd] d0 os_and
ad1 [s0_d rst_bd] d1 os_and
af0 d0 clk_d null null s0_d s0_bd os_ff
af1 d1 clk_d null null s1_d s1_bd os_ff
aq [s0_d s1_d] q_d os_or
aqb q_d q_bd os_inv
aout [q_d q_bd] [q q_b] os_out
.ends tspc_div3

.subckt retime d_a d_b sel clk q VDD VSS
ain [d_a d_b sel clk] [a_d b_d sel_d clk_d] os_in
asn sel_d sel_bd os_inv
aclk clk_d clk_bd os_inv
aa [a_d sel_d] pa os_and
ab [b_d sel_bd] pb os_and
am [pa pb] d os_or
acatch d clk_bd null null caught caught_b os_ff
aapply caught clk_d null null q_d q_bd os_ff
aout [q_d] [q] os_out
.ends retime

.subckt outbuf inp inn outp outn ibias VDD VSS
rbias ibias VSS 10k
bp outp VSS v = 1.4 + 0.2*tanh(5*(v(inp)-v(inn)))
bn outn VSS v = 1.4 - 0.2*tanh(5*(v(inp)-v(inn)))
.ends outbuf
