# work in the build folder, so no stale .mag from an earlier run is loaded
cd build/layout
file delete {*}[glob -nocomplain *.mag]
drc off
units microns
load lna

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# metal from layer `from` up to `to` with the vias between, inset so each
# via keeps its enclosure
proc stack {x0 y0 x1 y1 from to} {
    set metals {m1 m2 m3 m4}
    set vias {via1 via2 via3}
    for {set i [expr {$from - 1}]} {$i < $to} {incr i} {
        rect [lindex $metals $i] $x0 $y0 $x1 $y1
    }
    for {set i [expr {$from - 1}]} {$i < $to - 1} {incr i} {
        rect [lindex $vias $i] [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] \
            [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    }
}

proc place {x y args} {
    set name [lindex $args 1]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell {*}$args
    select cell $name
    set b [box values]
    move e [grid [expr {$x - [lindex $b 0]}]]um
    move n [grid [expr {$y - [lindex $b 1]}]]um
    select clear
}

# via1 on the source and drain stripes of a device of `fingers` at (x, y):
# even stripes over the span `even` above y, odd ones over `odd`
proc stripes {x y fingers even odd} {
    for {set k 0} {$k <= $fingers} {incr k} {
        set xc [expr {$x + 0.835 + 0.48 * $k}]
        lassign [expr {$k % 2 ? $odd : $even}] low high
        set low [expr {$y + $low}]
        set high [expr {$y + $high}]
        rect m1 [expr {$xc - 0.13}] [expr {$low - 0.03}] [expr {$xc + 0.13}] [expr {$high + 0.03}]
        rect via1 [expr {$xc - 0.13}] $low [expr {$xc + 0.13}] $high
    }
}

proc tag {name layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
}

# kit figures: poly sheet and licon resistance from the typical extraction
# style of the kit's Magic technology file, metal 2 thickness from the kit's
# process stack
set poly_sheet 48.2
set poly_contact 152.0
set metal2_thickness 0.36e-6

# M1, 40 fingers of 10 um, gate contacted at both finger ends. Below L 0.26 um
# the generator contacts each finger at one end only, so min_allc 0 and no
# contacts are asked of it and the bars below contact every finger twice.
set finger_width 10.0
set gate_length 0.15
set fingers 40
set finger_pitch 0.48
set bx 84.0
set by 3.0
place $bx $by sky130::sky130_fd_pr__nfet_01v8 xm1 w $finger_width l $gate_length \
    nf $fingers guard 0 topc 0 botc 0 min_allc 0
set gate_left [expr {$bx + 0.31}]
set gate_right [expr {$bx + 0.31 + $finger_pitch * ($fingers - 1) + $gate_length}]

# gate bars below and above the fingers
foreach {poly_low poly_high cut_low cut_high} [list \
        [expr {$by - 0.31}] [expr {$by + 0.055}] [expr {$by - 0.23}] [expr {$by - 0.06}] \
        [expr {$by + 10.205}] [expr {$by + 10.57}] [expr {$by + 10.32}] [expr {$by + 10.49}]] {
    rect poly [expr {$gate_left - 0.1}] $poly_low [expr {$gate_right + 0.1}] $poly_high
    rect pc $gate_left $cut_low $gate_right $cut_high
    rect li [expr {$gate_left - 0.1}] $cut_low [expr {$gate_right + 0.1}] $cut_high
    rect mcon [expr {$gate_left + 0.1}] $cut_low [expr {$gate_right - 0.1}] $cut_high
    rect m1 [expr {$bx - 2.0}] [expr {$cut_low - 0.03}] $gate_right [expr {$cut_high + 0.03}]
}
set gate_bottom [expr {$by - 0.26}]
set gate_top [expr {$by + 10.52}]
rect m1 [expr {$bx - 2.0}] $gate_bottom [expr {$bx - 1.1}] $gate_top

# source and drain straps: even stripes to SRC below, odd stripes to the
# cascode node above
set source_top [expr {$by + 4.9}]
set drain_bottom [expr {$by + 5.3}]
for {set k 0} {$k <= $fingers} {incr k} {
    set xc [expr {$bx + 0.145 + $finger_pitch * $k}]
    if {$k % 2 == 0} {
        rect m1 [expr {$xc - 0.13}] [expr {$by + 0.27}] [expr {$xc + 0.13}] [expr {$source_top - 0.02}]
        rect via1 [expr {$xc - 0.13}] [expr {$by + 0.3}] [expr {$xc + 0.13}] [expr {$source_top - 0.05}]
    } else {
        rect m1 [expr {$xc - 0.13}] [expr {$drain_bottom + 0.02}] [expr {$xc + 0.13}] [expr {$by + 9.98}]
        rect via1 [expr {$xc - 0.13}] [expr {$drain_bottom + 0.05}] [expr {$xc + 0.13}] [expr {$by + 9.95}]
    }
}

# SRC strap, wide and short down to the cell edge for the Ls bond pad
set strap_width [expr {$fingers * $finger_pitch + 0.29}]
set strap_length $source_top
rect m2 $bx 0 [expr {$bx + $strap_width}] $source_top
tag SRC m2 $bx 0 [expr {$bx + $strap_width}] 1.0

# M2 cascode above M1, W 200 as one device
set cx 88.1
set cy 14.2
place $cx $cy sky130::sky130_fd_pr__nfet_01v8 xm2 w 10 l 0.15 nf 20 guard 1
rect m1 [expr {$cx + 0.93}] [expr {$cy + 0.66}] [expr {$cx + 12.5}] [expr {$cy + 0.89}]
rect m1 [expr {$cx + 0.93}] [expr {$cy + 11.21}] [expr {$cx + 12.5}] [expr {$cy + 11.44}]
rect m1 [expr {$cx + 11.8}] [expr {$cy + 0.66}] [expr {$cx + 12.5}] [expr {$cy + 11.44}]
stripes $cx $cy 20 {1.3 5.8} {6.25 10.8}

# cascode node between the two
rect m2 $bx $drain_bottom [expr {$bx + $strap_width}] [expr {$by + 10.8}]
rect m2 [expr {$cx + 0.6}] [expr {$by + 10.8}] [expr {$cx + 10.9}] [expr {$cy + 5.85}]

# loads, three 5.73 um strips in parallel
set lx 84.0
set ly 27.5
set load_length 1.66
set lt [expr {$ly + $load_length - 0.9}]
place $lx $ly sky130::sky130_fd_pr__res_high_po_5p73 xrload w 5.73 l $load_length nx 3
foreach offset {0.85 7.06 13.27} {
    set x0 [expr {$lx + $offset}]
    rect via1 [expr {$x0 + 0.1}] [expr {$ly + 0.99}] [expr {$x0 + 5.59}] [expr {$ly + 2.835}]
    rect via1 [expr {$x0 + 0.1}] [expr {$lt + 3.885}] [expr {$x0 + 5.59}] [expr {$lt + 5.73}]
}

# GAIN_HI shunt in its own n-well, 40 fingers: drains on the 20 odd stripes
# to LNAOUT below, sources on the even ones to VDD above
set px 106.0
set py 23.5
set shunt_fingers 40
set shunt_edge [expr {$px + 0.48 * $shunt_fingers + 1.67}]
place $px $py sky130::sky130_fd_pr__pfet_01v8 xmlow w 10 l 0.15 nf $shunt_fingers guard 1
rect m1 [expr {$px + 0.93}] [expr {$py + 0.66}] [expr {$shunt_edge + 1.23}] [expr {$py + 0.89}]
rect m1 [expr {$px + 0.93}] [expr {$py + 11.3}] [expr {$shunt_edge + 1.23}] [expr {$py + 11.53}]
rect m1 [expr {$shunt_edge + 0.53}] [expr {$py + 0.66}] [expr {$shunt_edge + 1.23}] [expr {$py + 11.53}]
tag GAIN_HI m1 [expr {$shunt_edge + 0.53}] [expr {$py + 5}] [expr {$shunt_edge + 1.23}] [expr {$py + 6}]
stripes $px $py $shunt_fingers {6.3 10.85} {1.35 5.8}

# well tie: contacts and metal on the left, bottom and top of the ring, and on
# its right side between the two gate bars that cross it
set ring_left [expr {$px + 0.265}]
set ring_right [expr {$shunt_edge - 0.265}]
set ring_bottom [expr {$py + 0.265}]
set ring_top [expr {$py + 11.925}]
rect mcon [expr {$ring_left - 0.085}] [expr {$ring_bottom + 0.4}] [expr {$ring_left + 0.085}] [expr {$ring_top - 0.4}]
rect m1 [expr {$ring_left - 0.145}] [expr {$ring_bottom - 0.145}] [expr {$ring_left + 0.145}] [expr {$ring_top + 0.145}]
rect mcon [expr {$ring_left + 0.4}] [expr {$ring_bottom - 0.085}] [expr {$ring_right - 0.4}] [expr {$ring_bottom + 0.085}]
rect m1 [expr {$ring_left - 0.145}] [expr {$ring_bottom - 0.145}] [expr {$ring_right + 0.145}] [expr {$ring_bottom + 0.145}]
rect mcon [expr {$ring_left + 0.4}] [expr {$ring_top - 0.085}] [expr {$ring_right - 0.4}] [expr {$ring_top + 0.085}]
rect m1 [expr {$ring_left - 0.145}] [expr {$ring_top - 0.145}] [expr {$ring_right + 0.145}] [expr {$ring_top + 0.175}]
rect via1 [expr {$ring_left + 0.4}] [expr {$ring_top - 0.115}] [expr {$ring_right - 0.4}] [expr {$ring_top + 0.145}]
rect mcon [expr {$ring_right - 0.085}] [expr {$py + 1.3}] [expr {$ring_right + 0.085}] [expr {$py + 10.9}]
rect m1 [expr {$ring_right - 0.16}] [expr {$py + 1.1}] [expr {$ring_right + 0.16}] [expr {$py + 11.1}]
rect via1 [expr {$ring_right - 0.13}] [expr {$py + 6.5}] [expr {$ring_right + 0.13}] [expr {$py + 10.9}]

# LNAOUT: M2 drains, load bottoms, shunt drains. At low gain the shunt feeds
# 8.8 mA into M2 (ss_hot_lowrc), so its strap is 6.5 um of metal 2, good for
# 10.9 mA at 105 C, and every drain stripe has its own column of vias.
rect m2 [expr {$cx + 0.6}] [expr {$cy + 6.15}] [expr {$lx + 19.0}] [expr {$ly + 3.0}]
rect m2 [expr {$lx + 0.7}] [expr {$ly + 0.8}] [expr {$lx + 19.0}] [expr {$ly + 3.0}]
rect m2 [expr {$cx + 0.6}] [expr {$py - 0.6}] [expr {$ring_right - 0.6}] [expr {$py + 5.9}]
tag LNAOUT m2 [expr {$px + 1}] [expr {$py + 2}] [expr {$px + 10}] [expr {$py + 5}]

# VDD: load tops, then the shunt sources and well straight up to the supply
# bus on their own metal 4 strap
rect m2 [expr {$lx + 0.7}] [expr {$lt + 3.7}] [expr {$px + 1.0}] [expr {$lt + 5.9}]
stack [expr {$px + 0.6}] [expr {$py + 6.2}] [expr {$ring_right + 0.35}] [expr {$py + 12.2}] 2 4
rect m4 [expr {$px + 6.0}] [expr {$py + 6.2}] [expr {$px + 14.0}] 76.0
stack 90.0 [expr {$lt + 3.7}] 98.0 [expr {$lt + 5.9}] 2 4
rect m4 90.0 [expr {$lt + 3.7}] 98.0 76.0

# feedback resistor from LNAOUT to the feedback capacitor
set rfx 72.5
set rfy 12.0
place $rfx $rfy sky130::sky130_fd_pr__res_high_po_1p41 xrf w 1.41 l 12
stack [expr {$rfx + 0.88}] [expr {$rfy + 0.86}] [expr {$rfx + 2.19}] [expr {$rfy + 2.965}] 1 4
rect via1 [expr {$rfx + 0.95}] [expr {$rfy + 14.925}] [expr {$rfx + 2.12}] [expr {$rfy + 16.89}]
rect m2 [expr {$rfx + 0.85}] [expr {$rfy + 14.8}] [expr {$lx + 1.5}] [expr {$ly + 1.5}]
rect m2 [expr {$rfx + 0.85}] [expr {$ly + 0.8}] [expr {$lx + 1.5}] [expr {$ly + 3.0}]

# input and feedback capacitors
place 0 4.0 sky130::sky130_fd_pr__cap_mim_m3_1 xcin w 30 l 30 nx 1 ny 2
tag RFG m4 0.5 20.0 3.0 40.0
place 38.0 12.0 sky130::sky130_fd_pr__cap_mim_m3_1 xcf w 30 l 30
select cell xcf
sideways
select clear
rect m4 66.0 [expr {$rfy + 0.86}] [expr {$rfx + 2.19}] [expr {$rfy + 2.965}]

# gate route: Cin and Cf bottom plates to both M1 gate bars, kept narrow
# because every fF on the gate moves the input match
rect m3 0.6 4.6 [expr {$bx - 1.0}] 6.1
rect m3 56.0 4.6 58.0 12.5
stack [expr {$bx - 2.0}] 4.6 [expr {$bx - 1.1}] 6.1 1 3

# bias mirror, its resistor and filter capacitor beside M1
set rbx 105.0
set rby 2.0
set rbias_length 5
place $rbx $rby sky130::sky130_fd_pr__res_high_po_0p35 xrbias w 0.35 l $rbias_length nx 2
rect m1 $gate_right $gate_bottom [expr {$rbx + 1.13}] [expr {$by - 0.03}]
rect m1 [expr {$rbx + 0.88}] [expr {$rby + $rbias_length + 3.5}] [expr {$rbx + 1.96}] \
    [expr {$rby + $rbias_length + 4.5}]
set mx 110.0
set my 4.0
place $mx $my sky130::sky130_fd_pr__nfet_01v8 xmref w 2.45 l 0.15 nf 1 guard 1
rect m1 [expr {$mx + 0.72}] [expr {$my + 0.66}] [expr {$mx + 0.95}] [expr {$my + 1.1}]
rect m1 [expr {$mx + 0.8}] [expr {$my + 3.66}] [expr {$mx + 1.3}] [expr {$my + 3.89}]
rect m1 [expr {$rbx + 1.71}] [expr {$rby + 2.2}] [expr {$mx + 0.95}] [expr {$rby + 2.9}]
tag IREF m1 [expr {$rbx + 2.5}] [expr {$rby + 2.2}] [expr {$rbx + 3.5}] [expr {$rby + 2.9}]
rect m1 [expr {$mx + 1.16}] [expr {$my + 2.0}] [expr {$mx + 3.5}] [expr {$my + 2.5}]
rect mcon [expr {$mx + 1.76}] [expr {$my + 2.165}] [expr {$mx + 1.93}] [expr {$my + 2.335}]
rect m1 [expr {$mx + 3.0}] 0.4 [expr {$mx + 3.5}] [expr {$my + 2.5}]
place 116.0 2.0 sky130::sky130_fd_pr__cap_mim_m3_1 xcref w 20 l 20
stack 107.5 [expr {$rby + 2.2}] 108.5 [expr {$rby + 2.9}] 1 4
rect m4 107.5 [expr {$rby + 2.2}] 117.0 [expr {$rby + 2.9}]
stack 118.0 0.4 136.0 1.4 1 3
rect m3 118.0 0.4 136.0 2.5

# cascode bias divider and its capacitor
set dx 146.0
set dy 2.0
place $dx $dy sky130::sky130_fd_pr__res_high_po_0p35 xrbottom w 0.35 l 18 nx 4
place 152.0 $dy sky130::sky130_fd_pr__res_high_po_0p35 xrtop w 0.35 l 15
rect m1 [expr {$dx + 0.88}] [expr {$dy + 21.5}] [expr {$dx + 1.96}] [expr {$dy + 22.5}]
rect m1 [expr {$dx + 1.71}] [expr {$dy + 1.2}] [expr {$dx + 2.79}] [expr {$dy + 2.2}]
rect m1 [expr {$dx + 2.54}] [expr {$dy + 21.5}] [expr {$dx + 3.62}] [expr {$dy + 22.5}]
rect m1 [expr {$dx + 3.37}] 0.4 [expr {$dx + 3.62}] [expr {$dy + 1.5}]
rect m1 [expr {$dx + 0.845}] [expr {$dy + 1.0}] [expr {$dx + 1.165}] [expr {$dy + 2.6}]
rect via1 [expr {$dx + 0.875}] [expr {$dy + 1.0}] [expr {$dx + 1.135}] [expr {$dy + 2.6}]
rect m1 152.845 [expr {$dy + 1.0}] 153.165 [expr {$dy + 2.6}]
rect via1 152.875 [expr {$dy + 1.0}] 153.135 [expr {$dy + 2.6}]
rect m2 143.0 [expr {$dy + 0.9}] 154.0 [expr {$dy + 2.7}]
stack 153.2 [expr {$dy + 0.9}] 154.2 [expr {$dy + 2.7}] 2 4
rect m4 153.2 [expr {$dy + 0.9}] 161.0 [expr {$dy + 2.7}]
stack 152.6 [expr {$dy + 18.0}] 153.4 [expr {$dy + 19.9}] 1 4
rect m4 152.6 [expr {$dy + 18.0}] 153.4 76.0
place 160.0 2.0 sky130::sky130_fd_pr__cap_mim_m3_1 xccas w 30 l 30
stack 162.0 0.4 190.0 1.4 1 3
rect m3 162.0 0.4 190.0 2.5

# vcas to the M2 gate
rect m1 [expr {$cx + 11.8}] 18.5 143.8 19.2
stack 143.0 18.4 143.8 19.3 1 2
rect m2 143.0 [expr {$dy + 0.9}] 143.8 19.3

# ground bus along the bottom edge
rect m1 36.0 0.4 197.9 1.4
tag VSS m1 40.0 0.4 42.0 1.4
stack 194.0 0.4 197.9 1.4 1 3
rect m3 194.0 0.4 197.9 78.0

# supply decoupling, Cdec below and the damped Cdamp above
set row 77.0
place 0 $row sky130::sky130_fd_pr__cap_mim_m3_1 xcdec w 30 l 30 nx 6
set damp_row 119.0
place 0 $damp_row sky130::sky130_fd_pr__cap_mim_m3_1 xcdamp w 30 l 30 nx 6
foreach base [list $row $damp_row] {
    for {set unit 0} {$unit < 6} {incr unit} {
        set ux [expr {$unit * 33.06}]
        rect m4 [expr {$ux + 0.395}] [expr {$base + 29.9}] [expr {$ux + 30.005}] [expr {$base + 31.2}]
        if {$unit < 5} {
            rect m3 [expr {$ux + 31.8}] $base [expr {$ux + 33.1}] [expr {$base + 30.4}]
        }
    }
    rect m4 0.395 [expr {$base + 30.7}] 195.305 [expr {$base + 31.2}]
}
rect m4 10.0 [expr {$row + 31.0}] 20.0 [expr {$damp_row + 1.0}]

# supply bus between the core and the decoupling
rect m4 0.4 73.0 197.9 76.0
rect m4 10.0 75.0 20.0 [expr {$row + 1.0}]
tag VDD m4 1.0 73.0 5.0 76.0

# damping resistor between the two rows
set rdy 110.5
place 0 $rdy sky130::sky130_fd_pr__res_high_po_5p73 xrdamp w 5.73 l 1 nx 14
for {set unit 0} {$unit < 14} {incr unit} {
    set x0 [expr {0.85 + 6.21 * $unit}]
    stack [expr {$x0 + 0.1}] [expr {$rdy + 0.99}] [expr {$x0 + 5.59}] [expr {$rdy + 2.835}] 1 3
    stack [expr {$x0 + 0.1}] [expr {$rdy + 3.985}] [expr {$x0 + 5.59}] [expr {$rdy + 5.83}] 1 3
}
rect m3 0.5 [expr {$row + 30.0}] 87.5 [expr {$rdy + 2.835}]
rect m3 0.5 [expr {$rdy + 3.985}] 87.5 [expr {$damp_row + 1.0}]

# estimates from the drawn geometry
set contact_pitch 0.34
set contact_size 0.17
set contacts_per_bar [expr {int(($gate_right - $gate_left - $contact_size) / $contact_pitch + 1e-6) + 1}]
set finger_resistance [expr {$poly_sheet * ($finger_width / $gate_length) / 12.0}]
set gate_resistance [expr {$finger_resistance / $fingers \
    + $poly_contact / (2.0 * $contacts_per_bar)}]
puts [format "m1_gate_resistance_ohm = %.3f" $gate_resistance]

# partial self-inductance of a rectangular bar
set length [expr {$strap_length * 1e-6}]
set width [expr {$strap_width * 1e-6}]
set inductance [expr {2e-7 * $length * (log(2.0 * $length / ($width + $metal2_thickness)) \
    + 0.5 + ($width + $metal2_thickness) / (3.0 * $length))}]
puts [format "src_route_inductance_ph = %.3f" [expr {$inductance * 1e12}]]

select top cell
set bounds [box values]
puts "cell_size_um = [format %.2f [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] x [format %.2f [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]"

drc on
drc catchup
drc check
drc catchup
puts "magic_drc_count = [drc list count total]"

writeall force
gds write lna.gds
quit -noprompt
