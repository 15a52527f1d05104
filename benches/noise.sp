noise: LNA noise at 2.45 GHz, and the chain estimate with the switches balanced

.param supply_start={vdd}
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

* LO and RF sources at 0 V for the noise runs, running for the gain run
Vrf rf_emf 0 dc 0 ac 1 sin(0 6.325m 2.45G)
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0 sin(0 0.6325 2.11G)
Rlo lo_emf loin 50

.control
set appendwrite

* two points in every run, so that the spectra are noise1, noise3 and noise5
* LNA loaded by the mixer; LNAOUT is a port of the core, so it keeps the top level's name
noise v(lnaout) vrf lin 2 1.77G 2.45G
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum

* everything ahead of the switches, at the image and at the signal
noise v(xdut.xmix.com) vrf lin 2 1.77G 2.45G
setplot noise3
write noise.raw inoise_spectrum onoise_spectrum

* switches, loads and buffer at the IF
alter vload_sense ac = 1
noise v(ifp,ifn) vload_sense lin 2 330e6 340e6
setplot noise5
write noise.raw onoise_spectrum

* conversion gain at the same corner
save v(rf_emf) v(ifp) v(ifn)
tran 20p 200n 0 20p
write noise.raw v(rf_emf) v(ifp) v(ifn)
.endc
.end
