Design failures
===============

Each note gives what failed, its cause and the fix. The figures of the first
seven notes come from block testbenches that were run while each block was
built, at tt unless a corner is named. Those testbenches are not kept in the
project. The later notes name the project's bench and corner.

LNA cascode gate starved M1
---------------------------

With the cascode gate from a divider at 1.1 V, M1 was left with too little
drain voltage and its current fell below the mirror's. The cascode gate now
sits at 1.48 V, which leaves M1 0.17 V above saturation at ss, 105 C, 1.62 V.

Transistor width beyond the model bins
--------------------------------------

The nfet_01v8 models bin W up to 100 um for one instance, so a wider device
fails to find a model. Wide devices (LNA M1 and M2, LO buffer tail) are
repeated instances of at most 100 um each.

LNA bias mirror moved with drain voltage
----------------------------------------

The reference device of the LNA gate-bias mirror ran at a different
drain voltage from M1, so the LNA current followed the supply. The reference
device was resized to 2.45 um.

res_high_po heads dominate small resistors
------------------------------------------

Each res_high_po end adds about 416 ohm um divided by the width, so a 40 ohm
load cannot be one short resistor. The LNA load is three resistors in
parallel (41 ohm) and the mixer's 70 ohm degeneration is two 140 ohm
resistors.

M1 gate capacitance below the budget
------------------------------------

The budget assumed 0.45 pF for M1. The built device shows 0.31 pF, so the
input resonance and real part moved. Ls came down from 0.35 to 0.2 nH and Rf
went from 2.2 to 3.0 kohm, with 1.8 pF in series (5.4 ns).

Mixer Gm device leaves saturation
---------------------------------

At ss_hot_lowrc the constant-gm reference gives about 1.5 times the typical
currents, and the mixer stack no longer fits in 1.62 V. The replica PMOS that
feeds the switch-gate bias needed 0.41 V, the switches 0.94 V of Vgs, the Gm
device 0.25 V and its degeneration 0.26 V. The Gm device sat in triode at the
operating point (Vds 0.17 V against 0.25 V) and the conversion gain was
8.79 dB. These attempts were run with the chain and twotone benches at tt,
ss_hot_lowrc and ss_cold (gain at ss_hot_lowrc, IIP3 at tt and ss_cold, LO
residue at ss_hot_lowrc):

.. list-table::
   :header-rows: 1

   * - change
     - gain
     - IIP3 tt
     - IIP3 ss_cold
     - residue
   * - as first built
     - 8.79 dB
     - -9.62 dBm
     - -13.29 dBm
     - 0.095 V
   * - Gm device and switches twice as wide
     - 8.09 dB
     -
     -
     - 0.120 V
   * - PMOS mirror three times as wide
     - 10.59 dB
     -
     -
     -
   * - PMOS mirror, Gm device and switches
     - 13.79 dB
     - -11.02 dBm
     - -13.66 dBm
     - 0.099 V
   * - PMOS mirror and Gm device
     - 12.86 dB
     - -10.99 dBm
     - -13.46 dBm
     - 0.094 V
   * - PMOS mirror and switches
     - 11.97 dB
     - -10.67 dBm
     - -13.11 dBm
     - 0.099 V
   * - own low-Vov PMOS source for the replica
     - 9.10 dB
     - -10.02 dBm
     - -13.95 dBm
     - 0.101 V
   * - PMOS mirror, Gm device, bleed 270 um
     - 14.07 dB
     - -11.27 dBm
     - -13.98 dBm
     - 0.079 V
   * - PMOS mirror, switches, bleed 246 um (kept)
     - 12.61 dB
     - -10.91 dBm
     - -13.23 dBm
     - 0.094 V

A wider Gm device runs at a lower overdrive and costs intercept, and more
bleed lowers the residue but also costs intercept, so the kept version widens
the PMOS mirror three times (lower Vov, so the replica source needs less
headroom), doubles the switches and the replica diode (lower Vgs, so the
common node sits higher) and raises the bleed share slightly to hold the
residue. The Gm device is saturated at the operating point at ss_hot_lowrc by
only 8 mV, and the replica PMOS is still in triode there. The intercept at tt
fell by 1.3 dB, below the plan's -9.5 dBm.

LO buffer pair with 16 fingers
------------------------------

