v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {LIMITING PREAMPLIFIER} -20 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=8.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mid_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {switches fully on a 300 mV input, so a sine leaves as a square} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN2 L=0.15 W=8.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=mid_p}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {matched to MN1} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN3 L=0.5 W=3.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
T {gate on en, so the tail is off when en = 0, long for less spread} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R1 W=1.0 L=4.875 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 0 630 0 0 {name=l14 lab=mid_p}
C {lab_pin.sym} -20 600 0 0 {name=l15 lab=VSS}
T {1.5 kohm, so the common mode stays high enough for the second stage's tail} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R2 W=1.0 L=4.875 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 0 830 0 0 {name=l17 lab=mid_n}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=VSS}
T {matched to R1} 40 750 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=Cwire_pre_p m=1 value=1f}
C {lab_pin.sym} 0 970 0 0 {name=l19 lab=pre_p}
C {lab_pin.sym} 0 1030 0 0 {name=l20 lab=VSS}
C {capa.sym} 0 1200 0 0 {name=Cwire_pre_n m=1 value=1f}
C {lab_pin.sym} 0 1170 0 0 {name=l21 lab=pre_n}
C {lab_pin.sym} 0 1230 0 0 {name=l22 lab=VSS}
T {SELF-BIASED INVERTER, P SIDE} 340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l23 lab=gate_p}
C {lab_pin.sym} 360 30 0 0 {name=l24 lab=pre_p}
T {72 fF, bottom plate on the preamplifier side} 400 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 360 200 0 0 {name=R3 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 170 0 0 {name=l25 lab=amp_p}
C {lab_pin.sym} 360 230 0 0 {name=l26 lab=gate_p}
C {lab_pin.sym} 340 200 0 0 {name=l27 lab=VSS}
T {150 kohm holds the gate at the trip point} 400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 0 {name=MP2 L=0.15 W=4.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 430 0 0 {name=l28 lab=amp_p}
C {lab_pin.sym} 340 400 0 0 {name=l29 lab=gate_p}
C {lab_pin.sym} 380 370 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l31 lab=VDD}
T {2x nmos for a trip near mid-rail} 400 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=MN4 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 570 0 0 {name=l32 lab=amp_p}
C {lab_pin.sym} 340 600 0 0 {name=l33 lab=gate_p}
C {lab_pin.sym} 380 630 0 0 {name=l34 lab=foot_p}
C {lab_pin.sym} 380 600 0 0 {name=l35 lab=VSS}
T {sized for a 150 ps segment at ss_hot} 400 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=MN5 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 770 0 0 {name=l36 lab=foot_p}
C {lab_pin.sym} 340 800 0 0 {name=l37 lab=en}
C {lab_pin.sym} 380 830 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 380 800 0 0 {name=l39 lab=VSS}
T {footer cuts the bias current when en = 0} 400 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1000 0 0 {name=MP3 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1030 0 0 {name=l40 lab=square_p}
C {lab_pin.sym} 340 1000 0 0 {name=l41 lab=amp_p}
C {lab_pin.sym} 380 970 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l43 lab=VDD}
T {squares the gain stage output} 400 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1200 0 0 {name=MN6 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1170 0 0 {name=l44 lab=square_p}
C {lab_pin.sym} 340 1200 0 0 {name=l45 lab=amp_p}
C {lab_pin.sym} 380 1230 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 380 1200 0 0 {name=l47 lab=VSS}
T {ratio set for 50 % duty at tt} 400 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1400 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1430 0 0 {name=l48 lab=square_n}
C {lab_pin.sym} 340 1400 0 0 {name=l49 lab=square_p}
C {lab_pin.sym} 380 1370 0 0 {name=l50 lab=cross_supply}
C {lab_pin.sym} 380 1400 0 0 {name=l51 lab=VDD}
T {weak cross-coupling makes the two sides cross at mid-cycle, which sets the duty} 400 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l52 lab=square_n}
C {lab_pin.sym} 700 0 0 0 {name=l53 lab=square_p}
C {lab_pin.sym} 740 30 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l55 lab=VSS}
T {one third of the square inverter, so a short pulse still flips it} 760 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MP5 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l56 lab=gated}
C {lab_pin.sym} 700 200 0 0 {name=l57 lab=square_p}
C {lab_pin.sym} 740 170 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 740 200 0 0 {name=l59 lab=VDD}
T {nand with en, sized to match the output stage} 760 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MP6 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=l60 lab=gated}
C {lab_pin.sym} 700 400 0 0 {name=l61 lab=en}
C {lab_pin.sym} 740 370 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 740 400 0 0 {name=l63 lab=VDD}
T {holds gated high, so out is low when en = 0} 760 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MN8 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l64 lab=gated}
C {lab_pin.sym} 700 600 0 0 {name=l65 lab=square_p}
C {lab_pin.sym} 740 630 0 0 {name=l66 lab=stack}
C {lab_pin.sym} 740 600 0 0 {name=l67 lab=VSS}
T {2x for the series stack} 760 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MN9 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l68 lab=stack}
C {lab_pin.sym} 700 800 0 0 {name=l69 lab=en}
C {lab_pin.sym} 740 830 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 740 800 0 0 {name=l71 lab=VSS}
T {as MN8} 760 750 0 0 0.2 0.2 {}
C {capa.sym} 720 1000 0 0 {name=Cwire_gate_p m=1 value=1f}
C {lab_pin.sym} 720 970 0 0 {name=l72 lab=gate_p}
C {lab_pin.sym} 720 1030 0 0 {name=l73 lab=VSS}
C {capa.sym} 720 1200 0 0 {name=Cwire_amp_p m=1 value=1f}
C {lab_pin.sym} 720 1170 0 0 {name=l74 lab=amp_p}
C {lab_pin.sym} 720 1230 0 0 {name=l75 lab=VSS}
C {capa.sym} 720 1400 0 0 {name=Cwire_square_p m=1 value=1f}
C {lab_pin.sym} 720 1370 0 0 {name=l76 lab=square_p}
C {lab_pin.sym} 720 1430 0 0 {name=l77 lab=VSS}
T {SELF-BIASED INVERTER, N SIDE} 1060 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l78 lab=gate_n}
C {lab_pin.sym} 1080 30 0 0 {name=l79 lab=pre_n}
C {sky130_fd_pr/res_xhigh_po.sym} 1080 200 0 0 {name=R4 W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 170 0 0 {name=l80 lab=amp_n}
C {lab_pin.sym} 1080 230 0 0 {name=l81 lab=gate_n}
C {lab_pin.sym} 1060 200 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 400 0 0 {name=MP12 L=0.15 W=4.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 430 0 0 {name=l83 lab=amp_n}
C {lab_pin.sym} 1060 400 0 0 {name=l84 lab=gate_n}
C {lab_pin.sym} 1100 370 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1100 400 0 0 {name=l86 lab=VDD}
T {as MP2} 1120 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=MN14 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l87 lab=amp_n}
C {lab_pin.sym} 1060 600 0 0 {name=l88 lab=gate_n}
C {lab_pin.sym} 1100 630 0 0 {name=l89 lab=foot_n}
C {lab_pin.sym} 1100 600 0 0 {name=l90 lab=VSS}
T {as MN4} 1120 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 800 0 0 {name=MN15 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 0 {name=l91 lab=foot_n}
C {lab_pin.sym} 1060 800 0 0 {name=l92 lab=en}
C {lab_pin.sym} 1100 830 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1100 800 0 0 {name=l94 lab=VSS}
T {as MN5} 1120 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1000 0 0 {name=MP13 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1030 0 0 {name=l95 lab=square_n}
C {lab_pin.sym} 1060 1000 0 0 {name=l96 lab=amp_n}
C {lab_pin.sym} 1100 970 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1100 1000 0 0 {name=l98 lab=VDD}
T {as MP3} 1120 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1200 0 0 {name=MN16 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 0 {name=l99 lab=square_n}
C {lab_pin.sym} 1060 1200 0 0 {name=l100 lab=amp_n}
C {lab_pin.sym} 1100 1230 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 1100 1200 0 0 {name=l102 lab=VSS}
T {as MN6} 1120 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1400 0 0 {name=MP14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1430 0 0 {name=l103 lab=square_p}
C {lab_pin.sym} 1060 1400 0 0 {name=l104 lab=square_n}
C {lab_pin.sym} 1100 1370 0 0 {name=l105 lab=cross_supply}
C {lab_pin.sym} 1100 1400 0 0 {name=l106 lab=VDD}
T {as MP4} 1120 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MN17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l107 lab=square_p}
C {lab_pin.sym} 1420 0 0 0 {name=l108 lab=square_n}
C {lab_pin.sym} 1460 30 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l110 lab=VSS}
T {as MN7} 1480 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=MP15 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1420 200 0 0 {name=l112 lab=square_n}
C {lab_pin.sym} 1460 170 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1460 200 0 0 {name=l114 lab=VDD}
T {gate load only, as MP5} 1480 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=MN18 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l116 lab=square_n}
C {lab_pin.sym} 1460 430 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1460 400 0 0 {name=l118 lab=VSS}
T {gate load only, so square_n is loaded like square_p} 1480 350 0 0 0.2 0.2 {}
C {capa.sym} 1440 600 0 0 {name=Cwire_gate_n m=1 value=1f}
C {lab_pin.sym} 1440 570 0 0 {name=l119 lab=gate_n}
C {lab_pin.sym} 1440 630 0 0 {name=l120 lab=VSS}
C {capa.sym} 1440 800 0 0 {name=Cwire_amp_n m=1 value=1f}
C {lab_pin.sym} 1440 770 0 0 {name=l121 lab=amp_n}
C {lab_pin.sym} 1440 830 0 0 {name=l122 lab=VSS}
C {capa.sym} 1440 1000 0 0 {name=Cwire_square_n m=1 value=1f}
C {lab_pin.sym} 1440 970 0 0 {name=l123 lab=square_n}
C {lab_pin.sym} 1440 1030 0 0 {name=l124 lab=VSS}
T {DISABLE} 1780 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l125 lab=en_b}
C {lab_pin.sym} 1780 0 0 0 {name=l126 lab=en}
C {lab_pin.sym} 1820 -30 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l128 lab=VDD}
T {minimum size, en is static} 1840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l129 lab=en_b}
C {lab_pin.sym} 1780 200 0 0 {name=l130 lab=en}
C {lab_pin.sym} 1820 230 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l132 lab=VSS}
T {minimum size} 1840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MP22 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l133 lab=cross_supply}
C {lab_pin.sym} 1780 400 0 0 {name=l134 lab=en_b}
C {lab_pin.sym} 1820 370 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 1820 400 0 0 {name=l136 lab=VDD}
T {opens the cross-coupling when en = 0, because both square nodes then sit low and would fight it} 1840 350 0 0 0.2 0.2 {}
T {OUTPUT} 2140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=MP20 L=0.15 W=4.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 30 0 0 {name=l137 lab=out}
C {lab_pin.sym} 2140 0 0 0 {name=l138 lab=gated}
C {lab_pin.sym} 2180 -30 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l140 lab=VDD}
T {drives the first divider clock and 5 fF of wire} 2200 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 200 0 0 {name=MN20 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 170 0 0 {name=l141 lab=out}
C {lab_pin.sym} 2140 200 0 0 {name=l142 lab=gated}
C {lab_pin.sym} 2180 230 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2180 200 0 0 {name=l144 lab=VSS}
T {half of MP20 for equal edges} 2200 150 0 0 0.2 0.2 {}
C {capa.sym} 2160 400 0 0 {name=Cwire_out m=1 value=5f}
C {lab_pin.sym} 2160 370 0 0 {name=l145 lab=out}
C {lab_pin.sym} 2160 430 0 0 {name=l146 lab=VSS}
T {SECOND GAIN STAGE} 2580 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MN10 L=0.15 W=8.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l147 lab=pre_n}
C {lab_pin.sym} 2580 0 0 0 {name=l148 lab=mid_p}
C {lab_pin.sym} 2620 30 0 0 {name=l149 lab=tail2}
C {lab_pin.sym} 2620 0 0 0 {name=l150 lab=VSS}
T {second stage, because the first alone left a 90 mV half-cycle at a sign change too small to switch the inverters at slow_cold} 2640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MN11 L=0.15 W=8.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l151 lab=pre_p}
C {lab_pin.sym} 2580 200 0 0 {name=l152 lab=mid_n}
C {lab_pin.sym} 2620 230 0 0 {name=l153 lab=tail2}
C {lab_pin.sym} 2620 200 0 0 {name=l154 lab=VSS}
T {matched to MN10} 2640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MN13 L=0.5 W=3.0 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 370 0 0 {name=l155 lab=tail2}
C {lab_pin.sym} 2580 400 0 0 {name=l156 lab=en}
C {lab_pin.sym} 2620 430 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 2620 400 0 0 {name=l158 lab=VSS}
T {twice MN3, because its drain falls to about 0.2 V while the first stage crosses over and the current would sag} 2640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 600 0 0 {name=R5 W=1.0 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 570 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 2600 630 0 0 {name=l160 lab=pre_p}
C {lab_pin.sym} 2580 600 0 0 {name=l161 lab=VSS}
T {2 kohm load} 2640 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 800 0 0 {name=R6 W=1.0 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 770 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 2600 830 0 0 {name=l163 lab=pre_n}
C {lab_pin.sym} 2580 800 0 0 {name=l164 lab=VSS}
T {matched to R5} 2640 750 0 0 0.2 0.2 {}
C {capa.sym} 2600 1000 0 0 {name=Cwire_mid_p m=1 value=1f}
C {lab_pin.sym} 2600 970 0 0 {name=l165 lab=mid_p}
C {lab_pin.sym} 2600 1030 0 0 {name=l166 lab=VSS}
C {capa.sym} 2600 1200 0 0 {name=Cwire_mid_n m=1 value=1f}
C {lab_pin.sym} 2600 1170 0 0 {name=l167 lab=mid_n}
C {lab_pin.sym} 2600 1230 0 0 {name=l168 lab=VSS}
