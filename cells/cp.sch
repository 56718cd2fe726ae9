v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=up}
C {ipin.sym} -200 40 0 0 {name=p2 lab=up_b}
C {ipin.sym} -200 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -200 120 0 0 {name=p4 lab=dn_b}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vctrl}
C {iopin.sym} -200 200 0 0 {name=p6 lab=iref}
C {ipin.sym} -200 240 0 0 {name=p7 lab=vref_lo}
C {ipin.sym} -200 280 0 0 {name=p8 lab=vref_hi}
C {ipin.sym} -200 320 0 0 {name=p9 lab=hold}
C {ipin.sym} -200 360 0 0 {name=p10 lab=preset_en}
C {ipin.sym} -200 400 0 0 {name=p11 lab=vpreset}
C {ipin.sym} -200 440 0 0 {name=p12 lab=icp_trim1}
C {ipin.sym} -200 480 0 0 {name=p13 lab=icp_trim0}
C {opin.sym} -200 520 0 0 {name=p14 lab=vlow}
C {opin.sym} -200 560 0 0 {name=p15 lab=vhigh}
C {iopin.sym} -200 600 0 0 {name=p16 lab=VDD}
C {iopin.sym} -200 640 0 0 {name=p17 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=Mx L=1 W=2 nf=1 mult=25 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=nref}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
T {stacked diode, gate bias of the trim cascode} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=Mr0 L=2 W=1 nf=1 mult=25 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l5 lab=nref}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=nref}
C {lab_pin.sym} 640 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 640 100 0 0 {name=l8 lab=VSS}
T {iref diode, 25 units of 1 uA} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=Mt0 L=2 W=1 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 0 {name=l9 lab=tc}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=nref}
C {lab_pin.sym} 1060 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1060 100 0 0 {name=l12 lab=VSS}
T {trim base, 20 units (x0.8)} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=Mt1 L=2 W=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 0 {name=l13 lab=t1}
C {lab_pin.sym} 1440 100 0 0 {name=l14 lab=nref}
C {lab_pin.sym} 1480 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1480 100 0 0 {name=l16 lab=VSS}
T {trim step, 5 units, on for codes 01 10 11} 1500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=Ms1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 0 {name=l17 lab=tc}
C {lab_pin.sym} 1860 100 0 0 {name=l18 lab=e1}
C {lab_pin.sym} 1900 130 0 0 {name=l19 lab=t1}
C {lab_pin.sym} 1900 100 0 0 {name=l20 lab=VSS}
T {drain switch, drop under 5 mV} 1920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=Mt2 L=2 W=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 0 {name=l21 lab=t2}
C {lab_pin.sym} 2280 100 0 0 {name=l22 lab=nref}
C {lab_pin.sym} 2320 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2320 100 0 0 {name=l24 lab=VSS}
T {trim step, 3 units, on for codes 10 11} 2340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=Ms2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l25 lab=tc}
C {lab_pin.sym} 180 320 0 0 {name=l26 lab=icp_trim1}
C {lab_pin.sym} 220 350 0 0 {name=l27 lab=t2}
C {lab_pin.sym} 220 320 0 0 {name=l28 lab=VSS}
T {drain switch} 240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 320 0 0 {name=Mt3 L=2 W=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l29 lab=t3}
C {lab_pin.sym} 600 320 0 0 {name=l30 lab=nref}
C {lab_pin.sym} 640 350 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 640 320 0 0 {name=l32 lab=VSS}
T {trim step, 3 units, on for code 11} 660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 320 0 0 {name=Ms3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l33 lab=tc}
C {lab_pin.sym} 1020 320 0 0 {name=l34 lab=e3}
C {lab_pin.sym} 1060 350 0 0 {name=l35 lab=t3}
C {lab_pin.sym} 1060 320 0 0 {name=l36 lab=VSS}
T {drain switch} 1080 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 320 0 0 {name=Mtc L=1 W=2 nf=1 mult=25 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 290 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 1440 320 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 1480 350 0 0 {name=l39 lab=tc}
C {lab_pin.sym} 1480 320 0 0 {name=l40 lab=VSS}
T {cascode, holds the trim units at the diode's Vds} 1500 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 320 0 0 {name=Mte1pa L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 290 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1860 320 0 0 {name=l42 lab=icp_trim1}
C {lab_pin.sym} 1900 350 0 0 {name=l43 lab=te1_s}
C {lab_pin.sym} 1900 320 0 0 {name=l44 lab=VDD}
T {trim decode} 1920 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 320 0 0 {name=Mte1pb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 290 0 0 {name=l45 lab=te1_s}
C {lab_pin.sym} 2280 320 0 0 {name=l46 lab=icp_trim0}
C {lab_pin.sym} 2320 350 0 0 {name=l47 lab=e1b}
C {lab_pin.sym} 2320 320 0 0 {name=l48 lab=VDD}
T {nor pmos, two in series so four times the nmos} 2340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=Mte1na L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l49 lab=e1b}
C {lab_pin.sym} 180 540 0 0 {name=l50 lab=icp_trim1}
C {lab_pin.sym} 220 570 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 220 540 0 0 {name=l52 lab=VSS}
T {nor nmos, in parallel} 240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 540 0 0 {name=Mte1nb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 510 0 0 {name=l53 lab=e1b}
C {lab_pin.sym} 600 540 0 0 {name=l54 lab=icp_trim0}
C {lab_pin.sym} 640 570 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 640 540 0 0 {name=l56 lab=VSS}
T {nor nmos, in parallel} 660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 540 0 0 {name=Mte1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 510 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1020 540 0 0 {name=l58 lab=e1b}
C {lab_pin.sym} 1060 570 0 0 {name=l59 lab=e1}
C {lab_pin.sym} 1060 540 0 0 {name=l60 lab=VDD}
T {inverter, pmos twice the nmos for equal edges} 1080 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 540 0 0 {name=Mte1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 510 0 0 {name=l61 lab=e1}
C {lab_pin.sym} 1440 540 0 0 {name=l62 lab=e1b}
C {lab_pin.sym} 1480 570 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1480 540 0 0 {name=l64 lab=VSS}
T {nmos of the same inverter} 1500 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 540 0 0 {name=Mte3pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 510 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1860 540 0 0 {name=l66 lab=icp_trim1}
C {lab_pin.sym} 1900 570 0 0 {name=l67 lab=e3b}
C {lab_pin.sym} 1900 540 0 0 {name=l68 lab=VDD}
T {trim decode} 1920 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 540 0 0 {name=Mte3pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 510 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 2280 540 0 0 {name=l70 lab=icp_trim0}
C {lab_pin.sym} 2320 570 0 0 {name=l71 lab=e3b}
C {lab_pin.sym} 2320 540 0 0 {name=l72 lab=VDD}
T {nand pmos, in parallel} 2340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 760 0 0 {name=Mte3na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 730 0 0 {name=l73 lab=e3b}
C {lab_pin.sym} 180 760 0 0 {name=l74 lab=icp_trim1}
C {lab_pin.sym} 220 790 0 0 {name=l75 lab=te3_s}
C {lab_pin.sym} 220 760 0 0 {name=l76 lab=VSS}
T {nand nmos, two in series} 240 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 760 0 0 {name=Mte3nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 730 0 0 {name=l77 lab=te3_s}
C {lab_pin.sym} 600 760 0 0 {name=l78 lab=icp_trim0}
C {lab_pin.sym} 640 790 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 640 760 0 0 {name=l80 lab=VSS}
T {nand nmos, two in series} 660 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 760 0 0 {name=Mte3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 730 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1020 760 0 0 {name=l82 lab=e3b}
C {lab_pin.sym} 1060 790 0 0 {name=l83 lab=e3}
C {lab_pin.sym} 1060 760 0 0 {name=l84 lab=VDD}
T {inverter, pmos twice the nmos for equal edges} 1080 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 760 0 0 {name=Mte3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 730 0 0 {name=l85 lab=e3}
C {lab_pin.sym} 1440 760 0 0 {name=l86 lab=e3b}
C {lab_pin.sym} 1480 790 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1480 760 0 0 {name=l88 lab=VSS}
T {nmos of the same inverter} 1500 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 760 0 0 {name=Mpr L=1 W=5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 730 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1860 760 0 0 {name=l90 lab=vbp}
C {lab_pin.sym} 1900 790 0 0 {name=l91 lab=pr1}
C {lab_pin.sym} 1900 760 0 0 {name=l92 lab=VDD}
T {1/4 of the up source, same density} 1920 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 760 0 0 {name=Mprc L=0.5 W=5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 730 0 0 {name=l93 lab=pr1}
C {lab_pin.sym} 2280 760 0 0 {name=l94 lab=vbpc}
C {lab_pin.sym} 2320 790 0 0 {name=l95 lab=vbp}
C {lab_pin.sym} 2320 760 0 0 {name=l96 lab=VDD}
T {cascode, holds Mpr at the source's Vds, same density as Mpc} 2340 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 980 0 0 {name=Mpk L=1 W=5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 950 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 180 980 0 0 {name=l98 lab=vbp}
C {lab_pin.sym} 220 1010 0 0 {name=l99 lab=pk1}
C {lab_pin.sym} 220 980 0 0 {name=l100 lab=VDD}
T {copy of the trimmed current for the down side} 240 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 980 0 0 {name=Mpkc L=0.5 W=5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 950 0 0 {name=l101 lab=pk1}
C {lab_pin.sym} 600 980 0 0 {name=l102 lab=vbpc}
C {lab_pin.sym} 640 1010 0 0 {name=l103 lab=vbn}
C {lab_pin.sym} 640 980 0 0 {name=l104 lab=VDD}
T {cascode, same density as Mpc} 660 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 980 0 0 {name=Mnrc L=0.5 W=2.75 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 950 0 0 {name=l105 lab=vbn}
C {lab_pin.sym} 1020 980 0 0 {name=l106 lab=vbnc}
C {lab_pin.sym} 1060 1010 0 0 {name=l107 lab=nr1}
C {lab_pin.sym} 1060 980 0 0 {name=l108 lab=VSS}
T {cascode, holds Mnr at the sink's Vds, same density as Mnc} 1080 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 980 0 0 {name=Mnr L=1 W=2.75 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 950 0 0 {name=l109 lab=nr1}
C {lab_pin.sym} 1440 980 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} 1480 1010 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1480 980 0 0 {name=l112 lab=VSS}
T {1/4 of the down sink} 1500 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 980 0 0 {name=Mnb L=2 W=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 950 0 0 {name=l113 lab=vbpc}
C {lab_pin.sym} 1860 980 0 0 {name=l114 lab=nref}
C {lab_pin.sym} 1900 1010 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1900 980 0 0 {name=l116 lab=VSS}
T {5 uA for the pmos cascode bias} 1920 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 980 0 0 {name=Mbp L=2 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 950 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 2280 980 0 0 {name=l118 lab=vbpc}
C {lab_pin.sym} 2320 1010 0 0 {name=l119 lab=vbpc}
C {lab_pin.sym} 2320 980 0 0 {name=l120 lab=VDD}
T {sets vbpc for about 0.25 V across the sources} 2340 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=Mpb L=1 W=7 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l122 lab=vbp}
C {lab_pin.sym} 220 1230 0 0 {name=l123 lab=vbnc}
C {lab_pin.sym} 220 1200 0 0 {name=l124 lab=VDD}
T {4.5 uA for the nmos cascode bias} 240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1200 0 0 {name=Mbn L=3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1170 0 0 {name=l125 lab=vbnc}
C {lab_pin.sym} 600 1200 0 0 {name=l126 lab=vbnc}
C {lab_pin.sym} 640 1230 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 640 1200 0 0 {name=l128 lab=VSS}
T {sets vbnc for about 0.25 V across the sinks} 660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1200 0 0 {name=Mps L=1 W=5.03 nf=1 mult=64 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 1020 1200 0 0 {name=l130 lab=vbp}
C {lab_pin.sym} 1060 1230 0 0 {name=l131 lab=pc1}
C {lab_pin.sym} 1060 1200 0 0 {name=l132 lab=VDD}
T {up source 100 uA, 64 units at half density for headroom at 1.25 V on a 1.71 V supply. W is 0.6 % over the 4:1 ratio, which centres its droop on the sink's current} 1080 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1200 0 0 {name=Mpc L=0.5 W=5 nf=1 mult=32 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 0 {name=l133 lab=pc1}
C {lab_pin.sym} 1440 1200 0 0 {name=l134 lab=vbpc}
C {lab_pin.sym} 1480 1230 0 0 {name=l135 lab=upc}
C {lab_pin.sym} 1480 1200 0 0 {name=l136 lab=VDD}
T {cascode, half the source's units. upc follows vctrl during a pulse, and its capacitance takes charge that never reaches the filter, so its drain is kept small} 1500 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1200 0 0 {name=Msuv L=0.35 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 0 {name=l137 lab=upc}
C {lab_pin.sym} 1860 1200 0 0 {name=l138 lab=g_upv}
C {lab_pin.sym} 1900 1230 0 0 {name=l139 lab=vctrl}
C {lab_pin.sym} 1900 1200 0 0 {name=l140 lab=VDD}
T {steering switch, low Vt for about 600 ohm at 1.25 V} 1920 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1200 0 0 {name=Msud L=0.35 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 0 {name=l141 lab=upc}
C {lab_pin.sym} 2280 1200 0 0 {name=l142 lab=g_upd}
C {lab_pin.sym} 2320 1230 0 0 {name=l143 lab=dummy}
C {lab_pin.sym} 2320 1200 0 0 {name=l144 lab=VDD}
T {same as the vctrl switch} 2340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1420 0 0 {name=Msdv L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1390 0 0 {name=l145 lab=vctrl}
C {lab_pin.sym} 180 1420 0 0 {name=l146 lab=g_dnv}
C {lab_pin.sym} 220 1450 0 0 {name=l147 lab=dnc}
C {lab_pin.sym} 220 1420 0 0 {name=l148 lab=VSS}
T {steering switch, about 600 ohm on} 240 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1420 0 0 {name=Msdd L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1390 0 0 {name=l149 lab=dummy}
C {lab_pin.sym} 600 1420 0 0 {name=l150 lab=g_dnd}
C {lab_pin.sym} 640 1450 0 0 {name=l151 lab=dnc}
C {lab_pin.sym} 640 1420 0 0 {name=l152 lab=VSS}
T {same as the vctrl switch} 660 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1420 0 0 {name=Mnc L=0.5 W=2.75 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1390 0 0 {name=l153 lab=dnc}
C {lab_pin.sym} 1020 1420 0 0 {name=l154 lab=vbnc}
C {lab_pin.sym} 1060 1450 0 0 {name=l155 lab=nc1}
C {lab_pin.sym} 1060 1420 0 0 {name=l156 lab=VSS}
T {cascode, half the sink's units to keep dnc light, as Mpc} 1080 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1420 0 0 {name=Mns L=1 W=2.75 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1390 0 0 {name=l157 lab=nc1}
C {lab_pin.sym} 1440 1420 0 0 {name=l158 lab=vbn}
C {lab_pin.sym} 1480 1450 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1480 1420 0 0 {name=l160 lab=VSS}
T {down sink 100 uA, Vov about 0.15 V} 1500 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1420 0 0 {name=Mhbp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1390 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 1860 1420 0 0 {name=l162 lab=hold}
C {lab_pin.sym} 1900 1450 0 0 {name=l163 lab=hold_b}
C {lab_pin.sym} 1900 1420 0 0 {name=l164 lab=VDD}
T {inverter, pmos twice the nmos for equal edges} 1920 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1420 0 0 {name=Mhbn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1390 0 0 {name=l165 lab=hold_b}
C {lab_pin.sym} 2280 1420 0 0 {name=l166 lab=hold}
C {lab_pin.sym} 2320 1450 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 2320 1420 0 0 {name=l168 lab=VSS}
T {nmos of the same inverter} 2340 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1640 0 0 {name=Mguvpa L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1610 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 180 1640 0 0 {name=l170 lab=up}
C {lab_pin.sym} 220 1670 0 0 {name=l171 lab=g_upv}
C {lab_pin.sym} 220 1640 0 0 {name=l172 lab=VDD}
T {vctrl switch of the up source, driven hard so a 150 ps pulse turns it fully on at ss_hot} 240 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1640 0 0 {name=Mguvpb L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1610 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 600 1640 0 0 {name=l174 lab=hold_b}
C {lab_pin.sym} 640 1670 0 0 {name=l175 lab=g_upv}
C {lab_pin.sym} 640 1640 0 0 {name=l176 lab=VDD}
T {nand pmos, in parallel} 660 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1640 0 0 {name=Mguvna L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1610 0 0 {name=l177 lab=g_upv}
C {lab_pin.sym} 1020 1640 0 0 {name=l178 lab=up}
C {lab_pin.sym} 1060 1670 0 0 {name=l179 lab=guv_s}
C {lab_pin.sym} 1060 1640 0 0 {name=l180 lab=VSS}
T {nand nmos, two in series} 1080 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1640 0 0 {name=Mguvnb L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1610 0 0 {name=l181 lab=guv_s}
C {lab_pin.sym} 1440 1640 0 0 {name=l182 lab=hold_b}
C {lab_pin.sym} 1480 1670 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1480 1640 0 0 {name=l184 lab=VSS}
T {nand nmos, two in series} 1500 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1640 0 0 {name=Mgudpa L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1610 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 1860 1640 0 0 {name=l186 lab=up_b}
C {lab_pin.sym} 1900 1670 0 0 {name=l187 lab=gud_s}
C {lab_pin.sym} 1900 1640 0 0 {name=l188 lab=VDD}
T {dummy switch of the up source, edges matched to the vctrl switch} 1920 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1640 0 0 {name=Mgudpb L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1610 0 0 {name=l189 lab=gud_s}
C {lab_pin.sym} 2280 1640 0 0 {name=l190 lab=hold}
C {lab_pin.sym} 2320 1670 0 0 {name=l191 lab=g_upd}
C {lab_pin.sym} 2320 1640 0 0 {name=l192 lab=VDD}
T {nor pmos, two in series so four times the nmos} 2340 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1860 0 0 {name=Mgudna L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1830 0 0 {name=l193 lab=g_upd}
C {lab_pin.sym} 180 1860 0 0 {name=l194 lab=up_b}
C {lab_pin.sym} 220 1890 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 220 1860 0 0 {name=l196 lab=VSS}
T {nor nmos, in parallel} 240 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1860 0 0 {name=Mgudnb L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1830 0 0 {name=l197 lab=g_upd}
C {lab_pin.sym} 600 1860 0 0 {name=l198 lab=hold}
C {lab_pin.sym} 640 1890 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 640 1860 0 0 {name=l200 lab=VSS}
T {nor nmos, in parallel} 660 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1860 0 0 {name=Mgdvpa L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 1020 1860 0 0 {name=l202 lab=dn_b}
C {lab_pin.sym} 1060 1890 0 0 {name=l203 lab=gdv_s}
C {lab_pin.sym} 1060 1860 0 0 {name=l204 lab=VDD}
T {vctrl switch of the down sink, driven hard as the up switch} 1080 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1860 0 0 {name=Mgdvpb L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1830 0 0 {name=l205 lab=gdv_s}
C {lab_pin.sym} 1440 1860 0 0 {name=l206 lab=hold}
C {lab_pin.sym} 1480 1890 0 0 {name=l207 lab=g_dnv}
C {lab_pin.sym} 1480 1860 0 0 {name=l208 lab=VDD}
T {nor pmos, two in series so four times the nmos} 1500 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1860 0 0 {name=Mgdvna L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1830 0 0 {name=l209 lab=g_dnv}
C {lab_pin.sym} 1860 1860 0 0 {name=l210 lab=dn_b}
C {lab_pin.sym} 1900 1890 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1900 1860 0 0 {name=l212 lab=VSS}
T {nor nmos, in parallel} 1920 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1860 0 0 {name=Mgdvnb L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1830 0 0 {name=l213 lab=g_dnv}
C {lab_pin.sym} 2280 1860 0 0 {name=l214 lab=hold}
C {lab_pin.sym} 2320 1890 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 2320 1860 0 0 {name=l216 lab=VSS}
T {nor nmos, in parallel} 2340 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2080 0 0 {name=Mgddpa L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2050 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 180 2080 0 0 {name=l218 lab=dn}
C {lab_pin.sym} 220 2110 0 0 {name=l219 lab=g_dnd}
C {lab_pin.sym} 220 2080 0 0 {name=l220 lab=VDD}
T {dummy switch of the down sink, edges matched to the vctrl switch} 240 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2080 0 0 {name=Mgddpb L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2050 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 600 2080 0 0 {name=l222 lab=hold_b}
C {lab_pin.sym} 640 2110 0 0 {name=l223 lab=g_dnd}
C {lab_pin.sym} 640 2080 0 0 {name=l224 lab=VDD}
T {nand pmos, in parallel} 660 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2080 0 0 {name=Mgddna L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 0 {name=l225 lab=g_dnd}
C {lab_pin.sym} 1020 2080 0 0 {name=l226 lab=dn}
C {lab_pin.sym} 1060 2110 0 0 {name=l227 lab=gdd_s}
C {lab_pin.sym} 1060 2080 0 0 {name=l228 lab=VSS}
T {nand nmos, two in series} 1080 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2080 0 0 {name=Mgddnb L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2050 0 0 {name=l229 lab=gdd_s}
C {lab_pin.sym} 1440 2080 0 0 {name=l230 lab=hold_b}
C {lab_pin.sym} 1480 2110 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 1480 2080 0 0 {name=l232 lab=VSS}
T {nand nmos, two in series} 1500 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1880 2080 0 0 {name=Mf1 L=0.6 W=20 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1900 2050 0 0 {name=l233 lab=f1}
C {lab_pin.sym} 1860 2080 0 0 {name=l234 lab=vctrl}
C {lab_pin.sym} 1900 2110 0 0 {name=l235 lab=ftail}
C {lab_pin.sym} 1900 2080 0 0 {name=l236 lab=VSS}
T {native pair, input range down to 0.45 V} 1920 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2300 2080 0 0 {name=Mf2 L=0.6 W=20 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2320 2050 0 0 {name=l237 lab=dummy}
C {lab_pin.sym} 2280 2080 0 0 {name=l238 lab=dummy}
C {lab_pin.sym} 2320 2110 0 0 {name=l239 lab=ftail}
C {lab_pin.sym} 2320 2080 0 0 {name=l240 lab=VSS}
T {native pair} 2340 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2300 0 0 {name=Mf3 L=1 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2270 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 180 2300 0 0 {name=l242 lab=f1}
C {lab_pin.sym} 220 2330 0 0 {name=l243 lab=f1}
C {lab_pin.sym} 220 2300 0 0 {name=l244 lab=VDD}
T {mirror load} 240 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 2300 0 0 {name=Mf4 L=1 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 2270 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 600 2300 0 0 {name=l246 lab=f1}
C {lab_pin.sym} 640 2330 0 0 {name=l247 lab=dummy}
C {lab_pin.sym} 640 2300 0 0 {name=l248 lab=VDD}
T {mirror load, sources up to the tail current} 660 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2300 0 0 {name=Mft L=2 W=1 nf=1 mult=150 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2270 0 0 {name=l249 lab=ftail}
C {lab_pin.sym} 1020 2300 0 0 {name=l250 lab=nref}
C {lab_pin.sym} 1060 2330 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 1060 2300 0 0 {name=l252 lab=VSS}
T {tail 150 uA, covers a whole pump current at trim 11} 1080 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 2300 0 0 {name=Cdum model=cap_mim_m3_1 W=15 L=15 MF=4 spiceprefix=X}
C {lab_pin.sym} 1460 2270 0 0 {name=l253 lab=dummy}
C {lab_pin.sym} 1460 2330 0 0 {name=l254 lab=VSS}
T {1.84 pF holds dummy while one side runs alone on vctrl} 1500 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2300 0 0 {name=Mh1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2270 0 0 {name=l255 lab=h1}
C {lab_pin.sym} 1860 2300 0 0 {name=l256 lab=vctrl}
C {lab_pin.sym} 1900 2330 0 0 {name=l257 lab=htail}
C {lab_pin.sym} 1900 2300 0 0 {name=l258 lab=VSS}
T {high comparator, nmos pair for 1.2 V} 1920 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2300 0 0 {name=Mh2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2270 0 0 {name=l259 lab=ho}
C {lab_pin.sym} 2280 2300 0 0 {name=l260 lab=vref_hi}
C {lab_pin.sym} 2320 2330 0 0 {name=l261 lab=htail}
C {lab_pin.sym} 2320 2300 0 0 {name=l262 lab=VSS}
T {high comparator pair} 2340 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2520 0 0 {name=Mh3 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2490 0 0 {name=l263 lab=VDD}
C {lab_pin.sym} 180 2520 0 0 {name=l264 lab=h1}
C {lab_pin.sym} 220 2550 0 0 {name=l265 lab=h1}
C {lab_pin.sym} 220 2520 0 0 {name=l266 lab=VDD}
T {mirror load, L 2 for gain} 240 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 2520 0 0 {name=Mh4 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 2490 0 0 {name=l267 lab=VDD}
C {lab_pin.sym} 600 2520 0 0 {name=l268 lab=h1}
C {lab_pin.sym} 640 2550 0 0 {name=l269 lab=ho}
C {lab_pin.sym} 640 2520 0 0 {name=l270 lab=VDD}
T {mirror load} 660 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2520 0 0 {name=Mht L=2 W=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2490 0 0 {name=l271 lab=htail}
C {lab_pin.sym} 1020 2520 0 0 {name=l272 lab=nref}
C {lab_pin.sym} 1060 2550 0 0 {name=l273 lab=VSS}
C {lab_pin.sym} 1060 2520 0 0 {name=l274 lab=VSS}
T {tail 5 uA} 1080 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 2520 0 0 {name=Ml1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 2490 0 0 {name=l275 lab=ltail}
C {lab_pin.sym} 1440 2520 0 0 {name=l276 lab=vref_lo}
C {lab_pin.sym} 1480 2550 0 0 {name=l277 lab=l1}
C {lab_pin.sym} 1480 2520 0 0 {name=l278 lab=VDD}
T {low comparator, pmos pair for 0.5 V} 1500 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 2520 0 0 {name=Ml2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 2490 0 0 {name=l279 lab=ltail}
C {lab_pin.sym} 1860 2520 0 0 {name=l280 lab=vctrl}
C {lab_pin.sym} 1900 2550 0 0 {name=l281 lab=lo}
C {lab_pin.sym} 1900 2520 0 0 {name=l282 lab=VDD}
T {low comparator pair} 1920 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2520 0 0 {name=Ml3 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2490 0 0 {name=l283 lab=l1}
C {lab_pin.sym} 2280 2520 0 0 {name=l284 lab=l1}
C {lab_pin.sym} 2320 2550 0 0 {name=l285 lab=VSS}
C {lab_pin.sym} 2320 2520 0 0 {name=l286 lab=VSS}
T {mirror load, L 2 for gain} 2340 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2740 0 0 {name=Ml4 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2710 0 0 {name=l287 lab=lo}
C {lab_pin.sym} 180 2740 0 0 {name=l288 lab=l1}
C {lab_pin.sym} 220 2770 0 0 {name=l289 lab=VSS}
C {lab_pin.sym} 220 2740 0 0 {name=l290 lab=VSS}
T {mirror load} 240 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 2740 0 0 {name=Mlt L=1 W=5 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 2710 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 600 2740 0 0 {name=l292 lab=vbp}
C {lab_pin.sym} 640 2770 0 0 {name=l293 lab=ltail}
C {lab_pin.sym} 640 2740 0 0 {name=l294 lab=VDD}
T {tail 6 uA} 660 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2740 0 0 {name=Mh1op L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2710 0 0 {name=l295 lab=VDD}
C {lab_pin.sym} 1020 2740 0 0 {name=l296 lab=ho}
C {lab_pin.sym} 1060 2770 0 0 {name=l297 lab=hob}
C {lab_pin.sym} 1060 2740 0 0 {name=l298 lab=VDD}
T {threshold near 1 V, L 0.5 limits crowbar current} 1080 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2740 0 0 {name=Mh1on L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2710 0 0 {name=l299 lab=hob}
C {lab_pin.sym} 1440 2740 0 0 {name=l300 lab=ho}
C {lab_pin.sym} 1480 2770 0 0 {name=l301 lab=VSS}
C {lab_pin.sym} 1480 2740 0 0 {name=l302 lab=VSS}
T {nmos of the same inverter} 1500 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 2740 0 0 {name=Mh2op L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2710 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 1860 2740 0 0 {name=l304 lab=hob}
C {lab_pin.sym} 1900 2770 0 0 {name=l305 lab=vhigh}
C {lab_pin.sym} 1900 2740 0 0 {name=l306 lab=VDD}
T {inverter, pmos twice the nmos for equal edges} 1920 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2740 0 0 {name=Mh2on L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2710 0 0 {name=l307 lab=vhigh}
C {lab_pin.sym} 2280 2740 0 0 {name=l308 lab=hob}
C {lab_pin.sym} 2320 2770 0 0 {name=l309 lab=VSS}
C {lab_pin.sym} 2320 2740 0 0 {name=l310 lab=VSS}
T {nmos of the same inverter} 2340 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2960 0 0 {name=Ml1op L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2930 0 0 {name=l311 lab=VDD}
C {lab_pin.sym} 180 2960 0 0 {name=l312 lab=lo}
C {lab_pin.sym} 220 2990 0 0 {name=l313 lab=lob}
C {lab_pin.sym} 220 2960 0 0 {name=l314 lab=VDD}
T {L 0.5 limits crowbar current on the slow edge} 240 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2960 0 0 {name=Ml1on L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2930 0 0 {name=l315 lab=lob}
C {lab_pin.sym} 600 2960 0 0 {name=l316 lab=lo}
C {lab_pin.sym} 640 2990 0 0 {name=l317 lab=VSS}
C {lab_pin.sym} 640 2960 0 0 {name=l318 lab=VSS}
T {nmos of the same inverter} 660 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2960 0 0 {name=Ml2op L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2930 0 0 {name=l319 lab=VDD}
C {lab_pin.sym} 1020 2960 0 0 {name=l320 lab=lob}
C {lab_pin.sym} 1060 2990 0 0 {name=l321 lab=vlow}
C {lab_pin.sym} 1060 2960 0 0 {name=l322 lab=VDD}
T {inverter, pmos twice the nmos for equal edges} 1080 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2960 0 0 {name=Ml2on L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2930 0 0 {name=l323 lab=vlow}
C {lab_pin.sym} 1440 2960 0 0 {name=l324 lab=lob}
C {lab_pin.sym} 1480 2990 0 0 {name=l325 lab=VSS}
C {lab_pin.sym} 1480 2960 0 0 {name=l326 lab=VSS}
T {nmos of the same inverter} 1500 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 2960 0 0 {name=Mpep L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2930 0 0 {name=l327 lab=VDD}
C {lab_pin.sym} 1860 2960 0 0 {name=l328 lab=preset_en}
C {lab_pin.sym} 1900 2990 0 0 {name=l329 lab=preset_b}
C {lab_pin.sym} 1900 2960 0 0 {name=l330 lab=VDD}
T {inverter, pmos twice the nmos for equal edges} 1920 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2960 0 0 {name=Mpen L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2930 0 0 {name=l331 lab=preset_b}
C {lab_pin.sym} 2280 2960 0 0 {name=l332 lab=preset_en}
C {lab_pin.sym} 2320 2990 0 0 {name=l333 lab=VSS}
C {lab_pin.sym} 2320 2960 0 0 {name=l334 lab=VSS}
T {nmos of the same inverter} 2340 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3180 0 0 {name=Mpren L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3150 0 0 {name=l335 lab=vctrl}
C {lab_pin.sym} 180 3180 0 0 {name=l336 lab=preset_en}
C {lab_pin.sym} 220 3210 0 0 {name=l337 lab=vpreset}
C {lab_pin.sym} 220 3180 0 0 {name=l338 lab=VSS}
T {under 2 kohm from 0.85 to 1.10 V} 240 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 3180 0 0 {name=Mprep L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3150 0 0 {name=l339 lab=vpreset}
C {lab_pin.sym} 600 3180 0 0 {name=l340 lab=preset_b}
C {lab_pin.sym} 640 3210 0 0 {name=l341 lab=vctrl}
C {lab_pin.sym} 640 3180 0 0 {name=l342 lab=VDD}
T {pmos of the same transmission gate} 660 3120 0 0 0.2 0.2 {}
C {capa.sym} 1040 3180 0 0 {name=Cwire_vctrl m=1 value=10f}
C {lab_pin.sym} 1040 3150 0 0 {name=l343 lab=vctrl}
C {lab_pin.sym} 1040 3210 0 0 {name=l344 lab=VSS}
C {capa.sym} 1460 3180 0 0 {name=Cwire_dummy m=1 value=5f}
C {lab_pin.sym} 1460 3150 0 0 {name=l345 lab=dummy}
C {lab_pin.sym} 1460 3210 0 0 {name=l346 lab=VSS}
C {capa.sym} 1880 3180 0 0 {name=Cwire_upc m=1 value=5f}
C {lab_pin.sym} 1880 3150 0 0 {name=l347 lab=upc}
C {lab_pin.sym} 1880 3210 0 0 {name=l348 lab=VSS}
C {capa.sym} 2300 3180 0 0 {name=Cwire_dnc m=1 value=5f}
C {lab_pin.sym} 2300 3150 0 0 {name=l349 lab=dnc}
C {lab_pin.sym} 2300 3210 0 0 {name=l350 lab=VSS}
C {capa.sym} 200 3400 0 0 {name=Cwire_g_upv m=1 value=3f}
C {lab_pin.sym} 200 3370 0 0 {name=l351 lab=g_upv}
C {lab_pin.sym} 200 3430 0 0 {name=l352 lab=VSS}
C {capa.sym} 620 3400 0 0 {name=Cwire_g_upd m=1 value=3f}
C {lab_pin.sym} 620 3370 0 0 {name=l353 lab=g_upd}
C {lab_pin.sym} 620 3430 0 0 {name=l354 lab=VSS}
C {capa.sym} 1040 3400 0 0 {name=Cwire_g_dnv m=1 value=3f}
C {lab_pin.sym} 1040 3370 0 0 {name=l355 lab=g_dnv}
C {lab_pin.sym} 1040 3430 0 0 {name=l356 lab=VSS}
C {capa.sym} 1460 3400 0 0 {name=Cwire_g_dnd m=1 value=3f}
C {lab_pin.sym} 1460 3370 0 0 {name=l357 lab=g_dnd}
C {lab_pin.sym} 1460 3430 0 0 {name=l358 lab=VSS}
C {capa.sym} 1880 3400 0 0 {name=Cwire_iref m=1 value=10f}
C {lab_pin.sym} 1880 3370 0 0 {name=l359 lab=iref}
C {lab_pin.sym} 1880 3430 0 0 {name=l360 lab=VSS}
C {capa.sym} 2300 3400 0 0 {name=Cwire_nref m=1 value=5f}
C {lab_pin.sym} 2300 3370 0 0 {name=l361 lab=nref}
C {lab_pin.sym} 2300 3430 0 0 {name=l362 lab=VSS}
C {capa.sym} 200 3620 0 0 {name=Cwire_vbp m=1 value=10f}
C {lab_pin.sym} 200 3590 0 0 {name=l363 lab=vbp}
C {lab_pin.sym} 200 3650 0 0 {name=l364 lab=VSS}
C {capa.sym} 620 3620 0 0 {name=Cwire_vbn m=1 value=10f}
C {lab_pin.sym} 620 3590 0 0 {name=l365 lab=vbn}
C {lab_pin.sym} 620 3650 0 0 {name=l366 lab=VSS}