The pair drawn as 16 fingers of 5 um gave a Pclm error in the model at
ss, -40 C. Eight fingers of 10 um work at every corner.

LO buffer tail current low
--------------------------

With a 7 kohm lift between the pair gates and the mirror, the tail ran 30 %
below its 4 mA. The lift is now 10 kohm.

LO buffer unbiased under uic
----------------------------

A transient started with uic leaves the LO buffer's coupling capacitors
uncharged, so the first microseconds show no LO swing. Steady-state benches
start from the operating point.

Bias output with little headroom
--------------------------------

The LO buffer's reference node sits at 1.32 V at tt, so the bias cell's PMOS
output keeps little drain voltage at 1.62 V (about 0.3 V in the LO buffer's
block testbench, 0.46 V at ss_cold in the startup bench) and the delivered
current depends on the supply. The LO buffer's reference input is now its
tail mirror's diode and the gate lift has its own divider, see the note on the
LO reference below.

Start-up and power-up benches did not ramp
------------------------------------------

The start-up and power-up benches set the supply start to 0 V, but the
common fixture defined the same parameter later and the later value won, so
both benches ran at full supply from 0 s. Settling read 0 us at every corner,
and the planted fault of an open start-up leg went uncaught. Each bench now
sets the parameter itself, and the start-up and power-up scripts stop with an
error unless the supply starts at 0 V and reaches its full value by the end of
the ramp.

LO buffer slow after the ramp
-----------------------------

With the LO terminated into the bias node, the reference current of about
35 uA at ss_cold had to charge 22 pF (two 5 pF coupling capacitors and two
5 pF decoupling capacitors), and the LO buffer current settled 2.04 us after
the ramp at ss_cold, above the 2 us limit. The 50 ohm termination now goes
from LOIN to VSS_LO, a 4 pF capacitor couples LOIN to the pair gate, which is
biased through 5 kohm, and the bias node has 2 pF. Settling at ss_cold is
1.38 us, and the conversion gain at tt moved from 15.78 to 15.75 dB.

Chain noise estimate far above the budget
-----------------------------------------

The first estimate, 16.4 dB at tt, held the switch pair balanced for the whole
LO period. That counts the switches' own noise at its largest and the idle LO
buffer's noise at every instant, and it counted the switch noise once more in
the IF run. Without those two faults it was 11.5 dB with the switches still
balanced. The first version of this note blamed the Gm stage for 6.6 nV^2/Hz,
which gives 2.6 of the noise factor, not the 16.4 dB. The estimate now weights
the noise ahead of the switches with the steering function read from a
transient (c1, c3 and c5), and scales the switches and the LO drive by the
pair's conductance over the LO period. The noise bench at tt on the bonded
fixture gave 10.06 dB with the bleed PMOS of the first mixer as the largest
single contributor. With the AC-coupled mixer it is 11.19 dB at tt (noise,
clean-clone run), above the 10 dB target, and the Gm stage's PMOS load is
now the largest contributor (5.8 of the noise factor at tt, against 1.7 for
the LNA). No limit applies to this figure. This is open.

Bench faults
------------

Three bench faults gave wrong or missing figures before they were caught, and
each was fixed in the bench.

- In ngspice's control language a suffix M means milli, so the IF noise run
  at "340M" ran at 0.34 Hz. The noise script found no point at 340 MHz and
  stopped. Frequencies in control lines are now written as 340e6.
- A node that is a port of a subcircuit takes its parent's name, so
  v(xdut.xcore.lnaout) does not exist. ngspice's .noise gave zero for it
  without a warning, and the noise script stopped because the input noise was
  below the source's own. The bench now names xdut.lnaout.
- The stability bench first placed the blocks by hand instead of using the top
  level, and its Ls had to be changed apart from the top level's. It now uses
  the top level's core subcircuit, which brings out LNAOUT.

Input match detuned by the package and pads
-------------------------------------------

With bond wires on every supply pin, on-chip decoupling and 100 fF at each
signal pad, the input impedance at 2.45 GHz at tt became 45.6 + j35 ohm, and
S11 was -8.6 dB at full gain and -8.0 dB at low gain (sparam, tt, Lg 9 nH).
The resonance had moved down to about 2.1 GHz. Lg came down to 7 nH, which
brings S11 to -18.5 dB at full gain and -15.3 dB at low gain at tt, and the
worst case with 150 fF at RFG to -10.8 dB (sparam, ss_cold).

