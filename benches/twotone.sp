twotone: two -35 dBm tones at 2.450 and 2.470 GHz with a 0 dBm LO

.param supply_start={vdd}
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

* two tones in series behind one 50 ohm source
Vrf_low rf_emf rf_mid dc 0 sin(0 11.25m 2.450G)
Vrf_high rf_mid 0 dc 0 sin(0 11.25m 2.470G)
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0 sin(0 0.6325 2.11G)
Rlo lo_emf loin 50

.control
set appendwrite

* Gm device fingers by their nets, since an extracted cell numbers them anew
set probe = "python3 $ROOT/rxfe/probes.py run.sp cells.spice"

* nominal, then raised mixer and buffer bias
foreach bias 0 1
  alterparam bias_hi=$bias
  reset

  * at the default reltol of 1e-3 the transient's own error reads as IM3 about
  * 50 dB below the tones, so each run tightens it to 1e-4 after its reset
  option reltol=1e-4
  save v(rf_emf) v(ifp) v(ifn) v(lnaout) `$probe mixer_gm id list`
  tran 20p 500n 0 20p
  let gm_drain = `$probe mixer_gm id sum`
  settype current gm_drain
  write twotone.raw v(rf_emf) v(ifp) v(ifn) v(lnaout) gm_drain
end
.endc
.end
