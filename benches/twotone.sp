twotone: two -35 dBm tones at 2.450 and 2.470 GHz with a 0 dBm LO

.param supply_start={vdd}
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

* static pins as the run sets them, named apart from the nodes of the same names
.csparam setting_gain_hi={gain_hi}
.csparam setting_bias_hi={bias_hi}

* two tones in series behind one 50 ohm source
Vrf_low rf_emf rf_mid dc 0 sin(0 11.25m 2.450G)
Vrf_high rf_mid 0 dc 0 sin(0 11.25m 2.470G)
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0 sin(0 0.6325 2.11G)
Rlo lo_emf loin 50

* KLU solves the extracted cells about a fifth faster than the default solver
.option klu

.control
set appendwrite

* Gm device fingers by their nets, since an extracted cell numbers them anew
set probe = "python3 $ROOT/rxfe/probes.py run.sp cells.spice"

* setting under test
save v(rf_emf) v(ifp) v(ifn) v(lnaout) v(gain_hi) v(bias_hi) `$probe mixer_gm id list`
tran 5p 300n 0 5p
let gm_drain = `$probe mixer_gm id sum`
settype current gm_drain
write twotone.raw v(rf_emf) v(ifp) v(ifn) v(lnaout) v(gain_hi) v(bias_hi) gm_drain

* nominal setting as the reference of a static setting's intercept
if setting_gain_hi < 0.5 or setting_bias_hi > 0.5
  alterparam gain_hi=1
  alterparam bias_hi=0
  reset
  save v(rf_emf) v(ifp) v(ifn) v(lnaout) v(gain_hi) v(bias_hi) `$probe mixer_gm id list`
  tran 5p 300n 0 5p
  let gm_drain = `$probe mixer_gm id sum`
  settype current gm_drain
  write twotone.raw v(rf_emf) v(ifp) v(ifn) v(lnaout) v(gain_hi) v(bias_hi) gm_drain
end
.endc
.end
