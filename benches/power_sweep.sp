power_sweep: one tone at 2.45 GHz, then two at 2.450 and 2.470 GHz, each at rf_dbm, with a 0 dBm LO

.param supply_start={vdd}
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

* available power of each tone, set by signoff sim --at rf_dbm=...
.param rf_dbm=-40
.param emf={sqrt(0.4)*pow(10,rf_dbm/20)}
.param second_tone=1

* two tones in series behind one 50 ohm source
Vrf_low rf_emf rf_mid dc 0 sin(0 {emf} 2.450G)
Vrf_high rf_mid 0 dc 0 sin(0 {second_tone*emf} 2.470G)
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0 sin(0 0.6325 2.11G)
Rlo lo_emf loin 50

.control
set appendwrite

* single tone
alterparam second_tone=0
reset
save v(rf_emf) v(ifp) v(ifn) v(lnaout)
tran 5p 400n 0 5p
write power_sweep.raw v(rf_emf) v(ifp) v(ifn) v(lnaout)

* two tones
alterparam second_tone=1
reset
save v(rf_emf) v(ifp) v(ifn) v(lnaout)
tran 5p 500n 0 5p
write power_sweep.raw v(rf_emf) v(ifp) v(ifn) v(lnaout)
.endc
.end
