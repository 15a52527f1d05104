* supplies, package, load and the chain under test

* each bench sets supply_start: {vdd} for a steady supply, 0 for a ramp from 0 V
.param supply_ramp=1u

* static pins tied as in the application, changed with alterparam and reset
.param gain_hi=1 bias_hi=0

* RFG pad capacitance, swept by the S11 rows
.param pad_rfg=100f

.include $ROOT/spice/bond_wire.spice

* board supplies, one per block
Vdd_lna vdd_lna 0 dc {vdd} pwl(0 {supply_start} {supply_ramp} {vdd})
Vdd_mix vdd_mix 0 dc {vdd} pwl(0 {supply_start} {supply_ramp} {vdd})
Vdd_if vdd_if 0 dc {vdd} pwl(0 {supply_start} {supply_ramp} {vdd})
Vdd_bias vdd_bias 0 dc {vdd} pwl(0 {supply_start} {supply_ramp} {vdd})
Vdd_lo vdd_lo 0 dc {vdd} pwl(0 {supply_start} {supply_ramp} {vdd})
Vgain_hi gain_hi 0 dc {gain_hi*vdd} pwl(0 {gain_hi*supply_start} {supply_ramp} {gain_hi*vdd})
Vbias_hi bias_hi 0 dc {bias_hi*vdd} pwl(0 {bias_hi*supply_start} {supply_ramp} {bias_hi*vdd})

* package
Xbond_vdd_lna vdd_lna die_vdd_lna bond_wire
Xbond_vdd_mix vdd_mix die_vdd_mix bond_wire
Xbond_vdd_lo vdd_lo die_vdd_lo bond_wire
Xbond_vdd_if vdd_if die_vdd_if bond_wire
Xbond_vdd_bias vdd_bias die_vdd_bias bond_wire
Xbond_gain_hi gain_hi die_gain_hi bond_wire
Xbond_bias_hi bias_hi die_bias_hi bond_wire
Xbond_vss 0 die_vss bond_pair
Xbond_vss_lo 0 die_vss_lo bond_wire
Xbond_loin loin die_loin bond_wire
Xbond_ifp die_ifp ifp bond_wire
Xbond_ifn die_ifn ifn bond_wire

* Ls returns to the board ground, not to the die's VSS
Xdut rfin 0 die_loin die_ifp die_ifn die_gain_hi die_bias_hi die_vdd_lna die_vdd_mix die_vdd_lo
+ die_vdd_if die_vdd_bias die_vss die_vss_lo lnaout bleed_drive bleed_gate rx_frontend_core pad_rfg={pad_rfg}

* probe point of the IF common-mode loop, a plain wire but in the loop bench
Vloop bleed_gate bleed_drive dc 0 ac 0

* IF load on the board, with a 0 V source that the noise bench uses as its input
Rload ifp load_sense 1k
Vload_sense load_sense ifn dc 0 ac 0
Cload ifp ifn 1p
