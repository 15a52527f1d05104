Static settings, two-tone intercept
===================================

The twotone bench simulates the setting of the static pins that the run's
parameters give and, when that setting is not the nominal one (GAIN_HI = 1,
BIAS_HI = 0), the nominal setting in the same run. It prints the intercept of
the setting under test (``iip3_dbm``), the nominal one (``iip3_nominal_dbm``)
and the difference (``iip3_rise_db``). ``tone_gain_db`` is the conversion
gain of the 2.450 GHz tone to 340 MHz under both -35 dBm tones, so it reads
slightly below the chain bench's gain at a single -40 dBm tone (13.62
against 13.67 dB at tt in the nominal setting).

The table is from ``signoff sim signoff/rx_frontend.toml twotone -j 1
--corner CORNER --at bias_hi=1`` and ``--at gain_hi=0`` at each of the five
corners, two runs at a time. The LNA and the mixer are extracted, the other blocks are on their
schematics, and every transient runs at a 5 ps step, 300 ns long, with the
intercepts taken from 200 to 300 ns.

.. list-table::
   :header-rows: 1

   * - corner
     - nominal IIP3
     - BIAS_HI = 1 IIP3
     - rise
     - GAIN_HI = 0 IIP3
     - rise
     - GAIN_HI = 0 tone gain
   * - tt
     - -8.93 dBm
     - -7.94 dBm
     - 0.99 dB
     - -2.99 dBm
     - 5.94 dB
     - 4.75 dB
   * - ss_hot
     - -9.13 dBm
     - -8.38 dBm
     - 0.75 dB
     - -3.63 dBm
     - 5.50 dB
     - 2.66 dB
   * - ss_hot_lowrc
     - -8.37 dBm
     - -8.87 dBm
     - -0.51 dB
     - -3.79 dBm
     - 4.57 dB
     - 5.85 dB
   * - ss_cold
     - -11.70 dBm
     - -10.71 dBm
     - 0.99 dB
     - -6.00 dBm
     - 5.70 dB
     - 3.28 dB
   * - ff_cold
     - -9.94 dBm
     - -6.13 dBm
     - 3.81 dB
     - -4.09 dBm
     - 5.84 dB
     - 9.20 dB

The rows iip3_bias_hi (rise at least 0.5 dB) and iip3_low_gain (rise at
least 5 dB) bind at ss_hot_lowrc, where both are missed (-0.51 and 4.57 dB),
and next at ss_hot (0.75 and 5.50 dB). They are held at those two corners.
The other three corners keep at least 0.99 and 5.70 dB.

The tone gain with BIAS_HI = 1 is 14.03 dB at tt, 10.35 dB at ss_hot,
9.77 dB at ss_hot_lowrc, 12.52 dB at ss_cold and 17.67 dB at ff_cold.
