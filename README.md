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
          |  cascode,  |         | Gm, pair, |    =C  | followers |      1k || 1p
          |  Rf to gate|         | bleeds, RC|--R-+---|           |------+
          +-----+------+         +-----+-----+  IFMN  +-----------+   IFN
                |  Ls 0.3 nH (Q=8)  ^  | BLEED   |
               ooo            LO ---+  +---------+ cm_loop: holds the mean of IFMP and IFMN
                |      LOIN ---[ lo_buffer ]          at a target from the bias cell's VCM
               VSS              own ground VSS_LO
                bias_gm: constant-gm core, start-up leg, one current to each block, VCM
```

The gate and source coils are lumped models outside the drawn core. Devices
are nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 only. The mixer's Gm
device drives the switch pair through a coupling capacitor, so that the
Gm current comes from a PMOS load and the switches have their own sinks, and
the stack fits in 1.62 V at the hot corner with low resistors. A common-mode
loop (cm_loop) drives PMOS bleeds at the follower gates and holds the IF
common mode within 0.45 to 0.75 V at every corner and in both BIAS_HI
settings.

## Results

The sign-off simulates the LNA and the mixer from the capacitance-only
extraction of their layouts and the LO buffer, IF buffer, bias cell and
common-mode loop from their schematics, on the bonded fixture, with
GAIN_HI = 1 and BIAS_HI = 0 unless stated. The extracted columns are from
`signoff run signoff/rx_frontend.toml` as `make test` (the README's test
command) ran it on a clean clone of the present circuit. The schematic
columns are from `signoff sim signoff/rx_frontend.toml BENCH --schematic` of
the same circuit, every block on its schematic; powerup and loleak were not
run on the schematic. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V,
105 C, res and cap high), ss_hot_lowrc (1.62 V, 105 C, res and cap low),
ss_cold (1.62 V, -40 C, res and cap high) and ff_cold (1.98 V, -40 C, res
and cap low).

| figure | limit | extracted, tt | extracted, worst corner | schematic, tt | schematic, worst corner | bench |
|---|---|---|---|---|---|---|
| conversion gain | at least 10 dB | 13.64 dB | 11.35 dB at ss_hot | 16.44 dB | 14.58 dB at ss_hot | chain |
| whole chain from a cold start | at least 10 dB | 13.60 dB | 11.38 dB at ss_hot | not run | not run | powerup |
| IIP3, worse IM3 side | at least -15 dBm | -10.38 dBm | -13.24 dBm at ss_cold | -11.77 dBm | -14.49 dBm at ss_cold | twotone |
| S11, 2.40 to 2.48 GHz, both gain settings | at most -8 dB | -12.45 dB | -12.08 dB at ss_cold | -12.29 dB | -11.90 dB at ss_hot | sparam |
| S11 with 50 and 150 fF at RFG, both gain settings | at most -8 dB | -10.22 dB | -9.96 dB at ss_cold, 150 fF | -11.20 dB | -10.69 dB at ss_hot_lowrc, 50 fF | sparam |
| LNA NF at 2.45 GHz | at most 5 dB | 2.68 dB | 3.34 dB at ss_hot_lowrc | 2.62 dB | 3.27 dB at ss_hot_lowrc | noise |
| LO leakage at RFIN, 10 mismatch samples | at most -50 dBm | -62.49 dBm (worst sample) | -62.19 dBm at ff_cold | not run | not run | loleak |
| supply power | at most 36 mW | 32.31 mW | (tt only) | 32.20 mW | (tt only) | power |
| bias settling after a 1 us ramp | at most 2 us | 0.63 us | 1.06 us at ss_hot | 0.50 us | 0.92 us at ss_cold | startup |
| LNA stability mu, 0.1 to 30 GHz, both gain settings | at least 1 | 1.08 | 1.08 at ss_hot_lowrc | 1.10 | 1.09 at ss_hot_lowrc | stability |
| smallest Vds less Vdsat of the saturated devices | at least 50 mV | 161 mV | 64 mV at ss_hot_lowrc | 160 mV | 75 mV at ss_hot_lowrc | headroom |
| IF common mode, both BIAS_HI settings | 0.45 to 0.75 V | 0.53 V | 0.48 to 0.66 V | 0.53 V | 0.48 to 0.68 V | chain |
| common-mode loop phase margin, both BIAS_HI settings | at least 45 deg | 70 deg | 61 deg at ss_hot_lowrc | | | cm_loop |
| LO residue at the follower gates | at most 0.1 V peak | 0.033 V | 0.055 V at ss_hot_lowrc | 0.040 V | 0.067 V at ss_hot_lowrc | chain |
| follower current, minimum over mean | at least 0.4 | 0.74 | 0.56 at ff_cold | 0.69 | 0.49 at ff_cold | chain |
| die supply impedance against the package | at most 30 ohm | 23.0 ohm | 25.5 ohm at ff_cold | 21.8 ohm | 25.4 ohm at ff_cold | supply |
| model's conversion gain against the transistors' | within 1 dB | 0.44 dB | 0.51 dB at ss_hot_lowrc | | | model |
| model's conversion gain | at least 10 dB | 13.28 dB | 10.81 dB at ss_hot | | | model |

The IF common mode, the loop's phase margin, the LO residue, the follower
ratio and the headroom are the project's own rows. With BIAS_HI = 1 the
conversion gain is 14.25 dB at tt and 11.41 dB at worst (ss_hot), the
headroom 60 mV at ss_hot_lowrc and the LO residue at most 0.068 V (chain and
headroom, extracted). The extraction costs about 2.8 dB of conversion gain at
tt and 3.2 dB at ss_hot, most of it in the mixer's wiring. The smallest
headroom is the mixer's output bleed under the two tones at ss_hot_lowrc.
The LO leakage of the 50 extracted samples lies between -63.46 and
-62.19 dBm.

Beyond the five corners, `signoff run signoff/fast_hot.toml` holds the
conversion gain at fast transistors, 1.62 V and 105 C, with resistors and
capacitors typical and low, in both BIAS_HI settings (extracted): 10.56 dB
worst with BIAS_HI = 0 and 10.45 dB worst with BIAS_HI = 1, both with them
typical.

The stretch rows, the printed estimate and the areas stand beside the
binding ones:

| figure | stretch | extracted, tt | extracted, worst corner | schematic, tt | schematic, worst corner | bench |
|---|---|---|---|---|---|---|
| IIP3 | at least -10 dBm | -10.38 dBm | -13.24 dBm at ss_cold (met at ss_hot_lowrc only, -9.30 dBm) | -11.77 dBm | -14.49 dBm at ss_cold (missed at every corner) | twotone |
| LNA NF | at most 3.5 dB | 2.68 dB | 3.34 dB at ss_hot_lowrc | 2.62 dB | 3.27 dB at ss_hot_lowrc | noise |
| chain NF estimate | none | 10.17 dB | 12.95 dB at ss_hot_lowrc | 9.45 dB | 12.19 dB at ss_hot_lowrc | noise |
| LNA area | none | 29,725 um2 (197.9 x 150.2 um) | | | | layout |
| mixer area | none | 25,704 um2 (189 x 136 um) | | | | layout |

The chain noise figure is an estimate, because ngspice has no periodic noise
analysis. It combines .noise at the balanced operating point, broken down by
device, with the switching waveform of a transient at the same corner. The
largest contributor at tt is the Gm stage's PMOS load. The twotone bench also
prints the intercept at LNAOUT (-2.06 dBm at tt, extracted) and in the Gm
drain current (-4.20 dBm at tt, extracted). Every two-tone figure, extracted
and schematic, is from one 300 ns run at a 5 ps step with the default
reltol.

The static pins change these figures (extracted; twotone from the record
"Static settings, two-tone intercept" in doc/records):

| setting | figure | tt | worst corner | bench |
|---|---|---|---|---|
| GAIN_HI = 0 | conversion gain of the 2.450 GHz tone under two -35 dBm tones | 1.96 dB | -0.49 dB at ss_hot | twotone |
| GAIN_HI = 0 | S11 | -12.45 dB | -12.08 dB at ss_cold | sparam |
| GAIN_HI = 0 | mu | 1.08 | 1.08 at ss_hot_lowrc | stability |
| GAIN_HI = 0 | IIP3 | -2.66 dBm | -5.30 dBm at ss_cold | twotone |
| GAIN_HI = 0 | IIP3 rise over the nominal setting, own row at least 5 dB | 7.71 dB | 6.11 dB at ss_hot_lowrc | twotone |
| BIAS_HI = 1 | IIP3 | -9.50 dBm | -12.00 dBm at ss_cold | twotone |
| BIAS_HI = 1 | IIP3 rise over the nominal setting, own row at least 0.5 dB | 0.88 dB | 0.76 dB at ss_hot_lowrc | twotone |
| BIAS_HI = 1 | conversion gain, own row at least 10 dB | 14.25 dB | 11.41 dB at ss_hot | chain |

The two IIP3 rises are own rows held at the two corners where each binds
(iip3_bias_hi at ss_hot_lowrc and tt, iip3_low_gain at ss_hot_lowrc and
ss_hot), and both are met at every corner. GAIN_HI = 0 lowers the conversion
gain by 9.8 to 11.8 dB over the corners.

## Layout

The LNA and the mixer are drawn by `layout/lna.tcl` and `layout/mixer.tcl`,
each a Magic script that places the kit's device generators and draws every
wire as paint. Both pass the kit's KLayout DRC deck and Magic's full rules
and match their schematics in netgen (`signoff run signoff/lna.toml` and
`signoff/mixer.toml`, SIGNOFF PASS in the `make test` run).

| cell | placement and matching | own row, worst of tt, ss_cold and ff_cold (LNA) or tt, ss_hot and ff_cold (mixer) |
|---|---|---|
| lna | M1 as one 40-finger device contacted at both ends of every finger, with a 19.5 um source strap to the SRC edge; M2 beside it; loads, Rf and Cf at LNAOUT; GAIN_HI shunt beside the loads as one 40-finger device in its own n-well, its ring tied on metal 1, with a 6.5 um LNAOUT strap and its own metal 4 strap to VDD; Cin at RFG; bias mirror beside M1; decoupling rows along the top | S11 of the LNA with its coils and the mixer's input as load: -11.90 dB at ss_cold (limit -8 dB, lna_s11 bench) |
| mixer | Gm device in six alternating source and drain bands between R1 and R12, Gm load M5a to M5d as one row of 40 fingers of 13 um across the gap between C11 and C12, its sources tied into C11's VDD plate and its drains under C12's COM plate and straight into a 1.4 um GMD trunk, metal 1 only on the source half of its source strips and the drain half of its drain strips, switch pair as one 18-finger device on one COM diffusion (dummy ABBAABBA dummy) beside the 32-finger sink, COM from C12's tab on metal 4, loads as interdigitated halves with dummies, output bleeds as two 20-finger devices of L 0.3 um side by side in one n-well with their rings contacted and strapped on every side, BLEED, IFMP and IFMN on the right edge, LOP and LON as a mirrored pair on metal 4 that never crosses LNAOUT. 189 x 136 um (25,704 um2) | conversion gain from 55 ohm into the IF buffer's input, LO from 326 ohm at 0.8 V peak differential: -2.23 dB at ss_hot (limit -2.5 dB), -0.11 dB at tt, 2.09 dB at ff_cold (mixer_gain bench, extracted, `signoff run signoff/mixer.toml`, SIGNOFF PASS) |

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
| tt | 13.28 dB | 13.72 dB | 0.44 dB | -9.88 dBm | -10.38 dBm | 9.59 dB | 10.17 dB |
| ss_hot | 10.81 dB | 11.25 dB | 0.44 dB | -10.19 dBm | -10.31 dBm | 10.81 dB | 12.48 dB |
| ss_hot_lowrc | 12.98 dB | 13.49 dB | 0.51 dB | -8.98 dBm | -9.30 dBm | 11.13 dB | 12.95 dB |
| ss_cold | 11.10 dB | 11.56 dB | 0.45 dB | -12.66 dBm | -13.24 dBm | 9.21 dB | 10.09 dB |
| ff_cold | 17.52 dB | 17.94 dB | 0.41 dB | -11.16 dBm | -11.61 dBm | 7.83 dB | 7.74 dB |

The table is from the model bench of the sign-off run above (GAIN_HI = 1,
BIAS_HI = 0, LNA and mixer extracted). The model reads 0.41 to 0.51 dB low
at every corner, about as on an earlier circuit whose mixer converted 0.4 dB
less in its own bench than inside the chain (Design failures, "Mixer gain in
its own bench"), and its IIP3 lies within 0.6 dB of the transistors'. Its NF reads up to 1.8 dB below the
chain estimate at the hot corners, where the common-mode loop's share of the
estimate (up to 5.3 of the noise factor at ss_hot_lowrc) has no input in the
model. The fits in the two other static settings (`make model-fits`) and the
records drawn from them were taken on an earlier circuit and have not been
repeated on the present one.

`make model-sweeps` takes the records too long for CI on the fitted models,
at every corner in each static setting (tables and plots in `doc/records`).
The records are of the earlier circuit's fits. In the nominal setting
the model's input 1 dB compression point lies between -19.67 and -17.45 dBm
and its IIP3 from the sweep between -10.75 and -8.49 dBm over the corners. A CW blocker at 2.40, 2.50 or 2.60 GHz costs a
-70 dBm wanted signal 1 dB of C/N0 at -22.5 to -19.2 dBm and 3 dB at -17.6
to -14.1 dBm. The transistor sweep at tt kept beside it (`make
transistor-sweep`) gives -17.98 dBm and -8.94 dBm, against -17.96 dBm and
-9.09 dBm for the model.

## Use

The chain is the subcircuit `rx_frontend` in `spice/rx_frontend.spice`:

    Xrx RFIN RFGND LOIN IFP IFN GAIN_HI BIAS_HI VDD_LNA VDD_MIX VDD_LO VDD_IF
    + VDD_BIAS VSS VSS_LO rx_frontend

It needs `spice/coil_q8.spice`, the six leaf netlists that `make netlist`
writes into `build/netlist` (lna, mixer, lo_buffer, if_buffer, bias_gm,
cm_loop), and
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
capacitance-only extraction and the other four blocks from their
schematics.

The figures assume the die as bonded, as in `benches/fixture.spice`: one bond
wire of 1 nH and 0.1 ohm on each supply pin, on VSS_LO, on LOIN, IFP and IFN
and on the two static pins, two in parallel on VSS, RFGND (the board end of
Ls) on the board ground, the LO and RF sources returned to the board ground,
and the IF load of 1 kohm in parallel with 1 pF across IFP and IFN on the
board. Each block has about 15 pF of MIM decoupling on chip (22 pF in the
LNA), half of it through a damping resistor, which places the supply
resonances between 1.1 and 1.5 GHz (supply bench, extracted). The LO
buffer's supply, returned through VSS_LO, peaks only at 8.7 to 9.1 GHz, at
23 ohm at most.

| pin | direction | description |
|---|---|---|
| RFIN | input | board end of the gate coil, 50 ohm |
| RFGND | ground | board end of the source coil, on the board ground |
| LOIN | input | 2.11 GHz LO, 0 dBm from 50 ohm, terminated on chip to VSS_LO |
| IFP, IFN | output | differential 340 MHz IF into 1 kohm in parallel with 1 pF; common mode 0.53 V at tt and 0.48 to 0.66 V over the corners in both BIAS_HI settings (chain, extracted), held by the common-mode loop; AC-couple a load that is returned to ground or to a fixed voltage |
| GAIN_HI | static input | tied to VDD_LNA for full gain, to VSS to shunt the LNA load for 9.8 to 11.8 dB less conversion gain |
| BIAS_HI | static input | tied to VSS for nominal bias, to VDD_BIAS to raise the mixer and IF buffer currents by 30 % |
| VDD_LNA, VDD_MIX, VDD_LO, VDD_IF, VDD_BIAS | supply | 1.62 to 1.98 V, one for each block |
| VSS | supply | ground and substrate of every block but the LO buffer |
| VSS_LO | supply | ground of the LO buffer, the LO termination and the LOIN pad |

Supply current at tt with the LO running (power bench, 1.8 V, extracted, in
the sign-off run of Results):

| pin | current |
|---|---|
| VDD_LNA | 7.96 mA |
| VDD_MIX | 3.89 mA |
| VDD_LO | 3.52 mA |
| VDD_IF | 2.25 mA |
| VDD_BIAS | 0.34 mA |

## Commands

The setup makes the Python environment of the post scripts and the tests, a
venv in `build/venv` with numpy, pytest, spicelib and scikit-rf from PyPI,
which the Makefile puts first on PATH:

    make setup

The main job builds the netlists and the layouts of the LNA and the mixer,
then runs the chain at tt on their extraction and prints its figures:

    make chain

The tests, as CI runs them (netlists from the schematics, layouts of the LNA
and the mixer, pytest, then the sign-off of the two drawn cells, of the
whole chain and of the chain at fast transistors, 1.62 V and 105 C):

    make test

`.ci/run` calls these three in that order from a clean clone and prints its
CPU time at the end.

`make layout` draws the LNA and the mixer into `build/layout` with Magic,
`make pictures` writes the layout pictures in `doc/` with KLayout's Python
module, and `make schematic-figures` runs every bench at every corner on the
schematics alone, outside CI.
`make budget` prints the Friis budget and the LNA's design point as built.
`make mixer-terms` runs the mixer's conversion as the budget's terms at tt on
the extracted cells, and `make im3-slope` the two-tone record at two levels
of `doc/records/im3_slope.rst`, both outside CI.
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

`.ci/run` on a clean clone of the present circuit with an empty HOME took
36 min of wall time on 8 cores and printed 167.7 core-minutes of CPU, with
both layouts, their DRC, LVS and extraction, the five corners on the
extracted cells, 10 LO leakage samples at each, the model bench, the four
planted faults and the fast, hot, low-supply configuration included. It
ended SIGNOFF PASS on all four configurations. The CPU time is within the
project's budget of 180 core-minutes; an earlier run of the same circuit
with other simulations beside it printed 199.7. doc/cpu_time.rst gives the
CPU time of each bench.

## Layout of the project

| folder | contents |
|---|---|
| xschem | leaf schematics and symbols, xschemrc |
| spice | top level `rx_frontend.spice`, the coil model and the bond-wire model |
| benches | ngspice decks and their common fixture |
| rxfe | raw-file reader, measurements, chain noise estimate, budget and the benches' post scripts |
| tests | pytest, cases in tests/cases, fault patches in tests/faults |
| layout | Magic Tcl scripts of the LNA and the mixer |
| signoff | configurations of the chain, of the chain at fast, hot, low-supply crossings and of the two drawn cells, copy of the locked limits, pending list |
| crossings | configuration of the crossings runs |
| records | configuration of the records run outside CI (S11 curve, transistor input-power sweep) |
| model | Verilog-A source of the behavioural model |
| doc | datasheet, design review table, design failure notes, mixer design, schematic redraw, crossings, layout pictures, S11 curve; doc/records holds the records taken outside CI, each table naming its generator |
