mixer_gain: conversion gain of the mixer alone, 2.45 GHz from 55 ohm to 340 MHz at the IF buffer's gates

* package, the chain's bond wires
.include $ROOT/spice/bond_wire.spice

.include $ROOT/build/netlist/if_buffer.spice
.include $ROOT/build/netlist/bias_gm.spice
.include $ROOT/build/netlist/cm_loop.spice

* supplies and package
Vdd_mix vdd_mix 0 dc {vdd}
Vdd_if vdd_if 0 dc {vdd}
Vdd_bias vdd_bias 0 dc {vdd}
Xbond_vdd_mix vdd_mix die_vdd_mix bond_wire
Xbond_vdd_if vdd_if die_vdd_if bond_wire
Xbond_vdd_bias vdd_bias die_vdd_bias bond_wire
Xbond_vss 0 die_vss bond_pair

* references from the bias cell, BIAS_HI tied low as in the application
Xbias die_vss iref_lna iref_mix iref_lo iref_if iref_cm vcm die_vdd_bias die_vss bias_gm

* LNA output: 55 ohm, its load resistor, returned to the die's ground like the LNA's decoupled load
Vrf rf_emf die_vss dc 0 sin(0 10m 2.45G)
Rrf rf_emf lnaout 55

* LO buffer output: its 330 ohm loads (W 2.85, L 1.65), 326 ohm in the tt model, driven so that
* LOP minus LON carries 0.80 V peak at 2.11 GHz, as the chain bench gives at tt with a 0 dBm LO
Vlo_p lo_emf_p die_vss dc 0 sin(0 0.435 2.11G)
Rlo_p lo_emf_p lop 326
Vlo_n lo_emf_n die_vss dc 0 sin(0 -0.435 2.11G)
Rlo_n lo_emf_n lon 326

Xdut lnaout lop lon ifmp ifmn iref_mix bleed die_vdd_mix die_vss mixer

* the IF common-mode loop that drives the bleed gates
Xcm ifmp ifmn vcm iref_cm bleed die_vdd_mix die_vss cm_loop

* route estimates of the top level between the cells
Cwire_lnaout lnaout die_vss 15f
Cwire_lop lop die_vss 15f
Cwire_lon lon die_vss 15f
Cwire_ifmp ifmp die_vss 10f
Cwire_ifmn ifmn die_vss 10f
Cwire_bleed bleed die_vss 10f
Cwire_vcm vcm die_vss 10f

* IF buffer as the load, with its pads, bond wires and the board load
Xif ifmp ifmn die_ifp die_ifn iref_if die_vdd_if die_vss if_buffer
Cpad_ifp die_ifp die_vss 100f
Cpad_ifn die_ifn die_vss 100f
Xbond_ifp die_ifp ifp bond_wire
Xbond_ifn die_ifn ifn bond_wire
Rload ifp ifn 1k
Cload ifp ifn 1p

.control
save v(rf_emf) v(lnaout) v(die_vss) v(lop) v(lon) v(ifmp) v(ifmn)
tran 20p 400n 0 20p
write mixer_gain.raw v(rf_emf) v(lnaout) v(die_vss) v(lop) v(lon) v(ifmp) v(ifmn)
.endc
.end
