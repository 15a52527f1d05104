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

* saturated devices by block (LNA M1 and M2, mixer Gm device, its mirror and
* replica sources, LO tail, IF followers and sinks, bias core and outputs).
* An extracted cell numbers its fingers anew, so they are found by their nets.
set devices = ( `python3 $ROOT/rxfe/probes.py run.sp cells.spice headroom` )

op
write headroom.raw $devices

* one 100 ns grid period after 100 ns of settling
save $devices
tran 20p 200n 0 20p
write headroom.raw $devices
.endc
.end
