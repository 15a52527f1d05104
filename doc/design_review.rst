Design review
=============

The plan was reviewed before design work, the first landing was read as a
design review, and the revised plan was reviewed again. Each finding below
states the failing case, its severity, the fix and the bench or test that
covers it. Unless a row says otherwise, figures are from
``signoff run signoff/rx_frontend.toml`` on the bonded fixture at the five
corners of the limits file, with 10 mismatch samples per corner for LO
leakage. Rows 1 to 23 and 27 were taken on the schematic netlists
before the LNA and the mixer were drawn. Rows 24 to 26 are from runs with
both cells extracted (capacitance only) and the other blocks on their
schematics.

Review of the plan
------------------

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
     - Less commutated current (first a pfet_01v8 bleed, now an AC-coupled
       Gm stage whose switches carry their own 0.75 mA at tt) and a second
       pole at the follower gates. Own rows hold the residue at 0.1 V peak
       differential and the follower current at 40 % of its mean.
     - chain at every corner: residue 0.026 to 0.083 V (worst
       ss_hot_lowrc), follower ratio 0.49 to 0.82 (worst ff_cold). The
       model bench fits the IF buffer with the mixer driving it, so the
       residue is in its intercept.
   * - 2
     - The LNA's gate capacitance, gain, noise and intercept did not close
       together: a resonant 400 um M1 has too much gate gain for the chain
       IIP3, and a small M1 needs a lossy 46 to 121 nH Lg.
     - serious
     - One stated point, carried by the Python budget. M1 as built has
       0.31 pF, Ls is 0.2 nH, Rf 3.0 kohm, and Lg 7 nH on the bonded
       fixture.
     - ``make budget`` and its test. Noise, sparam and twotone at every
       corner: NF 2.03 to 3.39 dB, S11 at most -13.99 dB, IIP3 at least
       -12.08 dBm.
   * - 3
     - A constant-gm reference makes every current about 1.5 times typical
       at ss, 105 C, 1.62 V with low resistors, which squeezes the mixer
       stack and the LNA output.
     - serious
     - Fifth corner ss_hot_lowrc in the limits, switch gates AC-coupled and
       biased from a replica, LNA load of 41 ohm, Gm stage AC-coupled to
       the switches.
     - Every row at ss_hot_lowrc, and the headroom row: 100 mV there.
   * - 4
     - The LO termination returns 6.3 mA peak through any impedance it
       shares with the LNA ground, and an ideal ground hides it.
     - serious
     - LO buffer, termination and LOIN pad on their own ground pin VSS_LO,
       bond wires on every pin in every bench.
     - loleak at every corner and sample: -64.36 to -63.36 dBm.
   * - 5
     - A polynomial model folds back above its intercept, so blocker records
       made with it are false.
     - serious
     - Bounded tanh nonlinearity, vsat tanh(x / vsat), in each block of
       the Verilog-A model.
     - pytest (test_model: the compiled model's intercept of each stage
       alone against 2 vsat, within 0.3 dB); the blocker record on the
       model (make model-sweeps): above -30 dBm of blocker the C/N0 loss
       never falls by more than 0.44 dB from one 3 dB step to the next, at
       any corner or setting, up to 0 dBm.
   * - 6
     - With the switches balanced the chain has no small-signal gain to the
       IF, so .noise cannot give the chain NF.
     - minor
     - Estimate from .noise at balance by device and the steering function
       of a chain transient (finding 23).
     - noise at every corner: 8.66 to 13.49 dB; tests of the method with
       known answers.
   * - 7
     - The two LO leakage paths at -60 and -65 dBm sum above their own
       -60 dBm target.
     - minor
     - -66 dBm for each path.
     - loleak measures the sum of all paths: -63.36 dBm worst, above the
       -66 dBm path target and within the -50 dBm limit.
   * - 8
     - The CPU estimate was about three times low.
     - minor
     - Time the benches and the whole CI run.
     - The whole CI run is in the README (4 min on 8 cores).
   * - 9
     - BIAS_HI raised the LNA current too, so the chain IIP3 did not improve.
     - minor
     - BIAS_HI raises the mixer and IF buffer currents only.
     - twotone prints both. With the AC-coupled mixer BIAS_HI = 1 gives
       -10.35 dBm against -9.03 dBm nominal at tt, so the setting no longer
       helps there (README, static pins).
   * - 10
     - At 0.1 GHz the LNA is stable only if Rf times its series MIM is at
       least about 1.3 ns.
     - minor
     - Rf times its MIM at least 2 ns. The built LNA has 3.0 kohm and
       1.8 pF (5.4 ns).
     - stability from 0.1 GHz at every corner: mu at least 1.18.

