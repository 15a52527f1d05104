v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IFMP}
N -400 0 -360 0 {lab=IFMP}
C {lab_pin.sym} -360 0 2 0 {name=l_port1 sig_type=std_logic lab=IFMP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=IFMN}
N -400 40 -360 40 {lab=IFMN}
C {lab_pin.sym} -360 40 2 0 {name=l_port2 sig_type=std_logic lab=IFMN}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=IFP}
N -400 80 -360 80 {lab=IFP}
C {lab_pin.sym} -360 80 2 0 {name=l_port3 sig_type=std_logic lab=IFP}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=IFN}
N -400 120 -360 120 {lab=IFN}
C {lab_pin.sym} -360 120 2 0 {name=l_port4 sig_type=std_logic lab=IFN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=IREF}
N -400 160 -360 160 {lab=IREF}
C {lab_pin.sym} -360 160 2 0 {name=l_port5 sig_type=std_logic lab=IREF}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
N -400 200 -360 200 {lab=VDD}
C {lab_pin.sym} -360 200 2 0 {name=l_port6 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
N -400 240 -360 240 {lab=VSS}
C {lab_pin.sym} -360 240 2 0 {name=l_port7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=200
L=0.15
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 1 0 {name=l_M1_D sig_type=std_logic lab=VDD}
N -20 0 -40 0 {lab=IFMP}
C {lab_pin.sym} -40 0 0 0 {name=l_M1_G sig_type=std_logic lab=IFMP}
N 20 30 20 50 {lab=IFP}
C {lab_pin.sym} 20 50 3 0 {name=l_M1_S sig_type=std_logic lab=IFP}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 2 0 {name=l_M1_B sig_type=std_logic lab=VSS}
T {200u, low Vgs leaves the mixer's bleed its drain room} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2
W=200
L=0.15
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 280 -30 280 -50 {lab=VDD}
C {lab_pin.sym} 280 -50 1 0 {name=l_M2_D sig_type=std_logic lab=VDD}
N 240 0 220 0 {lab=IFMN}
C {lab_pin.sym} 220 0 0 0 {name=l_M2_G sig_type=std_logic lab=IFMN}
N 280 30 280 50 {lab=IFN}
C {lab_pin.sym} 280 50 3 0 {name=l_M2_S sig_type=std_logic lab=IFN}
N 280 0 300 0 {lab=VSS}
C {lab_pin.sym} 300 0 2 0 {name=l_M2_B sig_type=std_logic lab=VSS}
T {same as M1} 200 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3a
W=72
L=0.3
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 540 -30 540 -50 {lab=IFP}
C {lab_pin.sym} 540 -50 1 0 {name=l_M3_D sig_type=std_logic lab=IFP}
N 500 0 480 0 {lab=IREF}
C {lab_pin.sym} 480 0 0 0 {name=l_M3_G sig_type=std_logic lab=IREF}
N 540 30 540 50 {lab=VSS}
C {lab_pin.sym} 540 50 3 0 {name=l_M3_S sig_type=std_logic lab=VSS}
N 540 0 560 0 {lab=VSS}
C {lab_pin.sym} 560 0 2 0 {name=l_M3_B sig_type=std_logic lab=VSS}
T {two copies of 24 fingers, 2 x 0.6 mA; the lower Vdsat keeps 82 mV at ss_hot_lowrc under the LO} 460 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4a
W=72
L=0.3
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 800 -30 800 -50 {lab=IFN}
C {lab_pin.sym} 800 -50 1 0 {name=l_M4_D sig_type=std_logic lab=IFN}
N 760 0 740 0 {lab=IREF}
C {lab_pin.sym} 740 0 0 0 {name=l_M4_G sig_type=std_logic lab=IREF}
N 800 30 800 50 {lab=VSS}
C {lab_pin.sym} 800 50 3 0 {name=l_M4_S sig_type=std_logic lab=VSS}
N 800 0 820 0 {lab=VSS}
C {lab_pin.sym} 820 0 2 0 {name=l_M4_B sig_type=std_logic lab=VSS}
T {same as M3a} 720 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=M3b W=72 L=0.3 nf=24 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {lab_pin.sym} 540 230 0 0 {name=l_M3b_D sig_type=std_logic lab=IFP}
C {lab_pin.sym} 500 260 0 1 {name=l_M3b_G sig_type=std_logic lab=IREF}
C {lab_pin.sym} 540 290 0 0 {name=l_M3b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 260 0 0 {name=l_M3b_B sig_type=std_logic lab=VSS}
T {same as M3a} 460 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 260 0 0 {name=M4b W=72 L=0.3 nf=24 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {lab_pin.sym} 800 230 0 0 {name=l_M4b_D sig_type=std_logic lab=IFN}
C {lab_pin.sym} 760 260 0 1 {name=l_M4b_G sig_type=std_logic lab=IREF}
C {lab_pin.sym} 800 290 0 0 {name=l_M4b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 260 0 0 {name=l_M4b_B sig_type=std_logic lab=VSS}
T {same as M3a} 720 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M5
W=6
L=0.3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1060 -30 1060 -50 {lab=IREF}
C {lab_pin.sym} 1060 -50 1 0 {name=l_M5_D sig_type=std_logic lab=IREF}
N 1020 0 1000 0 {lab=IREF}
C {lab_pin.sym} 1000 0 0 0 {name=l_M5_G sig_type=std_logic lab=IREF}
N 1060 30 1060 50 {lab=VSS}
C {lab_pin.sym} 1060 50 3 0 {name=l_M5_S sig_type=std_logic lab=VSS}
N 1060 0 1080 0 {lab=VSS}
C {lab_pin.sym} 1080 0 2 0 {name=l_M5_B sig_type=std_logic lab=VSS}
T {2 fingers of 3u, diode, Vov near 0.2} 980 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1300 -30 1300 -50 {lab=IREF}
C {lab_pin.sym} 1300 -50 1 0 {name=l_C1_c0 sig_type=std_logic lab=IREF}
N 1300 30 1300 50 {lab=VSS}
C {lab_pin.sym} 1300 50 3 0 {name=l_C1_c1 sig_type=std_logic lab=VSS}
T {0.8p mirror filter} 1240 70 0 0 0.2 0.2 {}
N 1500 400 1620 400 {lab=VDD}
C {devices/lab_pin.sym} 1500 400 0 0 {name=l_dec_vdd lab=VDD}
N 1500 600 1590 600 {lab=VSS}
N 1590 600 1620 600 {lab=VSS}
C {devices/lab_pin.sym} 1500 600 0 0 {name=l_dec_vss lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=Cdec model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 1500 400 1500 470 {lab=VDD}
N 1500 530 1500 600 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 460 0 0 {name=Cdamp model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 1620 400 1620 430 {lab=VDD}
N 1620 490 1620 510 {lab=damp}
C {sky130_fd_pr/res_high_po.sym} 1620 540 0 0 {name=Rdamp W=5.73 L=1 model=res_high_po spiceprefix=X mult=10}
N 1620 570 1620 600 {lab=VSS}
N 1600 540 1590 540 {lab=VSS}
N 1590 540 1590 600 {lab=VSS}
T {2 x 7.3p supply decoupling, half damped} 1440 630 0 0 0.2 0.2 {}
T {10 in parallel, 13 ohm damps the bond-wire resonance} 1650 530 0 0 0.2 0.2 {}
