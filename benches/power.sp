power: every supply with the 0 dBm LO running

.param supply_start={vdd}
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

Vrf rf_emf 0 dc 0
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0 sin(0 0.6325 2.11G)
Rlo lo_emf loin 50

.control
save v(vdd_lna) v(vdd_mix) v(vdd_lo) v(vdd_if) v(vdd_bias) i(vdd_lna) i(vdd_mix) i(vdd_lo) i(vdd_if) i(vdd_bias)
tran 20p 200n 0 20p
write power.raw v(vdd_lna) v(vdd_mix) v(vdd_lo) v(vdd_if) v(vdd_bias) i(vdd_lna) i(vdd_mix) i(vdd_lo) i(vdd_if) i(vdd_bias)
.endc
.end
