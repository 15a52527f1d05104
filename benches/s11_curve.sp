s11_curve: S11 at the RF pin from 1 to 4 GHz, LO idle, both gain settings

.param supply_start={vdd}
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

Vrf rf_emf 0 dc 0 ac 2
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0
Rlo lo_emf loin 50

* 5 MHz steps, so that 2.40 and 2.48 GHz are points of the sweep as in sparam
.control
set appendwrite
ac lin 601 1G 4G
write s11_curve.raw v(rfin) v(rf_emf)

* low-gain setting
alter vgain_hi dc = 0
ac lin 601 1G 4G
write s11_curve.raw v(rfin) v(rf_emf)
.endc
.end
