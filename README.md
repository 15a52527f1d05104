# RegionRadioFront

RegionRadioFront is a 2.45 GHz receive front end on SKY130 for the ISM-band
radio of an industrial wireless sensor chip. It takes the antenna signal at a
50 ohm pin and delivers a differential 340 MHz IF into 1 kohm in parallel with
1 pF. A cascode LNA with inductive source degeneration and resistive shunt
feedback from output to gate sets the input match and noise at once, a
single-balanced mixer converts with a 2.11 GHz LO, a differential-pair LO
buffer drives the switches, source followers drive the IF load, and a
constant-gm cell with a start-up leg biases every block. Linearity is the
headline figure, so the gain is split to keep the mixer and the IF buffer
well below their intercepts.

```
            Lg 6 nH (Q=8)
  RFIN ---ooo---+                          +-- LOP/LON (AC-coupled, replica-biased)
                |        LNAOUT            |
          +-----+------+   [C]   +---------+-+  IFMP  +-----------+   IFP
          |    lna     |---||----|   mixer   |--R-+---| if_buffer |------+
          |  cascode,  |         | Gm, bleed,|    =C  | followers |      1k || 1p
          |  Rf to gate|         | pair, RC  |--R-+---|           |------+
          +-----+------+         +-----------+  IFMN  +-----------+   IFN
                |  Ls 0.3 nH (Q=8)   ^ LOP/LON
               ooo             +-----+-----+
                |      LOIN ---| lo_buffer |  own ground VSS_LO
               VSS             +-----------+
                bias_gm: constant-gm core, start-up leg, one current to each block
```

The gate and source coils are lumped models outside the drawn core. Devices
are nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 only. The mixer's Gm
device drives the switch pair through a coupling capacitor, so that the
Gm current comes from a PMOS load and the switches have their own sinks, and
the stack fits in 1.62 V at the hot corner with low resistors.

## Results

The sign-off simulates the LNA and the mixer from the capacitance-only
extraction of their layouts and the LO buffer, IF buffer and bias cell from
their schematics, on the bonded fixture, with GAIN_HI = 1 and BIAS_HI = 0
unless stated. The extracted column is from `signoff run
signoff/rx_frontend.toml` as run by `make test` (the README's test command),
and the schematic column from `make schematic-figures`, which runs the same
benches with every block on its schematic. The corners are tt (1.8 V, 27 C),
ss_hot (1.62 V, 105 C, res and cap high), ss_hot_lowrc (1.62 V, 105 C, res
and cap low), ss_cold (1.62 V, -40 C, res and cap high) and ff_cold (1.98 V,
-40 C, res and cap low).

| figure | limit | extracted, tt | extracted, worst corner | schematic, tt | schematic, worst corner | bench |
|---|---|---|---|---|---|---|
| conversion gain | at least 10 dB | 13.67 dB | 11.28 dB at ss_hot | 15.59 dB | 13.74 dB at ss_hot | chain |
| whole chain from a cold start | at least 10 dB | 13.67 dB | 11.28 dB at ss_hot | 15.59 dB | 13.74 dB at ss_hot | powerup |
| IIP3, worse IM3 side | at least -15 dBm | -8.93 dBm | -11.70 dBm at ss_cold | -10.49 dBm (20 ps step) | -13.31 dBm at ss_cold (20 ps step) | twotone |
| S11, 2.40 to 2.48 GHz, both gain settings | at most -8 dB | -12.97 dB | -12.56 dB at ss_cold | -12.82 dB | -12.38 dB at ss_hot | sparam |
| S11 with 50 and 150 fF at RFG, both gain settings | at most -8 dB | -10.59 dB | -10.31 dB at ss_cold, 150 fF | -11.57 dB | -11.03 dB at ss_hot_lowrc, 50 fF | sparam |
| LNA NF at 2.45 GHz | at most 5 dB | 2.68 dB | 3.34 dB at ss_hot_lowrc | 2.61 dB | 3.27 dB at ss_hot_lowrc | noise |
| LO leakage at RFIN, 10 mismatch samples | at most -50 dBm | | -62.27 dBm at ff_cold | | -63.88 dBm at ff_cold | loleak |
| supply power | at most 36 mW | 32.67 mW | (tt only) | 32.41 mW | (tt only) | power |
| bias settling after a 1 us ramp | at most 2 us | 0.63 us | 1.06 us at ss_hot | 0.50 us | 0.92 us at ss_cold | startup |
| LNA stability mu, 0.1 to 10 GHz, both gain settings | at least 1 | 1.14 | 1.09 at ss_hot_lowrc | 1.18 | 1.17 at ss_hot_lowrc | stability |
| smallest Vds less Vdsat of the saturated devices | at least 50 mV | 253 mV | 56 mV at ss_hot_lowrc | 261 mV | 102 mV at ss_hot_lowrc | headroom |
| LO residue at the follower gates | at most 0.1 V peak | 0.047 V | 0.079 V at ss_hot_lowrc | 0.047 V | 0.081 V at ss_hot_lowrc | chain |
| follower current, minimum over mean | at least 0.4 | 0.73 | 0.51 at ff_cold | 0.72 | 0.48 at ff_cold | chain |
| die supply impedance against the package | at most 30 ohm | 22.1 ohm | 25.8 ohm at ff_cold | 22.0 ohm | 25.7 ohm at ff_cold | supply |
| model's conversion gain against the transistors' | within 1 dB | 0.36 dB | 0.44 dB at ss_cold | | | model |
| model's conversion gain | at least 10 dB | 13.26 dB | 10.87 dB at ss_hot | | | model |

The extraction costs about 1.9 dB of conversion gain at tt and 2.5 dB at
ss_hot, most of it in the mixer's wiring (about 92 fF at the Gm drain and
66 fF at COM). The smallest headroom on the extracted cells is the IF sink
in the transient at ss_hot_lowrc. The LO leakage of the 50 extracted samples
lies between -63.35 and -62.27 dBm.

