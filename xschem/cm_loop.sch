v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -340 0 0 {name=p1 lab=IFMN}
C {devices/ipin.sym} -400 -300 0 0 {name=p2 lab=IFMP}
C {devices/ipin.sym} -400 400 0 0 {name=p3 lab=VCM}
C {devices/opin.sym} 1000 -200 0 0 {name=p4 lab=BLEED}
C {devices/ipin.sym} -400 180 0 0 {name=p5 lab=IREF}
C {devices/iopin.sym} -400 -600 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 760 0 1 {name=p7 lab=VSS}
C {devices/lab_pin.sym} -400 760 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {sense, 4/5 of the mean of IFMP and IFMN} -420 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -200 -240 0 0 {name=RS1 W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -220 -240 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -100 -240 0 0 {name=RS2 W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 -240 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {50k each, 0.1 M across the IF} -360 -200 0 0 0.2 0.2 {}
N -400 -300 -200 -300 {lab=IFMP}
N -200 -300 -200 -270 {lab=IFMP}
N -400 -340 -100 -340 {lab=IFMN}
N -100 -340 -100 -270 {lab=IFMN}
N -200 -210 -200 -150 {lab=sense}
N -100 -210 -100 -150 {lab=sense}
N -200 -150 -150 -150 {lab=sense}
N -150 -150 -100 -150 {lab=sense}
C {sky130_fd_pr/res_high_po.sym} -150 -90 0 0 {name=RG W=0.35 L=98 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -170 -90 0 0 {name=l4 sig_type=std_logic lab=VSS}
N -150 -150 -150 -120 {lab=sense}
N -150 -60 -150 -20 {lab=VSS}
C {devices/lab_pin.sym} -150 -20 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {100k, same units as the target's} -130 -40 0 0 0.2 0.2 {}
T {target, the same divider units, with RT so that the loop holds IFM at 0.9 of VCM} -420 330 0 0 0.3 0.3 {}
N -400 400 -200 400 {lab=VCM}
N -200 400 -200 430 {lab=VCM}
C {sky130_fd_pr/res_high_po.sym} -200 460 0 0 {name=RT W=0.35 L=37 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -220 460 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {37k puts the IF common mode near 0.5 V at 1.62 V} -170 450 0 0 0.2 0.2 {}
N -200 490 -200 520 {lab=ref}
N -200 520 -200 580 {lab=ref}
C {sky130_fd_pr/res_high_po.sym} -200 610 0 0 {name=RTG W=0.35 L=98 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -220 610 0 0 {name=l7 sig_type=std_logic lab=VSS}
N -200 640 -200 680 {lab=VSS}
C {devices/lab_pin.sym} -200 680 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {amplifier, output on the bleed gates} -420 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -350 0 1 {name=MPA W=8 L=0.5 nf=2 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 500 -350 0 0 {name=MPB W=8 L=0.5 nf=2 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
T {mirror, 10 uA a side} 560 -420 0 0 0.2 0.2 {}
N -400 -600 180 -600 {lab=VDD}
N 180 -600 520 -600 {lab=VDD}
N 520 -600 800 -600 {lab=VDD}
N 180 -600 180 -380 {lab=VDD}
N 180 -350 160 -350 {lab=VDD}
N 160 -350 160 -380 {lab=VDD}
N 160 -380 180 -380 {lab=VDD}
N 520 -600 520 -380 {lab=VDD}
N 520 -350 540 -350 {lab=VDD}
N 540 -350 540 -380 {lab=VDD}
N 540 -380 520 -380 {lab=VDD}
N 220 -350 350 -350 {lab=otad}
N 350 -350 480 -350 {lab=otad}
N 180 -320 180 -250 {lab=otad}
N 180 -250 180 -130 {lab=otad}
N 180 -250 350 -250 {lab=otad}
N 350 -250 350 -350 {lab=otad}
C {sky130_fd_pr/nfet_01v8.sym} 160 -100 0 0 {name=MA W=8 L=0.5 nf=2 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 540 -100 0 1 {name=MB W=8 L=0.5 nf=2 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {sense on the diode side, so a low mean lowers the bleed gates} 60 -20 0 0 0.2 0.2 {}
N -100 -150 60 -150 {lab=sense}
N 60 -150 60 -100 {lab=sense}
N 60 -100 140 -100 {lab=sense}
N -200 520 640 520 {lab=ref}
N 640 520 640 -100 {lab=ref}
N 640 -100 560 -100 {lab=ref}
N 520 -320 520 -200 {lab=BLEED}
N 520 -200 520 -130 {lab=BLEED}
N 520 -200 800 -200 {lab=BLEED}
N 800 -200 1000 -200 {lab=BLEED}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -260 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 800 -600 800 -290 {lab=VDD}
N 800 -230 800 -200 {lab=BLEED}
T {1.8p to VDD, the dominant pole; 12 to 40 MHz of loop bandwidth} 830 -300 0 0 0.2 0.2 {}
N 180 -70 180 -20 {lab=tail}
N 520 -70 520 -20 {lab=tail}
N 180 -20 350 -20 {lab=tail}
N 350 -20 520 -20 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 330 100 0 0 {name=MT W=8 L=1 nf=2 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
N 350 -20 350 70 {lab=tail}
C {devices/lab_pin.sym} 350 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 350 130 350 160 {lab=VSS}
C {devices/lab_pin.sym} 350 160 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {20 uA, twice MD} 380 100 0 0 0.2 0.2 {}
N -400 180 60 180 {lab=IREF}
N 60 180 180 180 {lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MD W=4 L=1 nf=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 250 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 180 250 180 180 {lab=IREF}
N 180 180 220 180 {lab=IREF}
N 220 180 220 220 {lab=IREF}
N 220 180 220 100 {lab=IREF}
N 220 100 310 100 {lab=IREF}
N 220 280 220 300 {lab=VSS}
C {devices/lab_pin.sym} 220 300 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 250 0 0 {name=CD model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 60 180 60 220 {lab=IREF}
N 60 280 60 300 {lab=VSS}
C {devices/lab_pin.sym} 60 300 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {0.8p mirror filter} -60 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -150 -150 0 0 {name=l40 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 640 520 2 0 {name=l41 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 350 -250 2 0 {name=l42 sig_type=std_logic lab=otad}
C {devices/lab_pin.sym} 350 -20 2 0 {name=l43 sig_type=std_logic lab=tail}
