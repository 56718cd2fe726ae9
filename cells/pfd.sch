v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 40 0 0 {name=p2 lab=fb}
C {ipin.sym} -200 80 0 0 {name=p3 lab=rst}
C {opin.sym} -200 120 0 0 {name=p4 lab=up}
C {opin.sym} -200 160 0 0 {name=p5 lab=up_b}
C {opin.sym} -200 200 0 0 {name=p6 lab=dn}
C {opin.sym} -200 240 0 0 {name=p7 lab=dn_b}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -200 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=Mu1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=pu1}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=VDD}
T {precharge x while the input is low} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=Mu2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l5 lab=pu1}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=rsti}
C {lab_pin.sym} 640 130 0 0 {name=l7 lab=pu2}
C {lab_pin.sym} 640 100 0 0 {name=l8 lab=VDD}
T {blocks precharge during reset} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=Mu7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 0 {name=l9 lab=pu2}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 1060 130 0 0 {name=l11 lab=xu}
C {lab_pin.sym} 1060 100 0 0 {name=l12 lab=VDD}
T {blocks precharge while rst is high} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=Mu8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 0 {name=l13 lab=xu}
C {lab_pin.sym} 1440 100 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 1480 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1480 100 0 0 {name=l16 lab=VSS}
T {rst holds x low} 1500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=Mu3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 0 {name=l17 lab=xu}
C {lab_pin.sym} 1860 100 0 0 {name=l18 lab=rsti}
C {lab_pin.sym} 1900 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1900 100 0 0 {name=l20 lab=VSS}
T {reset discharges x, wide for a fast nmos edge in the reset loop} 1920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=Mu4 L=0.15 W=2.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 2280 100 0 0 {name=l22 lab=xu}
C {lab_pin.sym} 2320 130 0 0 {name=l23 lab=qbu}
C {lab_pin.sym} 2320 100 0 0 {name=l24 lab=VDD}
T {x low clears the flop. This pmos edge sets most of the reset width, because pmos edges spread less over the corners than nmos edges} 2340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=Mu5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l25 lab=qbu}
C {lab_pin.sym} 180 320 0 0 {name=l26 lab=ref}
C {lab_pin.sym} 220 350 0 0 {name=l27 lab=nu1}
C {lab_pin.sym} 220 320 0 0 {name=l28 lab=VSS}
T {rising input with x high sets the flop} 240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 320 0 0 {name=Mu6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l29 lab=nu1}
C {lab_pin.sym} 600 320 0 0 {name=l30 lab=xu}
C {lab_pin.sym} 640 350 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 640 320 0 0 {name=l32 lab=VSS}
T {stack of two, equal to the pull-up} 660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=Mukx1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 320 0 0 {name=l34 lab=xu}
C {lab_pin.sym} 1060 350 0 0 {name=l35 lab=xub}
C {lab_pin.sym} 1060 320 0 0 {name=l36 lab=VDD}
T {x keeper, forward} 1080 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 320 0 0 {name=Mukx1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 290 0 0 {name=l37 lab=xub}
C {lab_pin.sym} 1440 320 0 0 {name=l38 lab=xu}
C {lab_pin.sym} 1480 350 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1480 320 0 0 {name=l40 lab=VSS}
T {nmos of the same inverter} 1500 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 320 0 0 {name=Mukx2p L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 290 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1860 320 0 0 {name=l42 lab=xub}
C {lab_pin.sym} 1900 350 0 0 {name=l43 lab=xu}
C {lab_pin.sym} 1900 320 0 0 {name=l44 lab=VDD}
T {x keeper, weak feedback (L 1)} 1920 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 320 0 0 {name=Mukx2n L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 290 0 0 {name=l45 lab=xu}
C {lab_pin.sym} 2280 320 0 0 {name=l46 lab=xub}
C {lab_pin.sym} 2320 350 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2320 320 0 0 {name=l48 lab=VSS}
T {nmos of the same inverter} 2340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 540 0 0 {name=Muqp L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 180 540 0 0 {name=l50 lab=qbu}
C {lab_pin.sym} 220 570 0 0 {name=l51 lab=qu}
C {lab_pin.sym} 220 540 0 0 {name=l52 lab=VDD}
T {q drives the reset gate and the output split} 240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 540 0 0 {name=Muqn L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 510 0 0 {name=l53 lab=qu}
C {lab_pin.sym} 600 540 0 0 {name=l54 lab=qbu}
C {lab_pin.sym} 640 570 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 640 540 0 0 {name=l56 lab=VSS}
T {nmos of the same inverter, wide for the reset edge} 660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 540 0 0 {name=Mukqp L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 510 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1020 540 0 0 {name=l58 lab=qu}
C {lab_pin.sym} 1060 570 0 0 {name=l59 lab=qbu}
C {lab_pin.sym} 1060 540 0 0 {name=l60 lab=VDD}
T {qb keeper, weak feedback (L 1)} 1080 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 540 0 0 {name=Mukqn L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 510 0 0 {name=l61 lab=qbu}
C {lab_pin.sym} 1440 540 0 0 {name=l62 lab=qu}
C {lab_pin.sym} 1480 570 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1480 540 0 0 {name=l64 lab=VSS}
T {nmos of the same inverter} 1500 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 540 0 0 {name=Muap L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 510 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1860 540 0 0 {name=l66 lab=qu}
C {lab_pin.sym} 1900 570 0 0 {name=l67 lab=upa}
C {lab_pin.sym} 1900 540 0 0 {name=l68 lab=VDD}
T {true path, first of two stages. Wide, so upa settles well inside the reset pulse and the up pulse ends at the same time however long it was high} 1920 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 540 0 0 {name=Muan L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 510 0 0 {name=l69 lab=upa}
C {lab_pin.sym} 2280 540 0 0 {name=l70 lab=qu}
C {lab_pin.sym} 2320 570 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2320 540 0 0 {name=l72 lab=VSS}
T {nmos of the same inverter} 2340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 760 0 0 {name=Muop L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 730 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 180 760 0 0 {name=l74 lab=upa}
C {lab_pin.sym} 220 790 0 0 {name=l75 lab=up}
C {lab_pin.sym} 220 760 0 0 {name=l76 lab=VDD}
T {drives the pump's steering gates, sized for their larger drivers} 240 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 760 0 0 {name=Muon L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 730 0 0 {name=l77 lab=up}
C {lab_pin.sym} 600 760 0 0 {name=l78 lab=upa}
C {lab_pin.sym} 640 790 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 640 760 0 0 {name=l80 lab=VSS}
T {nmos of the same inverter} 660 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 760 0 0 {name=Mutn L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 730 0 0 {name=l81 lab=qu}
C {lab_pin.sym} 1020 760 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 1060 790 0 0 {name=l83 lab=upt}
C {lab_pin.sym} 1060 760 0 0 {name=l84 lab=VSS}
T {always on, stands in for the first inverter of the true path and scaled with it} 1080 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 760 0 0 {name=Mutp L=0.15 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 730 0 0 {name=l85 lab=upt}
C {lab_pin.sym} 1440 760 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1480 790 0 0 {name=l87 lab=qu}
C {lab_pin.sym} 1480 760 0 0 {name=l88 lab=VDD}
T {pmos of the same transmission gate} 1500 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 760 0 0 {name=Muobp L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 730 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1860 760 0 0 {name=l90 lab=upt}
C {lab_pin.sym} 1900 790 0 0 {name=l91 lab=up_b}
C {lab_pin.sym} 1900 760 0 0 {name=l92 lab=VDD}
T {same size as the true output} 1920 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 760 0 0 {name=Muobn L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 730 0 0 {name=l93 lab=up_b}
C {lab_pin.sym} 2280 760 0 0 {name=l94 lab=upt}
C {lab_pin.sym} 2320 790 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2320 760 0 0 {name=l96 lab=VSS}
T {nmos of the same inverter} 2340 700 0 0 0.2 0.2 {}
C {capa.sym} 200 980 0 0 {name=Cwire_xu m=1 value=2f}
C {lab_pin.sym} 200 950 0 0 {name=l97 lab=xu}
C {lab_pin.sym} 200 1010 0 0 {name=l98 lab=VSS}
C {capa.sym} 620 980 0 0 {name=Cwire_qbu m=1 value=2f}
C {lab_pin.sym} 620 950 0 0 {name=l99 lab=qbu}
C {lab_pin.sym} 620 1010 0 0 {name=l100 lab=VSS}
C {capa.sym} 1040 980 0 0 {name=Cwire_qu m=1 value=3f}
C {lab_pin.sym} 1040 950 0 0 {name=l101 lab=qu}
C {lab_pin.sym} 1040 1010 0 0 {name=l102 lab=VSS}
C {capa.sym} 1460 980 0 0 {name=Cwire_up m=1 value=10f}
C {lab_pin.sym} 1460 950 0 0 {name=l103 lab=up}
C {lab_pin.sym} 1460 1010 0 0 {name=l104 lab=VSS}
C {capa.sym} 1880 980 0 0 {name=Cwire_up_b m=1 value=10f}
C {lab_pin.sym} 1880 950 0 0 {name=l105 lab=up_b}
C {lab_pin.sym} 1880 1010 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 980 0 0 {name=Md1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 950 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 2280 980 0 0 {name=l108 lab=fb}
C {lab_pin.sym} 2320 1010 0 0 {name=l109 lab=pd1}
C {lab_pin.sym} 2320 980 0 0 {name=l110 lab=VDD}
T {precharge x while the input is low} 2340 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=Md2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l111 lab=pd1}
C {lab_pin.sym} 180 1200 0 0 {name=l112 lab=rsti}
C {lab_pin.sym} 220 1230 0 0 {name=l113 lab=pd2}
C {lab_pin.sym} 220 1200 0 0 {name=l114 lab=VDD}
T {blocks precharge during reset} 240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1200 0 0 {name=Md7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1170 0 0 {name=l115 lab=pd2}
C {lab_pin.sym} 600 1200 0 0 {name=l116 lab=rst}
C {lab_pin.sym} 640 1230 0 0 {name=l117 lab=xd}
C {lab_pin.sym} 640 1200 0 0 {name=l118 lab=VDD}
T {blocks precharge while rst is high} 660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=Md8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l119 lab=xd}
C {lab_pin.sym} 1020 1200 0 0 {name=l120 lab=rst}
C {lab_pin.sym} 1060 1230 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1060 1200 0 0 {name=l122 lab=VSS}
T {rst holds x low} 1080 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1200 0 0 {name=Md3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 0 {name=l123 lab=xd}
C {lab_pin.sym} 1440 1200 0 0 {name=l124 lab=rsti}
C {lab_pin.sym} 1480 1230 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1480 1200 0 0 {name=l126 lab=VSS}
T {reset discharges x, wide for a fast nmos edge in the reset loop} 1500 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1200 0 0 {name=Md4 L=0.15 W=2.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1860 1200 0 0 {name=l128 lab=xd}
C {lab_pin.sym} 1900 1230 0 0 {name=l129 lab=qbd}
C {lab_pin.sym} 1900 1200 0 0 {name=l130 lab=VDD}
T {x low clears the flop and sets the reset width, as Mu4} 1920 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1200 0 0 {name=Md5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 0 {name=l131 lab=qbd}
C {lab_pin.sym} 2280 1200 0 0 {name=l132 lab=fb}
C {lab_pin.sym} 2320 1230 0 0 {name=l133 lab=nd1}
C {lab_pin.sym} 2320 1200 0 0 {name=l134 lab=VSS}
T {rising input with x high sets the flop} 2340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1420 0 0 {name=Md6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1390 0 0 {name=l135 lab=nd1}
C {lab_pin.sym} 180 1420 0 0 {name=l136 lab=xd}
C {lab_pin.sym} 220 1450 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 220 1420 0 0 {name=l138 lab=VSS}
T {stack of two, equal to the pull-up} 240 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1420 0 0 {name=Mdkx1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1390 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 600 1420 0 0 {name=l140 lab=xd}
C {lab_pin.sym} 640 1450 0 0 {name=l141 lab=xdb}
C {lab_pin.sym} 640 1420 0 0 {name=l142 lab=VDD}
T {x keeper, forward} 660 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1420 0 0 {name=Mdkx1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1390 0 0 {name=l143 lab=xdb}
C {lab_pin.sym} 1020 1420 0 0 {name=l144 lab=xd}
C {lab_pin.sym} 1060 1450 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 1060 1420 0 0 {name=l146 lab=VSS}
T {nmos of the same inverter} 1080 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1420 0 0 {name=Mdkx2p L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1390 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1440 1420 0 0 {name=l148 lab=xdb}
C {lab_pin.sym} 1480 1450 0 0 {name=l149 lab=xd}
C {lab_pin.sym} 1480 1420 0 0 {name=l150 lab=VDD}
T {x keeper, weak feedback (L 1)} 1500 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1420 0 0 {name=Mdkx2n L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1390 0 0 {name=l151 lab=xd}
C {lab_pin.sym} 1860 1420 0 0 {name=l152 lab=xdb}
C {lab_pin.sym} 1900 1450 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1900 1420 0 0 {name=l154 lab=VSS}
T {nmos of the same inverter} 1920 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1420 0 0 {name=Mdqp L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1390 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 2280 1420 0 0 {name=l156 lab=qbd}
C {lab_pin.sym} 2320 1450 0 0 {name=l157 lab=qd}
C {lab_pin.sym} 2320 1420 0 0 {name=l158 lab=VDD}
T {q drives the reset gate and the output split} 2340 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1640 0 0 {name=Mdqn L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1610 0 0 {name=l159 lab=qd}
C {lab_pin.sym} 180 1640 0 0 {name=l160 lab=qbd}
C {lab_pin.sym} 220 1670 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 220 1640 0 0 {name=l162 lab=VSS}
T {nmos of the same inverter, wide for the reset edge} 240 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1640 0 0 {name=Mdkqp L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1610 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 600 1640 0 0 {name=l164 lab=qd}
C {lab_pin.sym} 640 1670 0 0 {name=l165 lab=qbd}
C {lab_pin.sym} 640 1640 0 0 {name=l166 lab=VDD}
T {qb keeper, weak feedback (L 1)} 660 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1640 0 0 {name=Mdkqn L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1610 0 0 {name=l167 lab=qbd}
C {lab_pin.sym} 1020 1640 0 0 {name=l168 lab=qd}
C {lab_pin.sym} 1060 1670 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 1060 1640 0 0 {name=l170 lab=VSS}
T {nmos of the same inverter} 1080 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1640 0 0 {name=Mdap L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1610 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 1440 1640 0 0 {name=l172 lab=qd}
C {lab_pin.sym} 1480 1670 0 0 {name=l173 lab=dna}
C {lab_pin.sym} 1480 1640 0 0 {name=l174 lab=VDD}
T {true path, first of two stages, wide as Muap} 1500 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1640 0 0 {name=Mdan L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1610 0 0 {name=l175 lab=dna}
C {lab_pin.sym} 1860 1640 0 0 {name=l176 lab=qd}
C {lab_pin.sym} 1900 1670 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 1900 1640 0 0 {name=l178 lab=VSS}
T {nmos of the same inverter} 1920 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1640 0 0 {name=Mdop L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1610 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 2280 1640 0 0 {name=l180 lab=dna}
C {lab_pin.sym} 2320 1670 0 0 {name=l181 lab=dn}
C {lab_pin.sym} 2320 1640 0 0 {name=l182 lab=VDD}
T {drives the pump's steering gates, sized for their larger drivers} 2340 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1860 0 0 {name=Mdon L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1830 0 0 {name=l183 lab=dn}
C {lab_pin.sym} 180 1860 0 0 {name=l184 lab=dna}
C {lab_pin.sym} 220 1890 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 220 1860 0 0 {name=l186 lab=VSS}
T {nmos of the same inverter} 240 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1860 0 0 {name=Mdtn L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1830 0 0 {name=l187 lab=qd}
C {lab_pin.sym} 600 1860 0 0 {name=l188 lab=VDD}
C {lab_pin.sym} 640 1890 0 0 {name=l189 lab=dnt}
C {lab_pin.sym} 640 1860 0 0 {name=l190 lab=VSS}
T {always on, stands in for the first inverter of the true path and scaled with it} 660 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1860 0 0 {name=Mdtp L=0.15 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 0 {name=l191 lab=dnt}
C {lab_pin.sym} 1020 1860 0 0 {name=l192 lab=VSS}
C {lab_pin.sym} 1060 1890 0 0 {name=l193 lab=qd}
C {lab_pin.sym} 1060 1860 0 0 {name=l194 lab=VDD}
T {pmos of the same transmission gate} 1080 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1860 0 0 {name=Mdobp L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1830 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 1440 1860 0 0 {name=l196 lab=dnt}
C {lab_pin.sym} 1480 1890 0 0 {name=l197 lab=dn_b}
C {lab_pin.sym} 1480 1860 0 0 {name=l198 lab=VDD}
T {same size as the true output} 1500 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1860 0 0 {name=Mdobn L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1830 0 0 {name=l199 lab=dn_b}
C {lab_pin.sym} 1860 1860 0 0 {name=l200 lab=dnt}
C {lab_pin.sym} 1900 1890 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 1900 1860 0 0 {name=l202 lab=VSS}
T {nmos of the same inverter} 1920 1800 0 0 0.2 0.2 {}
C {capa.sym} 2300 1860 0 0 {name=Cwire_xd m=1 value=2f}
C {lab_pin.sym} 2300 1830 0 0 {name=l203 lab=xd}
C {lab_pin.sym} 2300 1890 0 0 {name=l204 lab=VSS}
C {capa.sym} 200 2080 0 0 {name=Cwire_qbd m=1 value=2f}
C {lab_pin.sym} 200 2050 0 0 {name=l205 lab=qbd}
C {lab_pin.sym} 200 2110 0 0 {name=l206 lab=VSS}
C {capa.sym} 620 2080 0 0 {name=Cwire_qd m=1 value=3f}
C {lab_pin.sym} 620 2050 0 0 {name=l207 lab=qd}
C {lab_pin.sym} 620 2110 0 0 {name=l208 lab=VSS}
C {capa.sym} 1040 2080 0 0 {name=Cwire_dn m=1 value=10f}
C {lab_pin.sym} 1040 2050 0 0 {name=l209 lab=dn}
C {lab_pin.sym} 1040 2110 0 0 {name=l210 lab=VSS}
C {capa.sym} 1460 2080 0 0 {name=Cwire_dn_b m=1 value=10f}
C {lab_pin.sym} 1460 2050 0 0 {name=l211 lab=dn_b}
C {lab_pin.sym} 1460 2110 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1880 2080 0 0 {name=Mrapa L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2050 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 1860 2080 0 0 {name=l214 lab=qu}
C {lab_pin.sym} 1900 2110 0 0 {name=l215 lab=rsa}
C {lab_pin.sym} 1900 2080 0 0 {name=l216 lab=VDD}
T {both flops set} 1920 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2080 0 0 {name=Mrapb L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2050 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 2280 2080 0 0 {name=l218 lab=qd}
C {lab_pin.sym} 2320 2110 0 0 {name=l219 lab=rsa}
C {lab_pin.sym} 2320 2080 0 0 {name=l220 lab=VDD}
T {nand pmos, in parallel} 2340 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2300 0 0 {name=Mrana L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2270 0 0 {name=l221 lab=rsa}
C {lab_pin.sym} 180 2300 0 0 {name=l222 lab=qu}
C {lab_pin.sym} 220 2330 0 0 {name=l223 lab=ra_s}
C {lab_pin.sym} 220 2300 0 0 {name=l224 lab=VSS}
T {nand nmos, two in series, wide for the reset edge} 240 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2300 0 0 {name=Mranb L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2270 0 0 {name=l225 lab=ra_s}
C {lab_pin.sym} 600 2300 0 0 {name=l226 lab=qd}
C {lab_pin.sym} 640 2330 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 640 2300 0 0 {name=l228 lab=VSS}
T {nand nmos, two in series, wide for the reset edge} 660 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2300 0 0 {name=Mrip L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2270 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 1020 2300 0 0 {name=l230 lab=rsa}
C {lab_pin.sym} 1060 2330 0 0 {name=l231 lab=rsti}
C {lab_pin.sym} 1060 2300 0 0 {name=l232 lab=VDD}
T {drives both flops' reset} 1080 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2300 0 0 {name=Mrin L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2270 0 0 {name=l233 lab=rsti}
C {lab_pin.sym} 1440 2300 0 0 {name=l234 lab=rsa}
C {lab_pin.sym} 1480 2330 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 1480 2300 0 0 {name=l236 lab=VSS}
T {nmos of the same inverter} 1500 2240 0 0 0.2 0.2 {}
C {capa.sym} 1880 2300 0 0 {name=Cwire_rsti m=1 value=5f}
C {lab_pin.sym} 1880 2270 0 0 {name=l237 lab=rsti}
C {lab_pin.sym} 1880 2330 0 0 {name=l238 lab=VSS}
