model_sweep: the fitted model under one or two tones of rf_dbm available power each, noise inputs at 0 V

.param rf_dbm=-40 tones=2
.param amplitude={2*sqrt(0.1*pwr(10, rf_dbm/10))}
.include model.spice

Vrf_low rf_emf rf_mid dc 0 sin(0 {amplitude} 2.450G)
Vrf_high rf_mid 0 dc 0 sin(0 {amplitude*(tones-1)} 2.470G)
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0 sin(0 0.6325 2.11G)
Rlo lo_emf loin 50

Vnoise_lna noise_lna 0 dc 0
Vnoise_mix noise_mix 0 dc 0
Vnoise_if noise_if 0 dc 0
Nmodel rfin loin ifp ifn noise_lna noise_mix noise_if rx_frontend_model_fit

Rload ifp ifn 1k
Cload ifp ifn 1p

.control
pre_osdi $ROOT/build/model/rx_frontend.osdi

* the model is cheap, so its error is pushed well below the IM3 of the lowest sweep point
option reltol=1e-6
save v(rf_emf) v(ifp) v(ifn)
tran 5p 300n 0 5p
write model_sweep.raw v(rf_emf) v(ifp) v(ifn)
.endc
.end
