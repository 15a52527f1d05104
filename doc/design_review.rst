Design review
=============

The plan was reviewed before design work, and the first landing and the
first complete design were each read as a design review. After each, the
revised plan was reviewed again. The feedback technique of the LNA was then
measured on its own. Each finding below states the failing case, its
severity, the fix and the bench or test that covers it. The failing case
gives the figures found at the time, on the circuit as it then was.

Unless a row says otherwise, the figures under "covered by" are from
``signoff run signoff/rx_frontend.toml`` on the bonded fixture at the five
corners of the limits file, with 10 mismatch samples per corner for LO
leakage. Rows 1 to 23 and 27 were taken on the schematic netlists before the
LNA and the mixer were drawn. Rows 24 to 26 are from runs with both cells
extracted (capacitance only) and the other blocks on their schematics. Rows
28 to 66 are from the sign-off of the present design, with the LNA and the
mixer extracted and the other blocks on their schematics; row 65 is from
``signoff run signoff/fast_hot.toml``. A row marked open
has not been built yet and carries no figure of the present design.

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

Review of the first complete design
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 28
     - With BIAS_HI = 1 the conversion gain fell to 9.81 dB at
       ss_hot_lowrc, with the IF common mode at 0.17 V and the LO residue at
       0.096 V. The boost reached the switch sinks too, and their extra
       current dropped about 0.18 V more across the 880 ohm loads.
     - serious
     - A boost of the Gm stage alone was planned and dropped (finding 50).
       BIAS_HI still raises the Gm stage, the switch sinks and the IF sinks
       together, and the IF common-mode loop (finding 29) takes up the
       extra drop across the loads.
     - Own rows with BIAS_HI = 1 at every corner on the chain and headroom
       benches. conversion_gain_bias_hi reads 11.41 dB at ss_hot,
       headroom_bias_hi 60.3 mV at ss_hot_lowrc, lo_residue_bias_hi
       0.068 V at ss_hot_lowrc and follower_class_a_bias_hi 0.51 at
       ff_cold. The own row iip3_bias_hi (twotone bench, rise at least
       0.5 dB) is held at ss_hot_lowrc and tt and reads 0.76 dB at
       ss_hot_lowrc. The
       other corners are in the record "Static settings, two-tone
       intercept".
   * - 29
     - The IF common mode ran from 0.31 V at ss_hot_lowrc to 0.82 V at
       ff_cold, which no DC-coupled stage can follow.
     - serious for integration
     - A common-mode loop. The cm_loop cell, an NMOS pair with a PMOS
       mirror compensated by 1.8 pF at its output, compares 4/5 of the mean
       of IFMP and IFMN with about 0.7 of the bias cell's target VCM through
       matched res_high_po dividers. It drives a PMOS bleed at IFMP and one
       at IFMN. VCM is a replica of the followers over a diode at the bias
       core's current density. The mixer loads are 1.9 kohm.
     - Own rows if_common_mode and if_common_mode_bias_hi on the chain
       bench at every corner, 0.45 to 0.75 V. They read 0.50 to 0.66 V and
       0.48 to 0.52 V.
   * - 30
     - The LO leakage margin rested on uncoupled bond wires. A coupling of
       k = 0.02 between the LOIN wire and the RF wire raised the LO at RFIN
       from -62.5 to -50.3 dBm at tt (limit -50 dBm), and neighbouring
       wires couple at about 0.4.
     - serious
     - A pin map with the LO pins on the side opposite RFIN, a fixture that
       couples every pair of wires on one side by their mutual inductance,
       and Lg split into the RF bond wire and the board coil.
     - Open: not yet built. loleak on the coupled fixture, at every corner
       and sample, will cover it.
   * - 31
     - The LNA's gain to LNAOUT peaked at 1.23 GHz, 2.3 dB above its
       2.45 GHz value, where VDD_LNA rings against its bond wire. At the
       1.77 GHz image it stood 1.3 dB above the band, and no document named
       the image.
     - serious
     - More damping in the LNA's decoupling (finding 53), and the image and
       the rejection the board filter must give stated in the datasheet.
     - Open: not yet built. An own row holding the LNA's gain from 0.5 to
       6 GHz at most 1.5 dB above its 2.45 GHz value, at every corner, will
       cover it.
   * - 32
     - The mixer converted at about -0.2 dB (extracted, tt) against a 4 dB
       budget. Only 56 % of the Gm stage's RF current reached the switches,
       the switching factor was already 0.68, and the residue filter took
       the load from 880 to 486 ohm. More LO swing lowered the gain by
       0.28 dB.
     - moderate
     - The budget is re-based on the measured decomposition. The loads, the
       bleeds at IFMP and IFMN and the wider followers raise the gain at the
       worst corner.
     - ``make budget`` prints the mixer's decomposition as measured, and
       pytest (test_budget) catches a factor of 2 in it. The conversion
       gain reads 11.35 dB at the worst corner (ss_hot).
   * - 33
     - The LO buffer's driven device was in triode for 30 % of each period
       at tt (93 mV at worst) and 32 % at ss_hot_lowrc, where the swing
       falls to 0.62 V. The buffer takes 19 % of the chain's power.
     - moderate
     - Load drop and tail current resized until the drains clear the gate
       voltage less a threshold at ss_hot_lowrc, and the LO termination
       chosen from leakage and drive.
     - Open: not yet built. The headroom bench, with the LO pair in its
       transient, will cover it.
   * - 34
     - Each 1.49 mA Gm finger pair of the mixer left through one via1
       (about 0.29 mA a cut allowed), and the whole 3 mA of the bleed
       through one via2 (about 0.48 mA a cut), five to six times over.
     - serious
     - Via arrays and straps sized to their current at 105 C.
     - Open: not yet built. Each layout script will print every path's
       current and cuts against the kit's limit, and a test will fail when
       one is over.
   * - 35
     - M1 had no tap ring, 7 of the LNA's 8 rings had no contacts, and the
       LNA's substrate reached VSS through one contact 6 um from M1.
     - serious
     - Every ring tied with contacts and metal, M1 in a full tied ring, and
       a tied ring between the LNA and the mixer and LO buffer.
     - Open: not yet built. DRC and LVS of each cell and a test on the
       layout script's list of rings will cover it.
   * - 36
     - The LNA's 163:1 bias mirror, whose Mref is one 2.45 by 0.15 um
       finger, gave M1's current a sigma of 7.6 % over 12 samples. A
       3-sigma sample would take about 0.9 dB of the 1.3 dB gain margin at
       ss_hot, and no gain row ran mismatch.
     - serious
     - Mref built from M1's unit finger at the ends of M1's row, with
       dummies, at a ratio of 40:1 or less.
     - Open: not yet built. An own row holding the conversion gain over 10
       mismatch samples at every corner will cover it.
   * - 37
     - The gate-resistance estimate left out the metal feed, the vias and
       the route from Cin (about 13 ohm in all, not 8, and 0.28 dB more NF
       at tt). M2's gate resistance of about 60 ohm was not carried, and
       the estimate sat before Cin, so Cf's feedback current bypassed it.
     - moderate
     - Every part printed by the layout script and carried on the gate side
       of Cin.
     - Open: not yet built. The noise and sparam benches with the estimates,
       and the layout-estimate test, will cover it.
   * - 38
     - The pins lay inside the cells, so the top level's route estimates
       could not be checked. LNAOUT to the mixer is about 200 to 250 um, or
       19 to 23 fF, against 15 fF assumed.
     - moderate
     - Ports on the cell edges, and the five cells assembled into rx_core
       by a script that prints its routes.
     - Open: not yet built. A run of kind analog on rx_core and a test of
       its printed routes against the top level will cover it.
   * - 39
     - The drawn fingers differed from the schematic's (switch sinks
       20 x 5 um against 32 x 3.125 um, PMOS loads 41 x 8 um against
       52 x 6.3 um), and LVS passed on total width.
     - moderate
     - Every device drawn with the schematic's finger width and count.
     - Open: not yet built. LVS and a test that compares each device's
       finger width and count will cover it.
   * - 40
     - The two-tone benches set reltol 1e-4 in the belief that reltol 1e-3
       reads its own error as IM3, and the schematic IIP3 column was marked
       2.5 dB low. The error came from the 20 ps step. Capped at 5 ps, every
       reltol from 1e-3 to 1e-5 agrees within 0.03 dB, and the schematic's
       IIP3 is -10.41 dBm at tt and -13.15 dBm at ss_cold.
     - serious for the headline's record
     - Every two-tone and sweep deck on the transistors steps at most 5 ps
       with reltol at its default. The model decks keep reltol 1e-6,
       because on the fitted model the default did not hold (-10.82 dBm at
       5 ps and the default reltol against -11.13 dBm at 1e-6, ss_cold).
     - twotone at every corner, -13.24 dBm at the worst (ss_cold). The failure note
       (Design failures, "Two-tone accuracy") gives the step and reltol
       checks.
   * - 41
     - Of 38 single-line changes to the measurement code, 11 were caught.
       18 assertions on noise densities could not fail, because
       pytest.approx kept an absolute tolerance of 1e-12 against densities
       near 1e-16 V2/Hz. post.noise, post.startup and the model bench had no
       tests, the model's gain error compared two figures from one
       function, and the synthetic records had a flat mu and a zero IFN.
     - serious
     - Ratio assertions on densities, known-answer tests, and synthetic
       records whose worst lies inside the sweep and whose outputs are
       differential.
     - pytest. It holds densities by ratio, tests post.noise at -40 C and
       105 C and post.startup against known answers, reads synthetic
       records (a mu dip inside the sweep, antiphase IF outputs, a ground
       bounce at 2.45 GHz, an LO residue with a harmonic), checks that a
       doubled source noise reads 3.01 dB, and refuses NaN in binary raw
       files and negative frequencies. The single-line changes were not
       tried again, and no count of those caught was made.
   * - 42
     - ``make chain``, the README's main job, failed on a fresh clone. It
       built no layout, and the post scripts needed the venv that only
       ``.ci/run`` made.
     - serious for users
     - ``make chain`` depends on the layouts, and ``make setup`` makes the
       venv.
     - ``make setup`` then ``make chain`` on a fresh clone. ``.ci/run``
       calls the same commands.
   * - 43
     - The crossings record predated the circuit. On the extracted cells,
       ff at 1.62 V and 105 C gives 10.42 dB of conversion gain (0.42 dB of
       margin) and a chain NF estimate of 13.74 dB.
     - moderate
     - Crossings rerun on the extracted cells with every change.
     - Open: not yet built. The crossings record, rerun on the extracted
       cells, will cover it.
   * - 44
     - At GAIN_HI = 0 the model's gain error was 1.08 to 1.40 dB and its
       IIP3 error up to 10.1 dB, yet its sweeps and blocker records were
       printed, and a failure note put the error within 1 dB.
     - serious for the records
     - A signed third-order term for the LNA was planned and fails
       (finding 52). Own agreement rows in each setting, and no record in a
       setting where the model disagrees.
     - Open: not yet built. The model bench in each setting will cover it.
   * - 45
     - GAIN_HI = 0, the strong-signal setting, had no two-tone run. The
       worst mu (1.14 at tt, low gain) lay at 9.4 GHz, at the top of a
       sweep that stopped at 10 GHz, while M1's fT is about 44 GHz.
     - moderate
     - A two-tone run in both GAIN_HI settings, and mu swept from 0.1 to
       30 GHz. The LNA's GAIN_HI shunt is widened to 400 um for a lower on
       resistance at ss_hot_lowrc.
     - The own row iip3_low_gain (twotone bench, rise at least 5 dB) is
       held at ss_hot and ss_hot_lowrc and reads 6.11 dB at ss_hot_lowrc.
       The other corners are in the record "Static settings, two-tone
       intercept". The own rows stability_30ghz and
       stability_30ghz_low_gain read at least 1.20 and 1.08 at every
       corner.
   * - 46
     - ``.ci/run`` took 51 min on 8 cores and about 250 core-minutes, so a
       two-core machine would overrun CI's two hours. powerup at 16 min a
       corner, twotone, the 50 leakage samples and the model bench were
       most of it.
     - serious for the project
     - Shorter windows and steps where a figure does not need them: one
       200 ns transient for chain, 150 ns for loleak, a 40 ps step for
       powerup, 300 ns at 5 ps for twotone and the model bench's decks. No
       row of the specification or sample is dropped.
     - ``.ci/run`` prints its CPU time, 167.7 core-minutes on a clean clone
       of the present circuit. The note
       "CPU time of the sign-off" records each bench's CPU time.
   * - 47
     - The datasheet described a packaged part with no die pads or pin map
       and no word on ESD, the image, absolute maximum ratings, supply
       sequencing or tool versions. That three blocks and the routes are
       undrawn appeared only in its last paragraph, and several figures
       disagreed across documents.
     - moderate
     - An integration section in the datasheet, one list of open items and
       known misses, and the README cut to the design, its headline figures
       and its commands.
     - Open: not yet built. The integration section will be read at the
       next review.

