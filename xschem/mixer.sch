v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=LNAOUT}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=LOP}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=LON}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=IFMP}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=IFMN}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=IREF}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=BLEED}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
T {gm stage} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=58 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_M1_D lab=GMD}
C {devices/lab_pin.sym} -20 0 0 1 {name=l_M1_G lab=GATE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_M1_S lab=SRC}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_M1_B lab=VSS}
T {58u at Vov near 0.2 for 2.8 mA} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=R1 W=5.73 L=0.98 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l_R1_P lab=SRC}
C {devices/lab_pin.sym} 260 30 0 0 {name=l_R1_M lab=VSS}
C {devices/lab_pin.sym} 240 0 0 1 {name=l_R1_B lab=VSS}
T {116 each, paired because a 58 ohm piece is all head} 200 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=R12 W=5.73 L=0.98 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l_R12_P lab=SRC}
C {devices/lab_pin.sym} 520 30 0 0 {name=l_R12_M lab=VSS}
C {devices/lab_pin.sym} 500 0 0 1 {name=l_R12_B lab=VSS}
T {same as R1} 460 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l_C1_c0 lab=LNAOUT}
C {devices/lab_pin.sym} 780 30 0 0 {name=l_C1_c1 lab=GATE}
T {1p, small beside Cgs at 2.45G} 720 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=R2 W=0.35 L=19.63 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l_R2_P lab=GREF}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l_R2_M lab=GATE}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_R2_B lab=VSS}
T {20k, corner 8 MHz} 980 70 0 0 0.2 0.2 {}
T {gm replica, fed from the pmos mirror so that IREF sits one diode up} -60 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M2 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l_M2_D lab=GREF}
C {devices/lab_pin.sym} -20 260 0 1 {name=l_M2_G lab=GREF}
C {devices/lab_pin.sym} 20 290 0 0 {name=l_M2_S lab=REFSRC}
C {devices/lab_pin.sym} 20 260 0 0 {name=l_M2_B lab=VSS}
T {1/58 of M1} -60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 260 0 0 {name=R3 W=1.41 L=16.81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 230 0 0 {name=l_R3_P lab=REFSRC}
C {devices/lab_pin.sym} 260 290 0 0 {name=l_R3_M lab=VSS}
C {devices/lab_pin.sym} 240 260 0 1 {name=l_R3_B lab=VSS}
T {58 times R1 with R12} 200 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=M10 W=36 L=0.18 nf=6 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 290 0 0 {name=l_M10_D lab=GREF}
C {devices/lab_pin.sym} 500 260 0 1 {name=l_M10_G lab=PREF}
C {devices/lab_pin.sym} 540 230 0 0 {name=l_M10_S lab=VDD}
C {devices/lab_pin.sym} 540 260 0 0 {name=l_M10_B lab=VDD}
T {half of M4, 50 uA, at M4's low density} 460 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 260 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 230 0 0 {name=l_C2_c0 lab=GREF}
C {devices/lab_pin.sym} 780 290 0 0 {name=l_C2_c1 lab=VSS}
T {0.8p replica filter} 720 330 0 0 0.2 0.2 {}
T {reference and pmos mirror} -60 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M11 W=5 L=0.3 nf=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 20 490 0 0 {name=l_M11_D lab=IREF}
C {devices/lab_pin.sym} -20 520 0 1 {name=l_M11_G lab=IREF}
C {devices/lab_pin.sym} 20 550 0 0 {name=l_M11_S lab=VSS}
C {devices/lab_pin.sym} 20 520 0 0 {name=l_M11_B lab=VSS}
T {diode, IREF near 0.6 V leaves the bias output drain room} -60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 520 0 0 {name=C10 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 490 0 0 {name=l_C10_c0 lab=IREF}
C {devices/lab_pin.sym} 260 550 0 0 {name=l_C10_c1 lab=VSS}
T {0.8p mirror filter} 200 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=M3 W=10 L=0.3 nf=2 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 490 0 0 {name=l_M3_D lab=PREF}
C {devices/lab_pin.sym} 500 520 0 1 {name=l_M3_G lab=IREF}
C {devices/lab_pin.sym} 540 550 0 0 {name=l_M3_S lab=VSS}
C {devices/lab_pin.sym} 540 520 0 0 {name=l_M3_B lab=VSS}
T {twice M11, 100 uA} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 520 0 0 {name=M4 W=72 L=0.18 nf=12 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 800 550 0 0 {name=l_M4_D lab=PREF}
C {devices/lab_pin.sym} 760 520 0 1 {name=l_M4_G lab=PREF}
C {devices/lab_pin.sym} 800 490 0 0 {name=l_M4_S lab=VDD}
C {devices/lab_pin.sym} 800 520 0 0 {name=l_M4_B lab=VDD}
T {72u, low Vov so the replica sources keep drain room with BIAS_HI = 1 at ss_hot_lowrc} 720 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 520 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 490 0 0 {name=l_C3_c0 lab=PREF}
C {devices/lab_pin.sym} 1040 550 0 0 {name=l_C3_c1 lab=VDD}
T {0.8p mirror filter} 980 590 0 0 0.2 0.2 {}
T {gm load, AC-coupled to the switches} -60 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M5a W=130 L=0.15 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 20 810 0 0 {name=l_M5a_D lab=GMD}
C {devices/lab_pin.sym} -20 780 0 1 {name=l_M5a_G lab=PGATE}
C {devices/lab_pin.sym} 20 750 0 0 {name=l_M5a_S lab=VDD}
C {devices/lab_pin.sym} 20 780 0 0 {name=l_M5a_B lab=VDD}
T {4 x 130u carry all of M1's current, wide so that M1 keeps its drain room with BIAS_HI = 1; 13u fingers keep the Gm drain's wiring short} -60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 780 0 0 {name=M5b W=130 L=0.15 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 280 810 0 0 {name=l_M5b_D lab=GMD}
C {devices/lab_pin.sym} 240 780 0 1 {name=l_M5b_G lab=PGATE}
C {devices/lab_pin.sym} 280 750 0 0 {name=l_M5b_S lab=VDD}
C {devices/lab_pin.sym} 280 780 0 0 {name=l_M5b_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 780 0 0 {name=M5c W=130 L=0.15 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 810 0 0 {name=l_M5c_D lab=GMD}
C {devices/lab_pin.sym} 500 780 0 1 {name=l_M5c_G lab=PGATE}
C {devices/lab_pin.sym} 540 750 0 0 {name=l_M5c_S lab=VDD}
C {devices/lab_pin.sym} 540 780 0 0 {name=l_M5c_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 780 0 0 {name=M5d W=130 L=0.15 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 800 810 0 0 {name=l_M5d_D lab=GMD}
C {devices/lab_pin.sym} 760 780 0 1 {name=l_M5d_G lab=PGATE}
C {devices/lab_pin.sym} 800 750 0 0 {name=l_M5d_S lab=VDD}
C {devices/lab_pin.sym} 800 780 0 0 {name=l_M5d_B lab=VDD}
T {same as M5a} 720 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 780 0 0 {name=R13 W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 750 0 0 {name=l_R13_P lab=GMD}
C {devices/lab_pin.sym} 1040 810 0 0 {name=l_R13_M lab=PGATE}
C {devices/lab_pin.sym} 1020 780 0 1 {name=l_R13_B lab=VSS}
T {46k, the load is a diode at DC and a current source above 2 MHz} 980 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 780 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 750 0 0 {name=l_C11_c0 lab=PGATE}
C {devices/lab_pin.sym} 1300 810 0 0 {name=l_C11_c1 lab=VDD}
T {1.8p} 1240 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 780 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 1560 750 0 0 {name=l_C12_c0 lab=GMD}
C {devices/lab_pin.sym} 1560 810 0 0 {name=l_C12_c1 lab=COM}
T {5.4p, 12 ohm at 2.45G beside the pair's 1/gm} 1500 850 0 0 0.2 0.2 {}
T {switch pair, own DC path and replica bias} -60 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M12a W=38 L=0.3 nf=16 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l_M12a_D lab=COM}
C {devices/lab_pin.sym} -20 1040 0 1 {name=l_M12a_G lab=IREF}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l_M12a_S lab=VSS}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l_M12a_B lab=VSS}
T {2 x 38u, 0.6 mA in the pair at tt; less commutated current, less LO at the outputs} -60 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1040 0 0 {name=M12b W=38 L=0.3 nf=16 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 280 1010 0 0 {name=l_M12b_D lab=COM}
C {devices/lab_pin.sym} 240 1040 0 1 {name=l_M12b_G lab=IREF}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l_M12b_S lab=VSS}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l_M12b_B lab=VSS}
T {same as M12a} 200 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1040 0 0 {name=M6 W=36 L=0.18 nf=6 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l_M6_D lab=SWBIAS}
C {devices/lab_pin.sym} 760 1040 0 1 {name=l_M6_G lab=PREF}
C {devices/lab_pin.sym} 800 1010 0 0 {name=l_M6_S lab=VDD}
C {devices/lab_pin.sym} 800 1040 0 0 {name=l_M6_B lab=VDD}
T {half of M4, 50 uA, at M4's low density} 720 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=M7 W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1060 1010 0 0 {name=l_M7_D lab=SWBIAS}
C {devices/lab_pin.sym} 1020 1040 0 1 {name=l_M7_G lab=SWBIAS}
C {devices/lab_pin.sym} 1060 1070 0 0 {name=l_M7_S lab=REPCOM}
C {devices/lab_pin.sym} 1060 1040 0 0 {name=l_M7_B lab=VSS}
T {4u, near M8 current density} 980 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1040 0 0 {name=R5 W=0.35 L=6.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1010 0 0 {name=l_R5_P lab=REPCOM}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l_R5_M lab=VSS}
C {devices/lab_pin.sym} 1280 1040 0 1 {name=l_R5_B lab=VSS}
T {6.5k puts COM near 0.35 V, above the sinks' Vdsat and below the replica's limit} 1240 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1040 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1010 0 0 {name=l_C4_c0 lab=SWBIAS}
C {devices/lab_pin.sym} 1560 1070 0 0 {name=l_C4_c1 lab=VSS}
T {0.8p replica filter} 1500 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=R6 W=0.35 L=19.63 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l_R6_P lab=SWBIAS}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l_R6_M lab=GATEP}
C {devices/lab_pin.sym} -20 1300 0 1 {name=l_R6_B lab=VSS}
T {20k, corner 15 MHz} -60 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 1300 0 0 {name=R7 W=0.35 L=19.63 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1270 0 0 {name=l_R7_P lab=SWBIAS}
C {devices/lab_pin.sym} 260 1330 0 0 {name=l_R7_M lab=GATEN}
C {devices/lab_pin.sym} 240 1300 0 1 {name=l_R7_B lab=VSS}
T {same as R6} 200 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1300 0 0 {name=C5 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l_C5_c0 lab=LOP}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l_C5_c1 lab=GATEP}
T {0.5p, about seven times the switch gate} 460 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1300 0 0 {name=C6 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1270 0 0 {name=l_C6_c0 lab=LON}
C {devices/lab_pin.sym} 780 1330 0 0 {name=l_C6_c1 lab=GATEN}
T {same as C5} 720 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=M8 W=40 L=0.15 nf=8 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1060 1270 0 0 {name=l_M8_D lab=OUTP}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=l_M8_G lab=GATEP}
C {devices/lab_pin.sym} 1060 1330 0 0 {name=l_M8_S lab=COM}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l_M8_B lab=VSS}
T {40u, switches fully with the LO at the gates} 980 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=M9 W=40 L=0.15 nf=8 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1320 1270 0 0 {name=l_M9_D lab=OUTN}
C {devices/lab_pin.sym} 1280 1300 0 1 {name=l_M9_G lab=GATEN}
C {devices/lab_pin.sym} 1320 1330 0 0 {name=l_M9_S lab=COM}
C {devices/lab_pin.sym} 1320 1300 0 0 {name=l_M9_B lab=VSS}
T {same as M8} 1240 1370 0 0 0.2 0.2 {}
T {loads and second pole} -60 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1560 0 0 {name=R8a W=2.85 L=7.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l_R8a_P lab=VDD}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l_R8a_M lab=LOADP}
C {sky130_fd_pr/res_high_po.sym} 0 1680 0 0 {name=R8b W=2.85 L=7.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1650 0 0 {name=l_R8b_P lab=LOADP}
C {devices/lab_pin.sym} 0 1710 0 0 {name=l_R8b_M lab=OUTP}
C {devices/lab_pin.sym} -20 1680 0 1 {name=l_R8b_B lab=VSS}
C {devices/lab_pin.sym} -20 1560 0 1 {name=l_R8a_B lab=VSS}
T {1.9k, so that with no bleed the drop still exceeds VDD less the target at ff_cold;} -60 1740 0 0 0.2 0.2 {}
T {drawn as two interdigitated halves of 7.4} -60 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 1560 0 0 {name=R9a W=2.85 L=7.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1530 0 0 {name=l_R9a_P lab=VDD}
C {devices/lab_pin.sym} 260 1590 0 0 {name=l_R9a_M lab=LOADN}
C {sky130_fd_pr/res_high_po.sym} 260 1680 0 0 {name=R9b W=2.85 L=7.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1650 0 0 {name=l_R9b_P lab=LOADN}
C {devices/lab_pin.sym} 260 1710 0 0 {name=l_R9b_M lab=OUTN}
C {devices/lab_pin.sym} 240 1680 0 1 {name=l_R9b_B lab=VSS}
C {devices/lab_pin.sym} 240 1560 0 1 {name=l_R9a_B lab=VSS}
T {same as R8} 200 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1560 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l_C7_c0 lab=VDD}
C {devices/lab_pin.sym} 520 1590 0 0 {name=l_C7_c1 lab=OUTP}
T {0.2p, with the bleed drains at IFM the first pole} 460 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1560 0 0 {name=C8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1530 0 0 {name=l_C8_c0 lab=VDD}
C {devices/lab_pin.sym} 780 1590 0 0 {name=l_C8_c1 lab=OUTN}
T {same as C7} 720 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1560 0 0 {name=R10 W=1.41 L=3.21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1530 0 0 {name=l_R10_P lab=OUTP}
C {devices/lab_pin.sym} 1040 1590 0 0 {name=l_R10_M lab=IFMP}
C {devices/lab_pin.sym} 1020 1560 0 1 {name=l_R10_B lab=VSS}
T {1k, second pole} 980 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1560 0 0 {name=R11 W=1.41 L=3.21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1530 0 0 {name=l_R11_P lab=OUTN}
C {devices/lab_pin.sym} 1300 1590 0 0 {name=l_R11_M lab=IFMN}
C {devices/lab_pin.sym} 1280 1560 0 1 {name=l_R11_B lab=VSS}
T {same as R10} 1240 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1560 0 0 {name=C9 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1530 0 0 {name=l_C9_c0 lab=IFMP}
C {devices/lab_pin.sym} 1560 1590 0 0 {name=l_C9_c1 lab=IFMN}
T {0.13p across, second pole} 1500 1630 0 0 0.2 0.2 {}
N 1900 800 2020 800 {lab=VDD}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l_dec_vdd lab=VDD}
N 1900 1000 1990 1000 {lab=VSS}
N 1990 1000 2020 1000 {lab=VSS}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l_dec_vss lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 900 0 0 {name=Cdec model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 1900 800 1900 870 {lab=VDD}
N 1900 930 1900 1000 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 860 0 0 {name=Cdamp model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 2020 800 2020 830 {lab=VDD}
N 2020 890 2020 910 {lab=damp}
C {sky130_fd_pr/res_high_po.sym} 2020 940 0 0 {name=Rdamp W=5.73 L=1 model=res_high_po spiceprefix=X mult=10}
N 2020 970 2020 1000 {lab=VSS}
N 2000 940 1990 940 {lab=VSS}
N 1990 940 1990 1000 {lab=VSS}
T {2 x 7.3p supply decoupling, half damped} 1840 1030 0 0 0.2 0.2 {}
T {10 in parallel, 13 ohm damps the bond-wire resonance} 2050 930 0 0 0.2 0.2 {}
T {output bleed, gates from the common-mode loop} -60 1840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1960 0 0 {name=MB1 W=200 L=0.15 nf=20 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 20 1990 0 0 {name=l_MB1_D lab=IFMP}
C {devices/lab_pin.sym} -20 1960 0 1 {name=l_MB1_G lab=BLEED}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l_MB1_S lab=VDD}
C {devices/lab_pin.sym} 20 1960 0 0 {name=l_MB1_B lab=VDD}
T {up to 0.5 mA at ss_hot_lowrc; at IFM, past R10, so the LO at OUTP does not reach its drain} -60 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1960 0 0 {name=MB2 W=200 L=0.15 nf=20 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 280 1990 0 0 {name=l_MB2_D lab=IFMN}
C {devices/lab_pin.sym} 240 1960 0 1 {name=l_MB2_G lab=BLEED}
C {devices/lab_pin.sym} 280 1930 0 0 {name=l_MB2_S lab=VDD}
C {devices/lab_pin.sym} 280 1960 0 0 {name=l_MB2_B lab=VDD}
T {same as MB1} 200 2050 0 0 0.2 0.2 {}
