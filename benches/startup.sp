startup: 1 us supply ramp from 0 V, LO and RF idle, against the conducting point

.param supply_start=0
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

Vrf rf_emf 0 dc 0
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0
Rlo lo_emf loin 50

* the conducting point of this corner is the final value
.nodeset v(xdut.xbias.pbias)={vdd-0.8} v(xdut.xbias.nbias)=0.65

.control
set appendwrite
op
write startup.raw i(vdd_lna) i(vdd_mix) i(vdd_lo) i(vdd_if) i(vdd_bias)
save i(vdd_lna) i(vdd_mix) i(vdd_lo) i(vdd_if) i(vdd_bias) v(vdd_bias)
tran 1n 4u 0 5n
write startup.raw i(vdd_lna) i(vdd_mix) i(vdd_lo) i(vdd_if) i(vdd_bias) v(vdd_bias)
.endc
.end
