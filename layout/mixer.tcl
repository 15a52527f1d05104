# schematic sizes: total width and fingers of each device, lengths in um
set gm_width 58
set gm_fingers 4
set degeneration_length 0.98
set gm_load_width 130
set gm_load_fingers 10
set gm_load_count 4
set diode_width 72
set diode_fingers 12
set replica_source_width 36
set replica_source_fingers 6
set sink_width 38
set sink_fingers 16
set sink_count 2
set switch_width 40
set switch_fingers 8
set bleed_width 200
set bleed_fingers 20
set bleed_length 0.3
set load_length 7.4
set pole_cap 10
set replica_resistor_length 5.0

# worst DC currents in mA, at ss_hot_lowrc with BIAS_HI = 1 (mixer_gain circuit,
# schematic, averaged over the LO, rounded up); the bleed is held to its 0.5 mA ceiling
set gm_current 4.66
set gm_load_current 1.17
set sink_current 1.19
set switch_current 0.6
set bleed_current 0.5
set supply_current 6.2

# the kit's DC limits at 90 C, derated by 0.6 for 105 C: mA per cut, mA per um
set derating 0.6
set cut_limit {mcon 0.36 via1 0.29 via2 0.48 via3 0.48}
set width_limit {m1 2.8 m2 2.8 m3 6.8 m4 6.8}
# cut arrays as Magic writes them: border, size and spacing
set cut_grid {mcon {0 0.17 0.19} via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2}}

file delete -force build/layout/mixer
file mkdir build/layout/mixer
cd build/layout/mixer
load mixer
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# the kit places a device with its bounding box's lower left at the box corner,
# so every device is placed here by its centre and its half sizes are kept
proc place {name device cx cy hw hh args} {
    global dev
    box [expr {$cx - $hw}]um [expr {$cy - $hh}]um [expr {$cx - $hw}]um [expr {$cy - $hh}]um
    magic::gencell sky130::$device $name {*}$args
    dict set dev $name [dict create cx $cx cy $cy hw $hw hh $hh]
}

# transistor: strip and finger positions follow the generator's pitch
proc fet {name kind cx cy w l nf args} {
    global dev
    if {$l >= 0.26} {set pitch [expr {$l + 0.29}]} elseif {$nf == 1} {set pitch [expr {$l + 0.29}]} else {set pitch 0.48}
    set hw [expr {$nf * $pitch / 2.0 + 0.57}]
    set hh [expr {$w / 2.0 + ($kind eq "n" ? 0.785 : 0.83)}]
    place $name sky130_fd_pr__${kind}fet_01v8 $cx $cy $hw $hh w $w l $l nf $nf guard 1 {*}$args
    dict set dev $name pitch $pitch
    dict set dev $name nf $nf
    dict set dev $name w $w
    dict set dev $name pad [expr {$w / 2.0 + ($kind eq "n" ? 0.275 : 0.32)}]
    dict set dev $name alt [expr {$l < 0.26 && $nf > 1}]
}
proc column {name i} {
    global dev
    set d [dict get $dev $name]
    expr {[dict get $d cx] + ($i - [dict get $d nf] / 2.0) * [dict get $d pitch]}
}
proc lookup {name key} {
    global dev
    dict get $dev $name $key
}

# via1 on a narrow m1 finger, with the extra m1 the rule asks for along the finger
proc via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# source and drain strips onto an m2 strap, gate pads onto m1 bars, ring tapped on m1
proc strap {name y1 y2 strips x1 x2} {
    foreach i $strips {
        set x [column $name $i]
        via $x [expr {($y1 + $y2) / 2.0}]
    }
    rect m2 $x1 $y1 $x2 $y2
}
# stripes onto a horizontal m2 band, with a via1 column over the band's height
proc band {name stripes y1 y2 x1 x2 {metal 0.26}} {
    foreach i $stripes {
        set x [column $name $i]
        rect m1 [expr {$x - $metal / 2.0}] $y1 [expr {$x + $metal / 2.0}] $y2
        rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
    }
    rect m2 $x1 $y1 $x2 $y2
}
proc gatebar {name side x1 {x2 {}}} {
    set y [expr {[lookup $name cy] + ($side eq "t" ? 1 : -1) * [lookup $name pad]}]
    if {$x2 eq {}} {
        set k [expr {[lookup $name nf] - 1}]
        if {[lookup $name alt] && ($k % 2) != ($side eq "t")} {incr k -1}
        set x2 [expr {[column $name [expr {$k + 0.5}]] + 0.145}]
    }
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    return $y
}
proc ring {name side {from 0.4}} {
    set cx [lookup $name cx]; set cy [lookup $name cy]; set hw [lookup $name hw]; set hh [lookup $name hh]
    switch $side {
        b {rect mcon [expr {$cx - $hw + $from}] [expr {$cy - $hh - 0.085}] [expr {$cx + $hw - $from}] [expr {$cy - $hh + 0.085}]
           rect m1 [expr {$cx - $hw + $from - 0.06}] [expr {$cy - $hh - 0.145}] [expr {$cx + $hw - $from + 0.06}] [expr {$cy - $hh + 0.145}]}
        t {rect mcon [expr {$cx - $hw + $from}] [expr {$cy + $hh - 0.085}] [expr {$cx + $hw - $from}] [expr {$cy + $hh + 0.085}]
           rect m1 [expr {$cx - $hw + $from - 0.06}] [expr {$cy + $hh - 0.145}] [expr {$cx + $hw - $from + 0.06}] [expr {$cy + $hh + 0.145}]}
        l {rect mcon [expr {$cx - $hw - 0.085}] [expr {$cy - $hh + $from}] [expr {$cx - $hw + 0.085}] [expr {$cy + $hh - $from}]
           rect m1 [expr {$cx - $hw - 0.145}] [expr {$cy - $hh + $from - 0.06}] [expr {$cx - $hw + 0.145}] [expr {$cy + $hh - $from + 0.06}]}
        r {rect mcon [expr {$cx + $hw - 0.085}] [expr {$cy - $hh + $from}] [expr {$cx + $hw + 0.085}] [expr {$cy + $hh - $from}]
           rect m1 [expr {$cx + $hw - 0.145}] [expr {$cy - $hh + $from - 0.06}] [expr {$cx + $hw + 0.145}] [expr {$cy + $hh - $from + 0.06}]}
    }
}

