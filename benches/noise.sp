noise: LNA noise at 2.45 GHz, and the chain estimate from .noise at balance and the switching of a chain transient

.param supply_start={vdd}
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

* LO and RF sources at 0 V for the noise runs, running for the transient
Vrf rf_emf 0 dc 0 ac 1 sin(0 6.325m 2.45G)
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0 sin(0 0.6325 2.11G)
Rlo lo_emf loin 50

* test current into the mixer's common node, for its impedance
Icom 0 xdut.xmix.com dc 0 ac 0

.control
set appendwrite

* nets and devices that the runs probe
set lnaout = lnaout
set com = xdut.xmix.com

* switch fingers by their nets, since an extracted cell numbers them anew
set probe = "python3 $ROOT/rxfe/probes.py run.sp cells.spice"

* LNA loaded by the mixer; each noise run ends in its integrated plot, so step back
noise v($lnaout) vrf lin 2 1.77G 2.45G
setplot previous
write noise.raw inoise_spectrum onoise_spectrum

* every device at the common node: image and signal, then the sidebands of 3 LO and 5 LO
noise v($com) vrf lin 2 1.77G 2.45G 1
setplot previous
write noise.raw all
noise v($com) vrf lin 2 5.99G 6.67G 1
setplot previous
write noise.raw all
noise v($com) vrf lin 2 10.21G 10.89G 1
setplot previous
write noise.raw all

* impedance of the common node at the same frequencies; ac lin 2 gives one point
alter icom ac = 1
ac lin 3 1.77G 2.45G
let com_impedance = v($com)
write noise.raw com_impedance
ac lin 3 5.99G 6.67G
let com_impedance = v($com)
write noise.raw com_impedance
ac lin 3 10.21G 10.89G
let com_impedance = v($com)
write noise.raw com_impedance
alter icom ac = 0

* every device at the IF output with the switches balanced
alter vload_sense ac = 1
noise v(ifp,ifn) vload_sense lin 2 330e6 340e6 1
setplot previous
write noise.raw all
alter vload_sense ac = 0

* balanced switch pair
op
let switch_gm_p = `$probe switch_p gm sum`
let switch_gm_n = `$probe switch_n gm sum`
write noise.raw switch_gm_p switch_gm_n

* conversion gain and switching at the same corner; 5 ps keeps the fifth LO harmonic
save v(rf_emf) v(ifp) v(ifn) `$probe switch_p id list` `$probe switch_n id list`
save `$probe switch_p gm list` `$probe switch_n gm list`
tran 5p 200n 0 5p
let switch_id_p = `$probe switch_p id sum`
let switch_id_n = `$probe switch_n id sum`
settype current switch_id_p switch_id_n
let switch_gm_p = `$probe switch_p gm sum`
let switch_gm_n = `$probe switch_n gm sum`
write noise.raw v(rf_emf) v(ifp) v(ifn) switch_id_p switch_id_n switch_gm_p switch_gm_n
.endc
.end
