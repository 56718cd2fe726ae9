* multifinger: drain current of every multi-finger size against nf = 1 with m

.include "corner.spice"

* BIAS
* The pmos copies sit below a supply of 1.8 V, so both polarities see the same grid.
vsup sup 0 1.8
vgn gn 0 0.9
vdn dn 0 0.9
egp gp sup gn 0 -1
edp dp sup dn 0 -1

* VCO MP: W = 480 um in 60 fingers, L = 0.15 um
vd_vco_mp_nf dp d_vco_mp_nf 0
vd_vco_mp_m dp d_vco_mp_m 0
xvco_mp_nf d_vco_mp_nf gp sup sup sky130_fd_pr__pfet_01v8 L=0.15 W=480 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xvco_mp_m d_vco_mp_m gp sup sup sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=60 m=60

* VCO MN: W = 96 um in 12 fingers, L = 0.15 um
vd_vco_mn_nf dn d_vco_mn_nf 0
vd_vco_mn_m dn d_vco_mn_m 0
xvco_mn_nf d_vco_mn_nf gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=96 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xvco_mn_m d_vco_mn_m gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=12 m=12

* VCO MTAIL: W = 460 um in 92 fingers, L = 0.25 um
vd_vco_mtail_nf dn d_vco_mtail_nf 0
vd_vco_mtail_m dn d_vco_mtail_m 0
xvco_mtail_nf d_vco_mtail_nf gn 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=460 nf=92 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xvco_mtail_m d_vco_mtail_m gn 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=92 m=92

* VCO MDIVEN: W = 40 um in 10 fingers, L = 0.15 um
vd_vco_mdiven_nf dp d_vco_mdiven_nf 0
vd_vco_mdiven_m dp d_vco_mdiven_m 0
xvco_mdiven_nf d_vco_mdiven_nf gp sup sup sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xvco_mdiven_m d_vco_mdiven_m gp sup sup sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=10 m=10

* OUTBUF MIN: W = 24 um in 4 fingers, L = 0.15 um
vd_outbuf_min_nf dn d_outbuf_min_nf 0
vd_outbuf_min_m dn d_outbuf_min_m 0
xoutbuf_min_nf d_outbuf_min_nf gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xoutbuf_min_m d_outbuf_min_m gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4

* OUTBUF MTAIL: W = 390 um in 78 fingers, L = 0.3 um
vd_outbuf_mtail_nf dn d_outbuf_mtail_nf 0
vd_outbuf_mtail_m dn d_outbuf_mtail_m 0
xoutbuf_mtail_nf d_outbuf_mtail_nf gn 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=390 nf=78 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xoutbuf_mtail_m d_outbuf_mtail_m gn 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=78 m=78

* CML2CMOS MN1: W = 8 um in 2 fingers, L = 0.15 um
vd_cml2cmos_mn1_nf dn d_cml2cmos_mn1_nf 0
vd_cml2cmos_mn1_m dn d_cml2cmos_mn1_m 0
xcml2cmos_mn1_nf d_cml2cmos_mn1_nf gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcml2cmos_mn1_m d_cml2cmos_mn1_m gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2

* CML2CMOS MN3: W = 3 um in 2 fingers, L = 0.5 um
vd_cml2cmos_mn3_nf dn d_cml2cmos_mn3_nf 0
vd_cml2cmos_mn3_m dn d_cml2cmos_mn3_m 0
xcml2cmos_mn3_nf d_cml2cmos_mn3_nf gn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcml2cmos_mn3_m d_cml2cmos_mn3_m gn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2

* CML2CMOS MP2: W = 4 um in 2 fingers, L = 0.15 um
vd_cml2cmos_mp2_nf dp d_cml2cmos_mp2_nf 0
vd_cml2cmos_mp2_m dp d_cml2cmos_mp2_m 0
xcml2cmos_mp2_nf d_cml2cmos_mp2_nf gp sup sup sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcml2cmos_mp2_m d_cml2cmos_mp2_m gp sup sup sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2