# resistor: heads at l/2 + 1.0 from the centre, columns at w + 0.48
proc res {name cx cy w l {nx 1}} {
    global dev
    set code [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $w]
    set hw [expr {(($nx - 1) * ($w + 0.48) + $w) / 2.0 + 0.565}]
    set hh [expr {$l / 2.0 + 2.645}]
    place $name sky130_fd_pr__res_high_po_$code $cx $cy $hw $hh w $w l $l nx $nx guard 1
    dict set dev $name pitch [expr {$w + 0.48}]
    dict set dev $name nf [expr {$nx - 1}]
    dict set dev $name head [expr {$l / 2.0 + 1.0}]
}
proc head {name i side} {
    list [column $name [expr {$i + 0.0}]] [expr {[lookup $name cy] + ($side eq "t" ? 1 : -1) * [lookup $name head]}]
}

# a path that carries more than 0.5 mA: the cut count of a via box, or the
# width of a metal, against its current
proc carry {name current layer x1 y1 x2 y2} {
    global derating cut_limit width_limit cut_grid
    if {[dict exists $cut_limit $layer]} {
        lassign [dict get $cut_grid $layer] border size spacing
        set pitch [expr {$size + $spacing}]
        set nx [expr {int(floor(($x2 - $x1 - 2 * $border - $size) / $pitch + 1e-6)) + 1}]
        set ny [expr {int(floor(($y2 - $y1 - 2 * $border - $size) / $pitch + 1e-6)) + 1}]
        set count [expr {max($nx, 0) * max($ny, 0)}]
        set limit [expr {$count * [dict get $cut_limit $layer] * $derating}]
        set what "$count cuts"
    } else {
        set width [expr {min($x2 - $x1, $y2 - $y1)}]
        set limit [expr {$width * [dict get $width_limit $layer] * $derating}]
        set what [format "%.2f um" $width]
    }
    set verdict [expr {$current <= $limit ? "ok" : "over"}]
    puts [format "current %s %s = %.2f mA, %s, limit %.2f mA, %s" $name $layer $current $what $limit $verdict]
}

# mim unit by the centre of its bottom plate; the bottom plate's tab is on the right
proc mim {name cx cy w l} {
    box [expr {$cx - $w / 2.0 - 0.93}]um [expr {$cy - $l / 2.0 - 0.2}]um [expr {$cx - $w / 2.0 - 0.93}]um [expr {$cy - $l / 2.0 - 0.2}]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
}

# decoupling and bias caps over the bias devices, the coupling cap C12 on top
set col {17 51 85}
set row {18 51 84 117}
foreach {name c r} {Cdec_0 0 0 Cdec_1 1 0 Cdec_2 2 0 Cdec_3 0 1 Cdamp_0 1 1 Cdamp_1 2 1 Cdamp_2 0 2 Cdamp_3 1 2 C11 2 2 C12_0 0 3 C12_1 1 3 C12_2 2 3} {
    mim $name [lindex $col $c] [lindex $row $r] 30 30
}

# bias mirror under the decoupling
fet M11 n 6 9 5 0.3 1
fet M3 n 14 9 5 0.3 2
fet M4 p 9.5 45 [expr {double($diode_width) / $diode_fingers}] 0.18 $diode_fingers
fet M10 p 19.5 45 [expr {double($replica_source_width) / $replica_source_fingers}] 0.18 $replica_source_fingers

# gm load M5a to M5d as one row of fingers across the gap between C11 and C12,
# sources under C11's VDD plate and drains under C12's COM plate, with its
# feedback resistor under C11; metal 1 covers only the source half of the source
# strips and the drain half of the drain strips, which keeps drain metal from
# running beside source metal
fet M5 p 87 100.5 [expr {double($gm_load_width) / $gm_load_fingers}] 0.15 [expr {$gm_load_fingers * $gm_load_count}] \
    viadrn +50 viasrc -50
res R13 71.5 90 0.35 12.25 4

# damping resistor under Cdamp
res Rdamp_0 51 44 5.73 1 5
res Rdamp_1 51 58 5.73 1 5

# input coupling and reference filter caps
mim C1 116 14.5 22 22
mim C2 140 13.5 20 20
mim C10 164 13.5 20 20

# gm device between its degeneration resistors, gm replica beside
fet M1 n 116 39 [expr {double($gm_width) / $gm_fingers}] 0.15 $gm_fingers
res R1 108.5 38.72 5.73 $degeneration_length
res R12 123.5 38.72 5.73 $degeneration_length
res R2 128.5 39 0.35 19.63
mim C3 151 39.5 20 20
fet M2 n 166 33 1 0.15 1
res R3 172 39 1.41 16.81

# loads, halves interdigitated as dummy, R8, R9, R9, R8, dummy
set ax 132
set load_y 58.5
foreach {name i} {Rl_0 0 R8_0 1 R9_0 2 R9_1 3 R8_1 4 Rl_1 5} {
    res $name [expr {$ax + ($i - 2.5) * 4.8}] $load_y 2.85 $load_length
}
mim C7 114 72 $pole_cap $pole_cap
mim C8 150 72 $pole_cap $pole_cap
res R10 124 72 1.41 3.21
res R11 140 72 1.41 3.21
mim C9 168 72 8 8

