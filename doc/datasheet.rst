RegionRadioFront datasheet
==========================

RegionRadioFront is a 2.45 GHz receive front end on SKY130. It takes the
antenna signal at a 50 ohm pin and converts it to a differential 340 MHz IF
with a 2.11 GHz LO. A cascode LNA with inductive source degeneration and
resistive shunt feedback from its output to its gate sets the input match
and the noise figure together. A single-balanced mixer with a degenerated,
AC-coupled Gm stage follows, driven by a differential-pair LO buffer, and
source followers drive the IF load. A constant-gm cell with a start-up leg
gives each block its own reference current.

::

                  Lg 6 nH, Q 8
     RFIN o-----------ooo-----------+ RFG
                                    |
                             +------+------+  LNAOUT  +------------+  IFMP/IFMN  +------------+
                GAIN_HI o----|     lna     |----||----|   mixer    |=====R=C=====| if_buffer  |====o IFP, IFN
                             |  cascode,   |          | Gm stage,  |             | source     |    1 kohm || 1 pF
                             |  Rf to gate |          | switch pair|             | followers  |    on the board
                             +------+------+          +-----+------+             +------------+
                                    | SRC                   | LOP/LON
                                   ooo Ls 0.3 nH, Q 8 +-----+------+
                                    |                 | lo_buffer  |----o LOIN
     RFGND o------------------------+                 +------------+
                                                        own ground VSS_LO

               BIAS_HI o----[ bias_gm: constant-gm core, start-up leg, one current to each block ]

Features
--------

The chain converts 2.45 GHz to 340 MHz with 13.64 dB of conversion gain at
typical and at least 11.35 dB over the sign-off corners, with the LNA and
the mixer simulated from their extracted layouts. The two-tone IIP3 is
-10.38 dBm at typical and at least -13.24 dBm at every corner. S11 stays
below -12 dB across 2.40 to 2.48 GHz in both gain settings, and the LNA's
noise figure is 2.68 dB at typical. The chain draws 32.31 mW at 1.8 V with
the LO running. Each block has its own supply pin and the LO buffer has its
own ground, so that the LO termination current returns through its own
bond wire and not through the LNA's ground. GAIN_HI lowers the conversion gain by about 12 dB at typical for strong signals
with S11 still within its limit, and BIAS_HI raises the mixer and IF buffer
currents for a higher intercept. Every device is nfet_01v8, pfet_01v8,
res_high_po or cap_mim_m3_1. The figures of this section are extracted and
are detailed, with their runs, under Electrical characteristics.

Pins
----

The chain is the subcircuit ``rx_frontend``. Its RFIN and RFGND pins are the
board ends of the gate and source coils, which the subcircuit holds as
lumped models (see Application information).

.. list-table::
   :header-rows: 1
   :widths: 12 10 22 28 28

   * - pin
     - direction
     - function
     - level or impedance
     - application
   * - RFIN
     - input
     - RF input, board end of the gate coil Lg
     - 50 ohm, S11 at most -12.08 dB from 2.40 to 2.48 GHz (sparam,
       extracted, ss_cold). No DC path on chip, because the M1 gate is
       AC-coupled behind the RFG pad.
     - antenna or band filter through a 50 ohm line
   * - RFGND
     - ground
     - board end of the source coil Ls
     - carries M1's current, most of the 7.96 mA that VDD_LNA draws at tt
     - board ground, as is the RF source's return
   * - LOIN
     - input
     - LO input
     - 50 ohm res_high_po termination to VSS_LO, AC-coupled to the LO
       buffer
     - 2.11 GHz, 0 dBm available from 50 ohm, returned to the board ground
   * - IFP, IFN
     - output
     - differential 340 MHz IF
     - source-follower outputs, DC common mode 0.53 V at tt and 0.48 to
       0.66 V over the corners in both BIAS_HI settings, held by the
       common-mode loop (chain, extracted)
     - 1 kohm in parallel with 1 pF across IFP and IFN
   * - GAIN_HI
     - static input
     - gain setting
     - gate of the LNA's pfet_01v8 shunt, referred to VDD_LNA, no DC
       current
     - VDD_LNA for full gain, VSS for low gain
   * - BIAS_HI
     - static input
     - bias setting
     - gate of an inverter in the bias cell, referred to VDD_BIAS, no DC
       current
     - VSS for nominal bias, VDD_BIAS for raised bias
   * - VDD_LNA
     - supply
     - LNA
     - 1.62 to 1.98 V, 7.96 mA at tt
     - board supply
   * - VDD_MIX
     - supply
     - mixer
     - 1.62 to 1.98 V, 3.89 mA at tt
     - board supply
   * - VDD_LO
     - supply
     - LO buffer
     - 1.62 to 1.98 V, 3.52 mA at tt
     - board supply
   * - VDD_IF
     - supply
     - IF buffer
     - 1.62 to 1.98 V, 2.25 mA at tt
     - board supply
   * - VDD_BIAS
     - supply
     - bias cell
     - 1.62 to 1.98 V, 0.34 mA at tt
     - board supply
   * - VSS
     - ground
     - ground and substrate of every block but the LO buffer
     - 0 V
     - board ground through two bond wires
   * - VSS_LO
     - ground
     - ground of the LO buffer, the LO termination and the LOIN pad
     - 0 V, joined to VSS on chip only through the substrate (about
       50 ohm, an estimate)
     - board ground through its own bond wire

