v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 40 0 0 {name=p2 lab=band4}
C {ipin.sym} -400 80 0 0 {name=p3 lab=band3}
C {ipin.sym} -400 120 0 0 {name=p4 lab=band2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=band1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=band0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=en}
C {opin.sym} -400 280 0 0 {name=p8 lab=outp}
C {opin.sym} -400 320 0 0 {name=p9 lab=outn}
C {ipin.sym} -400 360 0 0 {name=p10 lab=ibias}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VSS}
T {CROSS-COUPLED PAIRS} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MP1 L=0.15 W=480 nf=60 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 20 -180 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VDD}
T {wide so the pair carries the tail current at balance, which gives start-up gm 3x the tank loss at ss_hot} 50 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP2 L=0.15 W=480 nf=60 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VDD}
T {matches MP1} 50 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MN1 L=0.15 W=96 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l9 lab=outp}
C {lab_pin.sym} -20 150 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 20 180 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 150 0 1 {name=l12 lab=VSS}
T {low Vt for headroom above the tail, 8 um fingers avoid the narrow-width Vt rise} 50 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN2 L=0.15 W=96 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=outn}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=VSS}
T {matches MN1} 50 280 0 0 0.15 0.15 {}
T {TAIL MIRROR} 800 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MREF L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=lt1 lab=ibias}
C {lab_pin.sym} 780 -150 0 0 {name=lt2 lab=ibias}
C {lab_pin.sym} 820 -120 0 1 {name=lt3 lab=VSS}
C {lab_pin.sym} 820 -150 0 1 {name=lt4 lab=VSS}
T {takes the 47 uA from the bias cell, L = 1 for flicker} 850 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MMUL L=1 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=lt5 lab=pmirror}
C {lab_pin.sym} 780 0 0 0 {name=lt6 lab=ibias}
C {lab_pin.sym} 820 30 0 1 {name=lt7 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=lt8 lab=VSS}
T {4 x MREF, so the tail mirror runs at 30:1 instead of 92:1} 850 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=MPREF L=1 W=8 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=lt9 lab=VDD}
C {lab_pin.sym} 780 150 0 0 {name=lt10 lab=pmirror}
C {lab_pin.sym} 820 180 0 1 {name=lt11 lab=pmirror}
C {lab_pin.sym} 820 150 0 1 {name=lt12 lab=VDD}
T {turns the 190 uA around} 850 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPOUT L=1 W=8 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=lt13 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=lt14 lab=pmirror}
C {lab_pin.sym} 820 330 0 1 {name=lt15 lab=vdiode}
C {lab_pin.sym} 820 300 0 1 {name=lt16 lab=VDD}
T {matches MPREF} 850 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MDIODE L=0.5 W=5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=lt17 lab=vdiode}
C {lab_pin.sym} 780 450 0 0 {name=lt18 lab=vdiode}
C {lab_pin.sym} 820 480 0 1 {name=lt19 lab=VSS}
C {lab_pin.sym} 820 450 0 1 {name=lt20 lab=VSS}
T {8 units of the tail cell. Its 1/gm sets how fast the filter recovers while it is bypassed} 850 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MTAIL L=0.5 W=5 nf=1 mult=240 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=lt21 lab=tail}
C {lab_pin.sym} 780 600 0 0 {name=lt22 lab=vtail}
C {lab_pin.sym} 820 630 0 1 {name=lt23 lab=foot}
C {lab_pin.sym} 820 600 0 1 {name=lt24 lab=VSS}
T {240 units, about 4.2 mA at tt. Five times the gate area of the old 0.25 um tail, because no gate filter removes its own flicker} 850 580 0 0 0.15 0.15 {}
T {TAIL FILTER AND ENABLE} 4400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 4400 -150 0 0 {name=RFILT model=res_xhigh_po W=0.35 L=350 mult=1 spiceprefix=X}
C {lab_pin.sym} 4400 -180 0 1 {name=lt25 lab=vdiode}
C {lab_pin.sym} 4400 -120 0 1 {name=lt26 lab=vtail}
C {lab_pin.sym} 4380 -150 0 0 {name=lt27 lab=VSS}
T {2.6 Mohm, with CFILT and the tail gate a pole near 6 kHz} 4450 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 0 0 0 {name=CFILT model=cap_mim_m3_1 W=31 L=31 MF=4 spiceprefix=X}
C {lab_pin.sym} 4400 -30 0 1 {name=lt28 lab=vtail}
C {lab_pin.sym} 4400 30 0 1 {name=lt29 lab=VSS}
T {8 pF} 4450 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 150 0 0 {name=MBYP L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 120 0 1 {name=lt30 lab=vdiode}
C {lab_pin.sym} 4380 150 0 0 {name=lt31 lab=hold}
C {lab_pin.sym} 4420 180 0 1 {name=lt32 lab=vtail}
C {lab_pin.sym} 4420 150 0 1 {name=lt33 lab=VSS}
T {shorts RFILT while en is low and for about 100 ns after it rises, so the gate sits at the diode level in standby and recovers the tail channel charge at wake. Low Vt, because it passes 0.75 V} 4450 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 300 0 0 {name=MRAMPP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 270 0 1 {name=lt34 lab=VDD}
C {lab_pin.sym} 4380 300 0 0 {name=lt35 lab=en_b}
C {lab_pin.sym} 4420 330 0 1 {name=lt36 lab=ramp_r}
C {lab_pin.sym} 4420 300 0 1 {name=lt37 lab=VDD}
T {charges ramp through RHOLD once en is high} 4450 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 450 0 0 {name=MRAMPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 420 0 1 {name=lt38 lab=ramp}
C {lab_pin.sym} 4380 450 0 0 {name=lt39 lab=en_b}
C {lab_pin.sym} 4420 480 0 1 {name=lt40 lab=VSS}
C {lab_pin.sym} 4420 450 0 1 {name=lt41 lab=VSS}
T {clears ramp at once when en falls} 4450 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 4400 600 0 0 {name=RHOLD model=res_xhigh_po W=0.35 L=52 mult=1 spiceprefix=X}
C {lab_pin.sym} 4400 570 0 1 {name=lt42 lab=ramp_r}
C {lab_pin.sym} 4400 630 0 1 {name=lt43 lab=ramp}
C {lab_pin.sym} 4380 600 0 0 {name=lt44 lab=VSS}
T {about 380 kohm, with CHOLD a window of about 100 ns at tt} 4450 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 750 0 0 {name=CHOLD model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400 720 0 1 {name=lt45 lab=ramp}
C {lab_pin.sym} 4400 780 0 1 {name=lt46 lab=VSS}
T {0.46 pF} 4450 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 900 0 0 {name=MHOLDP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 870 0 1 {name=lt47 lab=VDD}
C {lab_pin.sym} 4380 900 0 0 {name=lt48 lab=ramp}
C {lab_pin.sym} 4420 930 0 1 {name=lt49 lab=hold}
C {lab_pin.sym} 4420 900 0 1 {name=lt50 lab=VDD}
T {hold stays at VDD until ramp crosses the threshold, so the bypass is fully on for the whole window} 4450 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1050 0 0 {name=MHOLDN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1020 0 1 {name=lt51 lab=hold}
C {lab_pin.sym} 4380 1050 0 0 {name=lt52 lab=ramp}
C {lab_pin.sym} 4420 1080 0 1 {name=lt53 lab=VSS}
C {lab_pin.sym} 4420 1050 0 1 {name=lt54 lab=VSS}
T {window inverter} 4450 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1200 0 0 {name=MFOOT L=0.15 W=5 nf=1 mult=40 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1170 0 1 {name=lt55 lab=foot}
C {lab_pin.sym} 4380 1200 0 0 {name=lt56 lab=en_on}
C {lab_pin.sym} 4420 1230 0 1 {name=lt57 lab=VSS}
C {lab_pin.sym} 4420 1200 0 1 {name=lt58 lab=VSS}
T {stops the oscillator in the tail source, so the filtered gate stays charged in standby. Sized for under 20 mV at 4.2 mA} 4450 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1350 0 0 {name=MBUFP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1320 0 1 {name=lt59 lab=VDD}
C {lab_pin.sym} 4380 1350 0 0 {name=lt60 lab=en_b}
C {lab_pin.sym} 4420 1380 0 1 {name=lt61 lab=en_on}
C {lab_pin.sym} 4420 1350 0 1 {name=lt62 lab=VDD}
T {foot switch driver} 4450 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1500 0 0 {name=MBUFN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1470 0 1 {name=lt63 lab=en_on}
C {lab_pin.sym} 4380 1500 0 0 {name=lt64 lab=en_b}
C {lab_pin.sym} 4420 1530 0 1 {name=lt65 lab=VSS}
C {lab_pin.sym} 4420 1500 0 1 {name=lt66 lab=VSS}
T {foot switch driver} 4450 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1650 0 0 {name=MINVP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1620 0 1 {name=lt67 lab=VDD}
C {lab_pin.sym} 4380 1650 0 0 {name=lt68 lab=en}
C {lab_pin.sym} 4420 1680 0 1 {name=lt69 lab=en_b}
C {lab_pin.sym} 4420 1650 0 1 {name=lt70 lab=VDD}
T {enable inverter} 4450 1630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1800 0 0 {name=MINVN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1770 0 1 {name=lt71 lab=en_b}
C {lab_pin.sym} 4380 1800 0 0 {name=lt72 lab=en}
C {lab_pin.sym} 4420 1830 0 1 {name=lt73 lab=VSS}
C {lab_pin.sym} 4420 1800 0 1 {name=lt74 lab=VSS}
T {enable inverter} 4450 1780 0 0 0.15 0.15 {}
T {SPLIT VARACTOR} 1600 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1600 -150 0 0 {name=CVAP model=cap_var_hvt W=1.55 L=0.5 VM=5 spiceprefix=X}
C {lab_pin.sym} 1600 -180 0 1 {name=l41 lab=gap}
C {lab_pin.sym} 1600 -120 0 1 {name=l42 lab=vctrl}
C {lab_pin.sym} 1560 -130 0 0 {name=l43 lab=VSS}
T {half A, 25 units: the symbol passes VM as vm and as m, so VM=5 is 5 x 5} 1650 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1600 0 0 0 {name=CVAN model=cap_var_hvt W=1.55 L=0.5 VM=5 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l44 lab=gan}
C {lab_pin.sym} 1600 30 0 1 {name=l45 lab=vctrl}
C {lab_pin.sym} 1560 20 0 0 {name=l46 lab=VSS}
T {hvt, whose Q stays near 14 through the transition where the lvt part falls to 4} 1650 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1600 150 0 0 {name=CVBP model=cap_var_hvt W=1.55 L=0.5 VM=5 spiceprefix=X}
C {lab_pin.sym} 1600 120 0 1 {name=l47 lab=gbp}
C {lab_pin.sym} 1600 180 0 1 {name=l48 lab=vctrl}
C {lab_pin.sym} 1560 170 0 0 {name=l49 lab=VSS}
T {half B, gates biased 0.26 V above half A} 1650 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1600 300 0 0 {name=CVBN model=cap_var_hvt W=1.55 L=0.5 VM=5 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l50 lab=gbn}
C {lab_pin.sym} 1600 330 0 1 {name=l51 lab=vctrl}
C {lab_pin.sym} 1560 320 0 0 {name=l52 lab=VSS}
T {half B} 1650 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -150 0 0 {name=CCAP model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -180 0 1 {name=l53 lab=gap}
C {lab_pin.sym} 2000 -120 0 1 {name=l54 lab=outp}
T {2 pF coupling, about 10x the varactor so the gate sees 90 % of the swing} 2050 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CCAN model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l55 lab=gan}
C {lab_pin.sym} 2000 30 0 1 {name=l56 lab=outn}
T {coupling} 2050 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 150 0 0 {name=CCBP model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 120 0 1 {name=l57 lab=gbp}
C {lab_pin.sym} 2000 180 0 1 {name=l58 lab=outp}
T {coupling} 2050 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CCBN model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l59 lab=gbn}
C {lab_pin.sym} 2000 330 0 1 {name=l60 lab=outn}
T {coupling} 2050 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -150 0 0 {name=RBAP model=res_high_po W=0.35 L=3.3 mult=1 spiceprefix=X}
C {lab_pin.sym} 2400 -180 0 1 {name=l61 lab=gap}
C {lab_pin.sym} 2400 -120 0 1 {name=l62 lab=vbias_a}
C {lab_pin.sym} 2380 -150 0 0 {name=l63 lab=VSS}
T {4 kohm gate feed, about 3 % of the tank loss} 2450 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RBAN model=res_high_po W=0.35 L=3.3 mult=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l64 lab=gan}
C {lab_pin.sym} 2400 30 0 1 {name=l65 lab=vbias_a}
C {lab_pin.sym} 2380 0 0 0 {name=l66 lab=VSS}
T {gate feed} 2450 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 150 0 0 {name=RBBP model=res_high_po W=0.35 L=3.3 mult=1 spiceprefix=X}
C {lab_pin.sym} 2400 120 0 1 {name=l67 lab=gbp}
C {lab_pin.sym} 2400 180 0 1 {name=l68 lab=vbias_b}
C {lab_pin.sym} 2380 150 0 0 {name=l69 lab=VSS}
T {gate feed} 2450 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 300 0 0 {name=RBBN model=res_high_po W=0.35 L=3.3 mult=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 1 {name=l70 lab=gbn}
C {lab_pin.sym} 2400 330 0 1 {name=l71 lab=vbias_b}
C {lab_pin.sym} 2380 300 0 0 {name=l72 lab=VSS}
T {gate feed} 2450 280 0 0 0.15 0.15 {}
T {VARACTOR BIAS} 2800 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -150 0 0 {name=MDIVEN L=0.15 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -120 0 1 {name=l73 lab=vdiv}
C {lab_pin.sym} 3180 -150 0 0 {name=l74 lab=en_b}
C {lab_pin.sym} 3220 -180 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 3220 -150 0 1 {name=l76 lab=VDD}
T {cuts the divider current in standby, 11 mV drop when on} 3250 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -150 0 0 {name=RDIV1 model=res_high_po W=0.35 L=14.95 mult=4 spiceprefix=X}
C {lab_pin.sym} 2800 -180 0 1 {name=l77 lab=vdiv}
C {lab_pin.sym} 2800 -120 0 1 {name=l78 lab=vbias_b}
C {lab_pin.sym} 2780 -150 0 0 {name=l79 lab=VSS}
T {divider at 120 uA, vbias_b = 1.33 V. Low impedance, so the taps recover quickly from a common-mode step} 2850 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=RDIV2 model=res_high_po W=0.35 L=7.85 mult=4 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l80 lab=vbias_b}
C {lab_pin.sym} 2800 30 0 1 {name=l81 lab=vbias_a}
C {lab_pin.sym} 2780 0 0 0 {name=l82 lab=VSS}
T {vbias_a = 1.07 V, which centres the gain curve near 0.9 V at tt} 2850 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2800 150 0 0 {name=RDIV3 model=res_high_po W=0.35 L=35.28 mult=4 spiceprefix=X}
C {lab_pin.sym} 2800 120 0 1 {name=l83 lab=vbias_a}
C {lab_pin.sym} 2800 180 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 2780 150 0 0 {name=l85 lab=VSS}
T {divider foot} 2850 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 300 0 0 {name=CDECA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 1 {name=l86 lab=vbias_a}
C {lab_pin.sym} 2800 330 0 1 {name=l87 lab=VSS}
T {the fundamental cancels at the tap, this holds the second harmonic} 2850 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 450 0 0 {name=CDECB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 420 0 1 {name=l88 lab=vbias_b}
C {lab_pin.sym} 2800 480 0 1 {name=l89 lab=VSS}
T {decoupling} 2850 430 0 0 0.15 0.15 {}
T {FIXED TANK CAPACITANCE} 3600 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -150 0 0 {name=CFIX model=cap_mim_m3_1 W=14.1 L=14.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -180 0 1 {name=l90 lab=outp}
C {lab_pin.sym} 3600 -120 0 1 {name=l91 lab=outn}
T {sets the centre frequency, differential for half the area of two grounded caps} 3650 -170 0 0 0.15 0.15 {}
T {BAND BANK (band4 = MSB, a high bit adds capacitance)} 0 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1150 0 0 {name=CB4P model=cap_mim_m3_1 W=3.7 L=3.7 MF=16 spiceprefix=X}
C {lab_pin.sym} 0 1120 0 1 {name=l92 lab=outp}
C {lab_pin.sym} 0 1180 0 1 {name=l93 lab=sw4p}
T {16 x 30 fF, every bit is built from the same unit cell, so the steps stay binary} 50 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=CB4N model=cap_mim_m3_1 W=3.7 L=3.7 MF=16 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l94 lab=outn}
C {lab_pin.sym} 0 1330 0 1 {name=l95 lab=sw4n}
T {16 x 30 fF} 50 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1450 0 0 {name=MSW4 L=0.15 W=4.8 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1420 0 1 {name=l96 lab=sw4p}
C {lab_pin.sym} -20 1450 0 0 {name=l97 lab=band4}
C {lab_pin.sym} 20 1480 0 1 {name=l98 lab=sw4n}
C {lab_pin.sym} 20 1450 0 1 {name=l99 lab=VSS}
T {differential switch, each side sees half its on-resistance} 50 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MPD4P L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l100 lab=sw4p}
C {lab_pin.sym} -20 1600 0 0 {name=l101 lab=band4}
C {lab_pin.sym} 20 1630 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l103 lab=VSS}
T {holds the switch at 0 V when on} 50 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=MPD4N L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l104 lab=sw4n}
C {lab_pin.sym} -20 1750 0 0 {name=l105 lab=band4}
C {lab_pin.sym} 20 1780 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 20 1750 0 1 {name=l107 lab=VSS}
T {pull-down, as MPD4P} 50 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MPU4P L=2 W=0.42 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l108 lab=sw4p}
C {lab_pin.sym} -20 1900 0 0 {name=l109 lab=band4}
C {lab_pin.sym} 20 1870 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 20 1900 0 1 {name=l111 lab=VDD}
T {weak pull-up to VDD when off, reverse-biases the junctions} 50 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2050 0 0 {name=MPU4N L=2 W=0.42 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2080 0 1 {name=l112 lab=sw4n}
C {lab_pin.sym} -20 2050 0 0 {name=l113 lab=band4}
C {lab_pin.sym} 20 2020 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 20 2050 0 1 {name=l115 lab=VDD}
T {weak pull-up, as MPU4P} 50 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1150 0 0 {name=CB3P model=cap_mim_m3_1 W=3.7 L=3.7 MF=8 spiceprefix=X}
C {lab_pin.sym} 800 1120 0 1 {name=l116 lab=outp}
C {lab_pin.sym} 800 1180 0 1 {name=l117 lab=sw3p}
T {8 x 30 fF} 850 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1300 0 0 {name=CB3N model=cap_mim_m3_1 W=3.7 L=3.7 MF=8 spiceprefix=X}
C {lab_pin.sym} 800 1270 0 1 {name=l118 lab=outn}
C {lab_pin.sym} 800 1330 0 1 {name=l119 lab=sw3n}
T {8 x 30 fF} 850 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1450 0 0 {name=MSW3 L=0.15 W=4.8 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1420 0 1 {name=l120 lab=sw3p}
C {lab_pin.sym} 780 1450 0 0 {name=l121 lab=band3}
C {lab_pin.sym} 820 1480 0 1 {name=l122 lab=sw3n}
C {lab_pin.sym} 820 1450 0 1 {name=l123 lab=VSS}
T {8 units of the bit 4 cell} 850 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MPD3P L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l124 lab=sw3p}
C {lab_pin.sym} 780 1600 0 0 {name=l125 lab=band3}
C {lab_pin.sym} 820 1630 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 820 1600 0 1 {name=l127 lab=VSS}
T {8 units of the bit 4 cell} 850 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1750 0 0 {name=MPD3N L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1720 0 1 {name=l128 lab=sw3n}
C {lab_pin.sym} 780 1750 0 0 {name=l129 lab=band3}
C {lab_pin.sym} 820 1780 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 820 1750 0 1 {name=l131 lab=VSS}
T {8 units of the bit 4 cell} 850 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1900 0 0 {name=MPU3P L=2 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1930 0 1 {name=l132 lab=sw3p}
C {lab_pin.sym} 780 1900 0 0 {name=l133 lab=band3}
C {lab_pin.sym} 820 1870 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 820 1900 0 1 {name=l135 lab=VDD}
T {8 units of the bit 4 cell} 850 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2050 0 0 {name=MPU3N L=2 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2080 0 1 {name=l136 lab=sw3n}
C {lab_pin.sym} 780 2050 0 0 {name=l137 lab=band3}
C {lab_pin.sym} 820 2020 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 820 2050 0 1 {name=l139 lab=VDD}
T {8 units of the bit 4 cell} 850 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1150 0 0 {name=CB2P model=cap_mim_m3_1 W=3.7 L=3.7 MF=4 spiceprefix=X}
C {lab_pin.sym} 1600 1120 0 1 {name=l140 lab=outp}
C {lab_pin.sym} 1600 1180 0 1 {name=l141 lab=sw2p}
T {4 x 30 fF} 1650 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1300 0 0 {name=CB2N model=cap_mim_m3_1 W=3.7 L=3.7 MF=4 spiceprefix=X}
C {lab_pin.sym} 1600 1270 0 1 {name=l142 lab=outn}
C {lab_pin.sym} 1600 1330 0 1 {name=l143 lab=sw2n}
T {4 x 30 fF} 1650 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1450 0 0 {name=MSW2 L=0.15 W=4.8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1420 0 1 {name=l144 lab=sw2p}
C {lab_pin.sym} 1580 1450 0 0 {name=l145 lab=band2}
C {lab_pin.sym} 1620 1480 0 1 {name=l146 lab=sw2n}
C {lab_pin.sym} 1620 1450 0 1 {name=l147 lab=VSS}
T {4 units of the bit 4 cell} 1650 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MPD2P L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l148 lab=sw2p}
C {lab_pin.sym} 1580 1600 0 0 {name=l149 lab=band2}
C {lab_pin.sym} 1620 1630 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 1620 1600 0 1 {name=l151 lab=VSS}
T {4 units of the bit 4 cell} 1650 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1750 0 0 {name=MPD2N L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1720 0 1 {name=l152 lab=sw2n}
C {lab_pin.sym} 1580 1750 0 0 {name=l153 lab=band2}
C {lab_pin.sym} 1620 1780 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 1620 1750 0 1 {name=l155 lab=VSS}
T {4 units of the bit 4 cell} 1650 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1900 0 0 {name=MPU2P L=2 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1930 0 1 {name=l156 lab=sw2p}
C {lab_pin.sym} 1580 1900 0 0 {name=l157 lab=band2}
C {lab_pin.sym} 1620 1870 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 1620 1900 0 1 {name=l159 lab=VDD}
T {4 units of the bit 4 cell} 1650 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2050 0 0 {name=MPU2N L=2 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2080 0 1 {name=l160 lab=sw2n}
C {lab_pin.sym} 1580 2050 0 0 {name=l161 lab=band2}
C {lab_pin.sym} 1620 2020 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 1620 2050 0 1 {name=l163 lab=VDD}
T {4 units of the bit 4 cell} 1650 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1150 0 0 {name=CB1P model=cap_mim_m3_1 W=3.7 L=3.7 MF=2 spiceprefix=X}
C {lab_pin.sym} 2400 1120 0 1 {name=l164 lab=outp}
C {lab_pin.sym} 2400 1180 0 1 {name=l165 lab=sw1p}
T {2 x 30 fF} 2450 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1300 0 0 {name=CB1N model=cap_mim_m3_1 W=3.7 L=3.7 MF=2 spiceprefix=X}
C {lab_pin.sym} 2400 1270 0 1 {name=l166 lab=outn}
C {lab_pin.sym} 2400 1330 0 1 {name=l167 lab=sw1n}
T {2 x 30 fF} 2450 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1450 0 0 {name=MSW1 L=0.15 W=4.8 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1420 0 1 {name=l168 lab=sw1p}
C {lab_pin.sym} 2380 1450 0 0 {name=l169 lab=band1}
C {lab_pin.sym} 2420 1480 0 1 {name=l170 lab=sw1n}
C {lab_pin.sym} 2420 1450 0 1 {name=l171 lab=VSS}
T {2 units of the bit 4 cell} 2450 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1600 0 0 {name=MPD1P L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 1 {name=l172 lab=sw1p}
C {lab_pin.sym} 2380 1600 0 0 {name=l173 lab=band1}
C {lab_pin.sym} 2420 1630 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 2420 1600 0 1 {name=l175 lab=VSS}
T {2 units of the bit 4 cell} 2450 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1750 0 0 {name=MPD1N L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1720 0 1 {name=l176 lab=sw1n}
C {lab_pin.sym} 2380 1750 0 0 {name=l177 lab=band1}
C {lab_pin.sym} 2420 1780 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 2420 1750 0 1 {name=l179 lab=VSS}
T {2 units of the bit 4 cell} 2450 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1900 0 0 {name=MPU1P L=2 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1930 0 1 {name=l180 lab=sw1p}
C {lab_pin.sym} 2380 1900 0 0 {name=l181 lab=band1}
C {lab_pin.sym} 2420 1870 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 2420 1900 0 1 {name=l183 lab=VDD}
T {2 units of the bit 4 cell} 2450 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2050 0 0 {name=MPU1N L=2 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2080 0 1 {name=l184 lab=sw1n}
C {lab_pin.sym} 2380 2050 0 0 {name=l185 lab=band1}
C {lab_pin.sym} 2420 2020 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 2420 2050 0 1 {name=l187 lab=VDD}
T {2 units of the bit 4 cell} 2450 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1150 0 0 {name=CB0P model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 1120 0 1 {name=l188 lab=outp}
C {lab_pin.sym} 3200 1180 0 1 {name=l189 lab=sw0p}
T {1 x 30 fF} 3250 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1300 0 0 {name=CB0N model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 1270 0 1 {name=l190 lab=outn}
C {lab_pin.sym} 3200 1330 0 1 {name=l191 lab=sw0n}
T {1 x 30 fF} 3250 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1450 0 0 {name=MSW0 L=0.15 W=4.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1420 0 1 {name=l192 lab=sw0p}
C {lab_pin.sym} 3180 1450 0 0 {name=l193 lab=band0}
C {lab_pin.sym} 3220 1480 0 1 {name=l194 lab=sw0n}
C {lab_pin.sym} 3220 1450 0 1 {name=l195 lab=VSS}
T {one unit of the bit 4 cell} 3250 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1600 0 0 {name=MPD0P L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1570 0 1 {name=l196 lab=sw0p}
C {lab_pin.sym} 3180 1600 0 0 {name=l197 lab=band0}
C {lab_pin.sym} 3220 1630 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 3220 1600 0 1 {name=l199 lab=VSS}
T {one unit of the bit 4 cell} 3250 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1750 0 0 {name=MPD0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1720 0 1 {name=l200 lab=sw0n}
C {lab_pin.sym} 3180 1750 0 0 {name=l201 lab=band0}
C {lab_pin.sym} 3220 1780 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 3220 1750 0 1 {name=l203 lab=VSS}
T {one unit of the bit 4 cell} 3250 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1900 0 0 {name=MPU0P L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1930 0 1 {name=l204 lab=sw0p}
C {lab_pin.sym} 3180 1900 0 0 {name=l205 lab=band0}
C {lab_pin.sym} 3220 1870 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 3220 1900 0 1 {name=l207 lab=VDD}
T {one unit of the bit 4 cell} 3250 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 2050 0 0 {name=MPU0N L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 2080 0 1 {name=l208 lab=sw0n}
C {lab_pin.sym} 3180 2050 0 0 {name=l209 lab=band0}
C {lab_pin.sym} 3220 2020 0 1 {name=l210 lab=VDD}
C {lab_pin.sym} 3220 2050 0 1 {name=l211 lab=VDD}
T {one unit of the bit 4 cell} 3250 2030 0 0 0.15 0.15 {}
T {WIRE LOADS (estimates)} 3600 1000 0 0 0.3 0.3 {}
C {capa.sym} 3600 1150 0 0 {name=Cwire_outp m=1 value=10f}
C {lab_pin.sym} 3600 1120 0 1 {name=l212 lab=outp}
C {lab_pin.sym} 3600 1180 0 1 {name=l213 lab=VSS}
C {capa.sym} 3800 1150 0 0 {name=Cwire_outn m=1 value=10f}
C {lab_pin.sym} 3800 1120 0 1 {name=l214 lab=outn}
C {lab_pin.sym} 3800 1180 0 1 {name=l215 lab=VSS}
C {capa.sym} 4000 1150 0 0 {name=Cwire_tail m=1 value=5f}
C {lab_pin.sym} 4000 1120 0 1 {name=l216 lab=tail}
C {lab_pin.sym} 4000 1180 0 1 {name=l217 lab=VSS}
C {capa.sym} 4200 1150 0 0 {name=Cwire_vctrl m=1 value=5f}
C {lab_pin.sym} 4200 1120 0 1 {name=l218 lab=vctrl}
C {lab_pin.sym} 4200 1180 0 1 {name=l219 lab=VSS}
