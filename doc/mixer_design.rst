Mixer, LO buffer and IF buffer
==============================

Mixer
-----

The figures of this note are from the schematic netlists, before the mixer
was drawn.

The Gm device M1 no longer shares a DC path with the switch pair. Its drain
(GMD) is fed by four 82 um pfet_01v8 loads that carry all of its current, and
GMD reaches the switches' common node COM through 5.4 pF. The load gates are
tied to GMD through 46 kohm with 1.8 pF to VDD, so the load is a diode at DC
and a current source above about 2 MHz. GMD then sits one PMOS Vsg below VDD
whatever the corner, and M1 keeps 256 mV above its saturation voltage at
ss_hot_lowrc (116 mV with the LO and both tones applied).

The switches have their own DC path, two NMOS sinks mirrored from the
reference (0.75 mA in the pair at tt). Their gates are biased from the same
replica as before, with COM set near 0.4 V so that the sinks keep their
saturation and the replica source keeps drain room at 1.62 V. The reference
input is now a diode at about 0.6 V, and the Gm replica is fed from the
PMOS mirror, so the bias cell's IREF_MIX output has drain room at every
corner.

Of the two remedies of the architecture, the AC-coupled Gm stage was chosen.
A current that does not rise with temperature and low resistors would need a
new reference inside the cell (a Vgs-over-R loop with its own start-up), and
it would still leave the four-device stack in series. With the coupling, the
stack splits into two stacks of two devices, the Gm current and the
commutated current are set apart, and the commutated current can be sized
against the LO residue alone.

COM carries a 75 fF wire estimate as an ideal capacitor until the mixer is
drawn and extracted.

LO buffer
---------

The reference input IREF is the tail mirror's diode, so it sits at one
diode voltage and the bias cell's IREF_LO output keeps 376 mV above its
saturation voltage at ss_hot_lowrc. The pair gates are lifted by a
res_high_po divider at 0.9 VDD, decoupled by 1.8 pF, outside the reference
path. The pair is 60 um with 330 ohm loads and a 3.4 mA tail (four 100 um
devices), 1.2 mA less than before. The switch coupling capacitors went from
0.25 to 0.5 pF, about seven times the switch gate, so the gates now see 93 %
of the buffer's output instead of 86 %. The buffer's output fell from 0.85 to
0.71 Vpp at tt, though, so the switch gates see 0.66 Vpp at tt and 0.48 Vpp
at ss_hot_lowrc, slightly less than the 0.73 and 0.54 Vpp of the first cut.
More LO swing is open.

IF buffer
---------

Each sink is two 72 um devices, which lowers its saturation voltage and keeps
82 mV at ss_hot_lowrc under the LO. The followers are unchanged.