The supply currents are from the power bench at tt with the LO running, in
the sign-off run of Electrical characteristics (extracted). Only the two levels
listed are characterised for GAIN_HI and BIAS_HI, and each is tied on the
board through one bond wire like the supplies.

Operating conditions
--------------------

Every supply pin takes 1.62 to 1.98 V, and the temperature range is -40 to
105 C. The figures of this datasheet are taken at the five sign-off corners
below. Resistors and capacitors are the kit's res_high_po and cap_mim_m3_1
corners.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.62 V
     - 105 C
     - high
   * - ss_hot_lowrc
     - ss
     - 1.62 V
     - 105 C
     - low
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low

The constant-gm reference makes every block current rise at high temperature
with low resistors, so ss_hot_lowrc is the headroom corner, and ss_cold at
1.62 V is the threshold-voltage corner. Four further crossings of the ranges
(slow and cold, fast and hot at 1.62 V, and the resistor and capacitor
corners set against the transistors) are recorded in the document "Crossings
of the operating ranges". Those runs were made on the schematics before the
LNA and the mixer were drawn and have not been repeated on the extracted
cells. The conversion gain at fast transistors, 1.62 V and 105 C, with
resistors and capacitors typical and low, is held in both BIAS_HI settings by
``signoff run signoff/fast_hot.toml`` on the extracted cells (see Static
settings).

Electrical characteristics
--------------------------

GAIN_HI = 1 and BIAS_HI = 0 unless a row says otherwise. Every figure is
taken on the bonded fixture of Application information, with the LNA and the
mixer driven and loaded by their neighbours in the chain.

