Schematic redraw
================

bias_gm
-------

The bias cell is drawn by function: the constant-gm core stands in two
columns (M3 over M1, M4 over M2 over R1), the start-up leg is placed to its
left, the outputs stand in a row on the pbias bus with the BIAS_HI boost
devices beside the outputs they add to, and the decoupling is placed apart.
Devices are joined by wires. Labels are kept for the ports and for the
pbias, nbias and boost_n nets, so the source, start-up and boost switch
nodes take the names that xschem gives them (net1 to net5).

The netlist of the last version drawn as a grid, with the present sizes,
was compared with the netlist of the redrawn schematic, both written by
``make netlist``, with netgen 1.5.321 and the kit's setup file::

    netgen -batch lvs "grid.spice bias_gm" "drawn.spice bias_gm" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl out.txt

Both netlists hold 21 devices and 15 nets, and netgen reports that the
circuits match uniquely. The kit's devices are black boxes to netgen here,
because the netlists call their subcircuits without the model files, so the
device parameters were compared apart, instance by instance. W, L, nf, mult
and MF agree for every device.

lna
---

The LNA is drawn with the signal entering at the left through Cin, the four
common-source devices M1a to M1d in a row on the gate bus, the cascode
devices M2a and M2b standing over M1a and M1b, and the load resistors and the
GAIN_HI shunt standing between LNAOUT and the VDD rail. Rf and Cf run from
LNAOUT down to the gate bus, the gate-bias mirror (Mref, Cref, Rbias) is
placed below it, the cascode gate divider to the right and the decoupling
apart. Labels are kept for the ports, for vcas (which crosses the drawing)
and for the gate, cascode and feedback nets, so that those nodes keep their
names.

When the LNA was drawn in layout, M1a to M1d became one 40-finger M1, and
M2a and M2b, Mlowa and Mlowb each became one 20-finger device, as the layout
script places them.

Cin, a single 40 x 40 um MIM before the redraw, became two 30 x 30 um units
in the same change, because one unit of cap_mim_m3_1 is at most 30 um on a
side. The netlist written by ``make netlist`` before the redraw, with that
one line changed to the two units, was compared with the netlist of the
redrawn schematic with the same netgen command, and netgen reports that the
circuits match uniquely. With the two units the input match moved by less
than 0.6 dB (sparam, tt).

lo_buffer
---------

The LO buffer is drawn with LOIN, its 50 ohm termination and the coupling
capacitor at the left, the pair in the middle with its load resistors
standing over the drains, the gate-lift divider and its decoupling beside the
pair, the four tail devices in a row under the tail bus, the mirror diode and
IREF to the left of the tail, and the decoupling apart. Labels are kept for
the ports, for the gate, lift, tail and mirror nets, and for some body and
supply ties. The netlist before the redraw and the netlist of the redrawn
schematic were compared with the same netgen command, and netgen reports that
the circuits match uniquely. The two netlists are also identical line for
line.

mixer
-----

The mixer is drawn in blocks from left to right. The reference and PMOS
mirror (M11 and C10, M3 under M4, C3) and the Gm replica (M2 under M10, R3,
C2) stand at the left. The Gm stage follows, with LNAOUT entering through C1
to M1, R2 from GREF on the gate, R1 and R12 under the source, and the four
load devices M5a to M5d in a row between the PGATE and GMD buses, with R13
and C11 at the end of the PGATE bus and C12 hanging from the GMD bus. C12
feeds COM, which runs to the switch pair M8 and M9 (drawn mirrored) and down
to the sinks M12a and M12b. The loads R8a over R8b and R9a over R9b stand on
the pair's drains with C7 and C8 between them, and C5, R6 and C6, R7 couple
the LO to the gates from either side. R10, R11, C9 and the output bleeds MB1
and MB2 form the second pole at the right, the switch gate bias replica (M6
over M7 over R5, with C4) stands under them, and the decoupling is placed
apart. Each device keeps its size comment, gathered under its block. Labels
are kept for the ports, for the supplies and bodies, for the nets that cross
between blocks (IREF, PREF, GREF, SWBIAS, OUTP, OUTN) and for every net that
the benches probe by name, so the netlist keeps the names of the grid
drawing. R13, R6, R7, R10 and R11 are rotated by 180 degrees, so that each
terminal keeps its net.

The netlist that ``make netlist`` wrote from the last grid drawing was
compared with the netlist of the redrawn schematic with the same netgen
command. Both hold 40 devices and 24 nets after netgen merges the parallel
and series devices, and netgen reports that the circuits match uniquely. The
two netlists hold the same lines in a different order, so every device keeps
its nets, W, L, nf, mult and MF.