* CML2CMOS MN4: W = 2 um in 2 fingers, L = 0.15 um
vd_cml2cmos_mn4_nf dn d_cml2cmos_mn4_nf 0
vd_cml2cmos_mn4_m dn d_cml2cmos_mn4_m 0
xcml2cmos_mn4_nf d_cml2cmos_mn4_nf gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcml2cmos_mn4_m d_cml2cmos_mn4_m gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2

* TSPC DIV3 MP2: W = 10 um in 2 fingers, L = 0.15 um
vd_tspc_div3_mp2_nf dp d_tspc_div3_mp2_nf 0
vd_tspc_div3_mp2_m dp d_tspc_div3_mp2_m 0
xtspc_div3_mp2_nf d_tspc_div3_mp2_nf gp sup sup sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xtspc_div3_mp2_m d_tspc_div3_mp2_m gp sup sup sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2

* TSPC DIV3 MN2: W = 4 um in 2 fingers, L = 0.15 um
vd_tspc_div3_mn2_nf dn d_tspc_div3_mn2_nf 0
vd_tspc_div3_mn2_m dn d_tspc_div3_mn2_m 0
xtspc_div3_mn2_nf d_tspc_div3_mn2_nf gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xtspc_div3_mn2_m d_tspc_div3_mn2_m gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2

* KNOWN W6 NF2: W = 6 um in 2 fingers, L = 0.15 um
vd_known_w6_nf2_nf dn d_known_w6_nf2_nf 0
vd_known_w6_nf2_m dn d_known_w6_nf2_m 0
xknown_w6_nf2_nf d_known_w6_nf2_nf gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xknown_w6_nf2_m d_known_w6_nf2_m gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2