Extracted figures are from ``signoff run signoff/rx_frontend.toml`` as
``make test`` ran it on a clean clone of the present circuit. That run
simulates the LNA and the mixer from the capacitance-only extraction of their
layouts and the LO buffer, IF buffer, bias cell and common-mode loop from
their schematics. Schematic figures are from ``signoff sim
signoff/rx_frontend.toml BENCH --schematic`` of the same circuit, every block
on its schematic; powerup and loleak were not run on the schematic. Every
two-tone run steps at most 5 ps. The typical column is tt. The minimum and
maximum name their corner, and LO leakage also its mismatch sample (10 at
each corner). A limit marked "own" is a row of the project and not of the
specification.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 16 9 16 11 8

   * - figure
     - netlist
     - bench
     - minimum
     - typical
     - maximum
     - limit
     - unit
   * - conversion gain, 2.45 GHz to 340 MHz
     - extracted
     - chain
     - 11.35 at ss_hot
     - 13.64
     - 17.93 at ff_cold
     - at least 10
     - dB
   * - conversion gain, 2.45 GHz to 340 MHz
     - schematic
     - chain
     - 14.58 at ss_hot
     - 16.44
     - 19.92 at ff_cold
     - at least 10
     - dB
   * - conversion gain, 2.45 GHz to 340 MHz, BIAS_HI = 1
     - extracted
     - chain
     - 11.41 at ss_hot
     - 14.25
     - 17.94 at ff_cold
     - at least 10 (own)
     - dB
   * - conversion gain from a cold start
     - extracted
     - powerup
     - 11.38 at ss_hot
     - 13.60
     - 17.88 at ff_cold
     - at least 10
     - dB
   * - IIP3, worse IM3 side
     - extracted
     - twotone
     - -13.24 at ss_cold
     - -10.38
     - -9.30 at ss_hot_lowrc
     - at least -15
     - dBm
   * - IIP3, worse IM3 side
     - schematic
     - twotone
     - -14.49 at ss_cold
     - -11.77
     - -10.58 at ss_hot_lowrc
     - at least -15
     - dBm
   * - S11, 2.40 to 2.48 GHz, worse gain setting
     - extracted
     - sparam
     - -13.91 at ff_cold
     - -12.45
     - -12.08 at ss_cold
     - at most -8
     - dB
   * - S11, 2.40 to 2.48 GHz, worse gain setting
     - schematic
     - sparam
     - -12.78 at ff_cold
     - -12.29
     - -11.90 at ss_hot
     - at most -8
     - dB
   * - S11 with 50 or 150 fF at RFG, worse gain setting
     - extracted
     - sparam
     - -14.13 at ff_cold, 50 fF
     - -10.22 (150 fF)
     - -9.96 at ss_cold, 150 fF
     - at most -8 (own)
     - dB
   * - S11 with 50 or 150 fF at RFG, worse gain setting
     - schematic
     - sparam
     - -13.30 at ff_cold, 150 fF
     - -11.20 (50 fF)
     - -10.69 at ss_hot_lowrc, 50 fF
     - at most -8 (own)
     - dB
   * - LNA noise figure at 2.45 GHz
     - extracted
     - noise
     - 1.94 at ff_cold
     - 2.68
     - 3.34 at ss_hot_lowrc
     - at most 5
     - dB
   * - LNA noise figure at 2.45 GHz
     - schematic
     - noise
     - 1.94 at ff_cold
     - 2.62
     - 3.27 at ss_hot_lowrc
     - at most 5
     - dB
   * - chain noise figure, estimate
     - extracted
     - noise
     - 7.74 at ff_cold
     - 10.17
     - 12.95 at ss_hot_lowrc
     - none
     - dB
   * - chain noise figure, estimate
     - schematic
     - noise
     - 7.45 at ff_cold
     - 9.45
     - 12.19 at ss_hot_lowrc
     - none
     - dB
   * - LO leakage at RFIN, 0 dBm LO
     - extracted
     - loleak
     - -63.46 at ss_cold, sample 10
     - -62.49 (worst of 10)
     - -62.19 at ff_cold, sample 5
     - at most -50
     - dBm
   * - supply power, LO running
     - extracted
     - power
     -
     - 32.31
     -
     - at most 36 (tt)
     - mW
   * - supply power, LO running
     - schematic
     - power
     -
     - 32.20
     -
     - at most 36 (tt)
     - mW
   * - bias settling after a 1 us ramp
     - extracted
     - startup
     - 0.26 at ff_cold
     - 0.63
     - 1.06 at ss_hot
     - at most 2
     - us
   * - bias settling after a 1 us ramp
     - schematic
     - startup
     - 0.05 at ff_cold
     - 0.50
     - 0.92 at ss_cold
     - at most 2
     - us
   * - LNA stability factor mu, 0.1 to 30 GHz, worse gain setting
     - extracted
     - stability
     - 1.08 at ss_hot_lowrc
     - 1.08
     - 1.09 at ss_cold
     - at least 1
     -
   * - LNA stability factor mu, 0.1 to 30 GHz, worse gain setting
     - schematic
     - stability
     - 1.09 at ss_hot_lowrc
     - 1.10
     - 1.10 at ss_cold
     - at least 1
     -
   * - smallest Vds less Vdsat of the saturated devices
     - extracted
     - headroom
     - 64 at ss_hot_lowrc
     - 161
     - 224 at ff_cold
     - at least 50 (own)
     - mV
   * - smallest Vds less Vdsat of the saturated devices
     - schematic
     - headroom
     - 75 at ss_hot_lowrc
     - 160
     - 223 at ff_cold
     - at least 50 (own)
     - mV
   * - the same, BIAS_HI = 1
     - extracted
     - headroom
     - 60 at ss_hot_lowrc
     - 160
     - 162 at ff_cold
     - at least 50 (own)
     - mV
   * - IF common mode, both BIAS_HI settings
     - extracted
     - chain
     - 0.48 at ss_hot, BIAS_HI = 1
     - 0.53
     - 0.66 at ff_cold
     - 0.45 to 0.75 (own)
     - V
   * - IF common mode, both BIAS_HI settings
     - schematic
     - chain
     - 0.48 at ss_hot, BIAS_HI = 1
     - 0.53
     - 0.68 at ff_cold
     - 0.45 to 0.75 (own)
     - V
   * - common-mode loop phase margin, worse BIAS_HI setting
     - extracted
     - cm_loop
     - 61 at ss_hot_lowrc
     - 70
     - 100 at ff_cold
     - at least 45 (own)
     - deg
   * - LO residue at the follower gates, peak differential
     - extracted
     - chain
     - 0.018 at ss_cold
     - 0.033
     - 0.055 at ss_hot_lowrc
     - at most 0.1 (own)
     - V
   * - LO residue at the follower gates, peak differential
     - schematic
     - chain
     - 0.021 at ss_cold
     - 0.040
     - 0.067 at ss_hot_lowrc
     - at most 0.1 (own)
     - V
   * - follower current, minimum over mean
     - extracted
     - chain
     - 0.56 at ff_cold
     - 0.74
     - 0.82 at ss_hot
     - at least 0.4 (own)
     -
   * - follower current, minimum over mean
     - schematic
     - chain
     - 0.49 at ff_cold
     - 0.69
     - 0.78 at ss_hot
     - at least 0.4 (own)
     -
   * - die supply impedance against the package, 0.1 to 10 GHz
     - extracted
     - supply
     - 22.5 at ss_cold
     - 23.0
     - 25.5 at ff_cold
     - at most 30 (own)
     - ohm
   * - die supply impedance against the package, 0.1 to 10 GHz
     - schematic
     - supply
     - 21.5 at ss_cold
     - 21.8
     - 25.4 at ff_cold
     - at most 30 (own)
     - ohm