Review of the first build
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Lowering the gain by a second feedback path to the gate detunes the
       input, and S11 and mu were held at full gain only.
     - serious
     - GAIN_HI = 0 turns on a pfet_01v8 shunt across the LNA load. S11 and
       mu rows take the worse setting, and own rows hold the low-gain
       setting alone.
     - sparam and stability at every corner: with GAIN_HI = 0, S11 at most
       -13.99 dB and mu at least 1.18.
   * - S2
     - The leakage bench returned the LO source to the die side of VSS_LO,
       and the LO buffer's substrate was treated as isolated.
     - serious
     - The LO source returns to the board ground. The LO buffer's NFET
       bulks sit on VSS_LO, joined to VSS by an estimated 50 ohm of
       substrate.
     - loleak at every corner and sample.
   * - S3
     - A bias core that never starts draws constant leakage and scored a
       settling time of 0 us.
     - serious
     - The final value comes from the conducting operating point of the same
       corner, and a current that never reaches it fails.
     - startup at every corner (0.59 to 1.53 us), own row
       bias_core_starts, and the planted fault startup_leg_open.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 11
     - Four supplies and VSS were ideal. With 1 nH and 0.1 ohm on each and
       no decoupling, S11 at tt goes from -13.4 to -7.7 dB and the
       conversion gain falls by 2.2 dB.
     - serious
     - One fixture for every bench with a bond wire on every pin, two on
       VSS, Ls to the board ground. MIM decoupling in each cell (22 pF in
       the LNA, 15 pF in each other block), half through a damping
       resistor.
     - Every row at every corner on that fixture; the own row
       supply_impedance (supply bench, at most 25.7 ohm, resonances 1.2 to
       1.5 GHz).
   * - 12
     - No pad capacitance. 100 fF more at RFG gives S11 -7.4 dB at tt.
     - serious
     - 100 fF pad estimate on each signal pad; Lg from 9 to 7 nH re-centres
       the match.
     - Own row s11_pad: at most -10.54 dB with 50 and 150 fF at RFG (ss_cold,
       150 fF).
   * - 13
     - At ss_hot_lowrc the mixer's Gm device was 8 mV above Vdsat and in
       triode every LO half-cycle; COM had no wire load.
     - serious
     - Gm stage AC-coupled to the switch pair, switches on their own sinks;
       75 fF wire estimate at COM.
     - headroom at every corner: at least 100 mV.
   * - 14
     - At ss_hot_lowrc the bias cell's IREF_LO output was 126 mV into
       triode; IREF_MIX and the core device 50 to 55 mV.
     - serious
     - PMOS outputs and core of one 100/1 unit, core NMOS at a lower
       overdrive, the LO buffer's gate lift out of the reference path.
     - headroom at every corner; no bias device is the smallest margin at
       any corner.
   * - 15
     - At ss_hot_lowrc the IF output sat at 0.27 V and the sinks touched
       triode with a -40 dBm tone.
     - serious
     - Each sink two 72 um devices; smaller mixer load drop.
     - headroom (the IF sink is the smallest margin at ss_hot_lowrc, 100 mV
       in the transient); chain prints the IF common mode (0.35 V there).
   * - 16
     - IIP3 was set by the switching core (-10.9 dBm at tt) with only
       0.71 Vpp of LO at the switch gates.
     - serious for the headline
     - AC-coupled Gm stage and lower COM impedance. More LO swing was not
       reached (0.66 Vpp at tt), which stays open.
     - twotone at every corner: -9.03 dBm at tt, -12.08 dBm at ss_cold; the
       stretch row is met at tt and ss_hot_lowrc only. LNAOUT and Gm
       current intercepts are printed beside it.
   * - 17
     - The 16.4 dB chain noise estimate was 62 % idle LO buffer noise and
       counted the switches twice.
     - serious for the estimate
     - Steering-function estimate (finding 23); the failure note corrected.
     - noise: 11.19 dB at tt, above the 10 dB target; the contributors are
       printed.
   * - 18
     - Single-line changes that double a figure or swap a worst passed every
       test.
     - serious
     - Tests with known answers for each, in both orders where a worst is
       picked.
     - pytest; 43 such changes were tried on a copy, and each failed it.
   * - 19
     - Three leaf schematics were grids of devices joined only by labels,
       with stale size comments.
     - minor
     - lna, lo_buffer and bias_gm drawn by function and joined by wires.
     - netgen comparisons in the schematic redraw notes: the circuits match
       uniquely.
   * - 20
     - ``make budget`` printed the plan's old LNA point, and its test
       accepted any gain from 10 to 20 dB.
     - minor
     - The budget carries the point as built with the pad, gate resistance
       and route estimates, and tests points worked by hand.
     - pytest (test_budget).
   * - 21
     - The stability bench had ideal LO supplies.
     - minor
     - One fixture for every bench.
     - stability at every corner.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 22
     - A cascode gate near 1.1 V leaves M1 in triode at ss_hot_lowrc.
     - serious
     - Divider at about 0.81 VDD, as built (1.48 V at tt).
     - headroom: M1 keeps more than 100 mV at every corner.
   * - 23
     - Frozen LO phases never reach the AC-coupled switches, so the
       estimate lost the RF-band noise; the first harmonic alone carries
       only 81 % of white noise.
     - serious for the estimate
     - .noise at balance by device, converted with c1, c3 and c5 of the
       steering function from a transient; switch noise scaled by the
       pair's mean conductance, LO drive noise by its mean square.
     - noise at every corner; known-answer tests (square and sine
       steering).
   * - 24
     - A gate bus over the source strap adds 7 to 55 fF by the kit's
       coefficients, and S11 is built to tolerate 50 fF at RFG, so a small
       overlap in the planted layout fault would go uncaught.
     - serious
     - The fault is sized from the coefficients (metal 3 over metal 2,
       0.086 fF/um2): LNAOUT drawn as a plate of about 850 um2 under Cf's
       bottom plate, 73 fF to the gate in the extraction. A 325 um2 plate
       (29 fF) passed every row tried.
     - the fault lnaout_under_cf, caught by conversion_gain on the
       extracted chain in the sign-off's fault run (7.85 dB at ss_hot
       against 11.28 dB, three of the five corners below 10 dB).
   * - 25
     - A capacitance extraction cannot show M1's gate resistance or the SRC
       route's inductance.
     - serious
     - ``layout/lna.tcl`` prints both from what it draws (8.05 ohm with M1
       contacted at both ends of its 40 fingers, 1.75 pH for the 7.9 um
       strap), and the top level takes them, with 11 pH estimated for the
       undrawn route from the cell edge to the SRC pad.
     - pytest (test_layout_estimates: the printed values against a hand
       calculation, and the top level's values against the printed ones);
       noise and sparam on the extracted chain at every corner.
   * - 26
     - The model's noise reaches no analysis: OpenVAF has no random
       functions, compiled noise is silent in transient, and in .noise the
       mixer's gain is zero at a 0 V LO, so blocker desensitisation would
       collapse to compression.
     - serious
     - Three noise inputs in the model (LNA at its input, mixer at the
       follower gates, IF buffer at the output) and the source's own noise,
       each driven in transient by a seeded Gaussian table joined linearly
       (an XSPICE filesource, since a PWL of 100k points takes minutes in
       ngspice). The densities come from the LNA's .noise figure and the
       chain estimate's mixer and IF shares at the same corner.
       Desensitisation is the loss of the wanted tone's C/N0.
     - model bench at every corner: each table's density against its
       request (within 0.2 dB), the model's NF beside the transistor
       estimate; pytest (test_noise_source: the table in ngspice gives the
       requested density at 340 MHz and 2.45 GHz); the blocker record on
       the model (make model-sweeps).
   * - 27
     - Bond wires and decoupling resonate near 0.8 and 1.3 GHz with a Q of
       about 50.
     - minor
     - Half of each decoupling capacitor through a series res_high_po
       (9 ohm in the LNA, 13 ohm in the other blocks).
     - supply bench at every corner: peaks 15 to 26 ohm at 1.2 to 1.5 GHz;
       startup at every corner.
