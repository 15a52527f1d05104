model_lna: LNA response from the 50 ohm source to LNAOUT, loaded by the mixer, LO idle

.param supply_start={vdd}
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

Vrf rf_emf 0 dc 0 ac 2
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0
Rlo lo_emf loin 50

.control
ac lin 21 1.7G 2.7G
let lna_gain = v(lnaout) - v(die_vss)
write model_lna.raw lna_gain
.endc
.end
