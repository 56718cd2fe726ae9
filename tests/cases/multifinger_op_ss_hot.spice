* operating points at ss_hot, magnitudes for both polarities
.param vco_mp_vgs=0.717 vco_mp_vds=0.717 vco_mp_vbs=0.000
.param vco_mn_vgs=0.759 vco_mn_vds=0.759 vco_mn_vbs=-0.234
.param vco_mtail_vgs=0.778 vco_mtail_vds=0.234 vco_mtail_vbs=0.000
.param vco_mdiven_vgs=1.710 vco_mdiven_vds=0.011 vco_mdiven_vbs=0.000
.param outbuf_min_vgs=0.863 outbuf_min_vds=1.288 outbuf_min_vbs=-0.130
.param outbuf_mtail_vgs=0.776 outbuf_mtail_vds=0.130 outbuf_mtail_vbs=0.000
.param cml2cmos_mn1_vgs=0.850 cml2cmos_mn1_vds=0.971 cml2cmos_mn1_vbs=-0.373
.param cml2cmos_mn3_vgs=1.710 cml2cmos_mn3_vds=0.373 cml2cmos_mn3_vbs=0.000
.param cml2cmos_mp2_vgs=0.816 cml2cmos_mp2_vds=0.816 cml2cmos_mp2_vbs=0.000
.param cml2cmos_mn4_vgs=0.865 cml2cmos_mn4_vds=0.865 cml2cmos_mn4_vbs=-0.029
.param cml2cmos_mp20_vgs=1.710 cml2cmos_mp20_vds=0.855 cml2cmos_mp20_vbs=0.000
.param tspc_div3_mp2_vgs=1.710 tspc_div3_mp2_vds=0.855 tspc_div3_mp2_vbs=0.000
.param tspc_div3_mn2_vgs=1.710 tspc_div3_mn2_vds=0.855 tspc_div3_mn2_vbs=0.000
