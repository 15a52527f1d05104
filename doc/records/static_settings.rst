Static settings, two-tone intercept
===================================

The twotone bench simulates the setting of the static pins that the run's
parameters give and, when that setting is not the nominal one (GAIN_HI = 1,
BIAS_HI = 0), the nominal setting in the same run. It prints the intercept of
the setting under test (``iip3_dbm``), the nominal one (``iip3_nominal_dbm``)
and the difference (``iip3_rise_db``). ``tone_gain_db`` is the conversion
gain of the 2.450 GHz tone to 340 MHz under both -35 dBm tones, so it reads
slightly above the chain bench's gain at a single -40 dBm tone (13.72
against 13.64 dB at tt in the nominal setting).

The table is from ``signoff sim signoff/rx_frontend.toml twotone`` at the five
corners in each setting, the nominal one and both own rows' settings. The LNA
and the mixer are extracted, the other blocks are on their schematics, and
every transient runs at a 5 ps step, 300 ns long, with the intercepts taken
from 200 to 300 ns.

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
     - -10.38 dBm
     - -9.50 dBm
     - 0.88 dB
     - -2.66 dBm
     - 7.71 dB
     - 1.96 dB
   * - ss_hot
     - -10.31 dBm
     - -8.34 dBm
     - 1.97 dB
     - -2.86 dBm
     - 7.45 dB
     - -0.49 dB
   * - ss_hot_lowrc
     - -9.30 dBm
     - -8.54 dBm
     - 0.76 dB
     - -3.19 dBm
     - 6.11 dB
     - 3.69 dB
   * - ss_cold
     - -13.24 dBm
     - -12.00 dBm
     - 1.24 dB
     - -5.30 dBm
     - 7.94 dB
     - 0.00 dB
   * - ff_cold
     - -11.61 dBm
     - -9.67 dBm
     - 1.93 dB
     - -3.96 dBm
     - 7.64 dB
     - 6.98 dB

The row iip3_bias_hi (rise at least 0.5 dB) binds at ss_hot_lowrc and next at
tt, and iip3_low_gain (rise at least 5 dB) binds at ss_hot_lowrc and next at
ss_hot. Each is held at its two corners, and the other three corners are
this record. Every corner meets both rows.

The tone gain with BIAS_HI = 1 is 14.34 dB at tt, 11.38 dB at ss_hot,
13.11 dB at ss_hot_lowrc, 12.66 dB at ss_cold and 17.99 dB at ff_cold.
