cm_loop: loop gain of the IF common-mode loop, broken at the bleed gates, both BIAS_HI settings

.param supply_start={vdd}
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

Vrf rf_emf 0 dc 0
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0
Rlo lo_emf loin 50

* current injection on the amplifier's side of the fixture's probe source
Iloop 0 bleed_drive dc 0 ac 0

.nodeset v(xdut.xbias.pbias)={vdd-0.8} v(xdut.xbias.nbias)=0.65

.control
set appendwrite

* voltage, then current injection, in each setting
foreach bias 0 1
  alterparam bias_hi=$bias
  reset
  alter vloop ac = 1
  alter iloop ac = 0
  ac dec 40 10k 10G
  write cm_loop.raw v(bleed_drive) v(bleed_gate) i(vloop)
  alter vloop ac = 0
  alter iloop ac = 1
  ac dec 40 10k 10G
  write cm_loop.raw v(bleed_drive) v(bleed_gate) i(vloop)
end
.endc
.end
