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
            Lg 7 nH (Q=8)
  RFIN ---ooo---+                          +-- LOP/LON (AC-coupled, replica-biased)
                |        LNAOUT            |
          +-----+------+   [C]   +---------+-+  IFMP  +-----------+   IFP
          |    lna     |---||----|   mixer   |--R-+---| if_buffer |------+
          |  cascode,  |         | Gm, bleed,|    =C  | followers |      1k || 1p
          |  Rf to gate|         | pair, RC  |--R-+---|           |------+
          +-----+------+         +-----------+  IFMN  +-----------+   IFN
                |  Ls 0.2 nH (Q=8)   ^ LOP/LON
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

All figures are from the schematic netlists on the bonded fixture (no layout
is extracted yet and the behavioural model is not built), from `signoff run
signoff/rx_frontend.toml` as run by `.ci/run` on a clean clone, with
GAIN_HI = 1 and BIAS_HI = 0 unless stated. The corners are tt (1.8 V, 27 C),
ss_hot (1.62 V, 105 C, res and cap high), ss_hot_lowrc (1.62 V, 105 C, res
and cap low), ss_cold (1.62 V, -40 C, res and cap high) and ff_cold (1.98 V,
-40 C, res and cap low).

| figure | limit | tt | worst corner | bench |
|---|---|---|---|---|
| conversion gain | at least 10 dB | 13.71 dB | 11.68 dB at ss_hot | chain |
| whole chain from a cold start | at least 10 dB | 13.71 dB | 11.68 dB at ss_hot | powerup |
| IIP3, worse IM3 side | at least -15 dBm | -9.03 dBm | -12.08 dBm at ss_cold | twotone |
| S11, 2.40 to 2.48 GHz, both gain settings | at most -8 dB | -14.51 dB | -13.99 dB at ss_cold | sparam |
| S11 with 50 and 150 fF at RFG, both gain settings | at most -8 dB | -10.81 dB | -10.54 dB at ss_cold, 150 fF | sparam |
| LNA NF at 2.45 GHz | at most 5 dB | 2.73 dB | 3.39 dB at ss_hot_lowrc | noise |
| LO leakage at RFIN, 10 mismatch samples | at most -50 dBm | | -63.36 dBm at ff_cold | loleak |
| supply power | at most 36 mW | 32.71 mW | (tt only) | power |
| bias settling after a 1 us ramp | at most 2 us | 0.99 us | 1.53 us at ss_hot | startup |
| LNA stability mu, 0.1 to 10 GHz, both gain settings | at least 1 | 1.19 | 1.18 at ff_cold | stability |
| smallest Vds less Vdsat of the saturated devices | at least 50 mV | 261 mV | 100 mV at ss_hot_lowrc | headroom |
| LO residue at the follower gates | at most 0.1 V peak | 0.048 V | 0.083 V at ss_hot_lowrc | chain |
| follower current, minimum over mean | at least 0.4 | 0.73 | 0.49 at ff_cold | chain |
| die supply impedance against the package | at most 30 ohm | 22.0 ohm | 25.7 ohm at ff_cold | supply |
| model against transistors | within 1 dB | not built | | model |

The LO leakage of the 50 samples lies between -64.36 and -63.36 dBm.

The stretch rows and the printed estimate stand beside the binding ones:

| figure | stretch | tt | worst corner | bench |
|---|---|---|---|---|
| IIP3 | at least -10 dBm | -9.03 dBm | -12.08 dBm at ss_cold (met at tt and ss_hot_lowrc only) | twotone |
| LNA NF | at most 3.5 dB | 2.73 dB | 3.39 dB at ss_hot_lowrc | noise |
| chain NF estimate | none | 11.19 dB | 13.49 dB at ss_hot_lowrc | noise |

The chain noise figure is an estimate, because ngspice has no periodic noise
analysis. It combines .noise at the balanced operating point, broken down by
device, with the switching waveform of a transient at the same corner. The
largest contributor at tt is the Gm stage's PMOS load. The twotone bench also
prints the intercept at LNAOUT (-6.06 dBm at tt) and in the Gm drain current
(-6.69 dBm at tt), which shows that the chain's intercept is set after the
Gm stage at every corner.

The static pins change these figures:

| setting | figure | tt | worst corner | bench |
|---|---|---|---|---|
| GAIN_HI = 0 | conversion gain | 6.57 dB | 4.69 dB at ss_hot | chain |
| GAIN_HI = 0 | S11 | -14.51 dB | -13.99 dB at ss_cold | sparam |
| GAIN_HI = 0 | mu | 1.19 | 1.18 at ff_cold | stability |
| BIAS_HI = 1 | IIP3 | -10.35 dBm | -10.59 dBm at ss_cold | twotone |

