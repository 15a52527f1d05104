CPU time of the sign-off
========================

Every ngspice run of the sign-off uses one thread, so the CPU time of the
sign-off is the sum over its runs, whatever the number of cores. The budget
of the whole of ``.ci/run`` is 180 core-minutes.

``.ci/run`` on a clean clone of the present circuit with an empty HOME, on
8 cores with nothing else running, printed 167.7 core-minutes and took 36
minutes of wall time, within the budget. The sign-off of the chain spent 19
minutes of wall time on its rows and 15 on its four faults; the layouts,
pytest and the three other configurations took the rest. An earlier run of
the same circuit, with other simulations on the machine beside it, printed
199.7 core-minutes in 45 minutes. The
figures below are per bench and were taken before the present circuit.

Measurement
-----------

Each figure is the user and system time of one ``signoff sim
signoff/rx_frontend.toml BENCH -j 1 --corner CORNER`` at ss_cold, with the
LNA and the mixer extracted and the LO buffer, IF buffer and bias cell on
their schematics, measured with ``/usr/bin/time``. It includes the setup and
the post script of the run (a few seconds). The machine ran other work at
the same time (load 2 to 6 on 8 cores), so the figures are upper bounds of a
quiet machine's. Where a call makes several runs, the figure is divided by
their count.

.. list-table::
   :header-rows: 1

   * - bench
     - before, a run
     - after, a run
     - target
     - change
   * - chain
     - 4.37 min (two transients of 400 ns)
     - 0.76 min
     - 1.5 min
     - one transient of 200 ns, KLU; the low-gain gain moved to the twotone bench
   * - twotone, nominal
     - 12.61 min (both BIAS_HI settings, 500 ns at 20 ps, reltol 1e-4)
     - about 2.2 min (one 300 ns transient at 5 ps, half of a static-setting run)
     - 3.5 min
     - 5 ps, default reltol, 300 ns, KLU
   * - twotone, static setting
     -
     - 4.42 min (setting and nominal)
     - 3.5 min each
     - new
   * - loleak, a sample
     - 1.71 min (300 ns)
     - 0.56 min (150 ns)
     - 25 s
     - 150 ns, KLU
   * - powerup
     - 15.76 min (20 ps)
     - 8.19 min (40 ps)
     - 8 min
     - 40 ps, KLU
   * - model
     - 11.73 min
     - 4.64 min
     - 3 min
     - two-tone chain and mixer at 5 ps and 300 ns, KLU
   * - noise
     - 2.96 min
     - unchanged
     - small
     -
   * - headroom
     - 1.46 min
     - unchanged
     - small
     -
   * - power (tt only)
     - 1.30 min
     - unchanged
     - small
     -
   * - sparam, a run
     - 0.07 min
     - unchanged
     - small
     -
   * - startup
     - 0.17 min
     - unchanged
     - small
     -
   * - stability
     - 0.17 min
     - unchanged
     - small
     -
   * - supply
     - 0.16 min
     - unchanged
     - small
     -

The nominal twotone run was not timed alone at ss_cold, and its figure is
half of the two static-setting runs there (261 and 270 s), each of which
runs two equal transients. At tt, powerup takes 10.35 min and at
ss_hot_lowrc 9.21 min, so ss_cold is not the slowest corner of every bench.
The model bench at ss_cold spends 1.8 min in its two-tone chain, 1.1 min in
its mixer bench, 1.5 min in the noise bench and under 0.2 min in the rest,
so it misses its 3 min with the noise bench unchanged. The loleak sample
misses its 25 s.

Runs of the sign-off
--------------------

