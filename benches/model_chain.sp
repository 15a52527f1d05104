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

* KLU solves the extracted cells about a fifth faster than the default solver
.option klu

.control
save v(rf_emf) v(ifp) v(ifn) v(lnaout) v(die_vss)
tran 5p 300n 0 5p
write model_chain.raw v(rf_emf) v(ifp) v(ifn) v(lnaout) v(die_vss)
.endc
.end
