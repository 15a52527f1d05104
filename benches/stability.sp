stability: LNA two-port from the RF pin to LNAOUT, 0.1 to 30 GHz, both gain settings

.param supply_start={vdd}
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

Vrf rf_emf 0 dc 0 ac 2
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0
Rlo lo_emf loin 50

* second port, AC-coupled so that it leaves the LNA's operating point alone
Vport2 port2_emf 0 dc 0 ac 0
Rport2 port2_emf port2 50
Cport2 port2 lnaout 1u

.nodeset v(xdut.xbias.pbias)={vdd-0.8} v(xdut.xbias.nbias)=0.65

.control
set appendwrite

* each port in two sweeps that meet at 10 GHz, the lower at 400 points a decade because the
* low-gain dip near 9.3 GHz is narrower than 40 points a decade resolve
ac dec 400 0.1G 10G
write stability.raw v(rfin) v(port2) v(rf_emf) v(port2_emf)
ac lin 201 10G 30G
write stability.raw v(rfin) v(port2) v(rf_emf) v(port2_emf)
alter vrf ac = 0
alter vport2 ac = 2
ac dec 400 0.1G 10G
write stability.raw v(rfin) v(port2) v(rf_emf) v(port2_emf)
ac lin 201 10G 30G
write stability.raw v(rfin) v(port2) v(rf_emf) v(port2_emf)

* low-gain setting
alter vgain_hi dc = 0
alter vrf ac = 2
alter vport2 ac = 0
ac dec 400 0.1G 10G
write stability.raw v(rfin) v(port2) v(rf_emf) v(port2_emf)
ac lin 201 10G 30G
write stability.raw v(rfin) v(port2) v(rf_emf) v(port2_emf)
alter vrf ac = 0
alter vport2 ac = 2
ac dec 400 0.1G 10G
write stability.raw v(rfin) v(port2) v(rf_emf) v(port2_emf)
ac lin 201 10G 30G
write stability.raw v(rfin) v(port2) v(rf_emf) v(port2_emf)
.endc
.end
