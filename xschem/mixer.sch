v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=LNAOUT}
N -400 0 -360 0 {lab=LNAOUT}
C {lab_pin.sym} -360 0 2 0 {name=l_port1 sig_type=std_logic lab=LNAOUT}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=LOP}
N -400 40 -360 40 {lab=LOP}
C {lab_pin.sym} -360 40 2 0 {name=l_port2 sig_type=std_logic lab=LOP}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=LON}
N -400 80 -360 80 {lab=LON}
C {lab_pin.sym} -360 80 2 0 {name=l_port3 sig_type=std_logic lab=LON}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=IFMP}
N -400 120 -360 120 {lab=IFMP}
C {lab_pin.sym} -360 120 2 0 {name=l_port4 sig_type=std_logic lab=IFMP}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=IFMN}
N -400 160 -360 160 {lab=IFMN}
C {lab_pin.sym} -360 160 2 0 {name=l_port5 sig_type=std_logic lab=IFMN}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=IREF}
N -400 200 -360 200 {lab=IREF}
C {lab_pin.sym} -360 200 2 0 {name=l_port6 sig_type=std_logic lab=IREF}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
N -400 240 -360 240 {lab=VDD}
C {lab_pin.sym} -360 240 2 0 {name=l_port7 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
N -400 280 -360 280 {lab=VSS}
C {lab_pin.sym} -360 280 2 0 {name=l_port8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=58
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 20 -30 20 -50 {lab=COM}
C {lab_pin.sym} 20 -50 1 0 {name=l_M1_D sig_type=std_logic lab=COM}
N -20 0 -40 0 {lab=GATE}
C {lab_pin.sym} -40 0 0 0 {name=l_M1_G sig_type=std_logic lab=GATE}
N 20 30 20 50 {lab=SRC}
C {lab_pin.sym} 20 50 3 0 {name=l_M1_S sig_type=std_logic lab=SRC}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 2 0 {name=l_M1_B sig_type=std_logic lab=VSS}
T {58u at Vov near 0.2 for 3 mA} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=R1
W=5.73
L=1.22
model=res_high_po
spiceprefix=X
mult=1}
N 260 -30 260 -50 {lab=SRC}
C {lab_pin.sym} 260 -50 1 0 {name=l_R1_P sig_type=std_logic lab=SRC}
N 260 30 260 50 {lab=VSS}
C {lab_pin.sym} 260 50 3 0 {name=l_R1_M sig_type=std_logic lab=VSS}
N 240 0 260 0 {lab=VSS}
C {lab_pin.sym} 260 0 2 0 {name=l_R1_B sig_type=std_logic lab=VSS}
T {140 each, paired because a 70 ohm piece is all head} 200 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=R12
W=5.73
L=1.22
model=res_high_po
spiceprefix=X
mult=1}
N 520 -30 520 -50 {lab=SRC}
C {lab_pin.sym} 520 -50 1 0 {name=l_R12_P sig_type=std_logic lab=SRC}
N 520 30 520 50 {lab=VSS}
C {lab_pin.sym} 520 50 3 0 {name=l_R12_M sig_type=std_logic lab=VSS}
N 500 0 520 0 {lab=VSS}
C {lab_pin.sym} 520 0 2 0 {name=l_R12_B sig_type=std_logic lab=VSS}
T {same as R1} 460 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 780 -30 780 -50 {lab=LNAOUT}
C {lab_pin.sym} 780 -50 1 0 {name=l_C1_c0 sig_type=std_logic lab=LNAOUT}
N 780 30 780 50 {lab=GATE}
C {lab_pin.sym} 780 50 3 0 {name=l_C1_c1 sig_type=std_logic lab=GATE}
T {1p, small beside Cgs at 2.45G} 720 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=R2
W=0.35
L=19.63
model=res_high_po
spiceprefix=X
mult=1}
N 1040 -30 1040 -50 {lab=IREF}
C {lab_pin.sym} 1040 -50 1 0 {name=l_R2_P sig_type=std_logic lab=IREF}
N 1040 30 1040 50 {lab=GATE}
C {lab_pin.sym} 1040 50 3 0 {name=l_R2_M sig_type=std_logic lab=GATE}
N 1020 0 1040 0 {lab=VSS}
C {lab_pin.sym} 1040 0 2 0 {name=l_R2_B sig_type=std_logic lab=VSS}
T {20k, corner 8 MHz} 980 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1320 -30 1320 -50 {lab=IREF}
C {lab_pin.sym} 1320 -50 1 0 {name=l_M2_D sig_type=std_logic lab=IREF}
N 1280 0 1260 0 {lab=IREF}
C {lab_pin.sym} 1260 0 0 0 {name=l_M2_G sig_type=std_logic lab=IREF}
N 1320 30 1320 50 {lab=REFSRC}
C {lab_pin.sym} 1320 50 3 0 {name=l_M2_S sig_type=std_logic lab=REFSRC}
N 1320 0 1340 0 {lab=VSS}
C {lab_pin.sym} 1340 0 2 0 {name=l_M2_B sig_type=std_logic lab=VSS}
T {1/58 of M1} 1240 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R3
W=1.41
L=16.81
model=res_high_po
spiceprefix=X
mult=1}
N 0 230 0 210 {lab=REFSRC}
C {lab_pin.sym} 0 210 1 0 {name=l_R3_P sig_type=std_logic lab=REFSRC}
N 0 290 0 310 {lab=VSS}
C {lab_pin.sym} 0 310 3 0 {name=l_R3_M sig_type=std_logic lab=VSS}
N -20 260 0 260 {lab=VSS}
C {lab_pin.sym} 0 260 2 0 {name=l_R3_B sig_type=std_logic lab=VSS}
T {58 times R1 with R12} -60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 260 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 260 230 260 210 {lab=IREF}
C {lab_pin.sym} 260 210 1 0 {name=l_C2_c0 sig_type=std_logic lab=IREF}
N 260 290 260 310 {lab=VSS}
C {lab_pin.sym} 260 310 3 0 {name=l_C2_c1 sig_type=std_logic lab=VSS}
T {0.8p mirror filter} 200 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=M3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 540 230 540 210 {lab=PREF}
C {lab_pin.sym} 540 210 1 0 {name=l_M3_D sig_type=std_logic lab=PREF}
N 500 260 480 260 {lab=IREF}
C {lab_pin.sym} 480 260 0 0 {name=l_M3_G sig_type=std_logic lab=IREF}
N 540 290 540 310 {lab=PREFSRC}
C {lab_pin.sym} 540 310 3 0 {name=l_M3_S sig_type=std_logic lab=PREFSRC}
N 540 260 560 260 {lab=VSS}
C {lab_pin.sym} 560 260 2 0 {name=l_M3_B sig_type=std_logic lab=VSS}
T {twice M2, 100 uA} 460 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 260 0 0 {name=R4
W=1.41
L=7.79
model=res_high_po
spiceprefix=X
mult=1}
N 780 230 780 210 {lab=PREFSRC}
C {lab_pin.sym} 780 210 1 0 {name=l_R4_P sig_type=std_logic lab=PREFSRC}
N 780 290 780 310 {lab=VSS}
C {lab_pin.sym} 780 310 3 0 {name=l_R4_M sig_type=std_logic lab=VSS}
N 760 260 780 260 {lab=VSS}
C {lab_pin.sym} 780 260 2 0 {name=l_R4_B sig_type=std_logic lab=VSS}
T {half of R3} 720 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=M4
W=12
L=0.18
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1060 290 1060 270 {lab=PREF}
C {lab_pin.sym} 1060 270 1 0 {name=l_M4_D sig_type=std_logic lab=PREF}
N 1020 260 1000 260 {lab=PREF}
C {lab_pin.sym} 1000 260 0 0 {name=l_M4_G sig_type=std_logic lab=PREF}
N 1060 230 1060 250 {lab=VDD}
C {lab_pin.sym} 1060 250 3 0 {name=l_M4_S sig_type=std_logic lab=VDD}
N 1060 260 1080 260 {lab=VDD}
C {lab_pin.sym} 1080 260 2 0 {name=l_M4_B sig_type=std_logic lab=VDD}
T {12u, Vov near 0.25 leaves the replica source headroom} 980 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 260 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1300 230 1300 210 {lab=PREF}
C {lab_pin.sym} 1300 210 1 0 {name=l_C3_c0 sig_type=std_logic lab=PREF}
N 1300 290 1300 310 {lab=VDD}
C {lab_pin.sym} 1300 310 3 0 {name=l_C3_c1 sig_type=std_logic lab=VDD}
T {0.8p mirror filter} 1240 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M5
W=246
L=0.18
nf=41
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 20 550 20 530 {lab=COM}
C {lab_pin.sym} 20 530 1 0 {name=l_M5_D sig_type=std_logic lab=COM}
N -20 520 -40 520 {lab=PREF}
C {lab_pin.sym} -40 520 0 0 {name=l_M5_G sig_type=std_logic lab=PREF}
N 20 490 20 510 {lab=VDD}
C {lab_pin.sym} 20 510 3 0 {name=l_M5_S sig_type=std_logic lab=VDD}
N 20 520 40 520 {lab=VDD}
C {lab_pin.sym} 40 520 2 0 {name=l_M5_B sig_type=std_logic lab=VDD}
T {20.5 times M4, 2.05 mA} -60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 520 0 0 {name=M6
W=6
L=0.18
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 280 550 280 530 {lab=SWBIAS}
C {lab_pin.sym} 280 530 1 0 {name=l_M6_D sig_type=std_logic lab=SWBIAS}
N 240 520 220 520 {lab=PREF}
C {lab_pin.sym} 220 520 0 0 {name=l_M6_G sig_type=std_logic lab=PREF}
N 280 490 280 510 {lab=VDD}
C {lab_pin.sym} 280 510 3 0 {name=l_M6_S sig_type=std_logic lab=VDD}
N 280 520 300 520 {lab=VDD}
C {lab_pin.sym} 300 520 2 0 {name=l_M6_B sig_type=std_logic lab=VDD}
T {half of M4, 50 uA, in triode at ss_hot_lowrc} 200 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=M7
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 540 490 540 470 {lab=SWBIAS}
C {lab_pin.sym} 540 470 1 0 {name=l_M7_D sig_type=std_logic lab=SWBIAS}
N 500 520 480 520 {lab=SWBIAS}
C {lab_pin.sym} 480 520 0 0 {name=l_M7_G sig_type=std_logic lab=SWBIAS}
N 540 550 540 570 {lab=REPCOM}
C {lab_pin.sym} 540 570 3 0 {name=l_M7_S sig_type=std_logic lab=REPCOM}
N 540 520 560 520 {lab=VSS}
C {lab_pin.sym} 560 520 2 0 {name=l_M7_B sig_type=std_logic lab=VSS}
T {4u, near M8 current density} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 520 0 0 {name=R5
W=0.35
L=12.41
model=res_high_po
spiceprefix=X
mult=1}
N 780 490 780 470 {lab=REPCOM}
C {lab_pin.sym} 780 470 1 0 {name=l_R5_P sig_type=std_logic lab=REPCOM}
N 780 550 780 570 {lab=VSS}
C {lab_pin.sym} 780 570 3 0 {name=l_R5_M sig_type=std_logic lab=VSS}
N 760 520 780 520 {lab=VSS}
C {lab_pin.sym} 780 520 2 0 {name=l_R5_B sig_type=std_logic lab=VSS}
T {13k puts COM near 0.5 V at balance} 720 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 520 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1040 490 1040 470 {lab=SWBIAS}
C {lab_pin.sym} 1040 470 1 0 {name=l_C4_c0 sig_type=std_logic lab=SWBIAS}
N 1040 550 1040 570 {lab=VSS}
C {lab_pin.sym} 1040 570 3 0 {name=l_C4_c1 sig_type=std_logic lab=VSS}
T {0.8p replica filter} 980 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 520 0 0 {name=R6
W=0.35
L=19.63
model=res_high_po
spiceprefix=X
mult=1}
N 1300 490 1300 470 {lab=SWBIAS}
C {lab_pin.sym} 1300 470 1 0 {name=l_R6_P sig_type=std_logic lab=SWBIAS}
N 1300 550 1300 570 {lab=GATEP}
C {lab_pin.sym} 1300 570 3 0 {name=l_R6_M sig_type=std_logic lab=GATEP}
N 1280 520 1300 520 {lab=VSS}
C {lab_pin.sym} 1300 520 2 0 {name=l_R6_B sig_type=std_logic lab=VSS}
T {20k, corner 30 MHz} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R7
W=0.35
L=19.63
model=res_high_po
spiceprefix=X
mult=1}
N 0 750 0 730 {lab=SWBIAS}
C {lab_pin.sym} 0 730 1 0 {name=l_R7_P sig_type=std_logic lab=SWBIAS}
N 0 810 0 830 {lab=GATEN}
C {lab_pin.sym} 0 830 3 0 {name=l_R7_M sig_type=std_logic lab=GATEN}
N -20 780 0 780 {lab=VSS}
C {lab_pin.sym} 0 780 2 0 {name=l_R7_B sig_type=std_logic lab=VSS}
T {same as R6} -60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 780 0 0 {name=C5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 260 750 260 730 {lab=LOP}
C {lab_pin.sym} 260 730 1 0 {name=l_C5_c0 sig_type=std_logic lab=LOP}
N 260 810 260 830 {lab=GATEP}
C {lab_pin.sym} 260 830 3 0 {name=l_C5_c1 sig_type=std_logic lab=GATEP}
T {250f keeps LOP load near 35f} 200 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 780 0 0 {name=C6 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 520 750 520 730 {lab=LON}
C {lab_pin.sym} 520 730 1 0 {name=l_C6_c0 sig_type=std_logic lab=LON}
N 520 810 520 830 {lab=GATEN}
C {lab_pin.sym} 520 830 3 0 {name=l_C6_c1 sig_type=std_logic lab=GATEN}
T {same as C5} 460 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 780 0 0 {name=M8
W=40
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 800 750 800 730 {lab=OUTP}
C {lab_pin.sym} 800 730 1 0 {name=l_M8_D sig_type=std_logic lab=OUTP}
N 760 780 740 780 {lab=GATEP}
C {lab_pin.sym} 740 780 0 0 {name=l_M8_G sig_type=std_logic lab=GATEP}
N 800 810 800 830 {lab=COM}
C {lab_pin.sym} 800 830 3 0 {name=l_M8_S sig_type=std_logic lab=COM}
N 800 780 820 780 {lab=VSS}
C {lab_pin.sym} 820 780 2 0 {name=l_M8_B sig_type=std_logic lab=VSS}
T {40u, low Vgs keeps COM up at 1.62 V} 720 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 780 0 0 {name=M9
W=40
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1060 750 1060 730 {lab=OUTN}
C {lab_pin.sym} 1060 730 1 0 {name=l_M9_D sig_type=std_logic lab=OUTN}
N 1020 780 1000 780 {lab=GATEN}
C {lab_pin.sym} 1000 780 0 0 {name=l_M9_G sig_type=std_logic lab=GATEN}
N 1060 810 1060 830 {lab=COM}
C {lab_pin.sym} 1060 830 3 0 {name=l_M9_S sig_type=std_logic lab=COM}
N 1060 780 1080 780 {lab=VSS}
C {lab_pin.sym} 1080 780 2 0 {name=l_M9_B sig_type=std_logic lab=VSS}
T {same as M8} 980 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 780 0 0 {name=R8
W=2.85
L=6.35
model=res_high_po
spiceprefix=X
mult=1}
N 1300 750 1300 730 {lab=VDD}
C {lab_pin.sym} 1300 730 1 0 {name=l_R8_P sig_type=std_logic lab=VDD}
N 1300 810 1300 830 {lab=OUTP}
C {lab_pin.sym} 1300 830 3 0 {name=l_R8_M sig_type=std_logic lab=OUTP}
N 1280 780 1300 780 {lab=VSS}
C {lab_pin.sym} 1300 780 2 0 {name=l_R8_B sig_type=std_logic lab=VSS}
T {850 for 4 dB at IFM} 1240 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=R9
W=2.85
L=6.35
model=res_high_po
spiceprefix=X
mult=1}
N 0 1010 0 990 {lab=VDD}
C {lab_pin.sym} 0 990 1 0 {name=l_R9_P sig_type=std_logic lab=VDD}
N 0 1070 0 1090 {lab=OUTN}
C {lab_pin.sym} 0 1090 3 0 {name=l_R9_M sig_type=std_logic lab=OUTN}
N -20 1040 0 1040 {lab=VSS}
C {lab_pin.sym} 0 1040 2 0 {name=l_R9_B sig_type=std_logic lab=VSS}
T {same as R8} -60 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1040 0 0 {name=C7 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
N 260 1010 260 990 {lab=VDD}
C {lab_pin.sym} 260 990 1 0 {name=l_C7_c0 sig_type=std_logic lab=VDD}
N 260 1070 260 1090 {lab=OUTP}
C {lab_pin.sym} 260 1090 3 0 {name=l_C7_c1 sig_type=std_logic lab=OUTP}
T {0.35p, first pole near 530 MHz} 200 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1040 0 0 {name=C8 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
N 520 1010 520 990 {lab=VDD}
C {lab_pin.sym} 520 990 1 0 {name=l_C8_c0 sig_type=std_logic lab=VDD}
N 520 1070 520 1090 {lab=OUTN}
C {lab_pin.sym} 520 1090 3 0 {name=l_C8_c1 sig_type=std_logic lab=OUTN}
T {same as C7} 460 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 1040 0 0 {name=R10
W=1.41
L=3.21
model=res_high_po
spiceprefix=X
mult=1}
N 780 1010 780 990 {lab=OUTP}
C {lab_pin.sym} 780 990 1 0 {name=l_R10_P sig_type=std_logic lab=OUTP}
N 780 1070 780 1090 {lab=IFMP}
C {lab_pin.sym} 780 1090 3 0 {name=l_R10_M sig_type=std_logic lab=IFMP}
N 760 1040 780 1040 {lab=VSS}
C {lab_pin.sym} 780 1040 2 0 {name=l_R10_B sig_type=std_logic lab=VSS}
T {1k, second pole} 720 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1040 0 0 {name=R11
W=1.41
L=3.21
model=res_high_po
spiceprefix=X
mult=1}
N 1040 1010 1040 990 {lab=OUTN}
C {lab_pin.sym} 1040 990 1 0 {name=l_R11_P sig_type=std_logic lab=OUTN}
N 1040 1070 1040 1090 {lab=IFMN}
C {lab_pin.sym} 1040 1090 3 0 {name=l_R11_M sig_type=std_logic lab=IFMN}
N 1020 1040 1040 1040 {lab=VSS}
C {lab_pin.sym} 1040 1040 2 0 {name=l_R11_B sig_type=std_logic lab=VSS}
T {same as R10} 980 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1040 0 0 {name=C9 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
N 1300 1010 1300 990 {lab=IFMP}
C {lab_pin.sym} 1300 990 1 0 {name=l_C9_c0 sig_type=std_logic lab=IFMP}
N 1300 1070 1300 1090 {lab=IFMN}
C {lab_pin.sym} 1300 1090 3 0 {name=l_C9_c1 sig_type=std_logic lab=IFMN}
T {0.13p across, second pole} 1240 1110 0 0 0.2 0.2 {}
N 1700 800 1820 800 {lab=VDD}
C {devices/lab_pin.sym} 1700 800 0 0 {name=l_dec_vdd lab=VDD}
N 1700 1000 1790 1000 {lab=VSS}
N 1790 1000 1820 1000 {lab=VSS}
C {devices/lab_pin.sym} 1700 1000 0 0 {name=l_dec_vss lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 900 0 0 {name=Cdec model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
N 1700 800 1700 870 {lab=VDD}
N 1700 930 1700 1000 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 860 0 0 {name=Cdamp model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
N 1820 800 1820 830 {lab=VDD}
N 1820 890 1820 910 {lab=damp}
C {sky130_fd_pr/res_high_po.sym} 1820 940 0 0 {name=Rdamp W=5.73 L=1 model=res_high_po spiceprefix=X mult=7}
N 1820 970 1820 1000 {lab=VSS}
N 1800 940 1790 940 {lab=VSS}
N 1790 940 1790 1000 {lab=VSS}
T {2 x 5.5p supply decoupling, half damped} 1640 1030 0 0 0.2 0.2 {}
T {7 in parallel, 18 ohm damps the bond-wire resonance} 1850 930 0 0 0.2 0.2 {}