# output bleeds side by side in one n-well by IFMP and IFMN, MB2 (IFMN) left and
# MB1 (IFMP) right, rings contacted and strapped on all four sides; they are not
# interleaved, because interleaved drains put about 9 fF across IFMP and IFMN;
# metal 1 on the source strips stops below the drain band and on the drain
# strips above the source band
foreach {name x} {MB2 155.3 MB1 168.7} {
    fet $name p $x 57 [expr {double($bleed_width) / $bleed_fingers}] $bleed_length $bleed_fingers \
        viagb 80 viagt 80 viagl 100 viagr 100 viasrc -40 viadrn +58
}
rect nwell 161.6 50.99 162.4 63.01

# switch pair on one COM diffusion, sinks left with metal 1 on the lower part
# of their COM strips and the upper part of their VSS strips, replica right
fet Mpair n $ax 90 [expr {double($switch_width) / $switch_fingers}] 0.15 [expr {2 * $switch_fingers + 2}]
fet M12 n 114.46 88.9 [expr {double($sink_width) / $sink_fingers}] 0.3 [expr {$sink_fingers * $sink_count}] \
    viadrn -45 viasrc +45
fet M6 p 148 90 [expr {double($replica_source_width) / $replica_source_fingers}] 0.18 $replica_source_fingers
fet M7 n 154 90 4 0.15 1
res R5 159 88.9 0.35 $replica_resistor_length

# lo coupling and gate bias, mirrored about the switch axis
mim C5 122 118 16 16
mim C6 142 118 16 16
res R6 108 118 0.35 19.63
res R7 156 118 0.35 19.63
mim C4 167 117 20 20

# supply rails: VSS along the bottom, VDD along the top and the left edge, both trunks on the right
rect m1 -4 0 185 2
rect m2 -4 0 185 2
rect via1 -3.5 0.5 184.5 1.5
rect m1 -4 134 185 136
rect m2 -4 134 185 136
rect via1 -3.5 134.5 184.5 135.5
foreach layer {m2 m3 m4} {rect $layer -4 2.5 -1 136}
rect via2 -3.6 3 -1.4 133
rect via3 -3.6 3 -1.4 133
rect m3 183 0 185 133
rect via2 183.3 0.3 184.7 1.7
rect m4 180 3 182 136
rect m3 180 133.8 182 136
rect via2 180.3 134.3 181.7 135.7
rect via3 180.3 134.2 181.7 135.6

# decoupling: VSS plates joined on m3 and tied to the bottom rail, VDD plates joined on m4
foreach {x1 y1 x2 y2} {32.9 10 35.1 26  66.9 10 69.1 26  5 33 29 36} {rect m3 $x1 $y1 $x2 $y2}
foreach x {17 51 85} {
    rect m3 [expr {$x - 10}] 0 [expr {$x + 10}] 3
    rect via2 [expr {$x - 9.5}] 0.3 [expr {$x + 9.5}] 1.7
}
foreach {x1 y1 x2 y2} {66.9 43 69.1 59  32.9 76 35.1 92  45 66 57 69  32.9 40 33.6 62} {rect m3 $x1 $y1 $x2 $y2}
foreach {x y1 y2} {17 32 37  17 65 70  51 32 37  51 65 70  85 32 37} {
    rect m4 [expr {$x - 10}] $y1 [expr {$x + 10}] $y2
}
rect m4 -4 33.6 100.9 35.4
rect m4 -4 66.6 100.9 68.4
rect m4 100.43 68 100.91 69.2

# C12: GMD plates joined above the row, COM plates joined on m3
foreach x {32.9 66.9} {rect m3 $x 110 [expr {$x + 2.2}] 125}
foreach x {17 51 85} {rect m4 [expr {$x - 10}] 131 [expr {$x + 10}] 133.4}
rect m4 7 132.6 95 133.4

# bias bus to the spine: IREF, PREF, GREF
rect m2 4 27.0 177.3 27.4
rect m2 4 28.0 177.3 28.4
rect m2 4 29.0 166 29.4
box 6um 27.0um 8um 27.4um
label IREF c m2

# M11 diode and M3 mirror, sources through the Cdec plate above
strap M11 10.3 10.9 {0} 4.0 6.0
strap M11 6.8 7.4 {1} 6.0 8.6
rect m2 8.0 0 8.6 7.4
gatebar M11 b 4.15
gatebar M11 t 5.5 6.5
rect m1 4.15 6.11 4.45 27.4
rect via1 4.17 10.47 4.43 10.73
rect via1 4.17 27.07 4.43 27.33
strap M3 6.8 7.4 {0 2} 13.2 16.8
strap M3 10.3 10.9 {1} 13.8 16.8
gatebar M3 b 11.85
gatebar M3 t 13.56
rect m1 11.85 6.11 12.15 27.4
rect via1 11.87 27.07 12.13 27.33
rect m1 16.35 10.3 16.65 28.4
rect via1 16.37 10.47 16.63 10.73
rect via1 16.37 28.07 16.63 28.33
rect m2 16.2 0 16.8 7.4

# M4 diode and M10, VDD from the left trunk
rect m2 -4 42.6 21.9 43.6
foreach i {0 2 4 6 8 10 12} {via [column M4 $i] 43.1}
foreach i {0 2 4 6} {via [column M10 $i] 43.1}
strap M4 46.5 47.1 {1 3 5 7 9 11} 4.9 [expr {[column M4 11] + 0.3}]
gatebar M4 b 5.05
gatebar M4 t 5.05
rect m1 5.05 28.0 5.35 [expr {[lookup M4 cy] + [lookup M4 pad] + 0.115}]
rect via1 5.07 46.67 5.33 46.93
rect via1 5.07 28.07 5.33 28.33
ring M4 r
ring M10 r
foreach name {M4 M10} {
    set x [expr {[lookup $name cx] + [lookup $name hw]}]
    rect via1 [expr {$x - 0.13}] 42.97 [expr {$x + 0.13}] 43.23
}
strap M10 46.5 47.1 {1 3 5} [expr {[column M10 1] - 0.3}] 23.0
gatebar M10 b 16.55
gatebar M10 t 16.55
rect m1 16.55 28.0 16.85 [expr {[lookup M10 cy] + [lookup M10 pad] + 0.115}]
rect m1 22.65 29.0 22.95 47.1
rect via1 22.67 46.67 22.93 46.93
rect via1 22.67 29.07 22.93 29.33

