IM3 slope at tt
===============

The power_sweep bench of ``records/records.toml`` was run at two tone levels
with ``make im3-slope`` (``signoff sim records/records.toml power_sweep
--corner tt --at rf_dbm=-41,-35``), LNA and mixer extracted, the other
blocks on their schematics, every transient at a 5 ps step with reltol at
its default. The levels are the available power of each of the two tones at
2.450 and 2.470 GHz, and the outputs are the differential IF as dBm into
50 ohm, as the post script prints them.

.. list-table::
   :header-rows: 1

   * - tone level
     - fundamental, low tone
     - IM3, low side
     - IM3, high side
     - IIP3 at this level
   * - -41 dBm
     - -27.32 dBm
     - -88.57 dBm
     - -89.81 dBm
     - -10.38 dBm
   * - -35 dBm
     - -21.38 dBm
     - -70.65 dBm
     - -71.88 dBm
     - -10.37 dBm

Over the 6 dB step the fundamental rises by 5.94 dB (0.99 dB/dB) and each
IM3 product by 17.93 dB (2.99 dB/dB), so the two-tone figures lie in the
third-order region and the intercepts of the two levels agree within
0.01 dB.
