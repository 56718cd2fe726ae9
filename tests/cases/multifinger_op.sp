* multifinger: every multi-finger device at its operating point against nf = 1 with m

.include "corner.spice"
.include "operating_point.spice"

* MP1, MP2 OF VCO, W = 480 um in 60 fingers, L = 0.15 um
vg_vco_mp g_vco_mp 0 {-vco_mp_vgs}
vb_vco_mp b_vco_mp 0 {-vco_mp_vbs}
vd_vco_mp_nf d_vco_mp_nf 0 {-vco_mp_vds}
vd_vco_mp_m d_vco_mp_m 0 {-vco_mp_vds}
xvco_mp_nf d_vco_mp_nf g_vco_mp 0 b_vco_mp sky130_fd_pr__pfet_01v8 L=0.15 W=480 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xvco_mp_m d_vco_mp_m g_vco_mp 0 b_vco_mp sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=60 m=60

* MN1, MN2 OF VCO, W = 96 um in 12 fingers, L = 0.15 um
vg_vco_mn g_vco_mn 0 {vco_mn_vgs}
vb_vco_mn b_vco_mn 0 {vco_mn_vbs}
vd_vco_mn_nf d_vco_mn_nf 0 {vco_mn_vds}
vd_vco_mn_m d_vco_mn_m 0 {vco_mn_vds}
xvco_mn_nf d_vco_mn_nf g_vco_mn 0 b_vco_mn sky130_fd_pr__nfet_01v8_lvt L=0.15 W=96 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xvco_mn_m d_vco_mn_m g_vco_mn 0 b_vco_mn sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=12 m=12

* MTAIL OF VCO, W = 460 um in 92 fingers, L = 0.25 um
vg_vco_mtail g_vco_mtail 0 {vco_mtail_vgs}
vb_vco_mtail b_vco_mtail 0 {vco_mtail_vbs}
vd_vco_mtail_nf d_vco_mtail_nf 0 {vco_mtail_vds}
vd_vco_mtail_m d_vco_mtail_m 0 {vco_mtail_vds}
xvco_mtail_nf d_vco_mtail_nf g_vco_mtail 0 b_vco_mtail sky130_fd_pr__nfet_01v8 L=0.25 W=460 nf=92 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xvco_mtail_m d_vco_mtail_m g_vco_mtail 0 b_vco_mtail sky130_fd_pr__nfet_01v8 L=0.25 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=92 m=92

* MDIVEN OF VCO, W = 40 um in 10 fingers, L = 0.15 um
vg_vco_mdiven g_vco_mdiven 0 {-vco_mdiven_vgs}
vb_vco_mdiven b_vco_mdiven 0 {-vco_mdiven_vbs}
vd_vco_mdiven_nf d_vco_mdiven_nf 0 {-vco_mdiven_vds}
vd_vco_mdiven_m d_vco_mdiven_m 0 {-vco_mdiven_vds}
xvco_mdiven_nf d_vco_mdiven_nf g_vco_mdiven 0 b_vco_mdiven sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xvco_mdiven_m d_vco_mdiven_m g_vco_mdiven 0 b_vco_mdiven sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=10 m=10

* MINP, MINN OF OUTBUF, W = 24 um in 4 fingers, L = 0.15 um
vg_outbuf_min g_outbuf_min 0 {outbuf_min_vgs}
vb_outbuf_min b_outbuf_min 0 {outbuf_min_vbs}
vd_outbuf_min_nf d_outbuf_min_nf 0 {outbuf_min_vds}
vd_outbuf_min_m d_outbuf_min_m 0 {outbuf_min_vds}
xoutbuf_min_nf d_outbuf_min_nf g_outbuf_min 0 b_outbuf_min sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xoutbuf_min_m d_outbuf_min_m g_outbuf_min 0 b_outbuf_min sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4

* MTAIL OF OUTBUF, W = 390 um in 78 fingers, L = 0.3 um
vg_outbuf_mtail g_outbuf_mtail 0 {outbuf_mtail_vgs}
vb_outbuf_mtail b_outbuf_mtail 0 {outbuf_mtail_vbs}
vd_outbuf_mtail_nf d_outbuf_mtail_nf 0 {outbuf_mtail_vds}
vd_outbuf_mtail_m d_outbuf_mtail_m 0 {outbuf_mtail_vds}
xoutbuf_mtail_nf d_outbuf_mtail_nf g_outbuf_mtail 0 b_outbuf_mtail sky130_fd_pr__nfet_01v8 L=0.3 W=390 nf=78 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xoutbuf_mtail_m d_outbuf_mtail_m g_outbuf_mtail 0 b_outbuf_mtail sky130_fd_pr__nfet_01v8 L=0.3 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=78 m=78

