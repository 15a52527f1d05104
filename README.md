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
            Lg 9 nH (Q=8)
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
are nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 only.

## Results

All figures are from the schematic netlists (no layout is extracted yet and
the behavioural model is not built), from `signoff run
signoff/rx_frontend.toml` with GAIN_HI = 1 and BIAS_HI = 0 unless stated.
The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 105 C, res and cap high),
ss_hot_lowrc (1.62 V, 105 C, res and cap low), ss_cold (1.62 V, -40 C, res
and cap high) and ff_cold (1.98 V, -40 C, res and cap low).

| figure | limit | tt | worst corner | bench |
|---|---|---|---|---|
| conversion gain | at least 10 dB | 15.49 dB | 12.61 dB at ss_hot_lowrc | chain |
| whole chain from a cold start | at least 10 dB | 15.51 dB | 12.63 dB at ss_hot_lowrc | powerup |
| IIP3, worse IM3 side | at least -15 dBm | -10.91 dBm | -13.23 dBm at ss_cold | twotone |
| S11, 2.40 to 2.48 GHz, both gain settings | at most -8 dB | -13.44 dB | -12.35 dB at ff_cold | sparam |
| LNA NF at 2.45 GHz | at most 5 dB | 2.50 dB | 3.11 dB at ss_hot_lowrc | noise |
| LO leakage at RFIN, 10 mismatch samples | at most -50 dBm | -92.9 dBm | -90.9 dBm at ss_hot | loleak |
| supply power | at most 36 mW | 33.2 mW | (tt only) | power |
| bias settling after a 1 us ramp | at most 2 us | 0.89 us | 1.41 us at ss_hot | startup |
| LNA stability mu, 0.1 to 10 GHz, both gain settings | at least 1 | 1.34 | 1.23 at ff_cold | stability |
| LO residue at the follower gates | at most 0.1 V peak | 0.052 V | 0.094 V at ss_hot_lowrc | chain |
| follower current, minimum over mean | at least 0.4 | 0.71 | 0.59 at ff_cold | chain |
| chain NF estimate, switches balanced | none | 16.4 dB | 20.8 dB at ss_hot_lowrc | noise |
| model against transistors | within 1 dB | not built | | model |

The chain noise figure is an estimate from .noise with the switch pair held
balanced, because ngspice has no periodic noise analysis. The static pins
change these figures at tt:

| setting | figure | tt |
|---|---|---|
| GAIN_HI = 0 | conversion gain | 6.94 dB (chain) |
| GAIN_HI = 0 | S11 | -13.46 dB (sparam) |
| GAIN_HI = 0 | mu | 1.34 (stability) |
| BIAS_HI = 1 | IIP3 | -9.31 dBm (twotone) |

Every row that is not met, and every part of the specification that is not
built yet, stands in `signoff/pending` with its reason.

## Use

The main job, the chain at tt with its figures printed:

    make chain

The tests, as CI runs them (netlists from the schematics, pytest, then the
whole sign-off):

    make test

`make budget` prints the Friis budget and the LNA's design point.

## Tools

- `signoff`, the project's sign-off command. Its last line is the verdict,
  and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
  that failed is listed in `signoff/pending`.
- ngspice, xschem and the SKY130 PDK under `PDK_ROOT`.
- Python 3 with numpy and pytest, installed from pip by `.ci/run`. Raw files
  and S-parameters are read and computed by the project's own `rxfe`
  package with numpy, and no other package is used for them.

## Pins

| pin | direction | description |
|---|---|---|
| RFIN | input | antenna side of the gate coil, 50 ohm |
| LOIN | input | 2.11 GHz LO, 0 dBm from 50 ohm, terminated on chip to VSS_LO |
| IFP, IFN | output | differential 340 MHz IF into 1 kohm in parallel with 1 pF |
| GAIN_HI | static input | 1 (VDD_LNA) full gain, 0 shunts the LNA load for about 8.5 dB less conversion gain |
| BIAS_HI | static input | 0 (VSS) nominal, 1 raises the mixer and IF buffer currents by 30 % |
| VDD_LNA, VDD_MIX, VDD_LO, VDD_IF, VDD_BIAS | supply | 1.62 to 1.98 V, one for each block |
| VSS | supply | ground and substrate of every block but the LO buffer |
| VSS_LO | supply | ground of the LO buffer and the LO termination |

## Run time

On one core at ss_cold, with `signoff sim ... -j 1`, one powerup run takes
46 s and two loleak samples take 10.5 s, set-up included. The whole sign-off
on 8 cores (`.ci/run` on a clean clone, schematic, 5 corners, 10 loleak
samples at each) took 118 s of wall time.

## Layout of the project

| folder | contents |
|---|---|
| xschem | leaf schematics and symbols, xschemrc |
| spice | top level `rx_frontend.spice` and the coil model |
| benches | ngspice decks and their common fixture |
| rxfe | raw-file reader, measurements, budget and the benches' post scripts |
| tests | pytest, fault patches in tests/faults |
| signoff | configuration, copy of the locked limits, pending list |
| doc | design review table and design failure notes |
