* lumped coil, series L and R, Q = 8 at 2.45 GHz
.subckt coil_q8 A B l=1n
L1 A mid {l}
R1 mid B {2*3.14159265*2.45e9*l/8}
.ends coil_q8
