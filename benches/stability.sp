stability: LNA two-port from the RF pin to LNAOUT, 0.1 to 10 GHz, both gain settings

.include $ROOT/spice/coil_q8.spice

* the chain placed as in rx_frontend, so that LNAOUT can carry the second port
Vdd vdd 0 dc {vdd}
Vgain_hi gain_hi 0 dc {vdd}
Vbias_hi bias_hi 0 dc 0

Xlg rfin rfg coil_q8 l=9n
Xls src 0 coil_q8 l=0.2n
Xlna rfg src lnaout gain_hi iref_lna vdd 0 lna
Xmix lnaout lop lon ifmp ifmn iref_mix vdd 0 mixer
Xlo loin lop lon iref_lo vdd 0 lo_buffer
Xif ifmp ifmn ifp ifn iref_if vdd 0 if_buffer
Xbias bias_hi iref_lna iref_mix iref_lo iref_if vdd 0 bias_gm
Cwire_rfg rfg 0 20f
Cwire_src src 0 10f
Cwire_lnaout lnaout 0 15f
Cwire_lop lop 0 15f
Cwire_lon lon 0 15f
Rload ifp ifn 1k
Cload ifp ifn 1p

Vrf rf_emf 0 dc 0 ac 2
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0
Rlo lo_emf loin 50

* second port, AC-coupled so that it leaves the LNA's operating point alone
Vport2 port2_emf 0 dc 0 ac 0
Rport2 port2_emf port2 50
Cport2 port2 lnaout 1u

.nodeset v(xbias.pbias)={vdd-0.8} v(xbias.nbias)=0.65

.control
set appendwrite
ac dec 40 0.1G 10G
write stability.raw v(rfin) v(port2) v(rf_emf) v(port2_emf)
alter vrf ac = 0
alter vport2 ac = 2
ac dec 40 0.1G 10G
write stability.raw v(rfin) v(port2) v(rf_emf) v(port2_emf)

* low-gain setting
alter vgain_hi dc = 0
alter vrf ac = 2
alter vport2 ac = 0
ac dec 40 0.1G 10G
write stability.raw v(rfin) v(port2) v(rf_emf) v(port2_emf)
alter vrf ac = 0
alter vport2 ac = 2
ac dec 40 0.1G 10G
write stability.raw v(rfin) v(port2) v(rf_emf) v(port2_emf)
.endc
.end