The conditions of each bench are:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - bench
     - conditions
   * - chain
     - transient, -40 dBm at 2.45 GHz from 50 ohm, 0 dBm LO at 2.11 GHz,
       IF over whole 100 ns periods across the 1 kohm, 1 pF load. The gain is
       from the available voltage of the source (half its open-circuit
       voltage) to the differential IF.
   * - powerup
     - as chain, from a 1 us ramp of every supply from 0 V with LO and RF
       applied from 0 s, IF measured from 3.0 to 3.1 us
   * - twotone
     - transient, two -35 dBm tones at 2.450 and 2.470 GHz, 0 dBm LO,
       intercept referred to the available power at RFIN
   * - sparam
     - AC at the operating point, LO idle, 81 points from 2.40 to 2.48 GHz,
       both gain settings, 100 fF at RFG unless stated
   * - noise
     - .noise of the LNA loaded by the mixer at 2.45 GHz with a 290 K
       source. The chain figure combines .noise at the balanced operating
       point with the switching of a chain transient, because ngspice has
       no periodic noise analysis, and is an estimate.
   * - loleak
     - transient, 0 dBm LO, RFIN into 50 ohm, power at 2.11 GHz delivered
       into the RF source, untrimmed
   * - power
     - transient with the 0 dBm LO running, averaged over whole LO periods,
       at tt only
   * - startup
     - 1 us ramp of every supply from 0 V, LO and RF idle, until every block
       current stays within 1 % of the conducting operating point
   * - stability
     - two-port from RFIN to LNAOUT in the bonded fixture, 0.1 to 30 GHz,
       both gain settings, Edwards-Sinsky mu
   * - headroom
     - operating point, then a transient with the 0 dBm LO and two -35 dBm
       tones, over the LNA's M1 and M2, the mixer's Gm device and replica,
       the bias cell's core and outputs, the IF sinks, the LO tail and the
       mixer's output bleeds
   * - supply
     - AC impedance of each die supply node against its bond wire and the
       on-chip decoupling
   * - cm_loop
     - AC at the operating point, LO and RF idle, loop gain of the IF
       common-mode loop broken at the bleed gates by double injection, both
       BIAS_HI settings; a loop whose gain stays below unity reads 180 deg

Every row of the specification in this table is met at every corner on the
extracted netlists. The stretch IIP3 of -10 dBm is met only at ss_hot_lowrc
on the extracted cells (-9.30 dBm) and is missed at every corner on the
schematic. The stretch LNA noise figure of 3.5 dB is met at every corner.
The extraction costs about 2.8 dB of conversion gain at tt and 3.2 dB at
ss_hot, most of it in the mixer's wiring.

Typical curves
--------------

.. figure:: s11.png
   :alt: S11 against frequency from 1 to 4 GHz at tt, ss_cold and ff_cold, both gain settings

   S11 at RFIN against frequency, from ``make curves``, which runs
   ``signoff sim records/records.toml s11_curve`` at tt, ss_cold and
   ff_cold. LNA and mixer extracted (capacitance only), LO buffer, IF buffer,
   bias cell and common-mode loop schematic, 100 fF at RFG, LO idle,
   BIAS_HI = 0. The shaded
   band is 2.40 to 2.48 GHz and the dotted line the -8 dB limit.

The s11_curve bench is the sparam bench swept from 1 to 4 GHz in 5 MHz
steps. Its 17 points in 2.40 to 2.48 GHz fall on points of the sparam sweep,
and at tt, ss_cold and ff_cold its largest in-band S11 equals the sign-off's
sparam figure in both gain settings (for example -16.80 dB with GAIN_HI = 1
and -12.45 dB with GAIN_HI = 0 at tt). Read at the 5 MHz steps, S11 stays
below -8 dB from 2.065 to 2.805 GHz on every curve, and the narrowest curve
is ss_cold with GAIN_HI = 0.

.. figure:: records/model_power_sweep.png
   :alt: IF output and IM3 against input power at tt, model and transistors, and conversion gain against input power at every corner

   Left: IF output of one tone, of each of two tones and of the lower IM3
   product against available input power per tone at tt, from the model
   (lines, ``make model-sweeps``) and from the transistors (points,
   ``make transistor-sweep``, LNA and mixer extracted). Right: the model's
   single-tone conversion gain at every corner. GAIN_HI = 1, BIAS_HI = 0.
   Taken on an earlier circuit and not repeated on the present one.

.. figure:: records/model_desense.png
   :alt: loss of the wanted signal's C/N0 against blocker power at 2.40, 2.50 and 2.60 GHz, every corner

   Loss of the C/N0 of a -70 dBm wanted tone at 2.45 GHz against the power
   of a CW blocker at 2.40, 2.50 and 2.60 GHz, from the model fitted at each
   corner (``make model-sweeps``), GAIN_HI = 1, BIAS_HI = 0. The grey lines
   mark 1 and 3 dB. Taken on an earlier circuit and not repeated on the
   present one.

.. figure:: layout_lna.png
   :alt: layout of the LNA

   LNA layout, 197.9 x 150.2 um, drawn by ``make layout`` and pictured by
   ``make pictures``. M1 is one 40-finger device contacted at both ends of
   every finger, with its source strap toward the SRC edge.

.. figure:: layout_mixer.png
   :alt: layout of the mixer

   Mixer layout, 189 x 136 um, drawn by ``make layout`` and pictured by
   ``make pictures``. The switch pair shares one COM diffusion
   (dummy ABBAABBA dummy), and LOP and LON enter as a mirrored pair on
   metal 4.

Static settings
---------------

GAIN_HI = 0 turns on a 400 um pfet_01v8 shunt, 40 fingers, across the LNA
load. The gain is lowered at the load and not by a second feedback path to
the gate, which would detune the input. The match still moves, because the
input impedance of the shunt feedback depends on the LNA's gain, and S11 and
mu come closer to their limits. BIAS_HI = 1 raises the reference currents of
the mixer and the IF buffer by about 30 % and leaves the LNA unchanged. All
figures below are extracted; the two-tone figures are from the record
"Static settings, two-tone intercept" (5 ps step), the others from the
sign-off run of Electrical characteristics unless stated.

