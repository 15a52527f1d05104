v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 300 -40 0 0 {name=p1 lab=RFG}
C {devices/ipin.sym} 140 250 0 0 {name=p2 lab=IREF}
C {devices/ipin.sym} 760 -440 0 0 {name=p3 lab=GAIN_HI}
C {devices/iopin.sym} 500 -400 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 140 340 0 1 {name=p5 lab=VSS}
C {devices/iopin.sym} 1000 140 0 0 {name=p6 lab=SRC}
C {devices/opin.sym} 1120 -240 0 0 {name=p7 lab=LNAOUT}
N 500 -400 620 -400 {lab=VDD}
N 620 -400 720 -400 {lab=VDD}
N 720 -400 820 -400 {lab=VDD}
N 820 -400 980 -400 {lab=VDD}
N 980 -400 1080 -400 {lab=VDD}
N 1080 -400 1220 -400 {lab=VDD}
N 1220 -400 1500 -400 {lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 620 -320 0 0 {name=Rload1 W=5.73 L=1.66 model=res_high_po spiceprefix=X mult=1}
N 620 -350 620 -400 {lab=VDD}
N 620 -290 620 -240 {lab=LNAOUT}
C {devices/lab_pin.sym} 600 -320 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -320 0 0 {name=Rload2 W=5.73 L=1.66 model=res_high_po spiceprefix=X mult=1}
N 720 -350 720 -400 {lab=VDD}
N 720 -290 720 -240 {lab=LNAOUT}
C {devices/lab_pin.sym} 700 -320 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 820 -320 0 0 {name=Rload3 W=5.73 L=1.66 model=res_high_po spiceprefix=X mult=1}
N 820 -350 820 -400 {lab=VDD}
N 820 -290 820 -240 {lab=LNAOUT}
C {devices/lab_pin.sym} 800 -320 0 1 {name=l10 lab=VSS}
T {three in parallel, 55 ohm for chain gain on the extracted mixer} 560 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -320 0 0 {name=Mlow W=400 L=0.15 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
N 980 -350 980 -400 {lab=VDD}
N 980 -290 980 -240 {lab=LNAOUT}
N 980 -320 1000 -320 {lab=VDD}
C {devices/lab_pin.sym} 1000 -320 2 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 940 -320 0 0 {name=l12 lab=GAIN_HI}
N 760 -440 800 -440 {lab=GAIN_HI}
C {devices/lab_pin.sym} 800 -440 2 0 {name=l15 lab=GAIN_HI}
T {400u in its own n-well, low enough on resistance at ss_hot_lowrc (1.62 V, 105 C) for the low-gain intercept} 900 -480 0 0 0.2 0.2 {}
N 480 -240 620 -240 {lab=LNAOUT}
N 620 -240 720 -240 {lab=LNAOUT}
N 720 -240 820 -240 {lab=LNAOUT}
N 820 -240 980 -240 {lab=LNAOUT}
N 980 -240 1080 -240 {lab=LNAOUT}
N 1080 -240 1120 -240 {lab=LNAOUT}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=M2 W=200 L=0.15 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
N 620 -190 620 -240 {lab=LNAOUT}
N 620 -160 640 -160 {lab=VSS}
C {devices/lab_pin.sym} 640 -160 2 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l17 lab=vcas}
T {cascode of 20 fingers of 10u as one device, 0.93 V across at tt} 660 -170 0 0 0.2 0.2 {}
N 620 -130 620 -60 {lab=cascode}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=M1 W=400 L=0.15 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
N 620 10 620 -60 {lab=cascode}
N 620 40 640 40 {lab=VSS}
C {devices/lab_pin.sym} 640 40 2 0 {name=l21 lab=VSS}
N 580 40 580 100 {lab=gate}
N 620 70 620 140 {lab=SRC}
T {one device of 40 fingers of 10u, so one gate strap reaches both ends of every finger} 600 180 0 0 0.2 0.2 {}
T {0.31 pF resonates with Lg, 7.9 mA and 84 mS at tt} 600 210 0 0 0.2 0.2 {}
N 340 100 420 100 {lab=gate}
N 420 100 480 100 {lab=gate}
N 480 100 580 100 {lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -10 0 0 {name=Cin model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
N 300 -40 420 -40 {lab=RFG}
N 420 20 420 100 {lab=gate}
T {3.6p in two units, small against Cgs} 200 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 -160 0 0 {name=Rf W=1.41 L=12 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -40 0 0 {name=Cf model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 480 -190 480 -240 {lab=LNAOUT}
N 480 -130 480 -100 {lab=feedback}
N 480 -100 480 -70 {lab=feedback}
C {devices/lab_pin.sym} 480 -100 2 0 {name=l26 lab=feedback}
N 480 -10 480 100 {lab=gate}
C {devices/lab_pin.sym} 460 -160 0 1 {name=l27 lab=VSS}
T {3k sets the real part with Ls} 300 -200 0 0 0.2 0.2 {}
T {1.8p, Rf Cf 5.4 ns keeps mu above 1 at 0.1 GHz} 300 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 160 0 0 {name=Rbias W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
N 340 130 340 100 {lab=gate}
N 340 190 340 250 {lab=IREF}
N 340 250 280 250 {lab=IREF}
C {devices/lab_pin.sym} 320 160 0 1 {name=l28 lab=VSS}
T {10k, with the Miller-multiplied Cf it settles the gate in 0.2 us} 360 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 0 {name=Mref W=2.45 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
N 140 250 180 250 {lab=IREF}
N 180 250 240 250 {lab=IREF}
N 240 250 280 250 {lab=IREF}
N 240 280 240 250 {lab=IREF}
N 280 280 300 280 {lab=VSS}
C {devices/lab_pin.sym} 300 280 2 0 {name=l29 lab=VSS}
N 280 310 280 340 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 300 0 0 {name=Cref model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 180 270 180 250 {lab=IREF}
N 180 330 180 340 {lab=VSS}
N 140 340 180 340 {lab=VSS}
N 180 340 280 340 {lab=VSS}
T {48 uA sets 7.9 mA in M1 at tt} 320 300 0 0 0.2 0.2 {}
T {filters the mirror gate} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -320 0 0 {name=Rtop W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1220 -200 0 0 {name=Rbottom W=0.35 L=72 model=res_high_po spiceprefix=X mult=1}
N 1220 -350 1220 -400 {lab=VDD}
N 1220 -290 1220 -260 {lab=vcas}
N 1220 -260 1220 -230 {lab=vcas}
N 1220 -260 1300 -260 {lab=vcas}
N 1300 -260 1300 -230 {lab=vcas}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -200 0 0 {name=Ccas model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1220 -170 1220 -140 {lab=VSS}
N 1300 -170 1300 -140 {lab=VSS}
N 1220 -140 1300 -140 {lab=VSS}
C {devices/lab_pin.sym} 1300 -140 2 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1300 -260 2 0 {name=l31 lab=vcas}
C {devices/lab_pin.sym} 1200 -320 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1200 -200 0 1 {name=l33 lab=VSS}
T {vcas 1.48 V at tt, M1 0.14 V above saturation at ss_hot_lowrc} 1340 -240 0 0 0.2 0.2 {}
T {grounds the cascode gate at RF} 1340 -130 0 0 0.2 0.2 {}
N 1500 -400 1620 -400 {lab=VDD}
C {devices/lab_pin.sym} 1500 -400 0 0 {name=l_dec_vdd lab=VDD}
N 1500 -200 1590 -200 {lab=VSS}
N 1590 -200 1620 -200 {lab=VSS}
C {devices/lab_pin.sym} 1500 -200 0 0 {name=l_dec_vss lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=Cdec model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
N 1500 -400 1500 -330 {lab=VDD}
N 1500 -270 1500 -200 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -340 0 0 {name=Cdamp model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
N 1620 -400 1620 -370 {lab=VDD}
N 1620 -310 1620 -290 {lab=damp}
C {sky130_fd_pr/res_high_po.sym} 1620 -260 0 0 {name=Rdamp W=5.73 L=1 model=res_high_po spiceprefix=X mult=14}
N 1620 -230 1620 -200 {lab=VSS}
N 1600 -260 1590 -260 {lab=VSS}
N 1590 -260 1590 -200 {lab=VSS}
T {2 x 11p supply decoupling, half damped} 1440 -170 0 0 0.2 0.2 {}
T {14 in parallel, 9 ohm damps the bond-wire resonance} 1650 -270 0 0 0.2 0.2 {}
N 620 140 1000 140 {lab=SRC}
N 620 -60 680 -60 {lab=cascode}
C {devices/lab_pin.sym} 680 -60 2 0 {name=l20 lab=cascode}
C {devices/lab_pin.sym} 580 100 2 0 {name=l25 lab=gate}
