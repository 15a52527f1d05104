model_blocker: the fitted model with a -70 dBm wanted tone, a CW blocker and every noise input driven

.param wanted_dbm=-70 blocker_dbm=-30 blocker_hz=2.50G
.param wanted={2*sqrt(0.1*pwr(10, wanted_dbm/10))}
.param blocker={2*sqrt(0.1*pwr(10, blocker_dbm/10))}
.include model.spice

* seeded noise, since resistors and compiled noise are silent in transient
.include noise_rf.spice
.include noise_lna.spice
.include noise_mix.spice
.include noise_if.spice

* wanted and blocker in series with the source's own noise
Vwanted rf_source rf_mid dc 0 sin(0 {wanted} 2.45G)
Vblocker rf_mid rf_emf dc 0 sin(0 {blocker} {blocker_hz})
Rrf rf_source rfin 50
Vlo lo_emf 0 dc 0 sin(0 0.6325 2.11G)
Rlo lo_emf loin 50

Nmodel rfin loin ifp ifn noise_lna noise_mix noise_if rx_frontend_model_fit

Rload ifp ifn 1k
Cload ifp ifn 1p

.control
pre_osdi $ROOT/build/model/rx_frontend.osdi
save v(ifp) v(ifn)
tran 10p 2.1u 0 10p
write model_blocker.raw v(ifp) v(ifn)
.endc
.end
