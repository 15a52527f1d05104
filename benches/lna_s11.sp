lna_s11: S11 of the LNA alone at the RF pin, 2.40 to 2.48 GHz, the mixer's input as load, both gain settings

.include $ROOT/spice/coil_q8.spice
.include $ROOT/build/netlist/bias_gm.spice
.include $ROOT/build/netlist/mixer.spice

* package, the chain's bond wires
.include $ROOT/spice/bond_wire.spice

* board supplies and static pins
Vdd_lna vdd_lna 0 dc {vdd}
Vdd_mix vdd_mix 0 dc {vdd}
Vdd_bias vdd_bias 0 dc {vdd}
Vgain_hi gain_hi 0 dc {vdd}
Vbias_hi bias_hi 0 dc 0

Xbond_vdd_lna vdd_lna die_vdd_lna bond_wire
Xbond_vdd_mix vdd_mix die_vdd_mix bond_wire
Xbond_vdd_bias vdd_bias die_vdd_bias bond_wire
Xbond_gain_hi gain_hi die_gain_hi bond_wire
Xbond_bias_hi bias_hi die_bias_hi bond_wire
Xbond_vss 0 die_vss bond_pair

* RF port and the off-core coils, Ls to the board ground
Vrf rf_emf 0 dc 0 ac 2
Rrf rf_emf rfin 50
Xlg rfin rfg coil_q8 l=6n
Xls src 0 coil_q8 l=0.3n

* signal pads, the RFG one swept by the top level's S11 rows
.param pad_rfg=100f
Cpad_rfg rfg die_vss {pad_rfg}
Cpad_src src die_vss 100f

* gate resistance, SRC strap and route to the pad, as the top level has them
Rgate rfg rfg_gate 8.05
Lroute src_m1 src 12.75p

Xlna rfg_gate src_m1 lnaout die_gain_hi iref_lna die_vdd_lna die_vss lna

* the mixer as the load at LNAOUT, its LO inputs idle behind 50 ohm and its output bleed off
Xmix lnaout lop lon ifmp ifmn iref_mix die_vdd_mix die_vdd_mix die_vss mixer
Rlop lop die_vss 50
Rlon lon die_vss 50

* reference currents from the bias core, the LO, IF and loop outputs parked at its supply
* and the common-mode target left to itself
Xbias die_bias_hi iref_lna iref_mix die_vdd_bias die_vdd_bias die_vdd_bias vcm_idle die_vdd_bias die_vss bias_gm

.nodeset v(xbias.pbias)={vdd-0.8} v(xbias.nbias)=0.65

.control
set appendwrite
ac lin 81 2.40G 2.48G
write lna_s11.raw v(rfin) v(rf_emf)

* low-gain setting
alter vgain_hi dc = 0
ac lin 81 2.40G 2.48G
write lna_s11.raw v(rfin) v(rf_emf)
.endc
.end
