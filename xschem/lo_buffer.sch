v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=LOIN}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=LOP}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=LON}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=IREF}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=2}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l0c0 lab=LOIN}
C {devices/lab_pin.sym} 200 30 0 0 {name=l0c1 lab=gate}
T {3.6p, thirty times the pair gate} 160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 0 0 0 {name=Rgate W=0.35 L=4.18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l1P lab=lift}
C {devices/lab_pin.sym} 460 30 0 0 {name=l1M lab=gate}
C {devices/lab_pin.sym} 440 0 0 1 {name=l1B lab=VSS}
T {5k, 18 ns with C1} 420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R1 W=5.73 L=2.29 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l2P lab=LOIN}
C {devices/lab_pin.sym} 720 30 0 0 {name=l2M lab=VSS}
C {devices/lab_pin.sym} 700 0 0 1 {name=l2B lab=VSS}
T {50 ohm termination, four 200 ohm in parallel} 680 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 0 0 0 {name=C3 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l3c0 lab=lift}
C {devices/lab_pin.sym} 980 30 0 0 {name=l3c1 lab=VSS}
T {1.8p, corner near 25 MHz with the divider} 940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M1 W=60 L=0.15 nf=6 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l5D lab=LON}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l5G lab=gate}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l5S lab=tail}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l5B lab=VSS}
T {60u switches 3.4 mA with 0.32 V at the gate and loads the outputs less than 80u} 1460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M2 W=60 L=0.15 nf=6 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 270 0 0 {name=l6D lab=LOP}
C {devices/lab_pin.sym} 180 300 0 1 {name=l6G lab=lift}
C {devices/lab_pin.sym} 220 330 0 0 {name=l6S lab=tail}
C {devices/lab_pin.sym} 220 300 0 0 {name=l6B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 300 0 0 {name=R2 W=2.85 L=1.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 270 0 0 {name=l7P lab=VDD}
C {devices/lab_pin.sym} 460 330 0 0 {name=l7M lab=LON}
C {devices/lab_pin.sym} 440 300 0 1 {name=l7B lab=VSS}
T {330 ohm, 1.7 mA puts the outputs near 1.2 V at tt} 420 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 300 0 0 {name=R3 W=2.85 L=1.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 270 0 0 {name=l8P lab=VDD}
C {devices/lab_pin.sym} 720 330 0 0 {name=l8M lab=LOP}
C {devices/lab_pin.sym} 700 300 0 1 {name=l8B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=M3 W=100 L=0.5 nf=25 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l9D lab=tail}
C {devices/lab_pin.sym} 960 300 0 1 {name=l9G lab=mirror}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l9S lab=VSS}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l9B lab=VSS}
T {four copies of 100u, 75 times M7, give 3.4 mA at tt and keep 105 mV at ss_hot_lowrc under the LO} 940 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=M4 W=100 L=0.5 nf=25 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1260 270 0 0 {name=l10D lab=tail}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l10G lab=mirror}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l10S lab=VSS}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l10B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M5 W=100 L=0.5 nf=25 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l11D lab=tail}
C {devices/lab_pin.sym} 1480 300 0 1 {name=l11G lab=mirror}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l11S lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l11B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M6 W=100 L=0.5 nf=25 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 570 0 0 {name=l12D lab=tail}
C {devices/lab_pin.sym} 180 600 0 1 {name=l12G lab=mirror}
C {devices/lab_pin.sym} 220 630 0 0 {name=l12S lab=VSS}
C {devices/lab_pin.sym} 220 600 0 0 {name=l12B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=M7 W=5.33 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 480 570 0 0 {name=l13D lab=IREF}
C {devices/lab_pin.sym} 440 600 0 1 {name=l13G lab=IREF}
C {devices/lab_pin.sym} 480 630 0 0 {name=l13S lab=VSS}
C {devices/lab_pin.sym} 480 600 0 0 {name=l13B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 600 0 0 {name=R4 W=0.35 L=9.67 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 570 0 0 {name=l14P lab=IREF}
C {devices/lab_pin.sym} 720 630 0 0 {name=l14M lab=mirror}
C {devices/lab_pin.sym} 700 600 0 1 {name=l14B lab=VSS}
T {10k with C5 keeps the LO ripple of the tail gates off IREF} 680 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 600 0 0 {name=C5 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 980 570 0 0 {name=l15c0 lab=mirror}
C {devices/lab_pin.sym} 980 630 0 0 {name=l15c1 lab=VSS}
T {mirror gate filter} 940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 600 0 0 {name=Rtop W=0.35 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 570 0 0 {name=l16P lab=VDD}
C {devices/lab_pin.sym} 1240 630 0 0 {name=l16M lab=lift}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l16B lab=VSS}
T {3.9k over 34.8k puts the pair gates at 0.9 VDD, out of the reference path} 1180 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=Rbot W=0.35 L=36.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l17P lab=lift}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l17M lab=VSS}
C {devices/lab_pin.sym} 1480 600 0 1 {name=l17B lab=VSS}
T {34.8k} 1440 660 0 0 0.2 0.2 {}
N 1800 800 1920 800 {lab=VDD}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l_dec_vdd lab=VDD}
N 1800 1000 1890 1000 {lab=VSS}
N 1890 1000 1920 1000 {lab=VSS}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l_dec_vss lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 900 0 0 {name=Cdec model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 1800 800 1800 870 {lab=VDD}
N 1800 930 1800 1000 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 860 0 0 {name=Cdamp model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 1920 800 1920 830 {lab=VDD}
N 1920 890 1920 910 {lab=damp}
C {sky130_fd_pr/res_high_po.sym} 1920 940 0 0 {name=Rdamp W=5.73 L=1 model=res_high_po spiceprefix=X mult=10}
N 1920 970 1920 1000 {lab=VSS}
N 1900 940 1890 940 {lab=VSS}
N 1890 940 1890 1000 {lab=VSS}
T {2 x 7.3p supply decoupling, half damped} 1740 1030 0 0 0.2 0.2 {}
T {10 in parallel, 13 ohm damps the bond-wire resonance} 1950 930 0 0 0.2 0.2 {}