.. list-table::
   :header-rows: 1
   :widths: 14 30 14 14 28

   * - setting
     - figure
     - tt
     - nominal setting at tt
     - worst corner
   * - GAIN_HI = 0
     - conversion gain of the 2.450 GHz tone under two -35 dBm tones
       (twotone)
     - 1.96 dB
     - 13.72 dB
     - -0.49 dB at ss_hot
   * - GAIN_HI = 0
     - IIP3, worse IM3 side (twotone)
     - -2.66 dBm
     - -10.38 dBm
     - -5.30 dBm at ss_cold
   * - GAIN_HI = 0
     - S11, 2.40 to 2.48 GHz (sparam)
     - -12.45 dB
     - -16.80 dB
     - -12.08 dB at ss_cold
   * - GAIN_HI = 0
     - mu, 0.1 to 30 GHz (stability)
     - 1.08 at 6.6 GHz
     - 1.23 at 30 GHz
     - 1.08 at ss_hot_lowrc
   * - BIAS_HI = 1
     - conversion gain (chain)
     - 14.25 dB
     - 13.64 dB
     - 11.41 dB at ss_hot
   * - BIAS_HI = 1
     - IIP3, worse IM3 side (twotone)
     - -9.50 dBm
     - -10.38 dBm
     - -12.00 dBm at ss_cold
   * - BIAS_HI = 1
     - smallest Vds less Vdsat (headroom)
     - 160 mV
     - 161 mV
     - 60 mV at ss_hot_lowrc
   * - BIAS_HI = 1
     - supply power (power, tt only)
     - 35.07 mW
     - 32.31 mW
     - not run

GAIN_HI = 0 costs 9.8 to 11.8 dB of conversion gain over the corners (9.8 dB
at ss_hot_lowrc, 11.8 dB at tt and ss_hot), so the low-gain setting ends
below the 10 dB limit at every corner, as intended for strong signals. It
raises the IIP3 by 6.11 dB at ss_hot_lowrc and 7.45 to 7.94 dB at the other
corners, against the own row's 5 dB. Its S11 and mu are held by the
sign-off's own rows and are the worse of the two settings at every corner.

BIAS_HI = 1 raises the IIP3 by 0.76 dB at ss_hot_lowrc, 0.88 dB at tt,
1.24 dB at ss_cold and 1.93 to 1.97 dB at ff_cold and ss_hot, against the own
row's 0.5 dB. Its conversion gain is 14.25 dB at tt, 11.41 dB at ss_hot,
13.08 dB at ss_hot_lowrc, 12.66 dB at ss_cold and 17.94 dB at ff_cold (chain,
own row conversion_gain_bias_hi). At fast transistors, 1.62 V and 105 C it is
10.45 dB with resistors and capacitors typical and 10.85 dB with them low,
against 10.56 and 11.39 dB with BIAS_HI = 0 (chain, ``signoff run
signoff/fast_hot.toml``, own rows at least 10 dB). It costs 2.76 mW at tt,
1.48 mW in the mixer and 1.21 mW in the IF buffer, which leaves 0.93 mW below
the 36 mW limit (``signoff sim signoff/rx_frontend.toml power --corner tt --at
bias_hi=1``, extracted). The IF common mode,
headroom, LO residue and follower rows hold in this setting too (Electrical
characteristics).

Application information
-----------------------

Coils
~~~~~

The gate coil Lg is 6 nH with a Q of 8 at 2.45 GHz (11.5 ohm in series) and
runs from the board's RFIN to the RFG pad. It is the bond wire and package
trace of the RF input. The source coil Ls is 0.3 nH with a Q of 8 (0.58 ohm)
and runs from the SRC pad to the board ground as a down-bond, so no die
ground impedance is in series with it. Both are lumped series L and R
models, and the subcircuit also carries what the capacitance extraction
cannot show: 8.05 ohm of M1 gate resistance and 1.75 pH of SRC strap, both
computed by the LNA's layout script from its geometry, and 11 pH estimated
for the undrawn route from the LNA's edge to the SRC pad. The match depends
on Lg and the RFG pad capacitance together, so a package with another Lg or
pad must be checked in the sparam bench before use.

Package and pads
~~~~~~~~~~~~~~~~

Every figure assumes the die as bonded:

- one bond wire of 1 nH and 0.1 ohm on each supply pin, on VSS_LO, on LOIN,
  IFP and IFN and on GAIN_HI and BIAS_HI
- two such wires in parallel on VSS (0.5 nH and 0.05 ohm)
- RFGND (the board end of Ls) on the board ground
- the RF and LO sources returned to the board ground
- 100 fF on each signal pad (RFG, SRC, LOIN, IFP, IFN), an estimate for a
  60 um pad and its wiring

S11 holds its limit with 50 to 150 fF at RFG (own row s11_pad, sparam,
extracted, -9.96 dB at ss_cold with 150 fF).
The estimated loads of the routes between the cells and to the pads (20 fF
behind the gate resistance at RFG, 15 fF at LNAOUT, LOP and LON, 10 fF at
each follower gate) are part of the subcircuit.