# damping resistor: damp ends up into the Cdamp plate, VSS ends into the Cdec plate
foreach {name yd yv} {Rdamp_0 t b Rdamp_1 b t} {
    foreach {side net} [list $yd damp $yv vss] {
        set y [lindex [head $name 0 $side] 1]
        for {set i 0} {$i < 5} {incr i} {
            set x [column $name $i]
            rect via1 [expr {$x - 2.5}] [expr {$y - 0.13}] [expr {$x + 2.5}] [expr {$y + 0.13}]
        }
        if {$net eq "damp"} {
            rect m2 35.5 [expr {$y - 0.6}] 68.6 [expr {$y + 0.6}]
            rect via2 67.4 [expr {$y - 0.4}] 68.4 [expr {$y + 0.4}]
        } else {
            rect m2 32.9 [expr {$y - 0.6}] 66.5 [expr {$y + 0.6}]
            rect via2 33.05 [expr {$y - 0.4}] 33.45 [expr {$y + 0.4}]
        }
    }
}

# gm load: sources on a band out to C11's VDD plate beside its MIM layer, the
# plate down to the VDD line in the row gap, drains on a band out to the GMD
# trunk, ring tied along its bottom
set even {}
set odd {}
for {set i 0} {$i <= [lookup M5 nf]} {incr i} {if {$i % 2} {lappend odd $i} else {lappend even $i}}
set cy [lookup M5 cy]
set source_left [expr {[column M5 0] - 0.3}]
set source_right [expr {[column M5 [lookup M5 nf]] + 0.3}]
set drain_left [expr {[column M5 1] - 0.3}]
band M5 $even [expr {$cy - 6.4}] [expr {$cy - 0.6}] $source_left 100.85
band M5 $odd [expr {$cy + 0.6}] [expr {$cy + 6.4}] $drain_left 103.3
ring M5 b
set y [expr {$cy - [lookup M5 hh]}]
rect via1 [expr {$source_left + 0.5}] [expr {$y - 0.13}] [expr {$source_right - 0.5}] [expr {$y + 0.13}]
rect m2 $source_left [expr {$y - 0.2}] $source_right [expr {$cy - 6.4}]
rect via2 99.4 [expr {$cy - 6.1}] 100.8 98.8
rect m3 70 67.4 100.93 69.0
rect via3 70.3 67.5 100.3 68.3
rect via2 102.0 [expr {$cy + 0.7}] 103.2 [expr {$cy + 6.3}]
set finger_current [expr {$gm_current / [lookup M5 nf]}]
set x [column M5 2]
carry gm_load_stripe [expr {2 * $finger_current}] via1 [expr {$x - 0.13}] [expr {$cy - 6.35}] [expr {$x + 0.13}] [expr {$cy - 0.65}]
carry gm_load_source_band $gm_current m2 $source_left [expr {$cy - 6.4}] $source_right [expr {$cy - 0.6}]
carry gm_load_source_band $gm_current via2 99.4 [expr {$cy - 6.1}] 100.8 98.8
carry gm_load_supply $gm_current m3 69.07 67.4 100.93 99.2
carry gm_load_supply $gm_current via3 70.3 67.5 100.3 68.3
carry gm_load_supply $gm_current m4 -4 66.6 100.9 68.4
carry gm_load_drain_band $gm_current m2 $drain_left [expr {$cy + 0.6}] 103.3 [expr {$cy + 6.4}]
carry gm_load_drain $gm_current via2 102.0 [expr {$cy + 0.7}] 103.2 [expr {$cy + 6.3}]

# gm load gates from the left, down to the PGATE stack in the column gap
set x [expr {[lookup M5 cx] - [lookup M5 hw] - 0.87}]
gatebar M5 b $x
gatebar M5 t $x
rect m1 $x 91.75 [expr {$x + 0.3}] [expr {$cy + [lookup M5 pad] + 0.115}]
rect via1 [expr {$x + 0.02}] 91.87 [expr {$x + 0.28}] 92.13
rect m2 67.33 91.75 [expr {$x + 0.3}] 92.25
rect m4 67.33 95.6 70.6 97.7
rect via3 67.47 95.8 67.79 96.12
rect m3 67.33 91.6 67.93 97.7
rect via2 67.49 91.86 67.77 92.14
rect via2 67.49 96.96 67.77 97.24
rect m2 67.33 96.85 70.5 97.35

# R13 folded in four, PGATE at column 0, GMD at column 3 over to the drain band
foreach {a b side} {0 1 b 1 2 t 2 3 b} {
    set y [lindex [head R13 $a $side] 1]
    rect m1 [expr {[column R13 $a] - 0.125}] [expr {$y - 0.5}] [expr {[column R13 $b] + 0.125}] [expr {$y + 0.5}]
}
foreach i {0 3} {
    lassign [head R13 $i t] x y
    via $x $y
}
rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$cy + 1.1}]
rect m2 [expr {$x - 0.3}] [expr {$cy + 0.6}] [expr {$drain_left + 0.3}] [expr {$cy + 1.1}]

# GMD trunk from the gm device up to the drain band, C12's plates down to it on m4
rect m3 101.9 47.6 103.3 107.0
carry gmd_trunk $gm_current m3 101.9 47.6 103.3 107.0
rect m4 96.0 100.2 103.3 101.5
rect m4 96.0 100.2 99.0 102.6
rect via3 102.0 100.35 103.2 101.35

# COM from C12's tab over to the strap of the sinks and the pair on m4
rect m4 100.43 108.0 120.0 109.5
rect m4 118.5 87.8 120.0 109.5
rect m3 118.5 87.8 120.0 88.6
rect via3 118.65 87.95 119.85 88.45
rect via2 118.65 87.95 119.85 88.45

