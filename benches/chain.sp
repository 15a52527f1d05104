chain: -40 dBm at 2.45 GHz with a 0 dBm LO at 2.11 GHz

.param supply_start={vdd}
.include $ROOT/spice/coil_q8.spice
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/benches/fixture.spice

* 50 ohm sources, returned to the board ground
Vrf rf_emf 0 dc 0 sin(0 6.325m 2.45G)
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0 sin(0 0.6325 2.11G)
Rlo lo_emf loin 50

* KLU solves the extracted cells about a fifth faster than the default solver
.option klu

.control
save v(rf_emf) v(ifp) v(ifn) v(xdut.ifmp) v(xdut.ifmn) @m.xdut.xif.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xif.xm2.msky130_fd_pr__nfet_01v8[id]
tran 20p 200n 0 20p
let follower_p = @m.xdut.xif.xm1.msky130_fd_pr__nfet_01v8[id]
let follower_n = @m.xdut.xif.xm2.msky130_fd_pr__nfet_01v8[id]
write chain.raw v(rf_emf) v(ifp) v(ifn) v(xdut.ifmp) v(xdut.ifmn) follower_p follower_n
.endc
.end