.control
set num_threads=1
dc vdn 0 1.8 0.05 vgn 0 1.8 0.1
let ref = abs(i(vd_vco_mp_m))
let on = ref gt 0.01 * vecmax(ref)
let ratio = abs(i(vd_vco_mp_nf)) / (ref + 1e-18)
let vco_mp_ratio_min = vecmin(ratio * on + 1e3 * (1 - on))
let vco_mp_ratio_max = vecmax(ratio * on)
print vco_mp_ratio_min vco_mp_ratio_max
let ref = abs(i(vd_vco_mn_m))
let on = ref gt 0.01 * vecmax(ref)
let ratio = abs(i(vd_vco_mn_nf)) / (ref + 1e-18)
let vco_mn_ratio_min = vecmin(ratio * on + 1e3 * (1 - on))
let vco_mn_ratio_max = vecmax(ratio * on)
print vco_mn_ratio_min vco_mn_ratio_max
let ref = abs(i(vd_vco_mtail_m))
let on = ref gt 0.01 * vecmax(ref)
let ratio = abs(i(vd_vco_mtail_nf)) / (ref + 1e-18)
let vco_mtail_ratio_min = vecmin(ratio * on + 1e3 * (1 - on))
let vco_mtail_ratio_max = vecmax(ratio * on)
print vco_mtail_ratio_min vco_mtail_ratio_max
let ref = abs(i(vd_vco_mdiven_m))
let on = ref gt 0.01 * vecmax(ref)
let ratio = abs(i(vd_vco_mdiven_nf)) / (ref + 1e-18)
let vco_mdiven_ratio_min = vecmin(ratio * on + 1e3 * (1 - on))
let vco_mdiven_ratio_max = vecmax(ratio * on)
print vco_mdiven_ratio_min vco_mdiven_ratio_max
let ref = abs(i(vd_outbuf_min_m))
let on = ref gt 0.01 * vecmax(ref)
let ratio = abs(i(vd_outbuf_min_nf)) / (ref + 1e-18)
let outbuf_min_ratio_min = vecmin(ratio * on + 1e3 * (1 - on))
let outbuf_min_ratio_max = vecmax(ratio * on)
print outbuf_min_ratio_min outbuf_min_ratio_max
let ref = abs(i(vd_outbuf_mtail_m))
let on = ref gt 0.01 * vecmax(ref)
let ratio = abs(i(vd_outbuf_mtail_nf)) / (ref + 1e-18)
let outbuf_mtail_ratio_min = vecmin(ratio * on + 1e3 * (1 - on))
let outbuf_mtail_ratio_max = vecmax(ratio * on)
print outbuf_mtail_ratio_min outbuf_mtail_ratio_max
let ref = abs(i(vd_cml2cmos_mn1_m))
let on = ref gt 0.01 * vecmax(ref)
let ratio = abs(i(vd_cml2cmos_mn1_nf)) / (ref + 1e-18)
let cml2cmos_mn1_ratio_min = vecmin(ratio * on + 1e3 * (1 - on))
let cml2cmos_mn1_ratio_max = vecmax(ratio * on)
print cml2cmos_mn1_ratio_min cml2cmos_mn1_ratio_max
let ref = abs(i(vd_cml2cmos_mn3_m))
let on = ref gt 0.01 * vecmax(ref)
let ratio = abs(i(vd_cml2cmos_mn3_nf)) / (ref + 1e-18)
let cml2cmos_mn3_ratio_min = vecmin(ratio * on + 1e3 * (1 - on))
let cml2cmos_mn3_ratio_max = vecmax(ratio * on)
print cml2cmos_mn3_ratio_min cml2cmos_mn3_ratio_max
let ref = abs(i(vd_cml2cmos_mp2_m))
let on = ref gt 0.01 * vecmax(ref)
let ratio = abs(i(vd_cml2cmos_mp2_nf)) / (ref + 1e-18)
let cml2cmos_mp2_ratio_min = vecmin(ratio * on + 1e3 * (1 - on))
let cml2cmos_mp2_ratio_max = vecmax(ratio * on)
print cml2cmos_mp2_ratio_min cml2cmos_mp2_ratio_max
let ref = abs(i(vd_cml2cmos_mn4_m))
let on = ref gt 0.01 * vecmax(ref)
let ratio = abs(i(vd_cml2cmos_mn4_nf)) / (ref + 1e-18)
let cml2cmos_mn4_ratio_min = vecmin(ratio * on + 1e3 * (1 - on))
let cml2cmos_mn4_ratio_max = vecmax(ratio * on)
print cml2cmos_mn4_ratio_min cml2cmos_mn4_ratio_max
let ref = abs(i(vd_tspc_div3_mp2_m))
let on = ref gt 0.01 * vecmax(ref)
let ratio = abs(i(vd_tspc_div3_mp2_nf)) / (ref + 1e-18)
let tspc_div3_mp2_ratio_min = vecmin(ratio * on + 1e3 * (1 - on))
let tspc_div3_mp2_ratio_max = vecmax(ratio * on)
print tspc_div3_mp2_ratio_min tspc_div3_mp2_ratio_max
let ref = abs(i(vd_tspc_div3_mn2_m))
let on = ref gt 0.01 * vecmax(ref)
let ratio = abs(i(vd_tspc_div3_mn2_nf)) / (ref + 1e-18)
let tspc_div3_mn2_ratio_min = vecmin(ratio * on + 1e3 * (1 - on))
let tspc_div3_mn2_ratio_max = vecmax(ratio * on)
print tspc_div3_mn2_ratio_min tspc_div3_mn2_ratio_max
let ref = abs(i(vd_known_w6_nf2_m))
let on = ref gt 0.01 * vecmax(ref)
let ratio = abs(i(vd_known_w6_nf2_nf)) / (ref + 1e-18)
let known_w6_nf2_ratio_min = vecmin(ratio * on + 1e3 * (1 - on))
let known_w6_nf2_ratio_max = vecmax(ratio * on)
print known_w6_nf2_ratio_min known_w6_nf2_ratio_max
quit
.endc
.end
