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
T {reference and pmos mirror} -80 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M4 W=72 L=0.18 nf=12 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=M3 W=10 L=0.3 nf=2 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 60 420 0 0 {name=M11 W=5 L=0.3 nf=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 420 0 0 {name=C10 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 390 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 370 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 220 270 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 300 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 300 420 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 220 450 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 220 420 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 80 450 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 80 420 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -40 450 0 0 {name=l9 lab=VSS}
T {M4: 72u, low Vov so the replica sources keep drain room with BIAS_HI = 1 at ss_hot_lowrc} -80 700 0 0 0.2 0.2 {}
T {M3: twice M11, 100 uA} -80 720 0 0 0.2 0.2 {}
T {M11: diode, IREF near 0.6 V leaves the bias output drain room} -80 740 0 0 0.2 0.2 {}
T {C10: 0.8p mirror filter} -80 760 0 0 0.2 0.2 {}
T {C3: 0.8p mirror filter} -80 780 0 0 0.2 0.2 {}
T {gm replica} 380 180 0 0 0.3 0.3 {}
T {fed from the pmos mirror so that IREF sits one diode up} 380 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 300 0 0 {name=M10 W=36 L=0.18 nf=6 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 440 420 0 0 {name=M2 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/res_high_po.sym} 460 510 0 0 {name=R3 W=1.41 L=16.81 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 420 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 360 0 0 {name=l10 lab=PREF}
C {devices/lab_pin.sym} 540 370 0 0 {name=l11 lab=GREF}
C {devices/lab_pin.sym} 460 480 0 0 {name=l12 lab=REFSRC}
C {devices/lab_pin.sym} 460 270 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 460 300 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 460 420 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 460 540 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 540 450 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 440 510 0 1 {name=l18 lab=VSS}
T {M10: half of M4, 50 uA, at M4's low density} -80 820 0 0 0.2 0.2 {}
T {M2: 1/58 of M1} -80 840 0 0 0.2 0.2 {}
T {R3: 58 times R1 with R12} -80 860 0 0 0.2 0.2 {}
T {C2: 0.8p replica filter} -80 880 0 0 0.2 0.2 {}
T {gm stage and its load, AC-coupled to the switches} 700 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 560 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 800 560 0 0 {name=R2 W=0.35 L=19.63 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 860 620 0 0 {name=M1 W=58 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/res_high_po.sym} 880 710 0 0 {name=R1 W=5.73 L=0.98 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 960 710 0 0 {name=R12 W=5.73 L=0.98 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 860 400 0 0 {name=M5a W=130 L=0.15 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 980 400 0 0 {name=M5b W=130 L=0.15 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=M5c W=130 L=0.15 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1220 400 0 0 {name=M5d W=130 L=0.15 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 405 2 0 {name=R13 W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 360 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 510 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 720 530 0 0 {name=l19 lab=LNAOUT}
C {devices/lab_pin.sym} 720 620 0 1 {name=l20 lab=GATE}
C {devices/lab_pin.sym} 800 530 0 0 {name=l21 lab=GREF}
C {devices/lab_pin.sym} 780 560 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 960 680 0 0 {name=l23 lab=SRC}
C {devices/lab_pin.sym} 880 740 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 860 710 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 960 740 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 940 710 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 880 620 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 880 370 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 880 400 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1240 370 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1320 405 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1380 390 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l39 lab=PGATE}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l40 lab=GMD}
T {C1: 1p, small beside Cgs at 2.45G} 700 1010 0 0 0.2 0.2 {}
T {R2: 20k, corner 8 MHz} 700 1030 0 0 0.2 0.2 {}
T {M1: 58u at Vov near 0.2 for 2.8 mA} 700 1050 0 0 0.2 0.2 {}
T {R1: 116 each, paired because a 58 ohm piece is all head} 700 1070 0 0 0.2 0.2 {}
T {M5a: 4 x 130u carry all of M1's current, wide so that M1 keeps its drain room with BIAS_HI = 1} 700 1090 0 0 0.2 0.2 {}
T {    13u fingers keep the Gm drain's wiring short} 700 1110 0 0 0.2 0.2 {}
T {R13: 46k, the load is a diode at DC and a current source above 2 MHz} 700 1130 0 0 0.2 0.2 {}
T {C11: 1.8p} 700 1150 0 0 0.2 0.2 {}
T {C12: 5.4p, 12 ohm at 2.45G beside the pair's 1/gm} 700 1170 0 0 0.2 0.2 {}
T {switch pair over its sinks, loads above} 1400 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 760 0 0 {name=M8 W=40 L=0.15 nf=8 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1760 760 0 1 {name=M9 W=40 L=0.15 nf=8 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1560 930 0 0 {name=M12a W=38 L=0.3 nf=16 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1760 930 0 1 {name=M12b W=38 L=0.3 nf=16 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 700 0 0 {name=C5 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1420 790 2 0 {name=R6 W=0.35 L=19.63 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 700 0 0 {name=C6 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1900 790 2 0 {name=R7 W=0.35 L=19.63 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1580 640 0 0 {name=R8b W=2.85 L=7.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1580 550 0 0 {name=R8a W=2.85 L=7.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1740 640 0 0 {name=R9b W=2.85 L=7.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1740 550 0 0 {name=R9a W=2.85 L=7.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 640 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 640 0 0 {name=C8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 850 0 1 {name=l41 lab=COM}
C {devices/lab_pin.sym} 1420 760 0 1 {name=l42 lab=GATEP}
C {devices/lab_pin.sym} 1900 760 0 0 {name=l43 lab=GATEN}
C {devices/lab_pin.sym} 1460 670 0 0 {name=l44 lab=LOP}
C {devices/lab_pin.sym} 1860 670 0 0 {name=l45 lab=LON}
C {devices/lab_pin.sym} 1420 820 0 0 {name=l46 lab=SWBIAS}
C {devices/lab_pin.sym} 1900 820 0 0 {name=l47 lab=SWBIAS}
C {devices/lab_pin.sym} 1440 790 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1920 790 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1580 580 0 0 {name=l50 lab=LOADP}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1560 550 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1560 640 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1580 760 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1740 580 0 0 {name=l55 lab=LOADN}
C {devices/lab_pin.sym} 1740 520 0 0 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 1720 550 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1720 640 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1740 760 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l60 lab=OUTP}
C {devices/lab_pin.sym} 1700 700 0 0 {name=l61 lab=OUTN}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1700 610 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1540 930 0 1 {name=l64 lab=IREF}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1780 930 0 0 {name=l67 lab=IREF}
C {devices/lab_pin.sym} 1740 960 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1740 930 0 1 {name=l69 lab=VSS}
T {M8: 40u, switches fully with the LO at the gates} 700 1210 0 0 0.2 0.2 {}
T {M12a: 2 x 38u, 0.6 mA in the pair at tt} 700 1230 0 0 0.2 0.2 {}
T {    less commutated current, less LO at the outputs} 700 1250 0 0 0.2 0.2 {}
T {C5: 0.5p, about seven times the switch gate} 700 1270 0 0 0.2 0.2 {}
T {R6: 20k, corner 15 MHz} 700 1290 0 0 0.2 0.2 {}
T {R8b: 1.9k, so that with no bleed the drop still exceeds VDD less the target at ff_cold} 700 1310 0 0 0.2 0.2 {}
T {    drawn as two interdigitated halves of 7.4} 700 1330 0 0 0.2 0.2 {}
T {C7: 0.2p, with the bleed drains at IFM the first pole} 700 1350 0 0 0.2 0.2 {}
T {second pole and output bleeds} 1980 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 460 0 0 {name=MB1 W=200 L=0.3 nf=20 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/res_high_po.sym} 2040 560 2 0 {name=R10 W=1.41 L=3.21 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2180 460 0 0 {name=MB2 W=200 L=0.3 nf=20 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/res_high_po.sym} 2200 560 2 0 {name=R11 W=1.41 L=3.21 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 560 0 0 {name=C9 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 510 0 0 {name=l70 lab=IFMP}
C {devices/lab_pin.sym} 2160 590 0 1 {name=l71 lab=IFMN}
C {devices/lab_pin.sym} 2040 590 0 0 {name=l72 lab=OUTP}
C {devices/lab_pin.sym} 2200 590 0 0 {name=l73 lab=OUTN}
C {devices/lab_pin.sym} 2000 460 0 1 {name=l74 lab=BLEED}
C {devices/lab_pin.sym} 2040 430 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 2040 460 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 2160 460 0 1 {name=l77 lab=BLEED}
C {devices/lab_pin.sym} 2200 430 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 2200 460 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 2060 560 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 2220 560 0 0 {name=l81 lab=VSS}
T {MB1: up to 0.5 mA at ss_hot_lowrc} 2280 420 0 0 0.2 0.2 {}
T {    at IFM, past R10, so the LO at OUTP does not reach its drain} 2280 440 0 0 0.2 0.2 {}
T {    L=0.3: its drain is IFM's only resistive load, and at 0.15 its} 2280 460 0 0 0.2 0.2 {}
T {    conductance grew with the bleed current, 1.6 dB at ff, hot, BIAS_HI=1} 2280 480 0 0 0.2 0.2 {}
T {R10: 1k, second pole} 2280 500 0 0 0.2 0.2 {}
T {C9: 0.13p across, second pole} 2280 520 0 0 0.2 0.2 {}
T {switch gate bias replica} 1980 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2060 760 0 0 {name=M6 W=36 L=0.18 nf=6 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2060 880 0 0 {name=M7 W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/res_high_po.sym} 2080 970 0 0 {name=R5 W=0.35 L=5.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 850 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 820 0 0 {name=l82 lab=SWBIAS}
C {devices/lab_pin.sym} 2080 940 0 0 {name=l83 lab=REPCOM}
C {devices/lab_pin.sym} 2040 760 0 1 {name=l84 lab=PREF}
C {devices/lab_pin.sym} 2080 730 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2080 760 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 2080 880 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 2060 970 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 2160 880 0 0 {name=l90 lab=VSS}
T {M6: half of M4, 50 uA, at M4's low density} 2280 800 0 0 0.2 0.2 {}
T {M7: 4u, near M8 current density} 2280 820 0 0 0.2 0.2 {}
T {R5: 5.9k puts COM near 0.31 V at tt, above the sinks' Vdsat; 6 um long, it left the switches short of Vds with BIAS_HI=1} 2280 840 0 0 0.2 0.2 {}
T {C4: 0.8p replica filter} 2280 860 0 0 0.2 0.2 {}
N 2900 400 3020 400 {lab=VDD}
N 2900 600 2990 600 {lab=VSS}
N 2990 600 3020 600 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 500 0 0 {name=Cdec model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 2900 400 2900 470 {lab=VDD}
N 2900 530 2900 600 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 460 0 0 {name=Cdamp model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 3020 400 3020 430 {lab=VDD}
N 3020 490 3020 510 {lab=damp}
C {sky130_fd_pr/res_high_po.sym} 3020 540 0 0 {name=Rdamp W=5.73 L=1 model=res_high_po spiceprefix=X mult=10}
N 3020 570 3020 600 {lab=VSS}
N 3000 540 2990 540 {lab=VSS}
N 2990 540 2990 600 {lab=VSS}
T {2 x 7.3p supply decoupling, half damped} 2840 630 0 0 0.2 0.2 {}
T {10 in parallel, 13 ohm damps the bond-wire resonance} 3050 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2900 400 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 2900 600 0 1 {name=l92 lab=VSS}
N 220 330 220 390 {}
N 180 300 150 300 {}
N 150 300 150 360 {}
N 150 360 220 360 {}
N 220 360 300 360 {}
N 40 420 40 370 {}
N 40 370 80 370 {}
N 80 370 80 390 {}
N 80 370 160 370 {}
N 160 370 160 420 {}
N 160 420 180 420 {}
N -40 370 40 370 {}
N -40 370 -40 390 {}
N 300 360 380 360 {}
N 380 360 380 300 {}
N 380 300 420 300 {}
N 460 330 460 390 {}
N 420 420 410 420 {}
N 410 420 410 370 {}
N 410 370 460 370 {}
N 460 370 540 370 {}
N 540 370 540 390 {}
N 460 450 460 480 {}
N 720 590 720 620 {}
N 720 620 840 620 {}
N 800 590 800 620 {}
N 880 650 880 680 {}
N 880 680 960 680 {}
N 880 590 880 480 {}
N 880 480 1380 480 {}
N 840 330 1380 330 {}
N 880 430 880 480 {}
N 840 400 840 330 {}
N 1000 430 1000 480 {}
N 960 400 960 330 {}
N 1120 430 1120 480 {}
N 1080 400 1080 330 {}
N 1240 430 1240 480 {}
N 1200 400 1200 330 {}
N 1300 330 1300 375 {}
N 1300 435 1300 480 {}
N 1380 540 1380 850 {}
N 1380 850 1580 850 {}
N 1580 850 1740 850 {}
N 1580 790 1580 850 {}
N 1740 790 1740 850 {}
N 1580 850 1580 900 {}
N 1740 850 1740 900 {}
N 1420 760 1460 760 {}
N 1460 730 1460 760 {}
N 1460 760 1540 760 {}
N 1780 760 1860 760 {}
N 1860 730 1860 760 {}
N 1860 760 1900 760 {}
N 1580 730 1580 670 {}
N 1580 610 1580 580 {}
N 1740 730 1740 670 {}
N 1740 610 1740 580 {}
N 1620 670 1620 700 {}
N 1620 700 1580 700 {}
N 1700 670 1700 700 {}
N 1700 700 1740 700 {}
N 2040 490 2040 530 {}
N 2040 510 2120 510 {}
N 2120 510 2120 530 {}
N 2200 490 2200 530 {}
N 2120 590 2160 590 {}
N 2160 590 2160 510 {}
N 2160 510 2200 510 {}
N 2080 790 2080 850 {}
N 2040 880 2020 880 {}
N 2020 880 2020 820 {}
N 2020 820 2080 820 {}
N 2080 820 2160 820 {}
N 2080 910 2080 940 {}
