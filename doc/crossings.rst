Crossings of the operating ranges
=================================

Each block's shortest benches were run once, outside CI, at four crossings of
the specification's ranges that the five sign-off corners do not reach. The
configuration is ``crossings/crossings.toml`` and the runs are made by
``make crossings``, on the schematic netlists with the bonded fixture,
GAIN_HI = 1 and BIAS_HI = 0. Resistors and capacitors are typical unless
named. The runs were made before the LNA and the mixer were drawn, with Lg
7 nH, Ls 0.2 nH, a 41 ohm LNA load and a 20 kohm LNA gate-bias resistor, and
have not been repeated on the extracted cells.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - ss_cold_low_supply
     - ss
     - 1.62 V
     - -40 C
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 105 C
     - typical
   * - ss_cold_lowrc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_highrc
     - ff
     - 1.98 V
     - 105 C
     - high

Results
-------

The LNA is judged by sparam and noise, the mixer, LO buffer and IF buffer by
chain and headroom, and the bias cell by startup and headroom.

.. list-table::
   :header-rows: 1

   * - bench and figure
     - ss_cold_low_supply
     - ff_hot_low_supply
     - ss_cold_lowrc
     - ff_hot_highrc
   * - sparam, S11 worst of both settings
     - -15.00 dB
     - -13.54 dB
     - -16.43 dB
     - -13.41 dB
   * - noise, LNA NF
     - 2.33 dB
     - 3.37 dB
     - 2.33 dB
     - 3.14 dB
   * - noise, chain NF estimate
     - 10.43 dB
     - 14.01 dB
     - 10.40 dB
     - 12.72 dB
   * - chain, conversion gain
     - 13.38 dB
     - 10.61 dB
     - 14.27 dB
     - 11.62 dB
   * - chain, LO residue at the follower gates
     - 0.040 V
     - 0.048 V
     - 0.065 V
     - 0.034 V
   * - chain, follower current minimum over mean
     - 0.72
     - 0.75
     - 0.60
     - 0.81
   * - headroom, smallest Vds less Vdsat
     - 136 mV
     - 197 mV
     - 134 mV
     - 337 mV
   * - startup, bias settling after the ramp
     - 1.15 us
     - 1.04 us
     - 0.82 us
     - 1.15 us

Every block works at every crossing and meets every row that the sign-off
corners hold. The smallest margin is the conversion gain at ff, 105 C and
1.62 V, 0.61 dB above the 10 dB limit, where the switch pair and the Gm
stage run hot with little supply. This crossing is not a row of the
sign-off. The run was made once, and its figures are those of the circuits
as committed with this table.
