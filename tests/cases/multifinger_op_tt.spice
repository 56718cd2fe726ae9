* operating points at tt, magnitudes for both polarities
.param vco_mp_vgs=0.823 vco_mp_vds=0.823 vco_mp_vbs=0.000
.param vco_mn_vgs=0.728 vco_mn_vds=0.728 vco_mn_vbs=-0.249
.param vco_mtail_vgs=0.793 vco_mtail_vds=0.249 vco_mtail_vbs=0.000
.param vco_mdiven_vgs=1.800 vco_mdiven_vds=0.011 vco_mdiven_vbs=0.000
.param outbuf_min_vgs=0.813 outbuf_min_vds=1.370 outbuf_min_vbs=-0.164
.param outbuf_mtail_vgs=0.787 outbuf_mtail_vds=0.164 outbuf_mtail_vbs=0.000
.param cml2cmos_mn1_vgs=0.913 cml2cmos_mn1_vds=0.791 cml2cmos_mn1_vbs=-0.447
.param cml2cmos_mn3_vgs=1.800 cml2cmos_mn3_vds=0.447 cml2cmos_mn3_vbs=0.000
.param cml2cmos_mp2_vgs=0.915 cml2cmos_mp2_vds=0.915 cml2cmos_mp2_vbs=0.000
.param cml2cmos_mn4_vgs=0.864 cml2cmos_mn4_vds=0.864 cml2cmos_mn4_vbs=-0.021
.param cml2cmos_mp20_vgs=1.800 cml2cmos_mp20_vds=0.900 cml2cmos_mp20_vbs=0.000
.param tspc_div3_mp2_vgs=1.800 tspc_div3_mp2_vds=0.900 tspc_div3_mp2_vbs=0.000
.param tspc_div3_mn2_vgs=1.800 tspc_div3_mn2_vds=0.900 tspc_div3_mn2_vbs=0.000
