* bond wires: one on each pin, two in parallel on VSS
.subckt bond_wire board die
L1 board mid 1n
R1 mid die 0.1
.ends bond_wire

.subckt bond_pair board die
L1 board mid 0.5n
R1 mid die 0.05
.ends bond_pair
