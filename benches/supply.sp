supply: impedance of each block's die supply against the package, LO and RF idle

.param supply_start={vdd}
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

Vrf rf_emf 0 dc 0
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0
Rlo lo_emf loin 50

* 1 A test currents, one driven at a time, so the node voltage is the impedance
Itest_lna 0 die_vdd_lna dc 0 ac 0
Itest_mix 0 die_vdd_mix dc 0 ac 0
Itest_lo 0 die_vdd_lo dc 0 ac 0
Itest_if 0 die_vdd_if dc 0 ac 0
Itest_bias 0 die_vdd_bias dc 0 ac 0

.control
set appendwrite
alter itest_lna ac = 1
ac dec 100 0.1G 10G
write supply.raw v(die_vdd_lna)
alter itest_lna ac = 0
alter itest_mix ac = 1
ac dec 100 0.1G 10G
write supply.raw v(die_vdd_mix)
alter itest_mix ac = 0
alter itest_lo ac = 1
ac dec 100 0.1G 10G
write supply.raw v(die_vdd_lo)
alter itest_lo ac = 0
alter itest_if ac = 1
ac dec 100 0.1G 10G
write supply.raw v(die_vdd_if)
alter itest_if ac = 0
alter itest_bias ac = 1
ac dec 100 0.1G 10G
write supply.raw v(die_vdd_bias)
.endc
.end
