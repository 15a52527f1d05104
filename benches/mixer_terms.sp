mixer_terms: the mixer's conversion taken apart inside the chain, -40 dBm at 2.45 GHz with a 0 dBm LO

.param supply_start={vdd}
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

Vrf rf_emf 0 dc 0 sin(0 6.325m 2.45G)
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0 sin(0 0.6325 2.11G)
Rlo lo_emf loin 50

.control
set appendwrite

* Gm device and switch fingers by their nets, since an extracted cell numbers them anew
set probe = "python3 $ROOT/rxfe/probes.py run.sp cells.spice"

op
let load_drop = v(die_vdd_mix) - v(xdut.xmix.outp)
let load_current = `$probe switch_p id sum` - `$probe bleed_p id sum`
write mixer_terms.raw load_drop load_current

save v(rf_emf) v(lnaout) v(xdut.xmix.outp) v(xdut.xmix.outn) v(xdut.ifmp) v(xdut.ifmn)
save `$probe mixer_gm id list` `$probe switch_p id list` `$probe switch_n id list`
tran 5p 200n 0 5p
let gm_drain = `$probe mixer_gm id sum`
let switch_p = `$probe switch_p id sum`
let switch_n = `$probe switch_n id sum`
settype current gm_drain switch_p switch_n
write mixer_terms.raw v(rf_emf) v(lnaout) v(xdut.xmix.outp) v(xdut.xmix.outn) v(xdut.ifmp) v(xdut.ifmn) gm_drain switch_p switch_n
.endc
.end
