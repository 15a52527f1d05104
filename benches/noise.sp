noise: LNA output noise at 2.45 GHz, loaded by the mixer, LO idle

.param supply_start={vdd}
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

Vrf rf_emf 0 dc 0 ac 1
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0
Rlo lo_emf loin 50

.control
noise v(xdut.lnaout) vrf lin 1 2.45G 2.45G
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
