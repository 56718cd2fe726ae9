* operating points at ff_cold, magnitudes for both polarities
.param vco_mp_vgs=0.866 vco_mp_vds=0.866 vco_mp_vbs=0.000
.param vco_mn_vgs=0.688 vco_mn_vds=0.688 vco_mn_vbs=-0.336
.param vco_mtail_vgs=0.808 vco_mtail_vds=0.336 vco_mtail_vbs=0.000
.param vco_mdiven_vgs=1.890 vco_mdiven_vds=0.012 vco_mdiven_vbs=0.000
.param outbuf_min_vgs=0.756 outbuf_min_vds=1.376 outbuf_min_vbs=-0.268
.param outbuf_mtail_vgs=0.799 outbuf_mtail_vds=0.268 outbuf_mtail_vbs=0.000
.param cml2cmos_mn1_vgs=0.958 cml2cmos_mn1_vds=0.537 cml2cmos_mn1_vbs=-0.553
.param cml2cmos_mn3_vgs=1.890 cml2cmos_mn3_vds=0.553 cml2cmos_mn3_vbs=0.000
.param cml2cmos_mp2_vgs=0.990 cml2cmos_mp2_vds=0.990 cml2cmos_mp2_vbs=0.000
.param cml2cmos_mn4_vgs=0.879 cml2cmos_mn4_vds=0.879 cml2cmos_mn4_vbs=-0.021
.param cml2cmos_mp20_vgs=1.890 cml2cmos_mp20_vds=0.945 cml2cmos_mp20_vbs=0.000
.param tspc_div3_mp2_vgs=1.890 tspc_div3_mp2_vds=0.945 tspc_div3_mp2_vbs=0.000
.param tspc_div3_mn2_vgs=1.890 tspc_div3_mn2_vds=0.945 tspc_div3_mn2_vbs=0.000
