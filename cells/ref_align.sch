v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=rst_div}
C {ipin.sym} -400 80 0 0 {name=p3 lab=rep_a}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ref_match}
C {opin.sym} -400 160 0 0 {name=p5 lab=rst_release}
C {opin.sym} -400 200 0 0 {name=p6 lab=ref_start}
C {opin.sym} -400 240 0 0 {name=p7 lab=replica_rst}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
T {RELEASE FLOP} -20 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=release_s1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst_div}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {rst_div is static, minimum drive} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=release_n1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=release_s1}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VDD}
T {input latch open while ref is low} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=release_n1}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=rst_div}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
T {half of MP1} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP3 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l13 lab=release_n2}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 20 570 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=VDD}
T {precharge while ref is low} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l17 lab=release_n2}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=release_n1}
C {lab_pin.sym} 20 830 0 0 {name=l19 lab=release_s2}
C {lab_pin.sym} 20 800 0 0 {name=l20 lab=VSS}
T {discharges on the ref rise once rst_div is low} 40 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l21 lab=release_s2}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 20 1030 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l24 lab=VSS}
T {as MN2} 40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP4 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l25 lab=release_b}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=release_n2}
C {lab_pin.sym} 20 1170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l28 lab=VDD}
T {raises release_b, so rst_release falls on the ref rise} 40 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MN4 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l29 lab=release_b}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=ref}
C {lab_pin.sym} 20 1430 0 0 {name=l31 lab=release_s3}
C {lab_pin.sym} 20 1400 0 0 {name=l32 lab=VSS}
T {clock device next to the output node} 40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MN5 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l33 lab=release_s3}
C {lab_pin.sym} 340 0 0 0 {name=l34 lab=release_n2}
C {lab_pin.sym} 380 30 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l36 lab=VSS}
T {as MN4} 400 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=MP5 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l37 lab=rst_release}
C {lab_pin.sym} 340 200 0 0 {name=l38 lab=release_b}
C {lab_pin.sym} 380 170 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l40 lab=VDD}
T {drives the three divider reset inputs} 400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=MN6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 370 0 0 {name=l41 lab=rst_release}
C {lab_pin.sym} 340 400 0 0 {name=l42 lab=release_b}
C {lab_pin.sym} 380 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l44 lab=VSS}
T {half of MP5} 400 350 0 0 0.2 0.2 {}
T {REPLICA FRONT} 700 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l45 lab=front1}
C {lab_pin.sym} 700 0 0 0 {name=l46 lab=ref}
C {lab_pin.sym} 740 -30 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 740 0 0 0 {name=l48 lab=VDD}
T {the inverters track the release flop and the converter over the corners} 760 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l49 lab=front1}
C {lab_pin.sym} 700 200 0 0 {name=l50 lab=ref}
C {lab_pin.sym} 740 230 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 740 200 0 0 {name=l52 lab=VSS}
T {as MP11} 760 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MP12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=l53 lab=front2}
C {lab_pin.sym} 700 400 0 0 {name=l54 lab=front1}
C {lab_pin.sym} 740 370 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 740 400 0 0 {name=l56 lab=VDD}
T {as MP11} 760 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l57 lab=front2}
C {lab_pin.sym} 700 600 0 0 {name=l58 lab=front1}
C {lab_pin.sym} 740 630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 740 600 0 0 {name=l60 lab=VSS}
T {as MP11} 760 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=MP13 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 830 0 0 {name=l61 lab=front3}
C {lab_pin.sym} 700 800 0 0 {name=l62 lab=front2}
C {lab_pin.sym} 740 770 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 740 800 0 0 {name=l64 lab=VDD}
T {drives the RC stage} 760 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=MN13 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l65 lab=front3}
C {lab_pin.sym} 700 1000 0 0 {name=l66 lab=front2}
C {lab_pin.sym} 740 1030 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 740 1000 0 0 {name=l68 lab=VSS}
T {as MP13} 760 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=MP14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1230 0 0 {name=l69 lab=front4}
C {lab_pin.sym} 700 1200 0 0 {name=l70 lab=front_rc}
C {lab_pin.sym} 740 1170 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 740 1200 0 0 {name=l72 lab=VDD}
T {senses the RC node} 760 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=MN14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1370 0 0 {name=l73 lab=front4}
C {lab_pin.sym} 700 1400 0 0 {name=l74 lab=front_rc}
C {lab_pin.sym} 740 1430 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 740 1400 0 0 {name=l76 lab=VSS}
T {as MP14} 760 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MP15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l77 lab=front5}
C {lab_pin.sym} 1060 0 0 0 {name=l78 lab=front4}
C {lab_pin.sym} 1100 -30 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1100 0 0 0 {name=l80 lab=VDD}
T {restores the edge rate before the output stage} 1120 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=MN15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l81 lab=front5}
C {lab_pin.sym} 1060 200 0 0 {name=l82 lab=front4}
C {lab_pin.sym} 1100 230 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1100 200 0 0 {name=l84 lab=VSS}
T {as MP15} 1120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 400 0 0 {name=MP16 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 430 0 0 {name=l85 lab=ref_start}
C {lab_pin.sym} 1060 400 0 0 {name=l86 lab=front5}
C {lab_pin.sym} 1100 370 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1100 400 0 0 {name=l88 lab=VDD}
T {the converter's nand output stage, so ref_start has the edges of pi_clk} 1120 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 600 0 0 {name=MP17 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 630 0 0 {name=l89 lab=ref_start}
C {lab_pin.sym} 1060 600 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1100 570 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1100 600 0 0 {name=l92 lab=VDD}
T {off, the converter's enable device} 1120 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 800 0 0 {name=MN16 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 0 {name=l93 lab=ref_start}
C {lab_pin.sym} 1060 800 0 0 {name=l94 lab=front5}
C {lab_pin.sym} 1100 830 0 0 {name=l95 lab=front_s}
C {lab_pin.sym} 1100 800 0 0 {name=l96 lab=VSS}
T {2x for the series stack, as in the converter} 1120 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1000 0 0 {name=MN17 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 970 0 0 {name=l97 lab=front_s}
C {lab_pin.sym} 1060 1000 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 1100 1030 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1100 1000 0 0 {name=l100 lab=VSS}
T {on, the converter's enable device} 1120 950 0 0 0.2 0.2 {}
T {REPLICA RESET} 1420 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MP21 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l101 lab=idle_s}
C {lab_pin.sym} 1420 0 0 0 {name=l102 lab=rep_a}
C {lab_pin.sym} 1460 -30 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1460 0 0 0 {name=l104 lab=VDD}
T {idle is high once the first and last replica stages are low} 1480 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=MP22 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l105 lab=idle}
C {lab_pin.sym} 1420 200 0 0 {name=l106 lab=ref_match}
C {lab_pin.sym} 1460 170 0 0 {name=l107 lab=idle_s}
C {lab_pin.sym} 1460 200 0 0 {name=l108 lab=VDD}
T {as MP21} 1480 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=MN21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l109 lab=idle}
C {lab_pin.sym} 1420 400 0 0 {name=l110 lab=rep_a}
C {lab_pin.sym} 1460 430 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1460 400 0 0 {name=l112 lab=VSS}
T {minimum size} 1480 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=MN22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l113 lab=idle}
C {lab_pin.sym} 1420 600 0 0 {name=l114 lab=ref_match}
C {lab_pin.sym} 1460 630 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1460 600 0 0 {name=l116 lab=VSS}
T {minimum size} 1480 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 800 0 0 {name=MP23 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 830 0 0 {name=l117 lab=reset_s}
C {lab_pin.sym} 1420 800 0 0 {name=l118 lab=ref_start}
C {lab_pin.sym} 1460 770 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1460 800 0 0 {name=l120 lab=VDD}
T {resets the replica only while its clock is low, so no stage fights its clock} 1480 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1000 0 0 {name=MP24 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1030 0 0 {name=l121 lab=replica_rst}
C {lab_pin.sym} 1420 1000 0 0 {name=l122 lab=idle}
C {lab_pin.sym} 1460 970 0 0 {name=l123 lab=reset_s}
C {lab_pin.sym} 1460 1000 0 0 {name=l124 lab=VDD}
T {held until ref_match has fallen, so the last stage always finishes} 1480 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1200 0 0 {name=MN23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 0 {name=l125 lab=replica_rst}
C {lab_pin.sym} 1420 1200 0 0 {name=l126 lab=ref_start}
C {lab_pin.sym} 1460 1230 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1460 1200 0 0 {name=l128 lab=VSS}
T {minimum size} 1480 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1400 0 0 {name=MN24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 0 {name=l129 lab=replica_rst}
C {lab_pin.sym} 1420 1400 0 0 {name=l130 lab=idle}
C {lab_pin.sym} 1460 1430 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1460 1400 0 0 {name=l132 lab=VSS}
T {minimum size} 1480 1350 0 0 0.2 0.2 {}
T {HALF A 1.5 GHZ CYCLE} 2580 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2600 0 0 0 {name=R1 L=2.45 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l133 lab=front3}
C {lab_pin.sym} 2600 30 0 0 {name=l134 lab=front_rc}
C {lab_pin.sym} 2580 0 0 0 {name=l135 lab=VSS}
T {poly resistor, length set with MC1 for 0.34 ns past the divider at tt} 2640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MC1 L=1.5 W=1.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 200 0 0 {name=l136 lab=front_rc}
C {lab_pin.sym} 2620 170 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 2620 230 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 2620 200 0 0 {name=l139 lab=VSS}
T {gate capacitor, about 20 fF, whose higher threshold at the slow corner offsets the slower transistors} 2660 150 0 0 0.2 0.2 {}