The stretch rows, the printed estimate and the areas stand beside the
binding ones:

| figure | stretch | extracted, tt | extracted, worst corner | schematic, tt | schematic, worst corner | bench |
|---|---|---|---|---|---|---|
| IIP3 | at least -10 dBm | -8.93 dBm | -11.70 dBm at ss_cold (met at tt, ss_hot, ss_hot_lowrc and ff_cold, missed at ss_cold) | -10.49 dBm (20 ps step) | -13.31 dBm at ss_cold (20 ps step) | twotone |
| LNA NF | at most 3.5 dB | 2.68 dB | 3.34 dB at ss_hot_lowrc | 2.61 dB | 3.27 dB at ss_hot_lowrc | noise |
| chain NF estimate | none | 10.76 dB | 13.09 dB at ss_hot_lowrc | 10.07 dB | 12.36 dB at ss_hot_lowrc | noise |
| LNA area | none | 29,725 um2 (197.9 x 150.2 um) | | | | layout |
| mixer area | none | 25,840 um2 (190 x 136 um) | | | | layout |

The chain noise figure is an estimate, because ngspice has no periodic noise
analysis. It combines .noise at the balanced operating point, broken down by
device, with the switching waveform of a transient at the same corner. The
largest contributor at tt is the Gm stage's PMOS load. The twotone bench also
prints the intercept at LNAOUT (-1.89 dBm at tt, extracted) and in the Gm
drain current (-4.08 dBm at tt, extracted), both from one 600 ns run at 5 ps. The extracted IIP3 figures are
from `signoff sim signoff/rx_frontend.toml twotone` at a 5 ps step and the
default reltol, as the nominal runs of the static-setting record
(doc/records). The schematic IIP3 column is older and was taken at a 20 ps
step, whose error reads as IM3 and lowers the intercept by about 2.5 dB
(Design failures, "Two-tone accuracy"). It has not been rerun.

The static pins change these figures (extracted):

