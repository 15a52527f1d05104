Mixer, LO buffer and IF buffer
==============================

Mixer
-----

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

Results
-------

Schematic, packaged fixture, GAIN_HI = 1, BIAS_HI = 0. Headroom is the
smallest margin among the devices of these three cells, with the device.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot_lowrc
     - ss_cold
     - ff_cold
   * - conversion gain (chain)
     - 13.73 dB
     - 12.86 dB
     - 11.08 dB
     - 17.45 dB
   * - IIP3 (chain)
     - -10.17 dBm
     - -9.39 dBm
     - -13.26 dBm
     - -11.06 dBm
   * - IIP3 at LNAOUT
     - -8.12 dBm
     - -6.28 dBm
     - -9.18 dBm
     - -6.42 dBm
   * - IIP3 in the Gm drain current
     - -8.51 dBm
     - -7.12 dBm
     - -10.29 dBm
     - -6.72 dBm
   * - headroom of these cells
     - 260 mV (sink M12a, op)
     - 82 mV (IF sink M4a, LO)
     - 120 mV (sink M12a, op)
     - 317 mV (sink M12a, op)
   * - LO residue
     - 0.048 V
     - 0.085 V
     - 0.022 V
     - 0.069 V
   * - follower ratio
     - 0.73
     - 0.64
     - 0.81
     - 0.49

Supply power at tt is 33.0 mW. The stage figures are taken at RF from the
same twotone run as the chain's, so the stage that limits the intercept can
be read at each corner. With the LO running, LNAOUT itself carries IM3 at
-8.1 dBm at tt, against -2.3 dBm with the LO off, so the LO reaching the LNA
now sets much of the chain's intercept.