Decoupling
~~~~~~~~~~

Each block closes its RF current loop on chip with MIM decoupling between
its supply and its ground, 22 pF in the LNA and about 15 pF in each other
block. Half of it is in series with a res_high_po damping resistor, about
9 ohm in the LNA and 13 ohm in the others. The resonances of the bond wires
with the decoupling then lie between 1.15 and 1.45 GHz and peak at no more
than 25.5 ohm (supply bench, extracted, IF buffer at ff_cold). The LO
buffer's supply, returned through VSS_LO, peaks only at 8.7 to 9.1 GHz, at
23.0 ohm at most. The
testbench drives every bond wire from an ideal board supply, so the figures
hold for a board whose supply impedance at each wire's far end is small
against the wire's own 15 ohm at 2.45 GHz. The five supplies must be routed
apart on the board, because a shared impedance would carry the LO buffer's
current into the LNA.

LO drive
~~~~~~~~

LOIN takes a 2.11 GHz sine of 0 dBm available power from a 50 ohm source
(0.632 V peak open-circuit), returned to the board ground. The pin is
terminated on chip in 50 ohm to VSS_LO, whose own bond wire carries the
6.3 mA peak of termination current away from the main ground. The LO buffer
converts the single-ended drive to the differential LOP and LON at the
switch gates. The LO leakage back to RFIN is at most -62.19 dBm at every
corner and mismatch sample (loleak, extracted, ff_cold sample 5). Other LO levels have not been
characterised.

IF load
~~~~~~~

IFP and IFN are source-follower outputs, DC-coupled, rated into 1 kohm in
parallel with 1 pF across the two pins on the board, behind their bond
wires. The load in the testbench is floating. The common-mode loop holds the
output common mode at 0.48 to 0.66 V over the corners in both BIAS_HI
settings (0.53 V at tt), so a floating or differential load may be
DC-coupled, and a load that is returned to ground or to a fixed voltage must
be AC-coupled. The followers stay in class A with at least 0.51 of their
mean current (ff_cold, BIAS_HI = 1), and the LO residue at their gates is at
most 0.068 V peak differential (ss_hot_lowrc, BIAS_HI = 1), both from the
chain bench on the extracted netlists.

Behavioural model
-----------------

The Verilog-A model ``model/rx_frontend.va`` (module ``rx_frontend_model``)
stands for the chain between its board pins for records too long for the
transistors. It is compiled for ngspice by ``make model`` with OpenVAF and
instantiated as an OSDI device:

.. code-block:: text

   Nrx RFIN LOIN IFP IFN NOISE_LNA NOISE_MIX NOISE_IF fitted
   .model fitted rx_frontend_model lna_gain=... (parameters below)

RFIN and LOIN are 50 ohm terminations to ground, and IFP and IFN carry the
differential IF as ideal voltages, fitted into the 1 kohm, 1 pF load. The
three NOISE pins are voltage inputs with no current. They must be driven,
with 0 V where no noise is wanted.

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - parameter
     - meaning
     - tt, GAIN_HI = 1, BIAS_HI = 0 (sign-off run)
   * - lna_gain, lna_f0, lna_q
     - LNA gain from the available voltage, at the peak of a second-order
       band-pass of centre lna_f0 and quality lna_q
     - 7.32, 1.821 GHz, 0.99
   * - lna_vsat
     - LNA saturation, 2 lna_vsat / gain is its input intercept
     - 0.787 V
   * - mix_gain, lo_vk
     - multiplier gain and the LO voltage that sets the sharpness of the
       steering tanh(V(LOIN) / lo_vk)
     - 2.17, 0.05 V
   * - mix_vsat
     - mixer saturation at LNAOUT, 2 mix_vsat is its intercept
     - 0.355 V
   * - if_pole
     - two equal poles of the mixer load ahead of the IF buffer
     - 0.527 GHz
   * - if_gain, if_vsat
     - IF buffer gain and saturation at the follower gates
     - 0.768, 2.20 V

The model bench fits the parameters at the corner under test from block
benches on the extracted LNA and mixer (``signoff run
signoff/rx_frontend.toml``, bench ``model``). The chain under two -35 dBm
tones gives the LNA's gain and intercept at LNAOUT and the transistors'
reference, the LNA's AC response from 1.7 to 2.7 GHz gives its band-pass,
the LO buffer, mixer and IF buffer driven at LNAOUT from 55 ohm give their
gains, intercepts and the ratio of the sum frequency to the IF at the
follower gates, and the noise bench gives the LNA's noise figure and the
mixer's and IF buffer's shares of the chain noise estimate. The gains are
corrected to small signal for the compression at the drive where they were
taken. The noise inputs are driven in transient by seeded Gaussian tables
joined linearly (XSPICE filesource, 20 ps steps), whose densities the bench
checks against their request, and the source's own noise is a fourth table
in series with the 50 ohm.

The model's conversion gain, IIP3 and NF beside the transistors', from the
model bench of the sign-off run of Electrical characteristics (GAIN_HI = 1,
BIAS_HI = 0, LNA and mixer extracted, model and transistor figures under the
same two -35 dBm tones, transistor NF the chain estimate):