| setting | figure | tt | worst corner | bench |
|---|---|---|---|---|
| GAIN_HI = 0 | conversion gain of the 2.450 GHz tone under two -35 dBm tones | 4.75 dB | 2.66 dB at ss_hot | twotone |
| GAIN_HI = 0 | S11 | -12.97 dB | -12.56 dB at ss_cold | sparam |
| GAIN_HI = 0 | mu | 1.14 | 1.09 at ss_hot_lowrc | stability |
| GAIN_HI = 0 | IIP3 | -2.99 dBm | -6.00 dBm at ss_cold | twotone |
| GAIN_HI = 0 | IIP3 rise over the nominal setting, own row at least 5 dB | 5.94 dB | 4.57 dB at ss_hot_lowrc | twotone |
| BIAS_HI = 1 | IIP3 | -7.94 dBm | -10.71 dBm at ss_cold | twotone |
| BIAS_HI = 1 | IIP3 rise over the nominal setting, own row at least 0.5 dB | 0.99 dB | -0.51 dB at ss_hot_lowrc | twotone |

The two IIP3 rises are own rows held at ss_hot and ss_hot_lowrc, where they
bind, and both are missed at ss_hot_lowrc. The other figures of the settings
gate nothing and are printed as measured.

## Layout

The LNA and the mixer are drawn by `layout/lna.tcl` and `layout/mixer.tcl`,
each a Magic script that places the kit's device generators and draws every
wire as paint. Both pass the kit's KLayout DRC deck and Magic's full rules
and match their schematics in netgen (`signoff run signoff/lna.toml` and
`signoff/mixer.toml`, SIGNOFF PASS in the `make test` run).

| cell | placement and matching | own row, worst of tt, ss_cold and ff_cold (LNA) or tt, ss_hot and ff_cold (mixer) |
|---|---|---|
| lna | M1 as one 40-finger device contacted at both ends of every finger, with a 19.5 um source strap to the SRC edge; M2 beside it; loads, Rf and Cf at LNAOUT; GAIN_HI shunt beside the loads as one 40-finger device in its own n-well, its ring tied on metal 1, with a 6.5 um LNAOUT strap and its own metal 4 strap to VDD; Cin at RFG; bias mirror beside M1; decoupling rows along the top | S11 of the LNA with its coils and the mixer's input as load: -11.90 dB at ss_cold (limit -8 dB, lna_s11 bench) |
| mixer | Gm device in six alternating source and drain bands between R1 and R12, Gm load M5a to M5d as one row of 40 fingers of 13 um across the gap between C11 and C12, its sources tied into C11's VDD plate and its drains under C12's COM plate and straight into a 1.4 um GMD trunk, metal 1 only on the source half of its source strips and the drain half of its drain strips, switch pair as one 18-finger device on one COM diffusion (dummy ABBAABBA dummy) beside the 32-finger sink, COM from C12's tab on metal 4, loads as interdigitated halves with dummies, output bleeds as two 20-finger devices side by side in one n-well with their rings contacted and strapped on every side, BLEED, IFMP and IFMN on the right edge, LOP and LON as a mirrored pair on metal 4 that never crosses LNAOUT. 189 x 136 um (25,704 um2) | conversion gain from 55 ohm into the IF buffer's input, LO from 326 ohm at 0.8 V peak differential: -2.39 dB at ss_hot (limit -2.5 dB, 0.14 dB on the schematic), -0.21 dB at tt, 2.01 dB at ff_cold (mixer_gain bench, extracted, `signoff run signoff/mixer.toml`, SIGNOFF PASS) |

The mixer's own limit is what it may lose and still let the chain keep
10 dB with the LNA at 15 dB and the IF buffer at -2.5 dB. The budget's 4 dB
for the mixer is not met on the schematic either (1.4 dB at tt in the
mixer_gain bench before the loads were split).

![LNA layout](doc/layout_lna.png)

![mixer layout](doc/layout_mixer.png)

## Model

