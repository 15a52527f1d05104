model_noise: the fitted model with the LO running, no RF tone, every noise input driven

.include model.spice

* seeded noise, since resistors and compiled noise are silent in transient
.include noise_rf.spice
.include noise_lna.spice
.include noise_mix.spice
.include noise_if.spice
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0 sin(0 0.6325 2.11G)
Rlo lo_emf loin 50

Nmodel rfin loin ifp ifn noise_lna noise_mix noise_if rx_frontend_model_fit

Rload ifp ifn 1k
Cload ifp ifn 1p

.control
pre_osdi $ROOT/build/model/rx_frontend.osdi
save v(ifp) v(ifn)
tran 20p 2.1u 0 20p
write model_noise.raw v(ifp) v(ifn)
.endc
.end
