v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {constant-gm core, K = 4} 560 -360 0 0 0.3 0.3 {}
T {start-up leg} 0 -360 0 0 0.3 0.3 {}
T {outputs} 1300 -360 0 0 0.3 0.3 {}
T {BIAS_HI boost} 2760 -360 0 0 0.3 0.3 {}
T {decoupling} 3200 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} 220 -420 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -360 340 0 1 {name=p7 lab=VSS}
C {devices/ipin.sym} 2760 0 0 0 {name=p1 lab=BIAS_HI}
C {devices/opin.sym} 1320 80 1 0 {name=p2 lab=IREF_LNA}
C {devices/opin.sym} 1580 80 1 0 {name=p3 lab=IREF_MIX}
C {devices/opin.sym} 2100 80 1 0 {name=p4 lab=IREF_LO}
C {devices/opin.sym} 2360 80 1 0 {name=p5 lab=IREF_IF}
C {devices/lab_pin.sym} 680 0 0 0 {name=l1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 400 40 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1760 -260 0 0 {name=l3 sig_type=std_logic lab=boost_n}
C {devices/lab_pin.sym} 2540 -260 0 0 {name=l4 sig_type=std_logic lab=boost_n}
C {devices/lab_pin.sym} 2940 0 0 1 {name=l5 sig_type=std_logic lab=boost_n}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 1 {name=M3 W=100 L=1 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
T {49 uA at tt, 737 mV margin at ss_hot_lowrc
same 100/1 unit as M4, so the core runs 1:1} 340 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -100 0 0 {name=M4 W=100 L=1 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
T {pbias diode, 49 uA at tt
100/1 holds vsg to 1.04 V at ss_hot_lowrc,
which leaves M2 its drain voltage} 810 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 1 {name=M1 W=24 L=1 nf=3 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
T {49 uA at tt, vgs 0.70 V
24/1 at low overdrive holds the hot
current to 1.43 times tt} 380 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 100 0 0 {name=M2 W=96 L=1 nf=12 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
T {K = 4, 49 uA at tt
387 mV margin at ss_hot_lowrc} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 190 0 0 {name=R1 W=1.41 L=4.66 model=res_high_po spiceprefix=X mult=1}
T {1.35 kohm at tt sets gm of M1
and 49 uA in every output} 900 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -100 0 0 {name=M15 W=0.42 L=20 nf=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
T {0.5 uA at tt, 1.0 uA at ff_cold
long so the leg stays near 1 uA} 20 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 100 0 1 {name=M16 W=1 L=1 nf=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
T {holds kick at 28 mV once nbias is up
1/24 of M1 outweighs M15} 40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 100 0 1 {name=M17 W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
T {pulls pbias down until
nbias rises, off in operation} -280 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=M5 W=100 L=1 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
T {IREF_LNA 49.1 uA at tt
578 mV margin at ss_hot_lowrc} 1350 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -100 0 0 {name=M6 W=100 L=1 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
T {IREF_MIX 48.5 uA at tt
101 mV margin at ss_hot_lowrc
under a 1.35 V reference} 1610 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -100 0 0 {name=M7 W=100 L=1 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
T {IREF_LO 48.1 uA at tt, 42 mV into
triode at ss_hot_lowrc, where the
LO reference reaches 1.47 V} 2130 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -100 0 0 {name=M8 W=100 L=1 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
T {IREF_IF 49.1 uA at tt
552 mV margin at ss_hot_lowrc} 2390 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -260 0 0 {name=M11 W=10 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
T {boost switch, 15 uA
wide, so its drop costs little} 1930 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -100 0 0 {name=M9 W=34 L=1 nf=3 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
T {adds 30 % to IREF_MIX
with BIAS_HI = 1 (15 uA at tt)
34 um makes up for the switch drop} 1880 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -260 0 0 {name=M12 W=10 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
T {boost switch, 15 uA
wide, so its drop costs little} 2710 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -100 0 0 {name=M10 W=34 L=1 nf=3 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
T {adds 30 % to IREF_IF
with BIAS_HI = 1 (15 uA at tt)
34 um makes up for the switch drop} 2660 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -100 0 0 {name=M13 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
T {static inverter, minimum size} 2920 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 100 0 0 {name=M14 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
T {static inverter, minimum size} 2920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -20 0 0 {name=Cdec model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
T {7.3 pF across the supply} 3040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 -100 0 0 {name=Cdamp model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
T {7.3 pF through Rdamp} 3420 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3340 100 0 0 {name=Rdamp W=5.73 L=1 model=res_high_po spiceprefix=X mult=10}
T {10 in parallel, 13 ohm damps
the bond-wire resonance} 3420 80 0 0 0.2 0.2 {}
N 220 -420 300 -420 {lab=VDD}
N 300 -420 580 -420 {lab=VDD}
N 580 -420 780 -420 {lab=VDD}
N 780 -420 1320 -420 {lab=VDD}
N 1320 -420 1580 -420 {lab=VDD}
N 1580 -420 1840 -420 {lab=VDD}
N 1840 -420 1860 -420 {lab=VDD}
N 1860 -420 2100 -420 {lab=VDD}
N 2100 -420 2360 -420 {lab=VDD}
N 2360 -420 2620 -420 {lab=VDD}
N 2620 -420 2640 -420 {lab=VDD}
N 2640 -420 2880 -420 {lab=VDD}
N 2880 -420 3200 -420 {lab=VDD}
N 3200 -420 3340 -420 {lab=VDD}
N -360 340 -300 340 {lab=VSS}
N -300 340 -40 340 {lab=VSS}
N -40 340 300 340 {lab=VSS}
N 300 340 580 340 {lab=VSS}
N 580 340 780 340 {lab=VSS}
N 780 340 800 340 {lab=VSS}
N 800 340 2880 340 {lab=VSS}
N 2880 340 3200 340 {lab=VSS}
N 3200 340 3340 340 {lab=VSS}
N 580 -130 580 -420 {lab=VDD}
N 580 -100 560 -100 {lab=VDD}
N 560 -100 560 -130 {lab=VDD}
N 560 -130 580 -130 {lab=VDD}
N 780 -130 780 -420 {lab=VDD}
N 780 -100 800 -100 {lab=VDD}
N 800 -100 800 -130 {lab=VDD}
N 800 -130 780 -130 {lab=VDD}
N 620 -100 680 -100 {lab=pbias}
N 680 -100 740 -100 {lab=pbias}
N 680 -100 680 -20 {lab=pbias}
N 680 -20 680 0 {lab=pbias}
N 680 0 780 0 {lab=pbias}
N 780 -70 780 0 {lab=pbias}
N 780 0 780 70 {lab=pbias}
N 580 -70 580 40 {lab=nbias}
N 580 40 580 70 {lab=nbias}
N 580 40 680 40 {lab=nbias}
N 680 40 680 100 {lab=nbias}
N 620 100 680 100 {lab=nbias}
N 680 100 740 100 {lab=nbias}
N 580 130 580 340 {lab=VSS}
N 580 100 560 100 {lab=VSS}
N 560 100 560 130 {lab=VSS}
N 560 130 580 130 {lab=VSS}
N 780 100 800 100 {lab=VSS}
N 800 100 800 340 {lab=VSS}
N 780 130 780 160 {}
N 780 220 780 340 {lab=VSS}
N 760 190 760 220 {lab=VSS}
N 760 220 780 220 {lab=VSS}
N 300 -130 300 -420 {lab=VDD}
N 300 -100 320 -100 {lab=VDD}
N 320 -100 320 -130 {lab=VDD}
N 320 -130 300 -130 {lab=VDD}
N 260 -100 -300 -100 {lab=VSS}
N -300 -100 -300 340 {lab=VSS}
N 300 -70 300 0 {}
N 300 0 300 70 {}
N 300 0 20 0 {}
N 20 0 20 100 {}
N 20 100 0 100 {}
N 300 130 300 340 {lab=VSS}
N 300 100 280 100 {lab=VSS}
N 280 100 280 130 {lab=VSS}
N 280 130 300 130 {lab=VSS}
N 580 40 400 40 {lab=nbias}
N 400 40 400 100 {lab=nbias}
N 400 100 340 100 {lab=nbias}
N -40 70 -40 -20 {lab=pbias}
N -40 -20 680 -20 {lab=pbias}
N -40 130 -40 340 {lab=VSS}
N -40 100 -60 100 {lab=VSS}
N -60 100 -60 130 {lab=VSS}
N -60 130 -40 130 {lab=VSS}
N 780 0 1280 0 {lab=pbias}
N 1280 0 1540 0 {lab=pbias}
N 1540 0 1800 0 {lab=pbias}
N 1800 0 2060 0 {lab=pbias}
N 2060 0 2320 0 {lab=pbias}
N 2320 0 2580 0 {lab=pbias}
N 1280 -100 1280 0 {lab=pbias}
N 1540 -100 1540 0 {lab=pbias}
N 1800 -100 1800 0 {lab=pbias}
N 2060 -100 2060 0 {lab=pbias}
N 2320 -100 2320 0 {lab=pbias}
N 2580 -100 2580 0 {lab=pbias}
N 1320 -130 1320 -420 {lab=VDD}
N 1320 -100 1340 -100 {lab=VDD}
N 1340 -100 1340 -130 {lab=VDD}
N 1340 -130 1320 -130 {lab=VDD}
N 1320 -70 1320 80 {lab=IREF_LNA}
N 1580 -130 1580 -420 {lab=VDD}
N 1580 -100 1600 -100 {lab=VDD}
N 1600 -100 1600 -130 {lab=VDD}
N 1600 -130 1580 -130 {lab=VDD}
N 1580 -70 1580 40 {lab=IREF_MIX}
N 1580 40 1580 80 {lab=IREF_MIX}
N 1840 -70 1840 40 {lab=IREF_MIX}
N 1840 40 1580 40 {lab=IREF_MIX}
N 1840 -290 1840 -420 {lab=VDD}
N 1800 -260 1760 -260 {lab=boost_n}
N 1840 -230 1840 -130 {}
N 1840 -100 1860 -100 {lab=VDD}
N 1860 -100 1860 -260 {lab=VDD}
N 1840 -260 1860 -260 {lab=VDD}
N 1860 -260 1860 -420 {lab=VDD}
N 2100 -130 2100 -420 {lab=VDD}
N 2100 -100 2120 -100 {lab=VDD}
N 2120 -100 2120 -130 {lab=VDD}
N 2120 -130 2100 -130 {lab=VDD}
N 2100 -70 2100 80 {lab=IREF_LO}
N 2360 -130 2360 -420 {lab=VDD}
N 2360 -100 2380 -100 {lab=VDD}
N 2380 -100 2380 -130 {lab=VDD}
N 2380 -130 2360 -130 {lab=VDD}
N 2360 -70 2360 40 {lab=IREF_IF}
N 2360 40 2360 80 {lab=IREF_IF}
N 2620 -70 2620 40 {lab=IREF_IF}
N 2620 40 2360 40 {lab=IREF_IF}
N 2620 -290 2620 -420 {lab=VDD}
N 2580 -260 2540 -260 {lab=boost_n}
N 2620 -230 2620 -130 {}
N 2620 -100 2640 -100 {lab=VDD}
N 2640 -100 2640 -260 {lab=VDD}
N 2620 -260 2640 -260 {lab=VDD}
N 2640 -260 2640 -420 {lab=VDD}
N 2880 -130 2880 -420 {lab=VDD}
N 2880 -100 2900 -100 {lab=VDD}
N 2900 -100 2900 -130 {lab=VDD}
N 2900 -130 2880 -130 {lab=VDD}
N 2880 -70 2880 0 {lab=boost_n}
N 2880 0 2880 70 {lab=boost_n}
N 2880 0 2940 0 {lab=boost_n}
N 2880 130 2880 340 {lab=VSS}
N 2880 100 2900 100 {lab=VSS}
N 2900 100 2900 130 {lab=VSS}
N 2900 130 2880 130 {lab=VSS}
N 2840 -100 2820 -100 {lab=BIAS_HI}
N 2820 -100 2820 0 {lab=BIAS_HI}
N 2820 0 2820 100 {lab=BIAS_HI}
N 2820 100 2840 100 {lab=BIAS_HI}
N 2760 0 2820 0 {lab=BIAS_HI}
N 3200 -50 3200 -420 {lab=VDD}
N 3200 10 3200 340 {lab=VSS}
N 3340 -130 3340 -420 {lab=VDD}
N 3340 -70 3340 70 {}
N 3340 130 3340 340 {lab=VSS}
N 3320 100 3320 130 {lab=VSS}
N 3320 130 3340 130 {lab=VSS}
T {IF common-mode target} 3560 -360 0 0 0.3 0.3 {}
N 3340 -420 3460 -420 {lab=VDD}
N 3460 -420 3620 -420 {lab=VDD}
N 3620 -420 4020 -420 {lab=VDD}
N 3340 340 3460 340 {lab=VSS}
N 3460 340 3620 340 {lab=VSS}
N 3620 340 3760 340 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -100 0 0 {name=M18 W=120 L=0.5 nf=12 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 3580 -100 0 0 {name=l7 sig_type=std_logic lab=pcm}
N 3620 -420 3620 -130 {lab=VDD}
N 3620 -100 3640 -100 {lab=VDD}
N 3640 -100 3640 -130 {lab=VDD}
N 3640 -130 3620 -130 {lab=VDD}
T {30 uA, three times M23 at its low density, so it keeps its drain room under VCM at 1.62 V} 3660 -200 0 0 0.2 0.2 {}
N 3620 -70 3620 0 {lab=VCM}
N 3620 0 3620 40 {lab=VCM}
N 3620 40 3620 70 {lab=VCM}
C {sky130_fd_pr/nfet_01v8.sym} 3600 100 0 0 {name=M19 W=10 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
N 3580 100 3580 40 {lab=VCM}
N 3580 40 3620 40 {lab=VCM}
C {devices/lab_pin.sym} 3620 100 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {follower replica at half the followers' current density, with their body effect} 3660 120 0 0 0.2 0.2 {}
N 3620 130 3620 170 {lab=cmflat}
N 3620 170 3620 210 {lab=cmflat}
C {sky130_fd_pr/nfet_01v8.sym} 3600 240 0 0 {name=M20 W=16 L=1 nf=2 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
N 3580 240 3580 170 {lab=cmflat}
N 3580 170 3620 170 {lab=cmflat}
C {devices/lab_pin.sym} 3620 240 2 0 {name=l9 sig_type=std_logic lab=VSS}
N 3620 270 3620 340 {lab=VSS}
T {core M1's current density, where Vgs hardly moves with temperature} 3660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 60 0 0 {name=Ccm model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 3620 0 3760 0 {lab=VCM}
N 3760 0 3760 30 {lab=VCM}
N 3760 90 3760 340 {lab=VSS}
N 3760 0 3880 0 {lab=VCM}
C {devices/opin.sym} 3880 0 0 0 {name=p8 lab=VCM}
T {0.8p} 3780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -100 0 0 {name=M21 W=20 L=1 nf=2 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 3980 -100 0 0 {name=l10 sig_type=std_logic lab=pbias}
N 4020 -420 4020 -130 {lab=VDD}
N 4020 -100 4040 -100 {lab=VDD}
N 4040 -100 4040 -130 {lab=VDD}
N 4040 -130 4020 -130 {lab=VDD}
N 4020 -70 4020 80 {lab=IREF_CM}
C {devices/opin.sym} 4020 80 1 0 {name=p9 lab=IREF_CM}
T {IREF_CM 10 uA, the loop amplifier's tail} 4060 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3440 -100 0 0 {name=M23 W=40 L=0.5 nf=4 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
N 3460 -420 3460 -130 {lab=VDD}
N 3460 -100 3480 -100 {lab=VDD}
N 3480 -100 3480 -130 {lab=VDD}
N 3480 -130 3460 -130 {lab=VDD}
N 3420 -100 3420 -40 {lab=pcm}
N 3420 -40 3460 -40 {lab=pcm}
N 3460 -70 3460 -40 {lab=pcm}
N 3460 -40 3460 70 {lab=pcm}
C {devices/lab_pin.sym} 3460 -40 2 0 {name=l11 sig_type=std_logic lab=pcm}
T {low-density mirror for the target source} 3300 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3440 100 0 0 {name=M22 W=5 L=1 nf=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 3420 100 0 0 {name=l12 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3460 100 2 0 {name=l13 sig_type=std_logic lab=VSS}
N 3460 130 3460 340 {lab=VSS}
T {10 uA, 5/24 of core M1} 3300 180 0 0 0.2 0.2 {}