Review of the revised plan after the first complete design
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 48
     - A PMOS bleed mirrored from the constant-gm reference cannot hold the
       IF common mode in 0.45 to 0.75 V. The loads' drop runs from 0.31 V at
       ff_cold to 0.45 V at ss_hot_lowrc while the followers' Vgs stays near
       0.81 V, and a mirrored share keeps the hot-to-cold ratio of 1.43. A
       bleed that carries most of the switch DC sits at a Vsd equal to the
       drop, in triode.
     - serious
     - The loop of finding 29 drives the bleed gates. The bleeds sit at
       IFMP and IFMN after the second-pole resistors, so that the LO at the
       switch drains does not reach their drains.
     - The own row cm_loop_phase_margin (cm_loop bench, double injection at
       the bleed gates, at least 45 degrees over both BIAS_HI settings)
       reads at least 61.2 degrees (ss_hot_lowrc, BIAS_HI = 1). The bleeds
       are among the devices of the headroom rows, and the bleeds and the
       loop amplifier are the cm_loop group of the chain noise estimate
       (0.45 of the noise factor at tt, 5.3 at ss_hot_lowrc).
   * - 49
     - With RFIN and SRC on one side, the RF wire couples into the Ls
       down-bond with opposite current, so the input's real part falls as
       omega_T (Ls - M). A mutual of 0.18 nH took S11 from -15.8 to -9.5 dB
       at tt, and 0.42 nH took it to -2.0 dB.
     - serious
     - The down-bond at right angles to the RF wire or with a VSS wire
       between, its mutual estimated from its own length, and Ls centred on
       Ls - M.
     - Open: not yet built. The S11 rows held with that mutual at zero and
       at twice its estimate will cover it.
   * - 50
     - Boosting the Gm stage alone lowers IIP3 at the worst corner (-13.15
       to -13.29 dBm at ss_cold with 33 % more Gm current), because the
       stages after the Gm drain carry about 63 % of 1/IIP3.
     - serious
     - BIAS_HI keeps raising the Gm stage, the switch sinks and the IF sinks
       together, and the IF common-mode loop takes up the extra drop.
     - The own row iip3_bias_hi (twotone bench, rise at least 0.5 dB) is
       held at ss_hot_lowrc and tt and reads 0.76 dB at ss_hot_lowrc. The
       other corners are in the record "Static settings, two-tone
       intercept". The chain and headroom rows of finding 28 hold the rest
       of the setting.
   * - 51
     - The new rows at the run times of the first complete design came to
       about 420 core-minutes before faults and layouts, against a budget
       of 180. Running benches side by side saves wall time only.
     - serious
     - Each bench has a CPU target, and the targets sum to 180
       core-minutes. The IIP3 rows of the static settings are held at the
       corners where they bind, and their other corners are recorded
       outside CI.
     - ``.ci/run`` prints its CPU time, 167.7 core-minutes on a clean clone
       of the present circuit. The note
       "CPU time of the sign-off" records each bench's CPU time.
   * - 52
     - A signed cubic fitted to the blocks' own intercepts cannot reproduce
       the chain at GAIN_HI = 0 (-0.7 dBm in the chain against a best
       cascade of -4.2 dBm at ss_hot). Judging a record on gain agreement
       alone would admit a model 10 dB off in IIP3.
     - serious
     - Terms fitted from the intercepts inside the chain (at LNAOUT and in
       the Gm drain current), and the mixer's gain taken inside the chain.
       A record is taken only where the gain agrees within 1 dB and IIP3
       within 1.5 dB.
     - Open: not yet built. ``make model-fits`` over the three settings,
       recorded with its failures, will cover it.
   * - 53
     - A second VDD_LNA wire moves the supply peak to about 1.69 GHz, next
       to the image (+2.0 dB at ff_cold), so it fails the flatness row.
       Putting 5/6 of the decoupling behind about 10 ohm meets the row
       (+0.57 dB) and raises the in-band gain by 1.6 dB.
     - minor
     - The damping of the LNA's decoupling, with its cost stated.
     - Open: not yet built. The flatness row at every corner will cover it.
   * - 54
     - Two VSS wires on neighbouring pads give about 0.71 nH, not 0.5 nH,
       and wires on opposite sides of the die still share 0.03 to 0.05 nH.
     - minor
     - Paired wires coupled in the fixture, VSS_LO beside LOIN, and the LO
       wires coupled to the RF wire across the die.
     - Open: not yet built. Every bench on the coupled fixture will cover
       it.
   * - 55
     - The mismatch shortcut was to be checked against full chain
       transients at tt, while the gain row binds at ss_hot. The plan also
       said that the bleed keeps the commutated current near 1 mA, which
       the switch sinks set.
     - minor
     - The check made at ss_hot, and the sentence corrected.
     - Open: not yet built. The comparison at ss_hot, written down with the
       mismatch method, will cover it.
   * - 56
     - rx_core's netlist has no estimates, so its bench would lose M1's
       gate resistance and the SRC strap and route inductance.
     - minor
     - rx_core's bench adds them back at its RFG and SRC nets.
     - Open: not yet built. rx_core's own row will cover it.

