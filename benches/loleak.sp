loleak: 0 dBm LO at 2.11 GHz, RF pin into the idle 50 ohm source

.param supply_start={vdd}
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

Vrf rf_emf 0 dc 0
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0 sin(0 0.6325 2.11G)
Rlo lo_emf loin 50

* KLU solves the extracted cells about a fifth faster than the default solver
.option klu

.control
save v(rf_emf) v(rfin)
tran 40p 150n 0 40p
write loleak.raw v(rf_emf) v(rfin)
.endc
.end
