headroom: Vds less Vdsat of every device that must stay saturated, at the operating point and under a 0 dBm LO with two -35 dBm tones

.param supply_start={vdd}
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

Vrf_low rf_emf rf_mid dc 0 sin(0 11.25m 2.450G)
Vrf_high rf_mid 0 dc 0 sin(0 11.25m 2.470G)
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0 sin(0 0.6325 2.11G)
Rlo lo_emf loin 50

.control
set appendwrite

* saturated devices, by block: LNA M1 and M2, mixer Gm device, its mirror and
* replica sources, LO tail, IF followers and sinks, bias core and outputs
set devices = ( @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xlna.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlna.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmix.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmix.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmix.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmix.xm3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmix.xm5a.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmix.xm5a.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmix.xm5b.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmix.xm5b.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmix.xm5c.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmix.xm5c.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmix.xm5d.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmix.xm5d.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmix.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmix.xm6.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmix.xm10.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmix.xm10.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmix.xm12a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmix.xm12a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmix.xm12b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmix.xm12b.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xlo.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlo.xm3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xlo.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlo.xm4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xlo.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlo.xm5.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xlo.xm6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlo.xm6.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xif.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xif.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xif.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xif.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xif.xm3a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xif.xm3a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xif.xm3b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xif.xm3b.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xif.xm4a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xif.xm4a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xif.xm4b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xif.xm4b.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xbias.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm5.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xbias.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm6.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xbias.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm7.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xbias.xm8.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm8.msky130_fd_pr__pfet_01v8[vdsat] )

op
write headroom.raw $devices

* one 100 ns grid period after 100 ns of settling
save $devices
tran 20p 200n 0 20p
write headroom.raw $devices
.endc
.end
