v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=ip}
C {opin.sym} -400 120 0 0 {name=p4 lab=in}
C {opin.sym} -400 160 0 0 {name=p5 lab=qp}
C {opin.sym} -400 200 0 0 {name=p6 lab=qn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=ibias}
C {ipin.sym} -400 280 0 0 {name=p8 lab=en}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
T {ENABLE AND TAIL BIAS} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPEN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=en_b}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VDD}
T {inverter, static control} 50 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MNEN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -20 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l8 lab=VSS}
T {inverter, static control} 50 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MSER L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 280 -150 0 0 {name=l10 lab=en}
C {lab_pin.sym} 320 -120 0 1 {name=l11 lab=nbias}
C {lab_pin.sym} 320 -150 0 1 {name=l12 lab=VSS}
T {series switch on the 0.77 V mirror diode, wide for 50 uA at ss and 125 C} 350 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MOFF L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
T {holds the tail gates low when disabled} 350 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MDIO L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l17 lab=nbias}
C {lab_pin.sym} 580 -150 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 620 -120 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 620 -150 0 1 {name=l20 lab=VSS}
T {mirror unit, 0.18 V overdrive at 50 uA, L = 0.5 for matching} 650 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MTA L=0.5 W=5 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=tail_a}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=VSS}
T {20 mirror units, 1000 uA} 650 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MTB L=0.5 W=5 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l25 lab=tail_b}
C {lab_pin.sym} 580 150 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 620 180 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 150 0 1 {name=l28 lab=VSS}
T {20 mirror units, 1000 uA} 650 130 0 0 0.15 0.15 {}
T {CLOCK COUPLING} 1000 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=MHDR L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 980 -150 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 1020 -120 0 1 {name=l31 lab=vdiv}
C {lab_pin.sym} 1020 -150 0 1 {name=l32 lab=VDD}
T {cuts the divider current when disabled} 1050 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 -150 0 0 {name=RTOP W=0.35 L=2.55 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -180 0 1 {name=l33 lab=vdiv}
C {lab_pin.sym} 1200 -120 0 1 {name=l34 lab=vclk}
C {lab_pin.sym} 1180 -150 0 0 {name=l35 lab=VSS}
T {divider for the clock common mode} 1230 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 0 0 0 {name=RBOT W=0.35 L=5.65 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l36 lab=vclk}
C {lab_pin.sym} 1200 30 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CCLK model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l39 lab=vclk}
C {lab_pin.sym} 1400 30 0 1 {name=l40 lab=VSS}
T {bypass} 1430 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 -150 0 0 {name=RCP W=0.35 L=2.75 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -180 0 1 {name=l41 lab=vclk}
C {lab_pin.sym} 1600 -120 0 1 {name=l42 lab=clkp}
C {lab_pin.sym} 1580 -150 0 0 {name=l43 lab=VSS}
T {20 kohm, high-pass corner near 50 MHz} 1630 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 0 0 0 {name=RCN W=0.35 L=2.75 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l44 lab=vclk}
C {lab_pin.sym} 1600 30 0 1 {name=l45 lab=clkn}
C {lab_pin.sym} 1580 0 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -150 0 0 {name=CCP model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -180 0 1 {name=l47 lab=clkp}
C {lab_pin.sym} 1800 -120 0 1 {name=l48 lab=inp}
T {160 fF, passes 90 % of the swing} 1830 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CCN model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l49 lab=clkn}
C {lab_pin.sym} 1800 30 0 1 {name=l50 lab=inn}
T {The clock is AC coupled and biased at 0.64 VDD. The VCO common mode (VDD/2) would leave the tails no headroom.} 1900 -220 0 0 0.15 0.15 {}
T {LATCH A} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 450 0 0 {name=RLAP W=6 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 420 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 0 480 0 1 {name=l52 lab=qp}
C {lab_pin.sym} -20 450 0 0 {name=l53 lab=VSS}
T {600 ohm load, wide and long because its mismatch sets the I/Q error} 30 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 450 0 0 {name=RLAN W=6 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 420 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 200 480 0 1 {name=l55 lab=qn}
C {lab_pin.sym} 180 450 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 450 0 0 {name=CLAP model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 420 0 1 {name=l57 lab=qp}
C {lab_pin.sym} 900 480 0 1 {name=l58 lab=VSS}
T {rounds the edges for the interpolator and hides its code-dependent load} 930 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 450 0 0 {name=CLAN model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 420 0 1 {name=l59 lab=qn}
C {lab_pin.sym} 1100 480 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MSAP L=0.15 W=5 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=qn}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=in}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=sa}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=VSS}
T {sense pair, lvt for headroom over the clock pair} 50 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MSAN L=0.15 W=5 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l65 lab=qp}
C {lab_pin.sym} 180 600 0 0 {name=l66 lab=ip}
C {lab_pin.sym} 220 630 0 1 {name=l67 lab=sa}
C {lab_pin.sym} 220 600 0 1 {name=l68 lab=VSS}
T {sense pair, lvt for headroom over the clock pair} 250 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=MXAP L=0.15 W=3 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l69 lab=qn}
C {lab_pin.sym} 480 600 0 0 {name=l70 lab=qp}
C {lab_pin.sym} 520 630 0 1 {name=l71 lab=ha}
C {lab_pin.sym} 520 600 0 1 {name=l72 lab=VSS}
T {cross pair, 0.45 of the sense width so the latch tracks quickly} 550 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=MXAN L=0.15 W=3 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l73 lab=qp}
C {lab_pin.sym} 680 600 0 0 {name=l74 lab=qn}
C {lab_pin.sym} 720 630 0 1 {name=l75 lab=ha}
C {lab_pin.sym} 720 600 0 1 {name=l76 lab=VSS}
T {cross pair, 0.45 of the sense width so the latch tracks quickly} 750 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 800 0 0 {name=MCAT L=0.15 W=5 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l77 lab=sa}
C {lab_pin.sym} 80 800 0 0 {name=l78 lab=clkp}
C {lab_pin.sym} 120 830 0 1 {name=l79 lab=tail_a}
C {lab_pin.sym} 120 800 0 1 {name=l80 lab=VSS}
T {clock pair, switches with 0.5 V of drive} 150 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=MCAH L=0.15 W=5 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l81 lab=ha}
C {lab_pin.sym} 580 800 0 0 {name=l82 lab=clkn}
C {lab_pin.sym} 620 830 0 1 {name=l83 lab=tail_a}
C {lab_pin.sym} 620 800 0 1 {name=l84 lab=VSS}
T {clock pair, switches with 0.5 V of drive} 650 780 0 0 0.15 0.15 {}
T {LATCH B} 1400 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1400 450 0 0 {name=RLBP W=6 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 420 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1400 480 0 1 {name=l86 lab=ip}
C {lab_pin.sym} 1380 450 0 0 {name=l87 lab=VSS}
T {600 ohm load, wide and long because its mismatch sets the I/Q error} 1430 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 450 0 0 {name=RLBN W=6 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 420 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 1600 480 0 1 {name=l89 lab=in}
C {lab_pin.sym} 1580 450 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 450 0 0 {name=CLBP model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 420 0 1 {name=l91 lab=ip}
C {lab_pin.sym} 2300 480 0 1 {name=l92 lab=VSS}
T {rounds the edges for the interpolator and hides its code-dependent load} 2330 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 450 0 0 {name=CLBN model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 420 0 1 {name=l93 lab=in}
C {lab_pin.sym} 2500 480 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=MSBP L=0.15 W=5 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l95 lab=in}
C {lab_pin.sym} 1380 600 0 0 {name=l96 lab=qp}
C {lab_pin.sym} 1420 630 0 1 {name=l97 lab=sb}
C {lab_pin.sym} 1420 600 0 1 {name=l98 lab=VSS}
T {sense pair, lvt for headroom over the clock pair} 1450 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=MSBN L=0.15 W=5 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l99 lab=ip}
C {lab_pin.sym} 1580 600 0 0 {name=l100 lab=qn}
C {lab_pin.sym} 1620 630 0 1 {name=l101 lab=sb}
C {lab_pin.sym} 1620 600 0 1 {name=l102 lab=VSS}
T {sense pair, lvt for headroom over the clock pair} 1650 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 600 0 0 {name=MXBP L=0.15 W=3 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=l103 lab=in}
C {lab_pin.sym} 1880 600 0 0 {name=l104 lab=ip}
C {lab_pin.sym} 1920 630 0 1 {name=l105 lab=hb}
C {lab_pin.sym} 1920 600 0 1 {name=l106 lab=VSS}
T {cross pair, 0.45 of the sense width so the latch tracks quickly} 1950 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 600 0 0 {name=MXBN L=0.15 W=3 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l107 lab=ip}
C {lab_pin.sym} 2080 600 0 0 {name=l108 lab=in}
C {lab_pin.sym} 2120 630 0 1 {name=l109 lab=hb}
C {lab_pin.sym} 2120 600 0 1 {name=l110 lab=VSS}
T {cross pair, 0.45 of the sense width so the latch tracks quickly} 2150 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 800 0 0 {name=MCBT L=0.15 W=5 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l111 lab=sb}
C {lab_pin.sym} 1480 800 0 0 {name=l112 lab=clkn}
C {lab_pin.sym} 1520 830 0 1 {name=l113 lab=tail_b}
C {lab_pin.sym} 1520 800 0 1 {name=l114 lab=VSS}
T {clock pair, switches with 0.5 V of drive} 1550 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 800 0 0 {name=MCBH L=0.15 W=5 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l115 lab=hb}
C {lab_pin.sym} 1980 800 0 0 {name=l116 lab=clkp}
C {lab_pin.sym} 2020 830 0 1 {name=l117 lab=tail_b}
C {lab_pin.sym} 2020 800 0 1 {name=l118 lab=VSS}
T {clock pair, switches with 0.5 V of drive} 2050 780 0 0 0.15 0.15 {}
T {WIRE LOADS} 0 1100 0 0 0.3 0.3 {}
C {capa.sym} 0 1200 0 0 {name=Cwire_qp m=1 value=8f}
C {lab_pin.sym} 0 1170 0 1 {name=l119 lab=qp}
C {lab_pin.sym} 0 1230 0 1 {name=l120 lab=VSS}
C {capa.sym} 150 1200 0 0 {name=Cwire_qn m=1 value=8f}
C {lab_pin.sym} 150 1170 0 1 {name=l121 lab=qn}
C {lab_pin.sym} 150 1230 0 1 {name=l122 lab=VSS}
C {capa.sym} 300 1200 0 0 {name=Cwire_ip m=1 value=8f}
C {lab_pin.sym} 300 1170 0 1 {name=l123 lab=ip}
C {lab_pin.sym} 300 1230 0 1 {name=l124 lab=VSS}
C {capa.sym} 450 1200 0 0 {name=Cwire_in m=1 value=8f}
C {lab_pin.sym} 450 1170 0 1 {name=l125 lab=in}
C {lab_pin.sym} 450 1230 0 1 {name=l126 lab=VSS}
C {capa.sym} 600 1200 0 0 {name=Cwire_clkp m=1 value=4f}
C {lab_pin.sym} 600 1170 0 1 {name=l127 lab=clkp}
C {lab_pin.sym} 600 1230 0 1 {name=l128 lab=VSS}
C {capa.sym} 750 1200 0 0 {name=Cwire_clkn m=1 value=4f}
C {lab_pin.sym} 750 1170 0 1 {name=l129 lab=clkn}
C {lab_pin.sym} 750 1230 0 1 {name=l130 lab=VSS}
C {capa.sym} 900 1200 0 0 {name=Cwire_tail_a m=1 value=2f}
C {lab_pin.sym} 900 1170 0 1 {name=l131 lab=tail_a}
C {lab_pin.sym} 900 1230 0 1 {name=l132 lab=VSS}
C {capa.sym} 1050 1200 0 0 {name=Cwire_tail_b m=1 value=2f}
C {lab_pin.sym} 1050 1170 0 1 {name=l133 lab=tail_b}
C {lab_pin.sym} 1050 1230 0 1 {name=l134 lab=VSS}