LO leakage through the main ground
----------------------------------

On the bonded fixture the LO leakage at the RF pin rose from -90.9 dBm to
-62.5 dBm (loleak, ss_hot_lowrc, two samples), still within the limit of
-50 dBm. With an ideal VSS it was -92.6 dBm, so the path is the 0.5 nH of the
VSS bond wires. The LOIN pad capacitance had been returned to VSS, and its
2.11 GHz current, with the current through the substrate from VSS_LO, moved
the die's ground. The pad capacitance now returns to VSS_LO, because the pad
sits inside the LO buffer's substrate ring, and the leakage at ss_hot_lowrc
without mismatch fell to -67.1 dBm. The 50 ohm substrate estimate between
VSS_LO and VSS carries the rest (-84.0 dBm without it).

Mixer stack split by AC coupling
--------------------------------

The Gm device's drain was AC-coupled to the switches, with the Gm current
from a self-biased PMOS load and the switches on their own mirrored sinks.
The attempts before the kept version, with the chain, twotone and headroom
benches:

.. list-table::
   :header-rows: 1

   * - change
     - result
     - cause and fix
   * - 80 um of sink (0.6 mA in the pair at tt), 250 ohm LO loads, COM
       near 0.6 V
     - IIP3 -11.32 dBm at tt and -14.62 dBm at ss_cold, M1 -12 mV and the
       replica PMOS -76 mV under the LO at ss_hot_lowrc
     - the pair carried 0.3 mA at ss_cold against about 0.45 mA peak of
       two-tone current; more sink, COM lower
   * - 160 um of sink
     - conversion gain 4.74 dB at ss_hot_lowrc, residue 0.116 V
     - the load drop put the switches in triode; the sink went back to
       100 um
   * - 120 um of sink with the LO buffer divider
     - IIP3 -9.60 dBm at tt, residue 0.099 V at ss_hot_lowrc, IF sinks
       -35 mV under the LO there
     - too close to the residue limit and the load drop too large for the
       IF sinks; 100 um of sink and IF sinks twice as wide
   * - PMOS loads at L = 0.18 um
     - M1 15 mV under the LO at ss_hot_lowrc
     - GMD too low; L = 0.15 um lowers Vsg, M1 116 mV
   * - LO pair gates at 0.87 VDD, three tail devices
     - LO tail 51 mV under the LO at ss_hot_lowrc
     - 0.9 VDD and four tail devices, 105 mV
   * - LO pair 60 um with 330 ohm loads and 3.4 mA, 0.5 pF to the switch
       gates
     - switch gates 0.66 Vpp at tt and 0.48 Vpp at ss_hot_lowrc, against
       0.73 and 0.54 Vpp before
     - the larger coupling capacitor helps, but the buffer's own output fell
       from 0.85 to 0.71 Vpp; kept for its headroom and current, open

These figures were taken before the bias cell rework was merged. The kept
version gave -10.17 dBm at tt and -13.26 dBm at ss_cold then, and the
merged circuits give the figures in the README's results. The
conversion gain at ss_cold fell from 13.04 to 11.08 dB, because the pair
carries 0.42 mA there and COM presents a higher impedance beside the load
capacitance at GMD. This is open.

LO reaches the LNA
------------------

With the LO running, the twotone bench found the LNA output's own intercept
at -8.1 dBm at tt before the bias cell rework (-6.06 dBm with the merged
circuits), against -2.3 dBm with the LO source at 0 V, and the Gm
drain current follows it. About 16 mV peak of 2.11 GHz stands at LNAOUT and
6.5 mV at the LNA gate, which matches the 24 mV on VSS_LO, 2 mV on VSS
through the substrate estimate and 4 mV on the bias cell's PMOS gate line.
Taking the pair gate lift out of the IREF_LO path left 15.8 mV at LNAOUT,
so the ground path is the larger one. This is open.

Bias currents rose at hot once the core was saturated
-----------------------------------------------------

