v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=RFG}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=SRC}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=LNAOUT}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=GAIN_HI}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=IREF}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1a W=100 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p8 lab=cascode}
C {devices/lab_pin.sym} -20 0 0 0 {name=p9 lab=gate}
C {devices/lab_pin.sym} 20 30 0 0 {name=p10 lab=SRC}
C {devices/lab_pin.sym} 20 0 0 0 {name=p11 lab=VSS}
T {4 of 100u so Cgs resonates with Lg} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1b W=100 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 420 -30 0 0 {name=p12 lab=cascode}
C {devices/lab_pin.sym} 380 0 0 0 {name=p13 lab=gate}
C {devices/lab_pin.sym} 420 30 0 0 {name=p14 lab=SRC}
C {devices/lab_pin.sym} 420 0 0 0 {name=p15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M1c W=100 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 820 -30 0 0 {name=p16 lab=cascode}
C {devices/lab_pin.sym} 780 0 0 0 {name=p17 lab=gate}
C {devices/lab_pin.sym} 820 30 0 0 {name=p18 lab=SRC}
C {devices/lab_pin.sym} 820 0 0 0 {name=p19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M1d W=100 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=p20 lab=cascode}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p21 lab=gate}
C {devices/lab_pin.sym} 1220 30 0 0 {name=p22 lab=SRC}
C {devices/lab_pin.sym} 1220 0 0 0 {name=p23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M2a W=100 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=p24 lab=LNAOUT}
C {devices/lab_pin.sym} 1580 0 0 0 {name=p25 lab=vcas}
C {devices/lab_pin.sym} 1620 30 0 0 {name=p26 lab=cascode}
C {devices/lab_pin.sym} 1620 0 0 0 {name=p27 lab=VSS}
T {half of M1 keeps LNAOUT capacitance low} 1650 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2b W=100 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 20 270 0 0 {name=p28 lab=LNAOUT}
C {devices/lab_pin.sym} -20 300 0 0 {name=p29 lab=vcas}
C {devices/lab_pin.sym} 20 330 0 0 {name=p30 lab=cascode}
C {devices/lab_pin.sym} 20 300 0 0 {name=p31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mref W=2.45 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 420 270 0 0 {name=p32 lab=IREF}
C {devices/lab_pin.sym} 380 300 0 0 {name=p33 lab=IREF}
C {devices/lab_pin.sym} 420 330 0 0 {name=p34 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=p35 lab=VSS}
T {ratio to M1 sets 7 mA from 50 uA} 450 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=Mlowa W=100 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 820 270 0 0 {name=p36 lab=VDD}
C {devices/lab_pin.sym} 780 300 0 0 {name=p37 lab=GAIN_HI}
C {devices/lab_pin.sym} 820 330 0 0 {name=p38 lab=LNAOUT}
C {devices/lab_pin.sym} 820 300 0 0 {name=p39 lab=VDD}
T {two of 100u shunt the load for 10 dB less gain} 850 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Mlowb W=100 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 1220 270 0 0 {name=p40 lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=p41 lab=GAIN_HI}
C {devices/lab_pin.sym} 1220 330 0 0 {name=p42 lab=LNAOUT}
C {devices/lab_pin.sym} 1220 300 0 0 {name=p43 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=Cref model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 0 {name=p44 lab=IREF}
C {devices/lab_pin.sym} 1600 330 0 0 {name=p45 lab=VSS}
T {filters the mirror gate} 1650 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=Rbias W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=p46 lab=IREF}
C {devices/lab_pin.sym} 0 630 0 0 {name=p47 lab=gate}
C {devices/lab_pin.sym} -20 600 0 0 {name=p48 lab=VSS}
T {20k keeps its noise off the gate} 50 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=Cin model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 0 {name=p49 lab=RFG}
C {devices/lab_pin.sym} 400 630 0 0 {name=p50 lab=gate}
T {3.2p, small reactance against Cgs} 450 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=Rf W=1.41 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=p51 lab=LNAOUT}
C {devices/lab_pin.sym} 800 630 0 0 {name=p52 lab=feedback}
C {devices/lab_pin.sym} 780 600 0 0 {name=p53 lab=VSS}
T {3k sets the real part with Ls} 850 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=Cf model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=p54 lab=feedback}
C {devices/lab_pin.sym} 1200 630 0 0 {name=p55 lab=gate}
T {1.8p so Rf Cf is above 2 ns} 1250 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=Rload1 W=5.73 L=0.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=p56 lab=VDD}
C {devices/lab_pin.sym} 1600 630 0 0 {name=p57 lab=LNAOUT}
C {devices/lab_pin.sym} 1580 600 0 0 {name=p58 lab=VSS}
T {three in parallel make 40 ohm} 1650 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=Rload2 W=5.73 L=0.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=p59 lab=VDD}
C {devices/lab_pin.sym} 0 930 0 0 {name=p60 lab=LNAOUT}
C {devices/lab_pin.sym} -20 900 0 0 {name=p61 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=Rload3 W=5.73 L=0.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 870 0 0 {name=p62 lab=VDD}
C {devices/lab_pin.sym} 400 930 0 0 {name=p63 lab=LNAOUT}
C {devices/lab_pin.sym} 380 900 0 0 {name=p64 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=Rtop W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 870 0 0 {name=p65 lab=VDD}
C {devices/lab_pin.sym} 800 930 0 0 {name=p66 lab=vcas}
C {devices/lab_pin.sym} 780 900 0 0 {name=p67 lab=VSS}
T {vcas near 1.5 V leaves M1 0.5 V} 850 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=Rbottom W=0.35 L=72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=p68 lab=vcas}
C {devices/lab_pin.sym} 1200 930 0 0 {name=p69 lab=VSS}
C {devices/lab_pin.sym} 1180 900 0 0 {name=p70 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=Ccas model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 870 0 0 {name=p71 lab=vcas}
C {devices/lab_pin.sym} 1600 930 0 0 {name=p72 lab=VSS}
T {grounds the cascode gate at RF} 1650 940 0 0 0.2 0.2 {}
N 2000 500 2120 500 {lab=VDD}
C {devices/lab_pin.sym} 2000 500 0 0 {name=l_dec_vdd lab=VDD}
N 2000 700 2090 700 {lab=VSS}
N 2090 700 2120 700 {lab=VSS}
C {devices/lab_pin.sym} 2000 700 0 0 {name=l_dec_vss lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=Cdec model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
N 2000 500 2000 570 {lab=VDD}
N 2000 630 2000 700 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 560 0 0 {name=Cdamp model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
N 2120 500 2120 530 {lab=VDD}
N 2120 590 2120 610 {lab=damp}
C {sky130_fd_pr/res_high_po.sym} 2120 640 0 0 {name=Rdamp W=5.73 L=1 model=res_high_po spiceprefix=X mult=14}
N 2120 670 2120 700 {lab=VSS}
N 2100 640 2090 640 {lab=VSS}
N 2090 640 2090 700 {lab=VSS}
T {2 x 11p supply decoupling, half damped} 1940 730 0 0 0.2 0.2 {}
T {14 in parallel, 9 ohm damps the bond-wire resonance} 2150 630 0 0 0.2 0.2 {}
