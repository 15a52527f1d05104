powerup: 1 us supply ramp from 0 V with the LO and a -40 dBm tone applied from 0 s

.param supply_start=0
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

Vrf rf_emf 0 dc 0 sin(0 6.325m 2.45G)
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0 sin(0 0.6325 2.11G)
Rlo lo_emf loin 50

* KLU solves the extracted cells about a fifth faster than the default solver
.option klu

.control
save v(rf_emf) v(ifp) v(ifn) v(vdd_bias)
tran 40p 3.1u 0 40p
write powerup.raw v(rf_emf) v(ifp) v(ifn) v(vdd_bias)
.endc
.end