.. list-table::
   :header-rows: 1

   * - corner
     - model gain
     - transistors
     - error
     - model IIP3
     - transistors
     - model NF
     - transistor estimate
   * - tt
     - 13.28 dB
     - 13.72 dB
     - 0.44 dB
     - -9.88 dBm
     - -10.38 dBm
     - 9.59 dB
     - 10.17 dB
   * - ss_hot
     - 10.81 dB
     - 11.25 dB
     - 0.44 dB
     - -10.19 dBm
     - -10.31 dBm
     - 10.81 dB
     - 12.48 dB
   * - ss_hot_lowrc
     - 12.98 dB
     - 13.49 dB
     - 0.51 dB
     - -8.98 dBm
     - -9.30 dBm
     - 11.13 dB
     - 12.95 dB
   * - ss_cold
     - 11.10 dB
     - 11.56 dB
     - 0.45 dB
     - -12.66 dBm
     - -13.24 dBm
     - 9.21 dB
     - 10.09 dB
   * - ff_cold
     - 17.52 dB
     - 17.94 dB
     - 0.41 dB
     - -11.16 dBm
     - -11.61 dBm
     - 7.83 dB
     - 7.74 dB

The model reads 0.41 to 0.51 dB below the transistors, within the 1 dB of the
model_agreement row at every corner, about as on an earlier circuit whose
mixer converted 0.4 dB less in its own bench than inside the chain, and its
IIP3 lies within 0.6 dB of theirs.
Its NF reads up to 1.8 dB below the chain estimate at the hot corners: the
model's mixer noise input carries the Gm stage, switch and LO drive shares of
the estimate but not the common-mode loop's (0.45 of the noise factor at tt,
5.3 at ss_hot_lowrc). The fits with GAIN_HI = 0 and with BIAS_HI = 1
(``make model-fits``) were taken on an earlier circuit and have not been
repeated on the present one. The model has no LO phase noise, so reciprocal
mixing is not in the desensitisation records, and it is fitted at a 0 dBm LO
only.

Input-power sweeps and desensitisation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The records of this section were taken on the fits of an earlier circuit and
have not been repeated on the present one. ``make model-sweeps`` runs the
model, fitted at each corner and setting, from
-60 to 0 dBm in 2 dB steps with one tone at 2.45 GHz and with two tones at
2.450 and 2.470 GHz, and writes ``doc/records/model_power_sweep.csv`` and
``doc/records/model_summary.csv``. The small-signal gain is the mean of the
three lowest points, the 1 dB compression point is interpolated, and the
IIP3 is taken where the fundamental rises 1 dB/dB and IM3 3 dB/dB. The
transistor sweep at tt kept beside it (``make transistor-sweep``,
``doc/records/transistor_sweep_tt.csv``, 29 points from -60 to -6 dBm, LNA
and mixer extracted) gives 13.63 dB of small-signal gain, an input P1dB of
-17.98 dBm and an IIP3 of -8.94 dBm, against 13.32 dB, -17.96 dBm and
-9.09 dBm for the model at tt.

.. list-table::
   :header-rows: 1

   * - setting
     - corner
     - small-signal gain
     - input P1dB
     - IIP3 from the sweep
     - C/N0, no blocker
   * - nominal
     - tt
     - 13.32 dB
     - -17.95 dBm
     - -9.09 dBm
     - 94.0 dB-Hz
   * - nominal
     - ss_hot
     - 10.96 dB
     - -19.67 dBm
     - -10.75 dBm
     - 92.6 dB-Hz
   * - nominal
     - ss_hot_lowrc
     - 12.22 dB
     - -17.45 dBm
     - -8.49 dBm
     - 91.9 dB-Hz
   * - nominal
     - ss_cold
     - 11.39 dB
     - -19.44 dBm
     - -10.50 dBm
     - 94.4 dB-Hz
   * - nominal
     - ff_cold
     - 17.32 dB
     - -19.20 dBm
     - -10.20 dBm
     - 95.9 dB-Hz
   * - gain_hi_0
     - tt
     - 3.52 dB
     - -17.30 dBm
     - -8.34 dBm
     - 87.3 dB-Hz
   * - gain_hi_0
     - ss_hot
     - 1.62 dB
     - -19.72 dBm
     - -10.80 dBm
     - 85.7 dB-Hz
   * - gain_hi_0
     - ss_hot_lowrc
     - 4.80 dB
     - -17.88 dBm
     - -8.93 dBm
     - 86.4 dB-Hz
   * - gain_hi_0
     - ss_cold
     - 1.99 dB
     - -17.66 dBm
     - -8.78 dBm
     - 87.9 dB-Hz
   * - gain_hi_0
     - ff_cold
     - 7.94 dB
     - -19.12 dBm
     - -10.09 dBm
     - 90.6 dB-Hz
   * - bias_hi_1
     - tt
     - 13.75 dB
     - -18.82 dBm
     - -9.87 dBm
     - 94.0 dB-Hz
   * - bias_hi_1
     - ss_hot
     - 10.08 dB
     - -16.09 dBm
     - -7.22 dBm
     - 92.2 dB-Hz
   * - bias_hi_1
     - ss_hot_lowrc
     - 9.52 dB
     - -19.45 dBm
     - -10.47 dBm
     - 90.3 dB-Hz
   * - bias_hi_1
     - ss_cold
     - 12.19 dB
     - -19.24 dBm
     - -10.29 dBm
     - 94.7 dB-Hz
   * - bias_hi_1
     - ff_cold
     - 17.39 dB
     - -16.65 dBm
     - -7.69 dBm
     - 95.8 dB-Hz