With the AC-coupled mixer, BIAS_HI = 1 no longer raises the intercept at tt
(-10.35 against -9.03 dBm) and raises it by 1.5 dB only at ss_cold. The
setting gates nothing and is printed as measured.

Every row that is not met, and every part of the specification that is not
built yet, stands in `signoff/pending` with its reason.

## Use

The chain is the subcircuit `rx_frontend` in `spice/rx_frontend.spice`:

    Xrx RFIN RFGND LOIN IFP IFN GAIN_HI BIAS_HI VDD_LNA VDD_MIX VDD_LO VDD_IF
    + VDD_BIAS VSS VSS_LO rx_frontend

It needs `spice/coil_q8.spice`, the five leaf netlists that `make netlist`
writes into `build/netlist` (lna, mixer, lo_buffer, if_buffer, bias_gm), and
the SKY130 models under `PDK_ROOT` (the project's benches get them from
`signoff`, which runs ngspice with `ngbehavior=hsa`). The subcircuit holds the
gate and source coils as lumped models with a Q of 8 (Lg 7 nH, Ls 0.2 nH), the
100 fF pad estimates of RFG, SRC, LOIN, IFP and IFN, two layout estimates that
a capacitance extraction cannot show (9 ohm of M1 gate resistance and 50 pH of
SRC route), and the estimated wire loads. `rx_frontend_core` is the same chain
with LNAOUT brought out for the stability bench.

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
| IFP, IFN | output | differential 340 MHz IF into 1 kohm in parallel with 1 pF; common mode 0.63 V at tt, 0.35 V at ss_hot_lowrc, 0.85 V at ff_cold |
| GAIN_HI | static input | tied to VDD_LNA for full gain, to VSS to shunt the LNA load for about 7 dB less conversion gain |
| BIAS_HI | static input | tied to VSS for nominal bias, to VDD_BIAS to raise the mixer and IF buffer currents by 30 % |
| VDD_LNA, VDD_MIX, VDD_LO, VDD_IF, VDD_BIAS | supply | 1.62 to 1.98 V, one for each block |
| VSS | supply | ground and substrate of every block but the LO buffer |
| VSS_LO | supply | ground of the LO buffer, the LO termination and the LOIN pad |

Supply current at tt with the LO running (power bench, 1.8 V):

| pin | current |
|---|---|
| VDD_LNA | 8.07 mA |
| VDD_MIX | 3.99 mA |
| VDD_LO | 3.52 mA |
| VDD_IF | 2.30 mA |
| VDD_BIAS | 0.30 mA |

## Commands

The main job, the chain at tt with its figures printed:

    make chain

The tests, as CI runs them (netlists from the schematics, pytest, then the
whole sign-off):

    make test

`make budget` prints the Friis budget and the LNA's design point as built.
`make crossings` runs the block benches at the crossings of the operating
ranges, outside CI, and its record is in `doc/crossings.rst`.

## Tools

- `signoff`, the project's sign-off command. Its last line is the verdict,
  and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
  that failed is listed in `signoff/pending`.
- ngspice, xschem and the SKY130 PDK under `PDK_ROOT`, with `PDK=sky130A`.
- Python 3 with numpy, pytest, spicelib and scikit-rf, installed from pip by
  `.ci/run`.

Raw files are read with spicelib, which takes the binary and ASCII formats
that ngspice writes, real and complex, and every plot of a file written with
`set appendwrite`. spicelib drops a plot that is cut inside its header and
ignores a tail it cannot parse, so `rxfe.raw` first walks the plots' byte
spans and refuses a file that is cut short or garbled. The S-matrix of the
stability bench is converted from the impedance matrix of the two driven runs
with scikit-rf. scikit-rf has no Edwards-Sinsky mu, so mu, the FFT on the
coherent grid, the noise figures and the budget are the project's own code
on numpy.

## Run time

`.ci/run` on a clean clone with an empty HOME took 4 min of wall time on 8
cores (27 min of CPU time), the five corners and 10 LO leakage samples at
each included.

## Layout of the project

| folder | contents |
|---|---|
| xschem | leaf schematics and symbols, xschemrc |
| spice | top level `rx_frontend.spice` and the coil model |
| benches | ngspice decks and their common fixture |
| rxfe | raw-file reader, measurements, chain noise estimate, budget and the benches' post scripts |
| tests | pytest, fault patches in tests/faults |
| signoff | configuration, copy of the locked limits, pending list |
| crossings | configuration of the crossings runs |
| doc | design review table, design failure notes, mixer design, schematic redraw, crossings |