# gm device: six bands across the fingers, drains and sources in turn, so
# that no finger stripe carries more than a sixth of its current lengthwise;
# drains up on m3 to the GMD trunk, sources joined beside the device and out
# to R1 and R12 on the middle band
set finger_bottom [expr {[lookup M1 cy] - [lookup M1 w] / 2.0}]
set finger_top [expr {[lookup M1 cy] + [lookup M1 w] / 2.0}]
set pitch [expr {($finger_top - $finger_bottom) / 6.0}]
for {set k 0} {$k < 6} {incr k} {
    set y1 [expr {$finger_bottom + $k * $pitch + 0.16}]
    set y2 [expr {$finger_bottom + ($k + 1) * $pitch - 0.16}]
    if {$k % 2} {
        band M1 {0 2 4} $y1 $y2 112.4 119.4 0.3
    } else {
        band M1 {1 3} $y1 $y2 114.75 117.25 0.3
        rect via2 114.8 [expr {$y1 + 0.05}] 117.2 [expr {$y2 - 0.05}]
    }
    if {$k == 0} {set low $y1}
    if {$k == 1} {set join_low $y1}
    if {$k == 3} {set source_low $y1; set source_high $y2}
}
rect m2 112.4 $join_low 113.9 $y2
rect m2 117.95 $join_low 119.4 $y2
rect m2 105.6 $source_low 126.4 $source_high
rect m3 114.6 $low 117.4 49.2
rect m3 101.9 47.6 117.4 49.2
set x [column M1 2]
set stripe_current [expr {$gm_current / $gm_fingers * 2}]
carry gm_stripe [expr {$stripe_current / 6}] m1 [expr {$x - 0.15}] $finger_bottom [expr {$x + 0.15}] $finger_top
carry gm_band [expr {$stripe_current / 3}] via1 [expr {$x - 0.13}] [expr {$source_low + 0.05}] [expr {$x + 0.13}] [expr {$source_high - 0.05}]
carry gm_band [expr {$gm_current / 3}] m2 112.4 $source_low 119.4 $source_high
carry gm_drain_band [expr {$gm_current / 3}] via2 114.8 [expr {$low + 0.05}] 117.2 [expr {$low + $pitch - 0.37}]
carry gm_source_join [expr {$gm_current / 3}] m2 112.4 $join_low 113.9 $y2
carry gmd_route $gm_current m3 101.9 47.6 117.4 49.2

# R1 and R12: SRC heads on the middle band, VSS heads straight down to the rail on m1
foreach name {R1 R12} {
    set x [lookup $name cx]
    rect via1 [expr {$x - 2.6}] [expr {$source_low + 0.14}] [expr {$x + 2.6}] [expr {$source_high - 0.11}]
    rect m1 [expr {$x - 2.5}] 0.5 [expr {$x + 2.5}] 37.0
}
set x [lookup R1 cx]
carry degeneration_head [expr {$gm_current / 2}] via1 [expr {$x - 2.6}] [expr {$source_low + 0.14}] [expr {$x + 2.6}] [expr {$source_high - 0.11}]
carry degeneration_ground [expr {$gm_current / 2}] m1 [expr {$x - 2.5}] 0.5 [expr {$x + 2.5}] 37.0

# M1's ring to R12's ground drop
ring M1 r
rect m1 117.5 32.5 121.2 33.1

# gate: C1's plate up to the bars, R2 from GREF over the top
gatebar M1 b 113.05
gatebar M1 t 113.05
rect m1 113.05 30.3 113.35 50.0
rect m1 113.05 49.6 128.625 50.0
lassign [head R2 0 b] x y
via $x 29.2
rect m3 112.9 25.0 113.5 30.3
rect m2 112.9 29.95 113.5 30.85
rect via2 113.06 29.96 113.34 30.24
rect via1 113.07 30.47 113.33 30.73

# LNAOUT on m4 into C1's top plate
rect m4 114 0 118 4.5
box 114um 0um 118um 2um
label LNAOUT c m4

# reference caps: plates to the rail, top plates onto the bias bus
foreach {x xi y} {140 137.75 29.2 164 165.75 27.2} {
    rect m3 [expr {$x - 5}] 0 [expr {$x + 5}] 3.6
    rect via2 [expr {$x - 4.8}] 0.3 [expr {$x + 4.8}] 1.7
    rect m4 [expr {$xi - 0.75}] 23.0 [expr {$xi + 0.75}] 25.8
    rect m3 [expr {$xi - 0.75}] 24.9 [expr {$xi + 0.75}] [expr {$y + 0.3}]
    rect via3 [expr {$xi - 0.16}] 25.2 [expr {$xi + 0.16}] 25.52
    rect via2 [expr {$xi - 0.14}] [expr {$y - 0.14}] [expr {$xi + 0.14}] [expr {$y + 0.14}]
}

# C3: PREF top plate onto the bus, VDD tab to the trunk
rect m4 158 26.4 159.5 30
rect m4 158 26.4 163.4 27.4
rect m3 162.4 26.4 163.4 28.9
rect via3 162.74 26.74 163.06 27.06
rect via2 162.76 28.06 163.04 28.34
rect m4 161.43 44 182 46

# gm replica M2 and R3
strap M2 32.55 32.85 {0} 165.6 172.3
strap M2 33.15 33.45 {1} 164.2 166.4
gatebar M2 b 164.25
gatebar M2 t 165.6 166.4
rect m1 164.25 29.0 164.55 33.6
rect via1 164.27 33.17 164.53 33.43
rect via1 164.27 29.07 164.53 29.33
rect m2 171.7 29.75 172.3 32.85
lassign [head R3 0 b] x y
rect via1 [expr {$x - 0.13}] 29.97 [expr {$x + 0.13}] 30.23
lassign [head R3 0 t] x y
via $x $y
rect m2 171.5 [expr {$y - 0.25}] 185 [expr {$y + 0.25}]
rect via2 183.3 [expr {$y - 0.14}] 184.7 [expr {$y + 0.14}]