The first resize kept the core NMOS at its old overdrive for a 50 uA branch
(M1 4 um, M2 16 um, 2.6 kohm) and gave every PMOS of the mirror 100/1. M2
came out of triode (60 mV at the operating point of the headroom bench at
ss_hot_lowrc), but the outputs rose to 98 uA there against 54 uA at tt. A
strongly inverted constant-gm core follows 1/(mobility x R squared), and the
first cut held its 1.45 times only because its M2 was in triode. Its own
NMOS sizes under a saturated mirror gave 1.79 times. The mixer and LO outputs
were then 41 and 90 mV into triode. M1 and M2 now run at a lower overdrive
(24 and 96 um with 1.35 kohm), where the current follows absolute
temperature over R more than mobility, and the outputs give 1.43 times the
tt current at ss_hot_lowrc and 0.69 times at ss_cold (0.59 before).

BIAS_HI boost short of 30 %
---------------------------

With the boost devices at 30 % of the output width (30 um), BIAS_HI raised
the mixer and IF currents by 27 % at tt, because the outputs now run near
weak inversion and the few millivolts across the boost switch cost more
current. At 34 um the rise is 30 % at tt and ss_cold.

LO reference too high for a PMOS output at ss_hot_lowrc
-------------------------------------------------------

The LO buffer's reference node is its mirror diode plus the 10 kohm gate
lift. Fed from an ideal source at ss_hot_lowrc it sits at 1.58 V with 73 uA
(1.37 V at tt with 50 uA), 40 mV below the 1.62 V supply and less than the
Vdsat of any PMOS output (about 0.12 V at the least). With the resized
outputs M7 is 12 mV into triode at the operating point and 41 mV in the
transient of the headroom bench at ss_hot_lowrc, and delivers 63 uA against
70 uA from the other outputs. With the lift shorted in a copy of the LO
buffer, M7 keeps 557 mV at the operating point and 527 mV in the transient
there. The lift has since left the reference path (the pair gates are lifted
by a divider at 0.9 VDD), and the headroom bench on the merged circuits finds
no bias output among the smallest margins at any corner.

Budget match apart from the simulated one
-----------------------------------------

The budget's LNA model, with an ideal transistor (gate capacitance and gm
only, no Cgd, no output conductance), gives 97.6 - j42.3 ohm and S11 of
-7.6 dB at the point as built with Lg 7 nH, while the sparam bench gives
-17.6 dB at full gain at tt. The model misses the Miller capacitance of M1
and the cascode node, which add gate capacitance and move the resonance up.
The budget therefore sets the design point and its noise shares, and the
match is set by simulation. This is open.

Supply resonance near the LO
----------------------------

The first decoupling of the mixer, IF buffer, LO buffer and bias cell was
three MIM units straight across the supply and three through 18 ohm. The
undamped half set a resonance with the bond wires at 1.7 GHz, and the supply
bench at tt found 24 ohm peaks there and 16 ohm at 2.11 GHz on VDD_MIX. Four
units on each side and 13 ohm of damping moved the peaks to 1.4 GHz at
20 to 22 ohm, with 8 ohm at 2.11 GHz (supply, tt).

Stale cells in the layout scripts
---------------------------------

The first runs of ``layout/lna.tcl`` and ``layout/mixer.tcl`` loaded the
``.mag`` files that the previous run had written with ``writeall force``,
and painted over them, so a moved wire stayed where it had been and a fixed
DRC error came back. Each script now works in ``build/layout`` and deletes
the cell files of the earlier run before it loads the cell.

Via enclosure on the generators' stripes
----------------------------------------