`model/rx_frontend.va` is a Verilog-A model of the chain from its board pins
(RFIN, LOIN, differential IF), compiled for ngspice by `make model` with
OpenVAF into `build/model/rx_frontend.osdi`. The LNA is a second-order
band-pass and a gain, the mixer multiplies by a tanh of the LO pin's voltage
and drives two equal poles (the mixer load), and the IF buffer is a gain.
Each of the three blocks saturates as vsat tanh(x / vsat), with vsat set by
its third-order intercept. Three noise inputs carry the LNA's, the mixer's and
the IF buffer's noise as voltages, because OpenVAF has no random functions
and compiled noise is silent in transient. The benches drive them, and the
source's own noise, from seeded Gaussian tables joined linearly.

The model bench (`model` in `signoff/rx_frontend.toml`, `rxfe/model_bench.py`)
fits the model at the corner under test from block benches on the extracted
netlists: the chain under two -35 dBm tones for the LNA's gain and intercept
at LNAOUT and for the reference, the LNA's AC response for its band-pass, the
LO buffer, mixer and IF buffer from LNAOUT (`benches/model_mixer.sp`) for
their gains, intercepts and load, and the noise bench for the LNA's noise
figure and the mixer's and IF buffer's shares of the chain estimate. It then
runs the model under the same two tones and with its noise inputs driven, and
prints its conversion gain, IIP3 and NF beside the transistors'.

| corner | model gain | transistors | error | model IIP3 | transistors | model NF | transistor estimate |
|---|---|---|---|---|---|---|---|
| tt | 13.26 dB | 13.62 dB | 0.36 dB | -9.10 dBm | -8.87 dBm | 10.41 dB | 10.76 dB |
| ss_hot | 10.87 dB | 11.21 dB | 0.34 dB | -10.78 dBm | -9.27 dBm | 11.77 dB | 12.38 dB |
| ss_hot_lowrc | 12.17 dB | 12.60 dB | 0.43 dB | -8.53 dBm | -8.64 dBm | 12.57 dB | 13.09 dB |
| ss_cold | 11.30 dB | 11.74 dB | 0.44 dB | -10.52 dBm | -11.88 dBm | 9.90 dB | 10.34 dB |
| ff_cold | 17.23 dB | 17.57 dB | 0.34 dB | -10.22 dBm | -10.61 dBm | 8.43 dB | 8.27 dB |