* MN1, MN2 OF CML2CMOS, W = 8 um in 2 fingers, L = 0.15 um
vg_cml2cmos_mn1 g_cml2cmos_mn1 0 {cml2cmos_mn1_vgs}
vb_cml2cmos_mn1 b_cml2cmos_mn1 0 {cml2cmos_mn1_vbs}
vd_cml2cmos_mn1_nf d_cml2cmos_mn1_nf 0 {cml2cmos_mn1_vds}
vd_cml2cmos_mn1_m d_cml2cmos_mn1_m 0 {cml2cmos_mn1_vds}
xcml2cmos_mn1_nf d_cml2cmos_mn1_nf g_cml2cmos_mn1 0 b_cml2cmos_mn1 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcml2cmos_mn1_m d_cml2cmos_mn1_m g_cml2cmos_mn1 0 b_cml2cmos_mn1 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2

* MN3 OF CML2CMOS, W = 3 um in 2 fingers, L = 0.5 um
vg_cml2cmos_mn3 g_cml2cmos_mn3 0 {cml2cmos_mn3_vgs}
vb_cml2cmos_mn3 b_cml2cmos_mn3 0 {cml2cmos_mn3_vbs}
vd_cml2cmos_mn3_nf d_cml2cmos_mn3_nf 0 {cml2cmos_mn3_vds}
vd_cml2cmos_mn3_m d_cml2cmos_mn3_m 0 {cml2cmos_mn3_vds}
xcml2cmos_mn3_nf d_cml2cmos_mn3_nf g_cml2cmos_mn3 0 b_cml2cmos_mn3 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcml2cmos_mn3_m d_cml2cmos_mn3_m g_cml2cmos_mn3 0 b_cml2cmos_mn3 sky130_fd_pr__nfet_01v8 L=0.5 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2

* MP2, MP12 OF CML2CMOS, W = 4 um in 2 fingers, L = 0.15 um
vg_cml2cmos_mp2 g_cml2cmos_mp2 0 {-cml2cmos_mp2_vgs}
vb_cml2cmos_mp2 b_cml2cmos_mp2 0 {-cml2cmos_mp2_vbs}
vd_cml2cmos_mp2_nf d_cml2cmos_mp2_nf 0 {-cml2cmos_mp2_vds}
vd_cml2cmos_mp2_m d_cml2cmos_mp2_m 0 {-cml2cmos_mp2_vds}
xcml2cmos_mp2_nf d_cml2cmos_mp2_nf g_cml2cmos_mp2 0 b_cml2cmos_mp2 sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcml2cmos_mp2_m d_cml2cmos_mp2_m g_cml2cmos_mp2 0 b_cml2cmos_mp2 sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2

* MN4, MN14 OF CML2CMOS, W = 2 um in 2 fingers, L = 0.15 um
vg_cml2cmos_mn4 g_cml2cmos_mn4 0 {cml2cmos_mn4_vgs}
vb_cml2cmos_mn4 b_cml2cmos_mn4 0 {cml2cmos_mn4_vbs}
vd_cml2cmos_mn4_nf d_cml2cmos_mn4_nf 0 {cml2cmos_mn4_vds}
vd_cml2cmos_mn4_m d_cml2cmos_mn4_m 0 {cml2cmos_mn4_vds}
xcml2cmos_mn4_nf d_cml2cmos_mn4_nf g_cml2cmos_mn4 0 b_cml2cmos_mn4 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcml2cmos_mn4_m d_cml2cmos_mn4_m g_cml2cmos_mn4 0 b_cml2cmos_mn4 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2

* MP20 OF CML2CMOS, W = 4 um in 2 fingers, L = 0.15 um
vg_cml2cmos_mp20 g_cml2cmos_mp20 0 {-cml2cmos_mp20_vgs}
vb_cml2cmos_mp20 b_cml2cmos_mp20 0 {-cml2cmos_mp20_vbs}
vd_cml2cmos_mp20_nf d_cml2cmos_mp20_nf 0 {-cml2cmos_mp20_vds}
vd_cml2cmos_mp20_m d_cml2cmos_mp20_m 0 {-cml2cmos_mp20_vds}
xcml2cmos_mp20_nf d_cml2cmos_mp20_nf g_cml2cmos_mp20 0 b_cml2cmos_mp20 sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcml2cmos_mp20_m d_cml2cmos_mp20_m g_cml2cmos_mp20 0 b_cml2cmos_mp20 sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2

* MP2 OF TSPC_DIV3, W = 10 um in 2 fingers, L = 0.15 um
vg_tspc_div3_mp2 g_tspc_div3_mp2 0 {-tspc_div3_mp2_vgs}
vb_tspc_div3_mp2 b_tspc_div3_mp2 0 {-tspc_div3_mp2_vbs}
vd_tspc_div3_mp2_nf d_tspc_div3_mp2_nf 0 {-tspc_div3_mp2_vds}
vd_tspc_div3_mp2_m d_tspc_div3_mp2_m 0 {-tspc_div3_mp2_vds}
xtspc_div3_mp2_nf d_tspc_div3_mp2_nf g_tspc_div3_mp2 0 b_tspc_div3_mp2 sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xtspc_div3_mp2_m d_tspc_div3_mp2_m g_tspc_div3_mp2 0 b_tspc_div3_mp2 sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2

