v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=BIAS_HI}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=IREF_LNA}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=IREF_MIX}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=IREF_LO}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=IREF_IF}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=24 L=1 nf=3 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l0D lab=nbias}
C {devices/lab_pin.sym} 180 0 0 1 {name=l0G lab=nbias}
C {devices/lab_pin.sym} 220 30 0 0 {name=l0S lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l0B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M2 W=96 L=1 nf=12 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l1D lab=pbias}
C {devices/lab_pin.sym} 440 0 0 1 {name=l1G lab=nbias}
C {devices/lab_pin.sym} 480 30 0 0 {name=l1S lab=source}
C {devices/lab_pin.sym} 480 0 0 0 {name=l1B lab=VSS}
T {K = 4} 420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R1 W=1.41 L=4.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l2P lab=source}
C {devices/lab_pin.sym} 720 30 0 0 {name=l2M lab=VSS}
C {devices/lab_pin.sym} 700 0 0 1 {name=l2B lab=VSS}
T {1.35k sets gm of M1, 49u out at tt} 680 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=M3 W=100 L=1 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l3S lab=VDD}
C {devices/lab_pin.sym} 960 0 0 1 {name=l3G lab=pbias}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l3D lab=nbias}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l3B lab=VDD}
T {one output unit per core branch} 940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=M4 W=100 L=1 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l4S lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l4G lab=pbias}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l4D lab=pbias}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l4B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M5 W=100 L=1 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l5S lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l5G lab=pbias}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l5D lab=IREF_LNA}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l5B lab=VDD}
T {same unit as the core, 49u} 1460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M6 W=100 L=1 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 270 0 0 {name=l6S lab=VDD}
C {devices/lab_pin.sym} 180 300 0 1 {name=l6G lab=pbias}
C {devices/lab_pin.sym} 220 330 0 0 {name=l6D lab=IREF_MIX}
C {devices/lab_pin.sym} 220 300 0 0 {name=l6B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 0 {name=M7 W=100 L=1 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 480 270 0 0 {name=l7S lab=VDD}
C {devices/lab_pin.sym} 440 300 0 1 {name=l7G lab=pbias}
C {devices/lab_pin.sym} 480 330 0 0 {name=l7D lab=IREF_LO}
C {devices/lab_pin.sym} 480 300 0 0 {name=l7B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=M8 W=100 L=1 nf=10 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 740 270 0 0 {name=l8S lab=VDD}
C {devices/lab_pin.sym} 700 300 0 1 {name=l8G lab=pbias}
C {devices/lab_pin.sym} 740 330 0 0 {name=l8D lab=IREF_IF}
C {devices/lab_pin.sym} 740 300 0 0 {name=l8B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 300 0 0 {name=M9 W=34 L=1 nf=3 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l9S lab=boost_mix}
C {devices/lab_pin.sym} 960 300 0 1 {name=l9G lab=pbias}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l9D lab=IREF_MIX}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l9B lab=VDD}
T {30 % extra} 940 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 300 0 0 {name=M10 W=34 L=1 nf=3 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1260 270 0 0 {name=l10S lab=boost_if}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l10G lab=pbias}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l10D lab=IREF_IF}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l10B lab=VDD}
T {30 % extra} 1200 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M11 W=10 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l11S lab=VDD}
C {devices/lab_pin.sym} 1480 300 0 1 {name=l11G lab=boost_n}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l11D lab=boost_mix}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l11B lab=VDD}
T {wide switch, few mV drop} 1460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M12 W=10 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 570 0 0 {name=l12S lab=VDD}
C {devices/lab_pin.sym} 180 600 0 1 {name=l12G lab=boost_n}
C {devices/lab_pin.sym} 220 630 0 0 {name=l12D lab=boost_if}
C {devices/lab_pin.sym} 220 600 0 0 {name=l12B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 600 0 0 {name=M13 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 480 570 0 0 {name=l13S lab=VDD}
C {devices/lab_pin.sym} 440 600 0 1 {name=l13G lab=BIAS_HI}
C {devices/lab_pin.sym} 480 630 0 0 {name=l13D lab=boost_n}
C {devices/lab_pin.sym} 480 600 0 0 {name=l13B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M14 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 740 570 0 0 {name=l14D lab=boost_n}
C {devices/lab_pin.sym} 700 600 0 1 {name=l14G lab=BIAS_HI}
C {devices/lab_pin.sym} 740 630 0 0 {name=l14S lab=VSS}
C {devices/lab_pin.sym} 740 600 0 0 {name=l14B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 600 0 0 {name=M15 W=0.42 L=20 nf=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l15S lab=VDD}
C {devices/lab_pin.sym} 960 600 0 1 {name=l15G lab=VSS}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l15D lab=kick}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l15B lab=VDD}
T {long so the leg stays under 1 uA} 940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=M16 W=1 L=1 nf=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1260 570 0 0 {name=l16D lab=kick}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l16G lab=nbias}
C {devices/lab_pin.sym} 1260 630 0 0 {name=l16S lab=VSS}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l16B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M17 W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l17D lab=pbias}
C {devices/lab_pin.sym} 1480 600 0 1 {name=l17G lab=kick}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l17S lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l17B lab=VSS}
T {pulls pbias down until nbias rises} 1460 660 0 0 0.2 0.2 {}
N 1800 800 1920 800 {lab=VDD}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l_dec_vdd lab=VDD}
N 1800 1000 1890 1000 {lab=VSS}
N 1890 1000 1920 1000 {lab=VSS}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l_dec_vss lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 900 0 0 {name=Cdec model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
N 1800 800 1800 870 {lab=VDD}
N 1800 930 1800 1000 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 860 0 0 {name=Cdamp model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
N 1920 800 1920 830 {lab=VDD}
N 1920 890 1920 910 {lab=damp}
C {sky130_fd_pr/res_high_po.sym} 1920 940 0 0 {name=Rdamp W=5.73 L=1 model=res_high_po spiceprefix=X mult=7}
N 1920 970 1920 1000 {lab=VSS}
N 1900 940 1890 940 {lab=VSS}
N 1890 940 1890 1000 {lab=VSS}
T {2 x 5.5p supply decoupling, half damped} 1740 1030 0 0 0.2 0.2 {}
T {7 in parallel, 18 ohm damps the bond-wire resonance} 1950 930 0 0 0.2 0.2 {}
