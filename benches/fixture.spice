* supplies, package, load and the chain under test

* each bench sets supply_start: {vdd} for a steady supply, 0 for a ramp from 0 V
.param supply_ramp=1u

* one supply per block
Vdd_lna vdd_lna 0 dc {vdd} pwl(0 {supply_start} {supply_ramp} {vdd})
Vdd_mix vdd_mix 0 dc {vdd} pwl(0 {supply_start} {supply_ramp} {vdd})
Vdd_if vdd_if 0 dc {vdd} pwl(0 {supply_start} {supply_ramp} {vdd})
Vdd_bias vdd_bias 0 dc {vdd} pwl(0 {supply_start} {supply_ramp} {vdd})
Vdd_lo vdd_lo 0 dc {vdd} pwl(0 {supply_start} {supply_ramp} {vdd})

* static pins tied as in the application, changed with alterparam and reset
.param gain_hi=1 bias_hi=0
Vgain_hi gain_hi 0 dc {gain_hi*vdd} pwl(0 {gain_hi*supply_start} {supply_ramp} {gain_hi*vdd})
Vbias_hi bias_hi 0 dc {bias_hi*vdd} pwl(0 {bias_hi*supply_start} {supply_ramp} {bias_hi*vdd})

* LO supply and ground through the package
Lpackage_vdd_lo vdd_lo package_vdd_lo 1n
Rpackage_vdd_lo package_vdd_lo die_vdd_lo 0.1
Lpackage_vss_lo 0 package_vss_lo 1n
Rpackage_vss_lo package_vss_lo die_vss_lo 0.1

Xdut rfin loin ifp ifn gain_hi bias_hi vdd_lna vdd_mix die_vdd_lo vdd_if vdd_bias 0 die_vss_lo
+ rx_frontend

* IF load, with a 0 V source that the noise bench uses as its input
Rload ifp load_sense 1k
Vload_sense load_sense ifn dc 0 ac 0
Cload ifp ifn 1p
