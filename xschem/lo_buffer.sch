v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -240 -100 0 0 {name=p1 lab=LOIN}
C {devices/opin.sym} 1400 -130 0 0 {name=p2 lab=LOP}
C {devices/opin.sym} 1400 -170 0 0 {name=p3 lab=LON}
C {devices/ipin.sym} -240 200 0 0 {name=p4 lab=IREF}
C {devices/iopin.sym} -240 -360 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -240 440 0 1 {name=p6 lab=VSS}
N -240 -100 -120 -100 {lab=LOIN}
N -120 -100 40 -100 {lab=LOIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -70 0 0 {name=C1 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=2}
N 40 -40 40 0 {lab=gate}
C {devices/lab_pin.sym} 40 0 0 0 {name=l19 lab=gate}
N 40 0 240 0 {lab=gate}
N 240 0 500 0 {lab=gate}
T {3.6p, thirty times the pair gate} 0 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 -60 0 0 {name=Rgate W=0.35 L=4.18 model=res_high_po spiceprefix=X mult=1}
N 240 -30 240 0 {lab=gate}
N 240 -90 240 -120 {lab=lift}
C {devices/lab_pin.sym} 240 -120 0 0 {name=l1 lab=lift}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l2 lab=VSS}
T {5k, 18 ns with C1} 260 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -120 -40 0 0 {name=R1 W=5.73 L=2.29 model=res_high_po spiceprefix=X mult=4}
N -120 -100 -120 -70 {lab=LOIN}
N -120 -10 -120 20 {lab=VSS}
C {devices/lab_pin.sym} -120 20 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -140 -40 0 0 {name=l4 lab=VSS}
T {50 ohm termination, four 200 ohm in parallel} -300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 60 0 0 {name=C3 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
N 1000 0 1200 0 {lab=lift}
N 1200 0 1200 30 {lab=lift}
C {devices/lab_pin.sym} 1200 0 2 0 {name=l22 lab=lift}
N 1200 90 1200 110 {lab=VSS}
C {devices/lab_pin.sym} 1200 110 0 0 {name=l5 lab=VSS}
T {1.8p, corner near 25 MHz with the divider} 1215 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M1 W=60 L=0.15 nf=6 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
N 540 -170 540 -30 {lab=LON}
N 540 30 540 160 {lab=tail}
N 540 0 700 0 {lab=VSS}
N 700 0 860 0 {lab=VSS}
N 700 0 700 60 {lab=VSS}
C {devices/lab_pin.sym} 700 60 2 0 {name=l6 lab=VSS}
T {60u switches 3.4 mA with 0.32 V at the gate and loads the outputs less than 80u} 100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 1 {name=M2 W=60 L=0.15 nf=6 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
N 860 -130 860 -30 {lab=LOP}
N 860 30 860 160 {lab=tail}
N 900 0 1000 0 {lab=lift}
N -240 -360 540 -360 {lab=VDD}
N 540 -360 860 -360 {lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 540 -240 0 0 {name=R2 W=2.85 L=1.65 model=res_high_po spiceprefix=X mult=1}
N 540 -360 540 -270 {lab=VDD}
N 540 -210 540 -170 {lab=LON}
N 540 -170 1400 -170 {lab=LON}
C {devices/lab_pin.sym} 520 -240 0 0 {name=l7 lab=VSS}
T {330 ohm, 1.7 mA puts the outputs near 1.2 V at tt} 560 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 860 -240 0 0 {name=R3 W=2.85 L=1.65 model=res_high_po spiceprefix=X mult=1}
N 860 -360 860 -270 {lab=VDD}
N 860 -210 860 -130 {lab=LOP}
N 860 -130 1400 -130 {lab=LOP}
C {devices/lab_pin.sym} 840 -240 0 0 {name=l8 lab=VSS}
N 540 160 760 160 {lab=tail}
N 760 160 860 160 {lab=tail}
N 860 160 980 160 {lab=tail}
N 980 160 1200 160 {lab=tail}
C {devices/lab_pin.sym} 1200 160 2 0 {name=l20 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=M3 W=100 L=0.5 nf=25 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
N 540 230 540 160 {lab=tail}
N 500 260 500 340 {lab=mirror}
N 540 290 540 440 {lab=VSS}
N 540 260 640 260 {lab=VSS}
C {devices/lab_pin.sym} 640 260 2 0 {name=l9 lab=VSS}
T {four copies of 100u, 75 times M7, give 3.4 mA at tt and keep 105 mV at ss_hot_lowrc under the LO} 500 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 260 0 0 {name=M4 W=100 L=0.5 nf=25 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
N 760 230 760 160 {lab=tail}
N 720 260 720 340 {lab=mirror}
N 760 290 760 440 {lab=VSS}
N 760 260 860 260 {lab=VSS}
C {devices/lab_pin.sym} 860 260 2 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=M5 W=100 L=0.5 nf=25 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
N 980 230 980 160 {lab=tail}
N 940 260 940 340 {lab=mirror}
N 980 290 980 440 {lab=VSS}
N 980 260 1080 260 {lab=VSS}
C {devices/lab_pin.sym} 1080 260 2 0 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 260 0 0 {name=M6 W=100 L=0.5 nf=25 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
N 1200 230 1200 160 {lab=tail}
N 1160 260 1160 340 {lab=mirror}
N 1200 290 1200 440 {lab=VSS}
N 1200 260 1300 260 {lab=VSS}
C {devices/lab_pin.sym} 1300 260 2 0 {name=l12 lab=VSS}
N 200 340 320 340 {lab=mirror}
C {devices/lab_pin.sym} 200 340 0 0 {name=l21 lab=mirror}
N 320 340 500 340 {lab=mirror}
N 500 340 720 340 {lab=mirror}
N 720 340 940 340 {lab=mirror}
N 940 340 1160 340 {lab=mirror}
N -240 440 80 440 {lab=VSS}
N 80 440 200 440 {lab=VSS}
N 200 440 540 440 {lab=VSS}
N 540 440 760 440 {lab=VSS}
N 760 440 980 440 {lab=VSS}
N 980 440 1200 440 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 260 0 0 {name=M7 W=5.33 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
N -240 200 40 200 {lab=IREF}
N 40 200 80 200 {lab=IREF}
N 80 200 320 200 {lab=IREF}
N 40 200 40 260 {lab=IREF}
N 80 230 80 200 {lab=IREF}
N 80 290 80 440 {lab=VSS}
N 80 260 180 260 {lab=VSS}
C {devices/lab_pin.sym} 180 260 2 0 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 260 0 0 {name=R4 W=0.35 L=9.67 model=res_high_po spiceprefix=X mult=1}
N 320 200 320 230 {lab=IREF}
N 320 290 320 340 {lab=mirror}
C {devices/lab_pin.sym} 300 260 0 0 {name=l14 lab=VSS}
T {10k with C5 keeps the LO ripple of the tail gates off IREF} 100 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 390 0 0 {name=C5 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
N 200 340 200 360 {lab=mirror}
N 200 420 200 440 {lab=VSS}
T {mirror gate filter} 300 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -60 0 0 {name=Rtop W=0.35 L=3.0 model=res_high_po spiceprefix=X mult=1}
N 1000 -30 1000 0 {lab=lift}
N 1000 -90 1000 -110 {lab=VDD}
C {devices/lab_pin.sym} 1000 -110 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l16 lab=VSS}
T {3.9k over 34.8k puts the pair gates at 0.9 VDD, out of the reference path} 1100 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 60 0 0 {name=Rbot W=0.35 L=36.9 model=res_high_po spiceprefix=X mult=1}
N 1000 0 1000 30 {lab=lift}
N 1000 90 1000 110 {lab=VSS}
C {devices/lab_pin.sym} 1000 110 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 980 60 0 0 {name=l18 lab=VSS}
T {34.8k} 1020 100 0 0 0.2 0.2 {}
N 1600 -300 1780 -300 {lab=VDD}
C {devices/lab_pin.sym} 1600 -300 0 0 {name=l_dec_vdd lab=VDD}
N 1600 -100 1750 -100 {lab=VSS}
N 1750 -100 1780 -100 {lab=VSS}
C {devices/lab_pin.sym} 1600 -100 0 0 {name=l_dec_vss lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -200 0 0 {name=Cdec model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 1600 -300 1600 -230 {lab=VDD}
N 1600 -170 1600 -100 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 -240 0 0 {name=Cdamp model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 1780 -300 1780 -270 {lab=VDD}
N 1780 -210 1780 -190 {lab=damp}
C {sky130_fd_pr/res_high_po.sym} 1780 -160 0 0 {name=Rdamp W=5.73 L=1 model=res_high_po spiceprefix=X mult=10}
N 1780 -130 1780 -100 {lab=VSS}
N 1760 -160 1750 -160 {lab=VSS}
N 1750 -160 1750 -100 {lab=VSS}
T {2 x 7.3p supply decoupling, half damped} 1540 -70 0 0 0.2 0.2 {}
T {10 in parallel, 13 ohm damps the bond-wire resonance} 1540 -45 0 0 0.2 0.2 {}