The desensitisation record puts a -70 dBm wanted tone at 2.45 GHz with a CW
blocker at 2.40, 2.50 or 2.60 GHz from -60 to 0 dBm in 3 dB steps, with every
noise input driven, and takes the loss of the wanted tone's C/N0 at the IF
(noise from 300 to 380 MHz, 2 us records) against the same run without the
blocker (``doc/records/model_blocker.csv``). The blocker powers for 1 dB and
3 dB of loss, interpolated:

.. list-table::
   :header-rows: 1

   * - setting
     - corner
     - 2.40 GHz, 1 dB
     - 2.40 GHz, 3 dB
     - 2.50 GHz, 1 dB
     - 2.50 GHz, 3 dB
     - 2.60 GHz, 1 dB
     - 2.60 GHz, 3 dB
   * - nominal
     - tt
     - -21.2 dBm
     - -16.0 dBm
     - -20.1 dBm
     - -16.5 dBm
     - -19.9 dBm
     - -14.9 dBm
   * - nominal
     - ss_hot
     - -22.5 dBm
     - -17.6 dBm
     - -21.9 dBm
     - -16.9 dBm
     - -21.3 dBm
     - -16.3 dBm
   * - nominal
     - ss_hot_lowrc
     - -21.2 dBm
     - -15.6 dBm
     - -19.2 dBm
     - -14.1 dBm
     - -19.2 dBm
     - -14.1 dBm
   * - nominal
     - ss_cold
     - -22.3 dBm
     - -17.5 dBm
     - -20.9 dBm
     - -17.1 dBm
     - -21.0 dBm
     - -16.2 dBm
   * - nominal
     - ff_cold
     - -22.0 dBm
     - -17.5 dBm
     - -20.8 dBm
     - -16.4 dBm
     - -20.2 dBm
     - -15.1 dBm
   * - gain_hi_0
     - tt
     - -20.2 dBm
     - -15.0 dBm
     - -19.8 dBm
     - -14.3 dBm
     - -19.6 dBm
     - -14.4 dBm
   * - gain_hi_0
     - ss_hot
     - -22.7 dBm
     - -17.3 dBm
     - -22.1 dBm
     - -16.9 dBm
     - -21.7 dBm
     - -16.6 dBm
   * - gain_hi_0
     - ss_hot_lowrc
     - -20.8 dBm
     - -15.7 dBm
     - -20.5 dBm
     - -15.1 dBm
     - -20.2 dBm
     - -14.4 dBm
   * - gain_hi_0
     - ss_cold
     - -21.0 dBm
     - -15.7 dBm
     - -20.6 dBm
     - -15.2 dBm
     - -20.7 dBm
     - -14.9 dBm
   * - gain_hi_0
     - ff_cold
     - -21.8 dBm
     - -16.7 dBm
     - -21.3 dBm
     - -16.3 dBm
     - -20.6 dBm
     - -15.3 dBm
   * - bias_hi_1
     - tt
     - -20.7 dBm
     - -17.4 dBm
     - -20.9 dBm
     - -17.5 dBm
     - -21.6 dBm
     - -15.3 dBm
   * - bias_hi_1
     - ss_hot
     - -19.9 dBm
     - -15.4 dBm
     - -19.6 dBm
     - -14.5 dBm
     - -19.4 dBm
     - -13.3 dBm
   * - bias_hi_1
     - ss_hot_lowrc
     - -21.9 dBm
     - -17.0 dBm
     - -21.4 dBm
     - -16.9 dBm
     - -20.8 dBm
     - -15.8 dBm
   * - bias_hi_1
     - ss_cold
     - -22.3 dBm
     - -17.5 dBm
     - -22.1 dBm
     - -18.3 dBm
     - -21.5 dBm
     - -15.9 dBm
   * - bias_hi_1
     - ff_cold
     - -20.3 dBm
     - -16.4 dBm
     - -20.0 dBm
     - -14.9 dBm
     - -17.9 dBm
     - -13.7 dBm

In the nominal setting 1 dB of desensitisation takes a blocker of -22.5 to
-19.2 dBm and 3 dB one of -17.6 to -14.1 dBm over the corners and blocker
frequencies, 1.0 to 3.8 dB below the single-tone compression point of the
same corner.

Area
----

.. list-table::
   :header-rows: 1

   * - cell
     - bounding box
     - area
     - source
   * - lna
     - 197.9 x 150.2 um
     - 29,725 um2
     - printed by the LNA's layout script in ``make layout``, and the
       area_lna row of the sign-off
   * - mixer
     - 189 x 136 um
     - 25,704 um2
     - area_mixer row of the sign-off

The LO buffer, the IF buffer, the bias cell and the common-mode loop are not
drawn, so they have no area yet. The coils, the pads and the routes between the cells lie
outside these cells.