The technique, measured
-----------------------

The specification rests the LNA on its shunt feedback pulling the noise
optimum and the power match together. Findings 57 to 59 come from a fit of
the noise parameters at tt on the schematic, from 90 .noise runs over the
source impedance at the RF pin with the output at LNAOUT, the source at
290 K and the bonded fixture (fit error under 0.001 dB). It was made with
Rf in place, with Rf opened, and with Rf opened and the coils retuned.
Findings 60 to 64 come from small noise-fit benches on the schematic
(8 source impedances), run on the fix first planned for finding 57.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 57
     - The feedback does not pull the two points together. With Rf, Zopt is
       86.3 + j4.5 ohm, Fmin 2.40 dB, Zin 44.2 - j10.9 ohm and NF at
       50 ohm 2.62 dB. With Rf opened, Zopt is 84.7 + j14.2 ohm, Fmin
       2.12 dB and Zin 33.0 - j8.6 ohm. From Rf of 1.2 kohm to open,
       Re(Zopt) stays at 85 to 87 ohm while Re(Zin) runs from 62 to 33 ohm,
       so the gap closes only because Zin moves. NF at 50 ohm rises from
       2.33 to 3.04 dB as Rf gets stronger.
     - serious (the specification's technique)
     - The technique is stated as measured. Rf and a small Ls place the
       match, and NF at 50 ohm stays within 0.3 dB of Fmin. M1 sized for
       Zopt near 50 ohm was planned first and fails (findings 60 to 63).
     - Open: not yet built. A noise-parameter bench, an own row holding NF
       at 50 ohm less Fmin at most 0.3 dB, and a Smith chart with and
       without Rf in the datasheet will cover it.
   * - 58
     - No bench measures Fmin, Zopt or Rn, so the claim in the README, the
       datasheet and the budget was never checked.
     - serious
     - A noise-parameter bench with a known-answer test of its fit.
     - Open: not yet built. The noise-parameter bench at every corner will
       cover it.
   * - 59
     - What Rf buys here is gain. Against an LNA without Rf matched by its
       coils (Lg 7.38 nH, Ls 0.71 nH), it is even on noise (NF at 50 ohm
       2.62 against 2.67 dB) and gives 16.9 against 14.6 dB from RFIN to
       LNAOUT. The budget credited it with noise matching.
     - moderate
     - The budget and the documents say what the feedback does, as
       measured.
     - Open: not yet built. ``make budget`` and its test will cover it.
   * - 60
     - Pulling Zopt to 50 ohm at 8 mA, with a 0.45 pF gate-source MIM, Lg
       4.5 nH and Ls 0.8 nH, raised NF at 50 ohm from 2.61 to 3.56 dB at tt
       and from 3.27 to 4.41 dB at ss_hot_lowrc. It cut the LNA's gain by
       5.2 dB, which would take the conversion gain at ss_hot to about
       6 dB. As built, NF at 50 ohm is within 0.16 to 0.27 dB of Fmin at
       every corner, because Rn is about 25 ohm.
     - serious
     - M1 kept near the power-constrained optimum, and the technique stated
       as measured.
     - Open: not yet built. An own row holding NF at 50 ohm less Fmin at
       most 0.3 dB at every corner will cover it.
   * - 61
     - A gate-source MIM is not noiseless in effect. Fmin rose from 2.40 to
       2.58, 2.93 and 3.28 dB for 0.15, 0.3 and 0.45 pF, and Re(Zopt) falls
       only as about Ct^-0.5, not as 1/Ct.
     - serious
     - Both claims dropped from the plan.
     - Open: not yet built. The noise-parameter bench will cover it.
   * - 62
     - Once Ct is large, Rf loses its hold on Re(Zin) (halving Rf at
       0.755 pF moved it only from 32.5 to 37.2 ohm), and Ls must carry the
       match. The input Q and the gate swing then fall rather than rise, so
       the intercept argument was inverted.
     - serious
     - The argument dropped from the plan.
     - None needed, since the argument is no longer made.
   * - 63
     - Own rows of 0.15 on abs(Gamma_opt) and on the distance from
       Gamma_opt to the conjugate of Gamma_in fail at every corner as built
       (0.25 to 0.33), and at ff_cold even with the resized LNA (0.166 to
       0.184 over the pad range).
     - serious
     - Gamma_opt and the conjugate of Gamma_in printed and charted, not
       held. The row is NF at 50 ohm less Fmin.
     - Open: not yet built. The noise-parameter bench at every corner will
       cover it.
   * - 64
     - A fit from exactly four impedances has no residual to check, and the
       plan's fT of 23 GHz was stale (about 44 GHz as built).
     - minor
     - At least six impedances with the residual printed, and fT corrected.
     - Open: not yet built. A known-answer test of the fit will cover it.

Review after sign-off
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 65
     - BIAS_HI = 1 gave 9.07 dB at ff, 1.62 V, 105 C: the bleeds' output
       conductance rose with their current.
     - serious
     - Bleeds at L 0.3 um; R5 5 um.
     - fast_hot rows, 10.45 dB worst.
   * - 66
     - README and datasheet gave an earlier circuit's intercept, static
       settings, IF common mode and pin currents, and no gain reference.
     - moderate
     - Figures retaken from the present sign-off; reference named.
     - README, datasheet.