Vias placed on the 0.23 um source and drain stripes of the generated
transistors and on the 0.25 um resistor heads broke via.4a and via.5a (664
errors in Magic's full rules on the first LNA). Widening the stripes to
0.26 um was not enough, because the via ends also need 0.03 um of metal 1
beyond them. Each such via now gets a metal 1 collar that extends past both
ends.

Vias and metal 3 next to the MIM units
--------------------------------------

A via2 under a MIM unit's capacitor layer and metal 3 within 1.34 um of it
broke capm.8 and capm.11, near Cref and Ccas in the LNA and across the
mixer's capacitor grid. The vias to the bottom plates moved to the plate
margins or to metal 3 stubs in the gaps, and the other metal 3 moved away.

Switch-pair dummies kept by LVS
-------------------------------

The end dummies of the mixer's switch pair were drawn with their gates on
VSS and their source and drain on COM, and netgen kept them as an extra
device. With the gates on COM too they are shorted and dropped, as the
sign-off's LVS expects of a dummy.

Guard rings of the interdigitated loads
---------------------------------------

At a pitch of 3.98 um the guard rings of the mixer's load resistors
overlapped between the generated cells, and at 4.4 um the diffusion of
neighbouring rings was too close. A pitch of 4.8 um passes.

Split load resistors raised the mixer load
------------------------------------------

Each half of an interdigitated res_high_po brings its own head of about
115 ohm at 2.85 um width, so the mixer loads drawn as two halves of 3.175 um
came out 17 % above the single 6.35 um resistor that the schematic held.
The mixer's outputs dropped, and the IF sinks read -1 mV of headroom at
ss_hot_lowrc (headroom, extracted). The halves are now 2.535 um each, which
gives the single resistor's value at tt, and the schematic holds the same
two halves, so that LVS compares like with like.

Input match detuned by the extraction
-------------------------------------

On the extracted LNA, S11 with 150 fF at RFG rose to -7.26 dB at tt and
-7.15 dB at ss_cold in the low-gain setting (sparam). About 66 fF from the
gate to VSS, mostly the bottom plates of Cin and Cf, adds to the input, and
the drawn SRC strap is 1.75 pH where the estimate had been 50 pH, so the
real part fell. Lg 6 nH and Ls 0.3 nH re-centre the match, found by a sweep
of sparam at tt (Lg 5.5 to 7 nH, Ls 0.2 to 0.3 nH, 50 to 150 fF at RFG).

Chain gain below the limit on the extracted mixer
-------------------------------------------------

With both cells extracted, the conversion gain at ss_hot was 9.38 dB
(chain). The mixer alone loses 1.2 to 1.6 dB to its wiring (its own gain
bench), mostly about 92 fF at the Gm drain and 66 fF at COM. The LNA load
went from 41 to 55 ohm, which gives 11.28 dB at ss_hot. The intercept at
ss_cold is -12.25 dBm on the extracted cells with this load, against
-10.99 dBm with the 41 ohm load and the schematic mixer (twotone).

Bias settling near its limit after the load change
--------------------------------------------------

With the 55 ohm load the LNA supply current settled in 1.94 us at ss_hot
(startup, extracted; 1.76 us on the schematics). The gate is biased through
Rbias, and Cf reaches it Miller-multiplied by the LNA's gain from LNAOUT, so
the gate's time constant grew with the load to about 0.4 us. Rbias went from
20 to 10 kohm, which gives 1.06 us at ss_hot and at ss_cold and costs 0.04 dB
of LNA noise figure at ss_hot_lowrc.

Probes of extracted devices
---------------------------

The extraction numbers every finger as a device of its own (X0, X1, ...), so
the benches' probes by schematic name found nothing. The benches now ask
``rxfe/probes.py`` for the fingers by their gate and channel nets. Its first
cut negated the drain current of fingers extracted with drain and source
exchanged, but ngspice gives a BSIM4 device's current in the direction in
which it conducts, so the sums cancelled and the noise bench found a switch
pair with no current. Every finger is now added with the same sign.

Raw files of the extracted noise runs
-------------------------------------

A noise run on the extracted cells writes 3446 vectors in one plot, and
spicelib read the plot once for each vector: the noise post grew to 12 GB and
was killed. ``rxfe.raw`` now decodes binary plots itself from the byte spans
it already checks, and keeps spicelib for ASCII files.

Layout fault too small to catch
-------------------------------

The planted layout fault was first a 325 um2 metal 2 plate of LNAOUT under
Cf, 29 fF to the gate by the extraction. It passed every row that was tried
(sparam at ss_cold, S11 even improved, and stability at tt and ff_cold),
because the match is built to take 150 fF at RFG. The plate under the whole
of Cf, about 850 um2 and 73 fF, takes the conversion gain at ss_hot from
11.31 to 7.87 dB (chain, extracted), and that is the fault now planted.

Model noise as a PWL source
---------------------------

The first model bench drove each noise input with an ngspice PWL source of
105,000 points. ngspice searches a PWL's points from the start at every time
step, so the run time grows with the square of their number (0.15 s for 5,000
points, 8 s for 50,000, one source across a resistor). The noise inputs are
now XSPICE filesource tables joined linearly, which read 200,000 points in
about a second.

Mixer load of the model
-----------------------

The model first filtered the mixer's product with one pole, fitted from the
ratio of the sum frequency (4.56 GHz) to the IF at the follower gates. The
extracted mixer gives a ratio of 0.019 at tt, below the 0.075 that any single
pole can give, and the fit refused it. The load is now two equal poles
(0.41 to 0.65 GHz over the corners), which keeps the sum frequency out of the
IF buffer's nonlinearity as the transistors do.

Model gain counted compression twice
------------------------------------

The block gains were taken under the two -35 dBm tones, so they already held
each block's compression, and the model's tanh compressed them again. The
model's conversion gain came out 0.1 dB low at tt against the product of the
block gains. The fit now removes the third-order compression at the drive of
each block before it sets the small-signal gain.

Mixer gain in its own bench
---------------------------

The mixer converts 0.40 dB less from LNAOUT to the follower gates in its own
bench (0.958) than inside the chain (1.004) at tt, extracted, and the model
takes its gain from its own bench, so the model reads 0.34 to 0.44 dB below
the transistors at every corner (1.08 to 1.40 dB with GAIN_HI = 0). The
source resistance at LNAOUT (20, 55 and 200 ohm) and the LNA's load on the
bias cell were each tried and move the gain by less than 0.03 dB, and the LO
swing at the switches is 0.788 V in both. The cause is not found, and the
error stands within the 1 dB of the model_agreement row.

Two-tone accuracy
-----------------

The twotone bench and the model bench's two-tone runs stepped at most 20 ps
at ngspice's default reltol of 1e-3, and the transient's own error then read
as IM3 about 50 dB below the tones. The transistor input-power sweep at tt
showed IM3 rising at 2.0 to 2.8 dB per dB instead of 3, and at -40 dBm it
read -80.5 dBm of IM3 against -88.4 dBm at reltol 1e-5. Tightening reltol to
1e-4 cured it only because it forced an average step near 5 ps, at about
three times the run time. The error comes from the step. Every two-tone and
sweep deck on the transistors now caps the step at 5 ps and leaves reltol at
its default.

The check was run on the extracted LNA and mixer with
``signoff sim signoff/rx_frontend.toml twotone`` in the nominal setting, the
intercept taken from 200 to 300 ns (the 5 ps figures are the nominal runs of
the static-setting record):

.. list-table::
   :header-rows: 1

   * - corner
     - 5 ps, reltol 1e-3
     - 2.5 ps, reltol 1e-3
     - 5 ps, reltol 1e-4
   * - tt
     - -8.935 dBm
     - -8.944 dBm
     - -8.949 dBm
   * - ss_hot_lowrc
     - -8.367 dBm
     - -8.391 dBm
     - not run

Halving the step moves the intercept by 0.010 dB at tt and 0.024 dB at
ss_hot_lowrc, and reltol 1e-4 moves it by 0.014 dB at tt. At ss_cold the
intercept reads -11.70 dBm at 5 ps against -11.88 dBm at 20 ps and reltol
1e-4, so the earlier runs were still about 0.2 dB low there.

The behavioural model does not follow the transistors here. Its two-tone
deck (model_twotone, fitted at ss_cold) gives an IIP3 of -10.82 dBm at 5 ps
and the default reltol, -11.19 dBm at 2.5 ps, -11.07 dBm at reltol 1e-4 and
-11.13 dBm at 1e-6, so the model decks keep reltol 1e-6, which costs a few
seconds.

IF common-mode loop out of its input range
------------------------------------------

The first common-mode amplifier was an NMOS pair with a PMOS mirror load that
compared the mean of IFMP and IFMN (1.35 to 1.46 V) directly with the target.
At 1.62 V its mirror diode needed 1.06 V of source-gate voltage at
ss_hot_lowrc, so the sense device sat in triode with 27 mV across it, and the
loop settled with the bleeds fully on and IFM at 1.56 V, 0.21 V above the
target (chain deck, operating point, schematic). The sense and the target
now reach the pair through matched res_high_po dividers (4/5 of the mean of
IFMP and IFMN, about 0.73 of VCM), which puts the pair's inputs near 1.05 V.

Common-mode target that rose at cold
------------------------------------

A target made of two stacked NMOS diodes carries two threshold voltages
against the followers' one, so the IF common mode read 0.50 V at ss_hot and
0.60 V at ss_cold (chain deck, operating point, schematic), and the cold
corners at 1.62 V left the bleeds too little drain voltage. VCM is now a
follower replica over a diode at the bias core's current density, whose
Vgs hardly moves with temperature, and the loop holds IFM at 0.9 of VCM.
The operating point then gives 0.50 to 0.53 V at the 1.62 V corners and
at tt.

Output bleed in triode under the LO
-----------------------------------

With the bleeds at the switch drains, their drain voltage carried the LO's
commutation ripple and the IF, about 0.14 V peak, and their margin over
saturation fell to -15 mV at ss_hot_lowrc with BIAS_HI = 1 (headroom deck
with a probe of the bleeds, schematic). A smaller ripple needs more
capacitance at the switch drains, which costs IF gain (2.6 dB more gain at
ss_hot without C7 and C8, and -15 mV of bleed margin). The bleeds now feed
IFMP and IFMN behind the second-pole resistors, where the LO is filtered,
and their margin is 0.17 V there.

Bias sources in triode with BIAS_HI = 1
---------------------------------------

With BIAS_HI = 1 at ss_hot_lowrc the mixer's replica sources M6 and M10 kept
10 and 18 mV of margin, and the new target source M18 sat 22 mV in triode
under VCM (headroom bench, schematic). The PMOS mirror M4, M6 and M10 now
runs at a third of its former current density, R5 is 6 kohm, the Gm load is
wider, and M18 mirrors a separate low-density diode. The smallest margin at
that corner is then 74 mV (M10, transient).

Intercept against LO residue
----------------------------

The larger mixer loads raise the gain after the Gm device, and the
intercept fell: -11.74 dBm at tt and -14.54 dBm at ss_cold in the twotone
bench on the schematic (5 ps), against -10.41 and -13.15 dBm before. These
attempts were run with the project's twotone and chain decks on modified
schematic netlists:

.. list-table::
   :header-rows: 1

   * - change
     - IIP3 at ss_cold
     - result elsewhere
   * - switch sinks back to 50 um
     - -13.16 dBm
     - not kept, see the next row
   * - switch sinks at 50 um and the degeneration back to 1.22 um
     - -12.82 dBm
     - LO residue 0.103 V at ss_hot_lowrc and follower ratio 0.33 at
       ff_cold with BIAS_HI = 1, both rows missed
   * - degeneration back to 1.22 um alone
     - -14.14 dBm
     - not kept

The commutated current sets both the intercept at cold, where the RF current
approaches the switch current, and the LO residue at hot, where the
constant-gm reference raises it 2.2 times, so the design keeps the narrower
sinks and relies on the extraction's extra filtering for margin. A switch
sink whose current does not spread with the reference would remove this
trade and has not been built.

BIAS_HI intercept at ss_hot_lowrc
---------------------------------

BIAS_HI = 1 raised the IIP3 at ss_hot by 1.9 to 2.3 dB but at ss_hot_lowrc
by only 0.07 dB (twotone deck, schematic). The Gm device's boost raises the
gain ahead of the switching core as much as the sinks' boost raises its
linearity. Three changes were tried there, each on the schematic with both
settings in one run:

.. list-table::
   :header-rows: 1

   * - change
     - rise at ss_hot_lowrc
   * - Gm load 130 um instead of 100 um
     - 0.25 dB
   * - output bleeds at L 0.3 um and 400 um
     - 0.19 dB
   * - switch sinks at 50 um with the wider Gm load
     - -1.61 dB
   * - larger LO buffer loads (more LO swing) on top
     - -2.19 dB

With the replica mirror at its lower density and R5 at 6 kohm, the rise is
0.55 dB in the twotone bench on the schematic.

GAIN_HI = 0 intercept at ss_hot_lowrc
-------------------------------------

The 200 um shunt across the LNA load lowered the gain at ss_hot_lowrc by only
about 5 dB at 1.62 V and 105 C, and the low-gain setting raised the IIP3 by
4.78 dB there (twotone, schematic). A 400 um shunt raises it by 6.3 dB on the
schematic and by 7.07 dB with the LNA extracted, and keeps S11 at -12.05 dB
and mu at 1.095 at low gain.

BIAS_HI gain at fast, hot, low-supply corners
---------------------------------------------

With BIAS_HI = 1 the conversion gain fell to 9.07 dB at fast transistors,
1.62 V and 105 C with R and C low, and to 9.29 dB with R and C typical
(chain bench, LNA and mixer extracted, signoff/fast_hot.toml), against
10.51 and 10.05 dB in the nominal setting. The loss was in the mixer's
output network. The switch sinks carry 31 % more current with BIAS_HI = 1
(0.49 to 0.64 mA a side on the schematic at the R and C low case), so the
common-mode loop sources more bleed current into IFMP and IFMN to hold them
at its target (0.17 to 0.27 mA). The bleed drains are the only resistive
load on those nodes, and at L = 0.15 um their output conductance followed
the current (0.38 to 0.58 mS), which divided the IF against R10 and R11 and
shunted the loads.

The bleeds are now 200 um at L = 0.3 um. Their drain area, and so the IF
node capacitance, is that of the 0.15 um device. On the schematic at the
R and C low case, with both settings in one run:

.. list-table::
   :header-rows: 1

   * - bleeds
     - BIAS_HI = 0
     - BIAS_HI = 1
     - headroom, ss_hot_lowrc, BIAS_HI = 1
   * - 200 um, L 0.15 um
     - 12.98 dB
     - 11.44 dB
     - 81.7 mV
   * - 200 um, L 0.3 um (kept)
     - 13.83 dB
     - 13.01 dB
     - 71.3 mV
   * - 200 um, L 0.5 um
     - 13.89 dB
     - 13.10 dB
     - 48.3 mV, below the 50 mV row
   * - 200 um, L 1.0 um
     - 13.87 dB
     - 13.07 dB
     - not run
   * - 300 um, L 0.35 um
     - 13.37 dB
     - 12.56 dB
     - 81.7 mV
   * - 400 um, L 0.5 um
     - 12.94 dB
     - 12.16 dB
     - 81.7 mV

Longer channels gain no more, and wider ones load the IF nodes. At 0.5 um
the bleed's Vdsat under the two-tone swing sets the headroom row's least
figure. The kept size did not lower the schematic IIP3 at ss_cold
(-14.46 dBm against -14.54 dBm, twotone bench at a 5 ps step).

With the LNA and the mixer extracted, the 0.3 um bleeds lifted the BIAS_HI = 1
gain at the failing case to 10.47 dB (R and C low) and 10.14 dB (typical),
but the BIAS_HI intercept rise at tt fell from 0.62 to 0.47 dB, below its
0.5 dB row (twotone, tt). The higher IF gain of the raised bias reaches the
switch drains, and the intercept there is set by the switches' Vds, which
BIAS_HI lowers: the switch sinks' current drops more across the loads, and
the replica lifts COM by the same 30 % through R5. The IM3 at OUTP and OUTN
is within 0.3 dB of the IF output's (schematic, tt). R5 at 5 um in place of
6 um lowers COM by about 50 mV in both settings. On the schematic, twotone
at tt and ss_cold with BIAS_HI = 1 and the nominal setting in one run:

.. list-table::
   :header-rows: 1

   * - R5 length
     - rise at tt
     - nominal IIP3 at tt
     - nominal IIP3 at ss_cold
   * - 4.5 um
     - 1.30 dB
     - -11.79 dBm
     - -14.51 dBm
   * - 5 um (kept)
     - 1.18 dB
     - -11.77 dBm
     - -14.49 dBm
   * - 6 um
     - 0.80 dB
     - -11.74 dBm
     - -14.46 dBm
   * - 7.5 um
     - 0.20 dB
     - -11.72 dBm
     - -14.42 dBm

With both changes, extracted, the gain with BIAS_HI = 1 at fast transistors,
1.62 V and 105 C reads 10.85 dB with R and C low and 10.45 dB with them
typical (10.56 and 11.39 dB with BIAS_HI = 0; fast_hot configuration), and
the rise at tt 0.88 dB. The least headroom fell from 81.7 to 60.3 mV, in
the bleed under the two tones at ss_hot_lowrc with BIAS_HI = 1.
