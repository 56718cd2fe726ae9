v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d_a}
C {ipin.sym} -400 40 0 0 {name=p2 lab=d_b}
C {ipin.sym} -400 80 0 0 {name=p3 lab=sel}
C {ipin.sym} -400 120 0 0 {name=p4 lab=clk}
C {opin.sym} -400 160 0 0 {name=p5 lab=q}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
T {SELECT} -20 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=sel_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {minimum size, sel moves once an update} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=sel_b}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {minimum size} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=d_a}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=sel}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=data}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
T {minimum, the words settle some 5 ns before the fb fall} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l13 lab=data}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=sel_b}
C {lab_pin.sym} 20 570 0 0 {name=l15 lab=d_a}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=VDD}
T {as MN2} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l17 lab=d_b}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=sel_b}
C {lab_pin.sym} 20 830 0 0 {name=l19 lab=data}
C {lab_pin.sym} 20 800 0 0 {name=l20 lab=VSS}
T {as MN2} 40 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l21 lab=data}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=sel}
C {lab_pin.sym} 20 970 0 0 {name=l23 lab=d_b}
C {lab_pin.sym} 20 1000 0 0 {name=l24 lab=VDD}
T {as MN2} 40 950 0 0 0.2 0.2 {}
T {LOCAL CLOCK} 340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MP4 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l25 lab=clk_b}
C {lab_pin.sym} 340 0 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 380 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l28 lab=VDD}
T {drives MP12 and the second inverter} 400 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=MN4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l29 lab=clk_b}
C {lab_pin.sym} 340 200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 380 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l32 lab=VSS}
T {half of MP4} 400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 0 {name=MP5 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 430 0 0 {name=l33 lab=clk_d}
C {lab_pin.sym} 340 400 0 0 {name=l34 lab=clk_b}
C {lab_pin.sym} 380 370 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l36 lab=VDD}
T {drives the four clock devices of the first flop} 400 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=MN5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 570 0 0 {name=l37 lab=clk_d}
C {lab_pin.sym} 340 600 0 0 {name=l38 lab=clk_b}
C {lab_pin.sym} 380 630 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l40 lab=VSS}
T {half of MP5} 400 550 0 0 0.2 0.2 {}
T {FIRST FLOP, CATCHES ON THE FB FALL} 700 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l41 lab=catch_n}
C {lab_pin.sym} 700 0 0 0 {name=l42 lab=data}
C {lab_pin.sym} 740 30 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l44 lab=VSS}
T {minimum size} 760 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l45 lab=catch_x}
C {lab_pin.sym} 700 200 0 0 {name=l46 lab=clk_d}
C {lab_pin.sym} 740 230 0 0 {name=l47 lab=catch_n}
C {lab_pin.sym} 740 200 0 0 {name=l48 lab=VSS}
T {clock device next to the latch node, against charge sharing} 760 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=l49 lab=catch_x}
C {lab_pin.sym} 700 400 0 0 {name=l50 lab=data}
C {lab_pin.sym} 740 370 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 740 400 0 0 {name=l52 lab=VDD}
T {minimum size} 760 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MN8 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l53 lab=catch_y}
C {lab_pin.sym} 700 600 0 0 {name=l54 lab=clk_d}
C {lab_pin.sym} 740 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 740 600 0 0 {name=l56 lab=VSS}
T {weak, so catch_y falls only after MP10 is off at the fb rise} 760 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=MP7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 830 0 0 {name=l57 lab=catch_p}
C {lab_pin.sym} 700 800 0 0 {name=l58 lab=catch_x}
C {lab_pin.sym} 740 770 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 740 800 0 0 {name=l60 lab=VDD}
T {minimum size} 760 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1000 0 0 {name=MP8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1030 0 0 {name=l61 lab=catch_y}
C {lab_pin.sym} 700 1000 0 0 {name=l62 lab=clk_d}
C {lab_pin.sym} 740 970 0 0 {name=l63 lab=catch_p}
C {lab_pin.sym} 740 1000 0 0 {name=l64 lab=VDD}
T {minimum size} 760 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=MP9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1230 0 0 {name=l65 lab=catch_o}
C {lab_pin.sym} 700 1200 0 0 {name=l66 lab=catch_y}
C {lab_pin.sym} 740 1170 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 740 1200 0 0 {name=l68 lab=VDD}
T {minimum size} 760 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=MP10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1430 0 0 {name=l69 lab=caught}
C {lab_pin.sym} 700 1400 0 0 {name=l70 lab=clk_d}
C {lab_pin.sym} 740 1370 0 0 {name=l71 lab=catch_o}
C {lab_pin.sym} 740 1400 0 0 {name=l72 lab=VDD}
T {clock device next to the state node} 760 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l73 lab=caught}
C {lab_pin.sym} 1060 0 0 0 {name=l74 lab=catch_y}
C {lab_pin.sym} 1100 30 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l76 lab=VSS}
T {minimum size} 1120 -50 0 0 0.2 0.2 {}
T {SECOND LATCH, OPEN WHILE FB IS HIGH} 1420 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MP11 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l77 lab=apply_p}
C {lab_pin.sym} 1420 0 0 0 {name=l78 lab=caught}
C {lab_pin.sym} 1460 -30 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1460 0 0 0 {name=l80 lab=VDD}
T {two in series, for the PI input and its wiring} 1480 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=MP12 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l81 lab=q}
C {lab_pin.sym} 1420 200 0 0 {name=l82 lab=clk_b}
C {lab_pin.sym} 1460 170 0 0 {name=l83 lab=apply_p}
C {lab_pin.sym} 1460 200 0 0 {name=l84 lab=VDD}
T {clock devices next to q, which floats while fb is low} 1480 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=MN10 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l85 lab=q}
C {lab_pin.sym} 1420 400 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 1460 430 0 0 {name=l87 lab=apply_n}
C {lab_pin.sym} 1460 400 0 0 {name=l88 lab=VSS}
T {gated by fb itself, so it is off before the first flop moves} 1480 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=MN11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l89 lab=apply_n}
C {lab_pin.sym} 1420 600 0 0 {name=l90 lab=caught}
C {lab_pin.sym} 1460 630 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1460 600 0 0 {name=l92 lab=VSS}
T {half of MP11} 1480 550 0 0 0.2 0.2 {}
T {WIRING} 1780 -120 0 0 0.2 0.2 {}
C {capa.sym} 1800 0 0 0 {name=Cwire_catch m=1 value=0.5f}
C {lab_pin.sym} 1800 -30 0 0 {name=l93 lab=catch_y}
C {lab_pin.sym} 1800 30 0 0 {name=l94 lab=VSS}
C {capa.sym} 1800 200 0 0 {name=Cwire_caught m=1 value=0.5f}
C {lab_pin.sym} 1800 170 0 0 {name=l95 lab=caught}
C {lab_pin.sym} 1800 230 0 0 {name=l96 lab=VSS}
C {capa.sym} 1800 400 0 0 {name=Cwire_q m=1 value=2f}
C {lab_pin.sym} 1800 370 0 0 {name=l97 lab=q}
C {lab_pin.sym} 1800 430 0 0 {name=l98 lab=VSS}