* MN2 OF TSPC_DIV3, W = 4 um in 2 fingers, L = 0.15 um
vg_tspc_div3_mn2 g_tspc_div3_mn2 0 {tspc_div3_mn2_vgs}
vb_tspc_div3_mn2 b_tspc_div3_mn2 0 {tspc_div3_mn2_vbs}
vd_tspc_div3_mn2_nf d_tspc_div3_mn2_nf 0 {tspc_div3_mn2_vds}
vd_tspc_div3_mn2_m d_tspc_div3_mn2_m 0 {tspc_div3_mn2_vds}
xtspc_div3_mn2_nf d_tspc_div3_mn2_nf g_tspc_div3_mn2 0 b_tspc_div3_mn2 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xtspc_div3_mn2_m d_tspc_div3_mn2_m g_tspc_div3_mn2 0 b_tspc_div3_mn2 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2

.control
set num_threads=1
op
let vco_mp_ua = abs(i(vd_vco_mp_nf)) * 1e6
let vco_mp_ratio = i(vd_vco_mp_nf) / i(vd_vco_mp_m)
print vco_mp_ua vco_mp_ratio
let vco_mn_ua = abs(i(vd_vco_mn_nf)) * 1e6
let vco_mn_ratio = i(vd_vco_mn_nf) / i(vd_vco_mn_m)
print vco_mn_ua vco_mn_ratio
let vco_mtail_ua = abs(i(vd_vco_mtail_nf)) * 1e6
let vco_mtail_ratio = i(vd_vco_mtail_nf) / i(vd_vco_mtail_m)
print vco_mtail_ua vco_mtail_ratio
let vco_mdiven_ua = abs(i(vd_vco_mdiven_nf)) * 1e6
let vco_mdiven_ratio = i(vd_vco_mdiven_nf) / i(vd_vco_mdiven_m)
print vco_mdiven_ua vco_mdiven_ratio
let outbuf_min_ua = abs(i(vd_outbuf_min_nf)) * 1e6
let outbuf_min_ratio = i(vd_outbuf_min_nf) / i(vd_outbuf_min_m)
print outbuf_min_ua outbuf_min_ratio
let outbuf_mtail_ua = abs(i(vd_outbuf_mtail_nf)) * 1e6
let outbuf_mtail_ratio = i(vd_outbuf_mtail_nf) / i(vd_outbuf_mtail_m)
print outbuf_mtail_ua outbuf_mtail_ratio
let cml2cmos_mn1_ua = abs(i(vd_cml2cmos_mn1_nf)) * 1e6
let cml2cmos_mn1_ratio = i(vd_cml2cmos_mn1_nf) / i(vd_cml2cmos_mn1_m)
print cml2cmos_mn1_ua cml2cmos_mn1_ratio
let cml2cmos_mn3_ua = abs(i(vd_cml2cmos_mn3_nf)) * 1e6
let cml2cmos_mn3_ratio = i(vd_cml2cmos_mn3_nf) / i(vd_cml2cmos_mn3_m)
print cml2cmos_mn3_ua cml2cmos_mn3_ratio
let cml2cmos_mp2_ua = abs(i(vd_cml2cmos_mp2_nf)) * 1e6
let cml2cmos_mp2_ratio = i(vd_cml2cmos_mp2_nf) / i(vd_cml2cmos_mp2_m)
print cml2cmos_mp2_ua cml2cmos_mp2_ratio
let cml2cmos_mn4_ua = abs(i(vd_cml2cmos_mn4_nf)) * 1e6
let cml2cmos_mn4_ratio = i(vd_cml2cmos_mn4_nf) / i(vd_cml2cmos_mn4_m)
print cml2cmos_mn4_ua cml2cmos_mn4_ratio
let cml2cmos_mp20_ua = abs(i(vd_cml2cmos_mp20_nf)) * 1e6
let cml2cmos_mp20_ratio = i(vd_cml2cmos_mp20_nf) / i(vd_cml2cmos_mp20_m)
print cml2cmos_mp20_ua cml2cmos_mp20_ratio
let tspc_div3_mp2_ua = abs(i(vd_tspc_div3_mp2_nf)) * 1e6
let tspc_div3_mp2_ratio = i(vd_tspc_div3_mp2_nf) / i(vd_tspc_div3_mp2_m)
print tspc_div3_mp2_ua tspc_div3_mp2_ratio
let tspc_div3_mn2_ua = abs(i(vd_tspc_div3_mn2_nf)) * 1e6
let tspc_div3_mn2_ratio = i(vd_tspc_div3_mn2_nf) / i(vd_tspc_div3_mn2_m)
print tspc_div3_mn2_ua tspc_div3_mn2_ratio
quit
.endc
.end