# sinks M12: COM strap shared with the pair, VSS down to its own line, IREF from the bias bus
set odd {}
set even {}
for {set i 0} {$i <= [lookup M12 nf]} {incr i} {if {$i % 2} {lappend odd $i} else {lappend even $i}}
strap M12 87.8 88.6 $odd 104.8 137
strap M12 89.1 89.9 $even 104.8 124.75
ring M12 r
rect via1 124.34 89.37 124.6 89.63
rect m3 106.0 82.9 109.0 89.9
rect via2 106.05 89.15 108.95 89.85
rect via2 106.05 82.95 108.95 83.85
rect m2 105.8 82.9 185 83.9
rect m2 183.1 82.4 185 84.4
rect via2 183.2 82.5 184.8 84.3
gatebar M12 b 104.1
gatebar M12 t [expr {[column M12 0.5] - 0.145}]
rect m1 104.1 85.75 104.4 87.55
via 104.25 86.0
rect m2 104.0 85.8 104.55 86.2
set x [column M12 1]
carry sink_stripe [expr {$sink_current / [lookup M12 nf] * 2}] via1 [expr {$x - 0.13}] 88.07 [expr {$x + 0.13}] 88.33
carry sink_common $sink_current m2 104.8 87.8 137 88.6
carry sink_ground $sink_current m2 104.8 89.1 124.75 89.9
carry sink_ground $sink_current via2 106.05 89.15 108.95 89.85
carry sink_ground $sink_current via2 106.05 82.95 108.95 83.85
carry sink_ground_line $sink_current m2 105.8 82.9 185 83.9
carry sink_ground_trunk $sink_current via2 183.2 82.5 184.8 84.3
rect m3 104.0 27.0 104.8 46.5
rect m3 104.0 50.3 104.8 86.2
rect m4 104.0 46.0 104.8 50.8
rect via3 104.1 46.05 104.7 46.45
rect via3 104.1 50.35 104.7 50.75
rect via2 104.26 27.06 104.54 27.34
rect via2 104.26 85.86 104.54 86.14

# switch pair: dummy, then pairs A B B A A B B A, then dummy, all on one COM diffusion
# A is M8 (GATEP, OUTP), B is M9 (GATEN, OUTN); each pair shares its drain strip
# each dummy's gate is tied to the COM strips on both its sides, so that LVS drops it as shorted
set com {0 1 3 5 7 9 11 13 15 17 18}
strap Mpair 87.8 88.6 $com 112 137
strap Mpair 89.6 90.4 {2 8 10 16} 127.5 136.5
strap Mpair 91.4 92.2 {4 6 12 14} 127.5 136.5
ring Mpair l
ring Mpair r
rect m1 124.4 92.3 127.2 92.7
set gate {}
foreach p {A B B A A B B A} {lappend gate $p $p}
set gate [concat D $gate D]
set ytop [expr {90 + [lookup Mpair pad]}]
set ybot [expr {90 - [lookup Mpair pad]}]
for {set k 0} {$k < 18} {incr k} {
    set x [column Mpair [expr {$k + 0.5}]]
    set g [lindex $gate $k]
    if {$k % 2} {
        set y $ytop
        set bus [expr {$g eq "A" ? 94.3 : 95.2}]
    } else {
        set y $ybot
        set bus [expr {$g eq "A" ? 86.1 : 85.2}]
    }
    if {$g eq "D"} {
        set x1 [expr {[column Mpair $k] - 0.115}]
        set x2 [expr {[column Mpair [expr {$k + 1}]] + 0.115}]
        if {$k % 2} {rect m1 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.115}]} else {rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.4}]}
        continue
    }
    if {$k % 2} {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$bus + 0.2}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$bus - 0.2}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$bus - 0.13}] [expr {$x + 0.13}] [expr {$bus + 0.13}]
}
foreach y {94.3 95.2 86.1 85.2} {rect m2 127.2 [expr {$y - 0.2}] 136.8 [expr {$y + 0.2}]}

# gates up to C5 and C6, drains down to the loads, mirrored about the switch axis
rect m3 127.3 85.9 127.9 110.5
rect via2 127.46 85.96 127.74 86.24
rect via2 127.46 94.16 127.74 94.44
rect m3 136.1 85.0 136.7 110.5
rect via2 136.26 85.06 136.54 85.34
rect via2 136.26 95.06 136.54 95.34
rect m3 128.7 62.4 129.3 90.4
rect m3 128.3 89.6 129.5 90.4
rect via2 128.35 89.65 129.45 90.35
rect m3 134.7 62.4 135.3 92.2
rect m3 134.5 91.4 135.7 92.2
rect via2 134.55 91.45 135.65 92.15
set x [column Mpair 2]
carry switch_stripe [expr {$switch_current / 4}] via1 [expr {$x - 0.13}] 89.87 [expr {$x + 0.13}] 90.13
carry switch_drain $switch_current m2 127.5 89.6 136.5 90.4
carry switch_drain $switch_current via2 128.35 89.65 129.45 90.35
carry switch_drain $switch_current m3 128.7 62.4 129.3 90.4

