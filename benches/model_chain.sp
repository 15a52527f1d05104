model_chain: transistor chain under the model bench's two -35 dBm tones, LNAOUT and IF recorded

.param supply_start={vdd}
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

Vrf_low rf_emf rf_mid dc 0 sin(0 11.25m 2.450G)
Vrf_high rf_mid 0 dc 0 sin(0 11.25m 2.470G)
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0 sin(0 0.6325 2.11G)
Rlo lo_emf loin 50

.control

* at the default reltol of 1e-3 the transient's own error reads as IM3 about
* 50 dB below the tones, so the two-tone runs tighten it to 1e-4
option reltol=1e-4
save v(rf_emf) v(ifp) v(ifn) v(lnaout) v(die_vss)
tran 20p 500n 0 20p
write model_chain.raw v(rf_emf) v(ifp) v(ifn) v(lnaout) v(die_vss)
.endc
.end