The table is from `make model-fits` (`signoff sim signoff/rx_frontend.toml
model`, GAIN_HI = 1, BIAS_HI = 0, LNA and mixer extracted). The model reads
0.34 to 0.44 dB low at every corner because the mixer converts about 0.4 dB
less in its own bench than inside the chain (Design failures, "Mixer gain in
its own bench"), and its IIP3 lies within 1.5 dB of the transistors'. With
BIAS_HI = 1 the gain error is 0.31 to 0.42 dB and the IIP3 error up to
1.9 dB. With GAIN_HI = 0 the gain error is 1.08 to 1.40 dB and the IIP3 error
0.6 to 10.1 dB. At ss_hot the chain reads -0.69 dBm, above the LNA's own
-3.3 dBm and the mixer's own -6.8 dBm (referred to the input), which points to
IM3 products of the two that cancel, while an odd-order block model adds
every stage's IM3 in phase. Records taken on the model at
GAIN_HI = 0 carry that error.

`make model-sweeps` takes the records too long for CI on the fitted models,
at every corner in each static setting (tables and plots in `doc/records`).
In the nominal setting the model's input 1 dB compression point lies between
-19.67 and -17.45 dBm and its IIP3 from the sweep between -10.75 and
-8.49 dBm over the corners. A CW blocker at 2.40, 2.50 or 2.60 GHz costs a
-70 dBm wanted signal 1 dB of C/N0 at -22.5 to -19.2 dBm and 3 dB at -17.6
to -14.1 dBm. The transistor sweep at tt kept beside it (`make
transistor-sweep`) gives -17.98 dBm and -8.94 dBm, against -17.96 dBm and
-9.09 dBm for the model.

## Use

The chain is the subcircuit `rx_frontend` in `spice/rx_frontend.spice`:

    Xrx RFIN RFGND LOIN IFP IFN GAIN_HI BIAS_HI VDD_LNA VDD_MIX VDD_LO VDD_IF
    + VDD_BIAS VSS VSS_LO rx_frontend

It needs `spice/coil_q8.spice`, the five leaf netlists that `make netlist`
writes into `build/netlist` (lna, mixer, lo_buffer, if_buffer, bias_gm), and
the SKY130 models under `PDK_ROOT` (the project's benches get them from
`signoff`, which runs ngspice with `ngbehavior=hsa`). The subcircuit holds the
gate and source coils as lumped models with a Q of 8 (Lg 6 nH, Ls 0.3 nH), the
100 fF pad estimates of RFG, SRC, LOIN, IFP and IFN, what a capacitance
extraction cannot show (8.05 ohm of M1 gate resistance and 1.75 pH of SRC
strap, both printed by `layout/lna.tcl` from its geometry), an estimate of
11 pH for the undrawn route from the LNA's edge to the SRC pad, and the
estimated loads of the routes between the cells and to the pads.
`rx_frontend_core` is the same chain with LNAOUT brought out for the
stability bench. The sign-off simulates the LNA and the mixer from their
capacitance-only extraction and the other three blocks from their
schematics.

The figures assume the die as bonded, as in `benches/fixture.spice`: one bond
wire of 1 nH and 0.1 ohm on each supply pin, on VSS_LO, on LOIN, IFP and IFN
and on the two static pins, two in parallel on VSS, RFGND (the board end of
Ls) on the board ground, the LO and RF sources returned to the board ground,
and the IF load of 1 kohm in parallel with 1 pF across IFP and IFN on the
board. Each block has about 15 pF of MIM decoupling on chip (22 pF in the
LNA), half of it through a damping resistor, which places the supply
resonances between 1.2 and 1.5 GHz (supply bench). The LO buffer's supply,
returned through VSS_LO, has no peak below 10 GHz and rises to 21 ohm there.

| pin | direction | description |
|---|---|---|
| RFIN | input | board end of the gate coil, 50 ohm |
| RFGND | ground | board end of the source coil, on the board ground |
| LOIN | input | 2.11 GHz LO, 0 dBm from 50 ohm, terminated on chip to VSS_LO |
| IFP, IFN | output | differential 340 MHz IF into 1 kohm in parallel with 1 pF; common mode 0.59 V at tt, 0.31 V at ss_hot_lowrc, 0.82 V at ff_cold (chain, extracted) |
| GAIN_HI | static input | tied to VDD_LNA for full gain, to VSS to shunt the LNA load for about 9 dB less conversion gain |
| BIAS_HI | static input | tied to VSS for nominal bias, to VDD_BIAS to raise the mixer and IF buffer currents by 30 % |
| VDD_LNA, VDD_MIX, VDD_LO, VDD_IF, VDD_BIAS | supply | 1.62 to 1.98 V, one for each block |
| VSS | supply | ground and substrate of every block but the LO buffer |
| VSS_LO | supply | ground of the LO buffer, the LO termination and the LOIN pad |

Supply current at tt with the LO running (power bench, 1.8 V, extracted):

| pin | current |
|---|---|
| VDD_LNA | 7.96 mA |
| VDD_MIX | 4.10 mA |
| VDD_LO | 3.52 mA |
| VDD_IF | 2.28 mA |
| VDD_BIAS | 0.30 mA |

## Commands

The setup makes the Python environment of the post scripts and the tests, a
venv in `build/venv` with numpy, pytest, spicelib and scikit-rf from PyPI,
which the Makefile puts first on PATH:

    make setup

The main job builds the netlists and the layouts of the LNA and the mixer,
then runs the chain at tt on their extraction and prints its figures:

    make chain

The tests, as CI runs them (netlists from the schematics, layouts of the LNA
and the mixer, pytest, then the sign-off of the two drawn cells and of the
whole chain):

    make test

`.ci/run` calls these three in that order from a clean clone and prints its
CPU time at the end.

`make layout` draws the LNA and the mixer into `build/layout` with Magic,
`make pictures` writes the layout pictures in `doc/` with KLayout's Python
module, and `make schematic-figures` runs every bench at every corner on the
schematics alone, outside CI.
`make budget` prints the Friis budget and the LNA's design point as built.
`make crossings` runs the block benches at the crossings of the operating
ranges, outside CI, and its record is in `doc/crossings.rst`.
`make model` compiles the behavioural model. `make model-fits` runs the model
bench at every corner in each static setting, and `make model-sweeps` runs
the input-power and blocker records on the fitted models into `doc/records`,
both outside CI.
`make curves` runs the s11_curve bench of `records/records.toml` at tt,
ss_cold and ff_cold on the extracted LNA and mixer, outside CI, and draws
the datasheet's S11 curve `doc/s11.png` with `rxfe/s11_plot.py`.
`make transistor-sweep` runs the power_sweep bench of `records/records.toml`
at tt on the extracted LNA and mixer, from -60 dBm to 10 dB past the 1 dB
compression point that the sweep finds, outside CI. `python3 -m rxfe.sweep
table` writes its points to `doc/records/transistor_sweep_tt.csv`, and
`rxfe/sweep_plot.py` draws `doc/records/transistor_sweep_tt.png`.

## Tools

- `signoff`, the project's sign-off command. Its last line is the verdict,
  and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
  that failed is listed in `signoff/pending`.
- OpenVAF, which compiles the Verilog-A model for ngspice's OSDI loader.
- ngspice, xschem, Magic, netgen, KLayout and the SKY130 PDK under
  `PDK_ROOT`, with `PDK=sky130A`. `PYTHON_EXE` is a Python with the klayout
  module, for the layout pictures.
- Python 3 with numpy, pytest, spicelib and scikit-rf, installed from pip by
  `.ci/run`. matplotlib is needed only by `make curves`, outside CI.

`rxfe.raw` first walks the plots' byte spans of a raw file and refuses one
that is cut short or garbled, then decodes binary plots itself and hands
ASCII files to spicelib. spicelib reads a plot once for each of its vectors,
which for the 3446 vectors of a noise run on the extracted cells took
gigabytes. Benches find the transistors they probe with `rxfe/probes.py`,
by their gate and channel nets, because the extraction numbers every finger
as a device of its own. The S-matrix of the
stability bench is converted from the impedance matrix of the two driven runs
with scikit-rf. scikit-rf has no Edwards-Sinsky mu, so mu, the FFT on the
coherent grid, the noise figures and the budget are the project's own code
on numpy.

## Run time

`.ci/run` on a clean clone with an empty HOME took 52 min of wall time on 8
cores, with both layouts, their DRC, LVS and extraction, the five corners on
the extracted cells, 10 LO leakage samples at each, the model bench and the
three planted faults included, and ended SIGNOFF PASS on all three
configurations. The model records ran on the same machine for most of that
time, so the figure is an upper bound, and CPU time was not measured. Since
the 23 min run before the model, the run has gained the model bench (about
8 min of one core per corner), its fault run, and two-tone runs at a 5 ps
step. The CPU time of each bench is in doc/cpu_time.rst.

## Layout of the project

| folder | contents |
|---|---|
| xschem | leaf schematics and symbols, xschemrc |
| spice | top level `rx_frontend.spice`, the coil model and the bond-wire model |
| benches | ngspice decks and their common fixture |
| rxfe | raw-file reader, measurements, chain noise estimate, budget and the benches' post scripts |
| tests | pytest, cases in tests/cases, fault patches in tests/faults |
| layout | Magic Tcl scripts of the LNA and the mixer |
| signoff | configurations of the chain and of the two drawn cells, copy of the locked limits, pending list |
| crossings | configuration of the crossings runs |
| records | configuration of the records run outside CI (S11 curve, transistor input-power sweep) |
| model | Verilog-A source of the behavioural model |
| doc | datasheet, design review table, design failure notes, mixer design, schematic redraw, crossings, layout pictures, S11 curve; doc/records holds the records taken outside CI, each table naming its generator |