# replica: M6 from PREF, M7 diode, R5 to VSS
gatebar M6 b 145.1
gatebar M6 t 145.1
rect m1 145.1 86.2 145.4 [expr {[lookup M6 cy] + [lookup M6 pad] + 0.115}]
rect via1 145.12 86.27 145.38 86.53
rect m2 145.0 86.2 177.3 86.6
rect m3 176.5 28.0 177.3 86.6
rect via2 176.76 28.06 177.04 28.34
rect via2 176.76 86.26 177.04 86.54
strap M6 88.3 88.9 {0 2 4 6} 145.6 [expr {[column M6 6] + 0.3}]
strap M6 90.6 91.2 {1 3 5} [expr {[column M6 1] - 0.3}] 154.3
rect m2 145.6 88.3 146.0 97.6
ring M6 t
set y [expr {[lookup M6 cy] + [lookup M6 hh]}]
rect m2 145.6 [expr {$y - 0.18}] 146.9 [expr {$y + 0.18}]
rect via1 146.5 [expr {$y - 0.13}] 146.76 [expr {$y + 0.13}]
rect m2 145.6 97.0 182 97.6
rect m3 180.2 96.8 181.8 97.8
rect via2 180.86 97.16 181.14 97.44
rect via3 180.84 97.14 181.16 97.46
strap M7 91.1 91.7 {0} 152.2 154.3
strap M7 88.3 88.9 {1} 154.0 156.5
gatebar M7 b 152.26
gatebar M7 t 153.6 154.4
rect m1 152.26 87.61 152.56 91.7
rect via1 152.28 91.27 152.54 91.53
lassign [head R5 0 t] x y
rect m2 155.9 88.3 156.5 [expr {$y + 0.3}]
rect m2 155.9 [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
via $x $y
lassign [head R5 0 b] x y
via $x $y
rect m2 [expr {$x - 0.3}] 83.3 [expr {$x + 0.3}] [expr {$y + 0.3}]

# SWBIAS up to R6, R7 and C4
rect m3 152.7 90.6 153.3 129.8
rect via2 152.86 90.76 153.14 91.04
rect m2 107.7 129.2 161 129.8
rect via2 152.86 129.36 153.14 129.64
foreach name {R6 R7} {
    lassign [head $name 0 t] x y
    via $x $y
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] 129.8
}
rect m4 160 126 161 130.2
rect m3 159.8 128.7 161.2 130.2
rect via3 160.34 129.7 160.66 130.02
rect via2 160.36 129.36 160.64 129.64

# R6 and R7 onto the C5 and C6 plates
foreach {name xp} {R6 113.9 R7 150.3} {
    lassign [head $name 0 b] x y
    via $x $y
    rect m2 [expr {min($x, $xp) - 0.3}] [expr {$y - 0.3}] [expr {max($x, $xp) + 0.3}] [expr {$y + 0.3}]
    rect m3 [expr {$xp - 0.5}] [expr {$y - 0.3}] [expr {$xp + 0.5}] 110.5
    rect via2 [expr {$xp - 0.14}] [expr {$y - 0.14}] [expr {$xp + 0.14}] [expr {$y + 0.14}]
}

# C4 plate to the VSS trunk
rect m3 177.5 110 185 112

# LO pair on m4 from the top edge into C5 and C6
rect m4 120.5 125 123.5 136
rect m4 140.5 125 143.5 136
box 120.5um 134um 123.5um 136um
label LOP c m4
box 140.5um 134um 143.5um 136um
label LON c m4

# loads: tops of dummy, R8, R9, R9, R8, dummy on VDD, OUTP, VDD, OUTN, VDD, VDD; halves joined at the bottom
foreach {name net} {Rl_0 vdd R8_0 outp R9_0 vdd R9_1 outn R8_1 vdd Rl_1 vdd} {
    lassign [head $name 0 t] x y
    if {$net eq "vdd"} {
        rect m1 [expr {$x - 1.2}] $y [expr {$x + 1.2}] 65.6
        rect via1 [expr {$x - 1.1}] 64.7 [expr {$x + 1.1}] 65.5
    } else {
        set xo [expr {$net eq "outp" ? 129.0 : 135.0}]
        rect via1 [expr {$x - 1.1}] [expr {$y - 0.6}] [expr {$x + 1.1}] [expr {$y + 0.6}]
        rect m2 [expr {min($x, $xo) - 1.2}] [expr {$y - 0.7}] [expr {max($x, $xo) + 0.6}] [expr {$y + 0.7}]
        rect m3 [expr {$xo - 0.6}] [expr {$y - 0.7}] [expr {$xo + 0.6}] [expr {$y + 0.7}]
        rect via2 [expr {$xo - 0.55}] [expr {$y - 0.65}] [expr {$xo + 0.55}] [expr {$y + 0.65}]
    }
}
foreach name {Rl_0 Rl_1} {
    set x [lookup $name cx]
    rect m1 [expr {$x - 0.3}] [lindex [head $name 0 b] 1] [expr {$x + 0.3}] [lindex [head $name 0 t] 1]
}
set yb [lindex [head R9_0 0 b] 1]
rect m1 [lookup R9_0 cx] [expr {$yb - 0.5}] [lookup R9_1 cx] [expr {$yb + 0.5}]
foreach name {R8_0 R8_1} {
    set x [lookup $name cx]
    rect via1 [expr {$x - 1.1}] [expr {$yb - 0.4}] [expr {$x + 1.1}] [expr {$yb + 0.4}]
}
rect m2 [expr {[lookup R8_0 cx] - 1.2}] [expr {$yb - 0.5}] [expr {[lookup R8_1 cx] + 1.2}] [expr {$yb + 0.5}]
rect m2 110 64.6 182 65.6
rect m2 180.2 63.6 181.8 65.6
rect m3 180.2 63.6 181.8 65.6
rect via2 180.3 63.7 181.7 65.5
rect via3 180.3 63.7 181.7 65.5
lassign [head R8_0 0 t] x y
carry load_output $switch_current via1 [expr {$x - 1.1}] [expr {$y - 0.6}] [expr {$x + 1.1}] [expr {$y + 0.6}]
carry load_output $switch_current via2 128.45 [expr {$y - 0.65}] 129.55 [expr {$y + 0.65}]
set x [lookup R9_0 cx]
carry load_supply $switch_current via1 [expr {$x - 1.1}] 64.7 [expr {$x + 1.1}] 65.5
carry load_middle $switch_current via1 [expr {$x - 1.1}] [expr {$yb - 0.4}] [expr {$x + 1.1}] [expr {$yb + 0.4}]
carry load_middle $switch_current m1 [lookup R9_0 cx] [expr {$yb - 0.5}] [lookup R9_1 cx] [expr {$yb + 0.5}]
carry load_supply_line [expr {2 * $switch_current}] m2 110 64.6 182 65.6
carry load_supply_line [expr {2 * $switch_current}] via2 180.3 63.7 181.7 65.5
carry load_supply_line [expr {2 * $switch_current}] via3 180.3 63.7 181.7 65.5

