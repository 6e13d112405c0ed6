# make runs this from build/layout, where the device cells are written beside aegcsa_feedback.mag

drc off
load aegcsa_feedback -force
catch {cellname delete (UNNAMED)}

source [file join [file dirname [info script]] procs.tcl]

# side of each of the four square plates in um, equal to W and L of CF and CF2A..C in the schematic
set mim_side 20.62

proc place {cell name x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [format %.3f $x]um [format %.3f $y]um
    identify $name
    select clear
}

# contact from a device's local interconnect stripe up to metal2
proc tie {x y} {
    paint_um viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint_um m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    via1 $x $y
}

proc pin {name layer x1 y1 x2 y2 index} {
    paint_um $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# device cells; the switch's stripes get no metal1 of their own, which would face the
# other net along every finger and add to Cf
set plate [device sky130_fd_pr__cap_mim_m3_1 w $mim_side l $mim_side]
set rf_cell [device sky130_fd_pr__pfet_01v8_lvt w 2 l 2 nf 1 guard 0 topc 0 botc 1]
set switch_n [device sky130_fd_pr__nfet_01v8_lvt w 10 l 0.15 nf 10 guard 0 topc 1 botc 0 viasrc 0 viadrn 0]
set switch_p [device sky130_fd_pr__pfet_01v8_lvt w 10 l 0.35 nf 10 guard 0 topc 0 botc 1 viasrc 0 viadrn 0]
set first_n [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]
set first_p [device sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1]
set second_n [device sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 1 botc 0]
set second_p [device sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 1 guard 0 topc 0 botc 1]

# plates as a 2 x 2 array, the left column mirrored, so that each plate has a plate
# on two sides and its own bottom-plate strip on the outer one; no dummies are needed.
# CF sits bottom left, nearest the switch and IN. The generator draws the plate 0.73 um
# left of its cell origin.
set gap 2.0
set offset [expr {($mim_side + $gap) / 2.0}]
set array_edge [expr {$mim_side + $gap / 2.0}]
foreach {name column row} {CF 0 0 CF2A 0 1 CF2B 1 1 CF2C 1 0} {
    set x [expr {$column ? $offset + 0.73 : -$offset - 0.73}]
    set y [expr {$row ? $offset : -$offset}]
    place $plate $name $x $y [expr {$column ? 0 : "h"}]
}

# OUT, one metal3 sheet under all four plates
set sheet_x [expr {$array_edge + 1.66}]
set sheet_y [expr {$array_edge + 0.2}]
paint_um m3 -$sheet_x -$sheet_y $sheet_x $sheet_y

# X2, top plates joined across the two gaps away from CF
set plate_edge [expr {$gap / 2.0 + 0.195}]
set bridge [expr {$array_edge - 3.5}]
paint_um m4 [expr {-$plate_edge - 0.5}] [expr {$bridge - 1.0}] [expr {$plate_edge + 0.5}] [expr {$bridge + 1.0}]
paint_um m4 [expr {$bridge - 1.0}] [expr {-$plate_edge - 0.5}] [expr {$bridge + 1.0}] [expr {$plate_edge + 0.5}]

# device row below the array: rf ring, IN, switch, X2, inverters
set y0 -29.1
set in_x -7.95
set x2_x 5.45
set stack_y -23.6
set switch_n_x -4.85
set switch_p_x 1.75
set first_x 7.4
set second_x 9.4
set rf_right -10.75
set rf_pitch 3.3
set row_right [expr {$second_x + 0.8}]

# IN and X2 leave their plates on metal4 and come down to metal2, the stacks 1.6 um
# clear of the plates for capm.11
foreach x [list $in_x $x2_x] {
    paint_um m4 [expr {$x - 0.3}] [expr {$stack_y - 0.35}] [expr {$x + 0.3}] [expr {-$array_edge + 0.5}]
    stack $x $stack_y 2 4
}

# switch, stripes alternating X2 (even, both outer ones) and IN (odd); metal2 bands
# cross the stripes, IN at 3.75 and -1.25 from the row centre, X2 at 1.25 and -3.75,
# so that the two nets never run side by side on metal
place $switch_n MSN $switch_n_x $y0
place $switch_p MSP $switch_p_x $y0
set band_in {3.75 -1.25}
set band_x2 {1.25 -3.75}
set stripes {}
for {set k 0} {$k <= 10} {incr k} {
    lappend stripes [expr {$switch_n_x - 2.4 + 0.48 * $k}] [expr {$k % 2}]
    lappend stripes [expr {$switch_p_x - 3.2 + 0.64 * $k}] [expr {$k % 2}]
}
foreach {x is_in} $stripes {
    foreach offset_y [expr {$is_in ? $band_in : $band_x2}] {
        tie $x [expr {$y0 + $offset_y}]
    }
}
set in_end [expr {$switch_p_x - 3.2 + 0.64 * 9 + 0.16}]
set x2_end [expr {$switch_n_x - 2.4 - 0.16}]
foreach offset_y $band_in {
    set y [expr {$y0 + $offset_y}]
    paint_um m2 [expr {$in_x - 0.15}] [expr {$y - 0.15}] $in_end [expr {$y + 0.15}]
}
foreach offset_y $band_x2 {
    set y [expr {$y0 + $offset_y}]
    paint_um m2 $x2_end [expr {$y - 0.15}] [expr {$x2_x + 0.2}] [expr {$y + 0.15}]
}

# IN spine down from its stack to the lower IN band, X2 spine down to the X2 line
set x2_line [expr {$y0 - 5.75}]
paint_um m2 [expr {$in_x - 0.15}] [expr {$y0 - 1.4}] [expr {$in_x + 0.15}] $stack_y
paint_um m2 [expr {$x2_x - 0.2}] [expr {$x2_line - 0.15}] [expr {$x2_x + 0.2}] $stack_y

# GL, gates of MSN on straps above and below, joined between the two devices
set join_x [expr {$switch_n_x + 2.9}]
paint_um m1 [expr {$switch_n_x - 2.305}] [expr {$y0 + 5.16}] [expr {$join_x + 0.15}] [expr {$y0 + 5.39}]
paint_um m1 [expr {$switch_n_x - 2.305}] [expr {$y0 - 5.39}] [expr {$join_x + 0.15}] [expr {$y0 - 5.16}]
paint_um m1 [expr {$join_x - 0.15}] [expr {$y0 - 5.39}] [expr {$join_x + 0.15}] [expr {$y0 + 5.39}]

# GLB, gates of MSP on one strap below
paint_um m1 [expr {$switch_p_x - 3.035}] [expr {$y0 - 5.255}] [expr {$switch_p_x + 3.035}] [expr {$y0 - 5.025}]

# inverters, nmos gates contacted above and pmos gates below, toward each other;
# the first has its drains on the left, the second on the right
set gate_n [expr {$y0 - 1.0}]
set gate_p [expr {$y0 + 0.48}]
set middle [expr {($gate_n + $gate_p) / 2.0}]
place $first_n MI1N $first_x [expr {$gate_n - 0.62}]
place $first_p MI1P $first_x [expr {$gate_p + 1.14}]
place $second_n MI2N $second_x [expr {$gate_n - 1.12}]
place $second_p MI2P $second_x [expr {$gate_p + 2.14}]
set drain_n [expr {$y0 - 1.75}]
set drain_p [expr {$y0 + 1.3}]
set rail_n [expr {$y0 - 6.4}]
set rail_p [expr {$y0 + 6.2}]
foreach x [list $first_x $second_x] {
    paint_um m1 [expr {$x - 0.145}] [expr {$gate_n - 0.085}] [expr {$x + 0.145}] [expr {$gate_p + 0.085}]
}
foreach {x side} [list $first_x 1 $second_x -1] {
    set source [expr {$x + $side * 0.22}]
    paint_um m1 [expr {$source - 0.115}] $rail_n [expr {$source + 0.115}] [expr {$y0 - 1.6}]
    paint_um m1 [expr {$source - 0.115}] [expr {$y0 + 2.0}] [expr {$source + 0.115}] $rail_p
    set drain [expr {$x - $side * 0.22}]
    via1 $drain $drain_n
    via1 $drain $drain_p
}

# GLB, first output across to the second gate
set first_out [expr {$first_x - 0.22}]
set second_out [expr {$second_x + 0.22}]
set link_x [expr {$second_x - 0.55}]
paint_um m2 $first_out [expr {$middle - 0.13}] $link_x [expr {$middle + 0.13}]
via1 $link_x $middle
paint_um m1 [expr {$link_x - 0.13}] [expr {$middle - 0.16}] $second_x [expr {$middle + 0.16}]

# switch gates on metal3, GLB below to the MSP strap and GL above to the MSN join
set glb_x [expr {$switch_p_x + 2.6}]
set glb_y [expr {$y0 - 5.14}]
set gl_y [expr {$y0 + 4.6}]
foreach {out gate_x gate_y} [list $first_out $glb_x $glb_y $second_out $join_x $gl_y] {
    paint_um m2 [expr {$out - 0.14}] [expr {min($gate_y, $drain_n)}] [expr {$out + 0.14}] [expr {max($gate_y, $drain_p)}]
    via2 $out $gate_y
    via1 $gate_x $gate_y
    via2 $gate_x $gate_y
    paint_um m3 $gate_x [expr {$gate_y - 0.15}] $out [expr {$gate_y + 0.15}]
}

# rf ring: MRF2C MRF2B MRF2A MRF from the left, stripes X2 OUT, OUT X2, X2 OUT, OUT IN
set rf_left [expr {$rf_right - 3 * $rf_pitch}]
set stripe_nets {X2 OUT OUT X2 X2 OUT OUT IN}
foreach name {MRF2C MRF2B MRF2A MRF} index {0 1 2 3} {
    set x [expr {$rf_left + $index * $rf_pitch}]
    place $rf_cell $name $x $y0
    foreach side {-1 1} net [lrange $stripe_nets [expr {2 * $index}] [expr {2 * $index + 1}]] {
        set sx [expr {$x + $side * 1.145}]
        switch $net {
            X2 {
                via1 $sx [expr {$y0 - 0.45}]
                paint_um m2 [expr {$sx - 0.15}] [expr {$x2_line - 0.15}] [expr {$sx + 0.15}] [expr {$y0 - 0.45}]
            }
            OUT {
                via1 $sx [expr {$y0 + 0.75}]
                via2 $sx [expr {$y0 + 0.75}]
                paint_um m3 [expr {$sx - 0.2}] [expr {$y0 + 0.6}] [expr {$sx + 0.2}] -$sheet_y
            }
            IN {
                via1 $sx [expr {$y0 + 0.2}]
                paint_um m2 [expr {$sx - 0.16}] [expr {$y0 + 0.05}] [expr {$in_x + 0.15}] [expr {$y0 + 0.35}]
            }
        }
    }
}

# X2 line under the switch, from the MRF2 stripes to the X2 spine
paint_um m2 [expr {$rf_left - 1.295}] [expr {$x2_line - 0.15}] [expr {$x2_x + 0.2}] [expr {$x2_line + 0.15}]

# VRF, gates on one strap below, out to the west edge on metal2
set vrf_y [expr {$y0 - 1.14}]
set vrf_x [expr {$rf_left - 1.7}]
paint_um m1 [expr {$vrf_x - 0.13}] [expr {$vrf_y - 0.115}] [expr {$rf_right + 0.98}] [expr {$vrf_y + 0.115}]
via1 $vrf_x $vrf_y
paint_um m2 -$sheet_x [expr {$vrf_y - 0.14}] $vrf_x [expr {$vrf_y + 0.14}]

# n-well ring of the rf devices on VDD
set ring_left [expr {$rf_left - 2.6}]
set ring_right [expr {$rf_right + 2.6}]
paint_um nwell [expr {$ring_left - 0.2}] [expr {$y0 - 2.8}] [expr {$ring_right + 0.2}] [expr {$y0 + 2.8}]
tap nsd nsc $ring_left [expr {$y0 + 2.0}] $ring_right [expr {$y0 + 2.6}]
tap nsd nsc $ring_left [expr {$y0 - 2.6}] $ring_right [expr {$y0 - 2.0}]
tap nsd nsc $ring_left [expr {$y0 - 2.6}] [expr {$ring_left + 0.6}] [expr {$y0 + 2.6}]
tap nsd nsc [expr {$ring_right - 0.6}] [expr {$y0 - 2.6}] $ring_right [expr {$y0 + 2.6}]

# VDD, ring up to the rail over the switch and inverters, n-well of MSP and the pmos inverters
paint_um m1 [expr {$ring_right - 0.5}] [expr {$y0 + 2.5}] [expr {$ring_right - 0.1}] [expr {$rail_p + 0.2}]
paint_um m1 [expr {$ring_right - 0.5}] [expr {$rail_p - 0.2}] [expr {$row_right - 0.1}] [expr {$rail_p + 0.2}]
paint_um nwell [expr {$switch_p_x - 3.525}] [expr {$y0 + 0.25}] [expr {$row_right + 0.2}] [expr {$rail_p + 0.6}]
tap nsd nsc [expr {$switch_p_x - 3.3}] [expr {$rail_p - 0.3}] $row_right [expr {$rail_p + 0.3}]

# VSS, substrate rail along the bottom
tap psd psc $ring_left [expr {$rail_n - 0.3}] $row_right [expr {$rail_n + 0.3}]

# X2 to OUT comb, fingers on metal1 and metal2 from an X2 spine above and an OUT spine below.
# The switch's stripes put about 14 fF between X2 and IN, which counts in Cf alone, so X2
# gets four times that to OUT and the two ranges keep a ratio of four.
set comb_fingers 24
set comb_left 11.6
set comb_right [expr {$comb_left + 0.28 * ($comb_fingers - 1) + 0.14}]
set comb_x2 [expr {($comb_left + $comb_right) / 2.0}]
set comb_out [expr {$y0 - 5.65}]
paint_um m4 [expr {$comb_x2 - 0.3}] [expr {$stack_y - 0.35}] [expr {$comb_x2 + 0.3}] [expr {-$array_edge + 0.5}]
stack $comb_x2 $stack_y 1 4
set feed_x [expr {$comb_right + 1.0}]
foreach layer {m1 m2} {
    paint_um $layer $comb_left [expr {$stack_y - 0.35}] $comb_right [expr {$stack_y + 0.35}]
    paint_um $layer $comb_left [expr {$comb_out - 0.35}] $feed_x [expr {$comb_out + 0.35}]
    for {set k 0} {$k < $comb_fingers} {incr k} {
        set x [expr {$comb_left + 0.28 * $k}]
        if {$k % 2 == 0} {
            paint_um $layer $x [expr {$comb_out + 0.65}] [expr {$x + 0.14}] $stack_y
        } else {
            paint_um $layer $x $comb_out [expr {$x + 0.14}] [expr {$stack_y - 0.65}]
        }
    }
}
for {set x [expr {$comb_left + 0.5}]} {$x < $comb_right - 0.3} {set x [expr {$x + 1.0}]} {
    via1 $x $stack_y
    via1 $x $comb_out
}
stack $feed_x $comb_out 1 3
paint_um m3 [expr {$feed_x - 0.3}] $comb_out [expr {$feed_x + 0.3}] -$sheet_y

# ports in the symbol's order
pin VDD m1 [expr {$row_right - 1.0}] [expr {$rail_p - 0.2}] [expr {$row_right - 0.1}] [expr {$rail_p + 0.2}] 1
pin VSS m1 [expr {$ring_left + 0.1}] [expr {$rail_n - 0.2}] [expr {$ring_left + 1.0}] [expr {$rail_n + 0.2}] 2
pin IN m4 [expr {$in_x - 0.3}] [expr {$stack_y - 0.35}] [expr {$in_x + 0.3}] [expr {$stack_y + 0.35}] 3
pin OUT m3 -0.5 -$sheet_y 0.5 [expr {-$sheet_y + 0.5}] 4
pin VRF m2 -$sheet_x [expr {$vrf_y - 0.14}] [expr {-$sheet_x + 0.5}] [expr {$vrf_y + 0.14}] 5
pin GAIN_LO m1 [expr {$first_x - 0.145}] [expr {$gate_p - 0.3}] [expr {$first_x + 0.145}] [expr {$gate_p - 0.05}] 6

# full drc, then write
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
puts "aegcsa_feedback: [drc list count total] drc errors"
foreach {rule boxes} [drc listall why] {
    puts "drc: $rule ([llength $boxes])"
}
writeall force
quit -noprompt
