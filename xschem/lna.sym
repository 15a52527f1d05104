v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -60 100 -60 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -20 -120 -20 -100 {}
L 4 -20 100 -20 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=RFG dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SRC dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=LNAOUT dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=GAIN_HI dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=IREF dir=in}
B 5 -22.5 -122.5 -17.5 -117.5 {name=VDD dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=VSS dir=inout}
T {RFG} -75 -67 0 0 0.2 0.2 {}
T {SRC} -75 -27 0 0 0.2 0.2 {}
T {LNAOUT} 75 -67 0 1 0.2 0.2 {}
T {GAIN_HI} -75 13 0 0 0.2 0.2 {}
T {IREF} -75 53 0 0 0.2 0.2 {}
T {VDD} -15 -95 0 0 0.2 0.2 {}
T {VSS} -15 80 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 60 -130 0 0 0.2 0.2 {}
