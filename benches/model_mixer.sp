model_mixer: LO buffer, mixer and IF buffer from LNAOUT, two tones from the LNA's 55 ohm

.param tone=20m bias_hi=0
.include $ROOT/spice/bond_wire.spice

* supplies and package as in the chain
Vdd_mix vdd_mix 0 dc {vdd}
Vdd_lo vdd_lo 0 dc {vdd}
Vdd_if vdd_if 0 dc {vdd}
Vdd_bias vdd_bias 0 dc {vdd}
Vbias_hi bias_hi 0 dc {bias_hi*vdd}
Xbond_vdd_mix vdd_mix die_vdd_mix bond_wire
Xbond_vdd_lo vdd_lo die_vdd_lo bond_wire
Xbond_vdd_if vdd_if die_vdd_if bond_wire
Xbond_vdd_bias vdd_bias die_vdd_bias bond_wire
Xbond_bias_hi bias_hi die_bias_hi bond_wire
Xbond_vss 0 die_vss bond_pair
Xbond_vss_lo 0 die_vss_lo bond_wire
Rsubstrate die_vss_lo die_vss 50

Xbias die_bias_hi iref_lna iref_mix iref_lo iref_if iref_cm vcm die_vdd_bias die_vss bias_gm

* two tones at LNAOUT, returned to the die's ground like the LNA's load
Vrf_low rf_emf rf_mid dc 0 sin(0 {tone} 2.450G)
Vrf_high rf_mid die_vss dc 0 sin(0 {tone} 2.470G)
Rrf rf_emf lnaout 55

* LO from its 50 ohm source through the LO pin
Vlo lo_emf 0 dc 0 sin(0 0.6325 2.11G)
Rlo lo_emf loin 50
Xbond_loin loin die_loin bond_wire
Cpad_loin die_loin die_vss_lo 100f
Xlo die_loin lop lon iref_lo die_vdd_lo die_vss_lo lo_buffer

Xmix lnaout lop lon ifmp ifmn iref_mix bleed die_vdd_mix die_vss mixer
Xcm ifmp ifmn vcm iref_cm bleed die_vdd_mix die_vss cm_loop

* route estimates of the top level between the cells
Cwire_lnaout lnaout die_vss 15f
Cwire_lop lop die_vss 15f
Cwire_lon lon die_vss 15f
Cwire_ifmp ifmp die_vss 10f
Cwire_ifmn ifmn die_vss 10f
Cwire_bleed bleed die_vss 10f
Cwire_vcm vcm die_vss 10f

* IF buffer with its pads, bond wires and the board load
Xif ifmp ifmn die_ifp die_ifn iref_if die_vdd_if die_vss if_buffer
Cpad_ifp die_ifp die_vss 100f
Cpad_ifn die_ifn die_vss 100f
Xbond_ifp die_ifp ifp bond_wire
Xbond_ifn die_ifn ifn bond_wire
Rload ifp ifn 1k
Cload ifp ifn 1p

* KLU solves the extracted cells about a fifth faster than the default solver
.option klu

.control
save v(lnaout) v(die_vss) v(ifmp) v(ifmn) v(ifp) v(ifn)
tran 5p 300n 0 5p
write model_mixer.raw v(lnaout) v(die_vss) v(ifmp) v(ifmn) v(ifp) v(ifn)
.endc
.end
