Design review
=============

The plan was reviewed once before design work, and a second time later by
reading the plan against the specification. Each finding below states the
failing case, its severity, the fix and the bench or test that covers it.
Figures are from the schematic, from ``signoff run signoff/rx_frontend.toml``
at the five corners of the limits file, with 10 mismatch samples per corner
for LO leakage.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The switch pair commutates the whole 3 mA, so up to 0.27 V peak of
       differential LO reaches the follower gates and the 1 pF load asks
       more current of each follower than it carries. The buffer leaves
       class A every LO period.
     - serious
     - A pfet_01v8 bleed supplies about two thirds of the Gm current, and a
       series res_high_po with a MIM across the follower gates adds a second
       pole. Own rows hold the residue at 0.1 V peak differential and the
       follower current at 40 % of its mean.
     - chain bench at every corner: residue 0.029 to 0.094 V (worst
       ss_hot_lowrc), follower ratio 0.59 to 0.77 (worst ff_cold). The model
       bench is not built.
   * - 2
     - The LNA's gate capacitance, gain, noise and intercept did not close
       together: a resonant 400 um M1 has too much gate gain for the chain
       IIP3, and a small M1 needs a lossy 46 to 121 nH Lg.
     - serious
     - One stated point, carried by the Python budget (gate capacitance, Lg,
       Ls, gm, load, Rf). M1 as built has 0.31 pF and not 0.45 pF, so Ls
       came down to 0.2 nH and Rf went to 3.0 kohm.
     - ``make budget`` and its test. Noise, sparam and twotone at every
       corner: NF 1.91 to 3.11 dB, S11 at most -12.3 dB, IIP3 at least
       -13.2 dBm.
   * - 3
     - A constant-gm reference makes every current about 1.5 times typical
       at ss, 105 C, 1.62 V with low resistors, which squeezes the mixer
       stack and the LNA output.
     - serious
     - Fifth corner ss_hot_lowrc in the limits, switch gates AC-coupled and
       biased from a replica, LNA load of 41 ohm.
     - Every row at ss_hot_lowrc. The mixer stack did not fit at first and
       the conversion gain was 8.8 dB there. With a wider PMOS mirror and
       wider switches it is 12.6 dB, but the Gm device keeps only 8 mV above
       saturation at the operating point (see the design failure notes). The
       operating-point report of every device is not built.
   * - 4
     - The LO termination returns 6.3 mA peak through any impedance it
       shares with the LNA ground, and an ideal ground hides it.
     - serious
     - LO buffer and termination on their own ground pin VSS_LO, package
       model of 1 nH and 0.1 ohm on VDD_LO and VSS_LO in every bench.
     - loleak at every corner and sample: -98.7 to -90.9 dBm.
   * - 5
     - A polynomial model folds back above its intercept, so blocker records
       made with it are false.
     - serious
     - Bounded tanh nonlinearity.
     - Not built; the model is pending.
   * - 6
     - With the switches balanced the chain has no small-signal gain to the
       IF, so .noise cannot give the chain NF.
     - minor
     - Friis estimate from .noise of the stages ahead of the switches at the
       signal and the image, and of the switches, loads and buffer at the
       IF, referred through the conversion gain.
     - noise bench at every corner: 12.5 to 20.8 dB (worst ss_hot_lowrc),
       far above the 6.6 dB budget (see the design failure notes); test of
       the estimate with known answers.
   * - 7
     - The two LO leakage paths at -60 and -65 dBm sum above their own
       -60 dBm target.
     - minor
     - -66 dBm for each path.
     - loleak measures the sum of all paths: -90.9 dBm worst.
   * - 8
     - The CPU estimate was about three times low.
     - minor
     - Time one loleak sample and one powerup run at ss_cold.
     - Times and the whole CI run are in the README.
   * - 9
     - BIAS_HI raised the LNA current too, so the chain IIP3 did not improve.
     - minor
     - BIAS_HI raises the mixer and IF buffer currents only.
     - twotone prints both: -10.91 dBm nominal and -9.31 dBm with
       BIAS_HI = 1 at tt.
   * - 10
     - At 0.1 GHz the LNA is stable only if Rf times its series MIM is at
       least about 1.3 ns.
     - minor
     - Rf times its MIM at least 2 ns. The built LNA has 3.0 kohm and
       1.8 pF (5.4 ns).
     - stability from 0.1 GHz at every corner: mu at least 1.23 (ff_cold,
       GAIN_HI = 0, at 0.1 GHz).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 11
     - Lowering the gain by a second feedback path to the gate detunes the
       input, and S11 and mu were held at full gain only. The plan's
       feedback path was not simulated, because the LNA was built with the
       fix.
     - serious
     - GAIN_HI = 0 turns on a pfet_01v8 shunt across the LNA load. S11 and
       mu rows take the worse setting, and own rows hold the low-gain
       setting alone.
     - sparam and stability at every corner. With GAIN_HI = 0, S11 is at
       most -12.7 dB (ss_cold) and mu at least 1.23 (ff_cold). Conversion
       gain at low gain is 6.9 dB at tt.
   * - 12
     - The leakage bench returned the LO source to the die side of VSS_LO,
       so the termination current never crossed the package, and the LO
       buffer's substrate was treated as isolated.
     - serious
     - The LO source returns to board ground outside the package model. The
       LO buffer's NFET bulks sit on VSS_LO, joined to VSS by an estimated
       50 ohm of substrate.
     - loleak at every corner and sample: -90.9 dBm worst.
   * - 13
     - A bias core that never starts draws constant leakage and scored a
       settling time of 0 us.
     - serious
     - The final value comes from the conducting operating point of the same
       corner, and a current that never reaches it fails. While this was
       fixed, the start-up and power-up benches were found not to ramp at
       all (see the design failure notes).
     - startup at every corner (0.40 to 1.41 us), own row
       bias_core_starts, and the planted fault startup_leg_open, which
       fails bias_settling at every corner.