``signoff run`` makes one run of a bench at each corner of its rows, one for
each mismatch sample, and one more for each ``at`` value. A row's ``at`` run
is not merged with the default run, so a row with ``at = {bias_hi = [0,
1]}`` adds a second nominal run. Each ``[[fault]]`` reruns its row at every
corner.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - before, core-minutes
     - after, core-minutes
   * - chain
     - 5 corners
     - 21.9
     - 3.8
   * - twotone
     - 5 corners
     - 63.0
     - 11.1
   * - twotone, iip3_bias_hi and iip3_low_gain
     - 2 rows x 2 corners
     -
     - 17.7
   * - loleak
     - 5 corners x 10 samples
     - 85.5
     - 27.8
   * - powerup
     - 5 corners
     - 78.8
     - 41.0
   * - model
     - 5 corners
     - 58.7
     - 23.2
   * - noise
     - 5 corners
     - 14.8
     - 14.8
   * - headroom
     - 5 corners
     - 7.3
     - 7.3
   * - sparam
     - 5 corners x 3 (default and two RFG pads)
     - 1.0
     - 1.0
   * - power, startup, stability, supply
     - 1 + 3 x 5
     - 3.8
     - 3.8
   * - fault startup_leg_open (startup)
     - 5 corners
     - 0.8
     - 0.8
   * - fault lo_tail_finger_width (model)
     - 5 corners
     - 58.7
     - 23.2
   * - fault lnaout_under_cf (chain)
     - 5 corners
     - 21.9
     - 3.8
   * - total
     -
     - 416
     - 179

The sums take the ss_cold figure of each bench for every corner. They leave
out DRC, LVS and extraction, which the budget gives 5 core-minutes, and the
rows that other benches will add, so the sign-off stands at about the
budget and not below it. Powerup and the model bench together with its fault
run are half of it.

Checks of the changes
---------------------

Each change was run at tt and ss_hot_lowrc against the deck before it, and
with the new step halved. Figures are from ``signoff sim`` on the extracted
LNA and mixer.

.. list-table::
   :header-rows: 1

   * - bench and figure
     - corner
     - before
     - after
     - step halved
   * - chain, conversion gain
     - tt
     - 13.671 dB
     - 13.670 dB
     - 13.659 dB
   * - chain, conversion gain
     - ss_hot_lowrc
     - 12.642 dB
     - 12.645 dB
     - 12.635 dB
   * - chain, LO residue
     - tt
     - 0.0469 V
     - 0.0469 V
     - 0.0471 V
   * - chain, follower ratio
     - ss_hot_lowrc
     - 0.658
     - 0.658
     - 0.657
   * - loleak, two samples
     - tt
     - -62.612 to -62.511 dBm
     - -62.611 to -62.510 dBm
     - -62.628 to -62.528 dBm
   * - loleak, two samples
     - ss_hot_lowrc
     - -62.563 to -62.534 dBm
     - -62.561 to -62.534 dBm
     - -62.617 to -62.595 dBm
   * - powerup, conversion gain
     - tt
     - 13.67 dB (20 ps)
     - 13.65 dB
     - 13.67 dB
   * - powerup, conversion gain
     - ss_hot_lowrc
     - 12.64 dB (20 ps)
     - 12.62 dB
     - 12.64 dB
   * - twotone, IIP3
     - tt
     - -8.933 dBm (600 ns)
     - -8.935 dBm
     - -8.944 dBm
   * - twotone, IIP3
     - ss_hot_lowrc
     -
     - -8.367 dBm
     - -8.391 dBm

The chain's "before" is the window from 300 to 400 ns of the former deck and
loleak's the window from 200 to 300 ns. Powerup's "before" is the 20 ps run
on KLU, which is also its halved step. The twotone "before" is the last
window of a 600 ns run at 5 ps. Halving loleak's 20 ps step moves it by
0.056 dB at ss_hot_lowrc, a property of the step it has always used.

Settling was found from consecutive windows. The chain's conversion gain at
ss_hot, its slowest corner, reads 11.274 dB from 100 to 200 ns and 11.280 dB
from 200 to 300 ns. The LO leakage moves by less than 0.01 dB after 130 ns
at tt, ss_cold and ss_hot_lowrc. The IIP3 at ss_cold at 5 ps reads -11.625,
-11.695 and -11.701 dBm in the windows ending at 200, 300 and 400 ns, and
-11.699 dBm at 600 ns, so the two-tone runs settle for 200 ns.

The model bench's two-tone chain and mixer runs follow the twotone deck. At
ss_cold the model bench's conversion gain error reads 0.435 dB against
0.441 dB before, and the transistors' conversion gain 11.741 against
11.742 dB. Its transistor IIP3 moved from -11.88 to -11.70 dBm with the
5 ps step. The model bench was not rerun with a halved step.