# second pole: C7 and C8 on OUTP and OUTN, R10 and R11 out to IFMP and IFMN, C9 across
# R10 and R11 carry the bleed currents, so their heads take via arrays
foreach {xo xa name xs} {129.0 119.5 R10 111 135.0 144.6 R11 153} {
    rect m3 [expr {min($xo, $xa) - 0.3}] 75.0 [expr {max($xo, $xa) + 0.3}] 76.0
    lassign [head $name 0 t] xr y
    rect via1 [expr {$xr - 0.6}] [expr {$y - 0.6}] [expr {$xr + 0.6}] [expr {$y + 0.6}]
    rect m2 [expr {$xr - 0.65}] [expr {$y - 0.7}] [expr {$xr + 0.65}] 76.0
    rect via2 [expr {$xr - 0.6}] 75.05 [expr {$xr + 0.6}] 75.95
    rect m4 [expr {$xs - 1}] 64.5 [expr {$xs + 1}] 68.3
    rect m3 [expr {$xs - 0.7}] 64.6 [expr {$xs + 0.7}] 65.6
    rect via3 [expr {$xs - 0.5}] 64.7 [expr {$xs + 0.5}] 65.5
    rect via2 [expr {$xs - 0.5}] 64.7 [expr {$xs + 0.5}] 65.5
}
lassign [head R10 0 t] x y
carry pole_resistor $bleed_current via1 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
carry pole_resistor $bleed_current via2 [expr {$x - 0.6}] 75.05 [expr {$x + 0.6}] 75.95
rect via1 123.4 69.25 124.6 69.95
rect m2 123.4 69.2 185 70.0
rect m3 161.2 68.5 161.9 70.2
rect via2 161.41 69.46 161.69 69.74
rect via3 161.39 68.7 161.71 69.02
rect m4 161.2 68.5 163.8 69.2
box 184um 69.2um 185um 70um
label IFMP c m2
rect via1 139.4 68.45 140.6 68.85
rect m2 139.3 66.4 140.7 68.9
rect m2 139.3 66.4 185 67.0
rect m3 165 66.2 170 68.0
rect via2 167.36 66.56 167.64 66.84
box 184um 66.4um 185um 67um
label IFMN c m2
carry pole_resistor $bleed_current via1 123.4 69.25 124.6 69.95
carry pole_resistor $bleed_current via1 139.4 68.45 140.6 68.85
carry bleed_drain_line $bleed_current m2 139.3 66.4 185 67.0

# bleeds: sources on the bottom band out to the VDD trunk, drains on the top
# band and up across the supply line on m3, gates to the BLEED port on the
# right edge, rings tied to the source band on both sides
set source {}
set drain {}
for {set i 0} {$i <= $bleed_fingers} {incr i} {
    if {$i % 2} {lappend drain $i} else {lappend source $i}
}
foreach name {MB2 MB1} {
    band $name $source 52.2 55.9 [expr {[column $name 0] - 0.3}] [expr {[column $name $bleed_fingers] + 0.3}]
    band $name $drain 56.2 61.8 [expr {[column $name 1] - 0.3}] [expr {[column $name [expr {$bleed_fingers - 1}]] + 0.3}]
    foreach side {-1 1} {
        set x [expr {[lookup $name cx] + $side * [lookup $name hw]}]
        rect via1 [expr {$x - 0.13}] 52.3 [expr {$x + 0.13}] 55.75
    }
    gatebar $name b [expr {[column $name 0.5] - 0.145}]
    gatebar $name t [expr {[column $name 0.5] - 0.145}]
    set x [column $name [expr {$bleed_fingers - 1.5}]]
    foreach y {51.68 62.32} {
        rect m1 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}
rect m2 148.6 52.2 182 55.9
rect m3 180.2 52.15 181.8 55.9
rect via2 180.3 52.25 181.7 55.8
rect via3 180.3 52.25 181.7 55.8
rect m3 157.5 56.2 158.7 67.0
rect via2 157.55 56.3 158.65 61.75
rect via2 157.55 66.45 158.65 66.95
rect m3 173.35 56.2 174.25 70.2
rect via2 173.4 56.3 174.2 61.7
rect via2 173.4 69.25 174.2 69.95
set x [column MB2 [expr {$bleed_fingers - 1.5}]]
foreach {y1 y2} {51.44 51.87 62.12 62.52} {
    set y [expr {($y1 + $y2) / 2.0}]
    via 175.95 $y
    rect m2 [expr {$x - 0.2}] $y1 176.1 $y2
}
rect m1 175.8 51.4 176.1 62.6
rect m2 175.82 51.44 185 51.87
box 184um 51.44um 185um 51.87um
label BLEED c m2
set x [column MB1 2]
carry bleed_stripe [expr {2 * $bleed_current / $bleed_fingers}] via1 [expr {$x - 0.13}] 52.2 [expr {$x + 0.13}] 55.85
set x [expr {[lookup MB1 cx] + [lookup MB1 hw]}]
carry bleed_source [expr {2 * $bleed_current}] m2 $x 52.2 182 55.9
carry bleed_source [expr {2 * $bleed_current}] via2 180.3 52.25 181.7 55.8
carry bleed_source [expr {2 * $bleed_current}] via3 180.3 52.25 181.7 55.8
carry bleed_drain $bleed_current m2 [expr {[column MB2 1] - 0.3}] 56.2 [expr {[column MB2 [expr {$bleed_fingers - 1}]] + 0.3}] 61.8
carry bleed_drain $bleed_current via2 157.55 66.45 158.65 66.95
carry bleed_drain $bleed_current m3 157.5 56.2 158.7 67.0

# labelled rails
box -4um 0um 0um 2um
label VSS c m2
box -4um 134um 0um 136um
label VDD c m2

select top cell
writeall force
gds write ../mixer.gds
quit -noprompt
