Static settings, two-tone intercept
===================================

The twotone bench simulates the setting of the static pins that the run's
parameters give and, when that setting is not the nominal one (GAIN_HI = 1,
BIAS_HI = 0), the nominal setting in the same run. It prints the intercept of
the setting under test (``iip3_dbm``), the nominal one (``iip3_nominal_dbm``)
and the difference (``iip3_rise_db``). ``tone_gain_db`` is the conversion
gain of the 2.450 GHz tone to 340 MHz under both -35 dBm tones, so it reads
slightly above the chain bench's gain at a single -40 dBm tone (13.62
against 13.53 dB at tt in the nominal setting).

The table is from ``signoff sim signoff/rx_frontend.toml twotone --corner
tt,ss_hot,ss_hot_lowrc,ss_cold,ff_cold -j 5``, which runs the nominal setting
and both own rows' settings at every corner. The LNA and the mixer are
extracted, the other blocks are on their schematics, and every transient runs
at a 5 ps step, 300 ns long, with the intercepts taken from 200 to 300 ns.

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
     - -10.37 dBm
     - -9.74 dBm
     - 0.62 dB
     - -2.65 dBm
     - 7.72 dB
     - 1.85 dB
   * - ss_hot
     - -10.55 dBm
     - -7.87 dBm
     - 2.68 dB
     - -3.19 dBm
     - 7.35 dB
     - -0.64 dB
   * - ss_hot_lowrc
     - -9.44 dBm
     - -8.15 dBm
     - 1.29 dB
     - -3.34 dBm
     - 6.10 dB
     - 3.26 dB
   * - ss_cold
     - -13.25 dBm
     - -11.99 dBm
     - 1.26 dB
     - -5.45 dBm
     - 7.80 dB
     - -0.08 dB
   * - ff_cold
     - -11.52 dBm
     - -9.57 dBm
     - 1.95 dB
     - -3.89 dBm
     - 7.63 dB
     - 6.89 dB

The row iip3_bias_hi (rise at least 0.5 dB) binds at tt and next at ss_cold,
and iip3_low_gain (rise at least 5 dB) binds at ss_hot_lowrc and next at
ss_hot. Each is held at its two corners, and the other three corners are
this record. Every corner meets both rows.

The tone gain with BIAS_HI = 1 is 13.91 dB at tt, 10.93 dB at ss_hot, 12.21 dB at ss_hot_lowrc, 12.46 dB at ss_cold, 17.79 dB at ff_cold.
