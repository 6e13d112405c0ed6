# make runs this from build/layout, where the device cells are written beside aegcsa_inject.mag

drc off
load aegcsa_inject -force
catch {cellname delete (UNNAMED)}

source [file join [file dirname [info script]] procs.tcl]

# side of the square unit plate in um, the same as W and L in the schematic
set unit_side 3.01

proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [format %.3f $x]um [format %.3f $y]um
    identify $name
    select clear
}

proc pin {name layer x1 y1 x2 y2 index} {
    paint_um $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# source and drain stripes, and gates, of a device of long fingers at x0
set pitch 2.79
proc stripe {x0 fingers k} {
    expr {$x0 + ($k - $fingers / 2.0) * $::pitch}
}
proc finger {x0 fingers k} {
    expr {$x0 + ($k - ($fingers - 1) / 2.0) * $::pitch}
}

# device cells: the first inverter of each bit at l 0.15, the driver at l 2.5 with
# 2^i fingers, nmos gates contacted below and pmos gates above, toward each other
set first_n [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1]
set first_p [device sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0]
foreach fingers {1 2 4 8} {
    set driver_n($fingers) [device sky130_fd_pr__nfet_01v8 w 0.42 l 2.5 nf $fingers guard 0 topc 0 botc 1]
}
foreach fingers {1 2 4} {
    set driver_p($fingers) [device sky130_fd_pr__pfet_01v8_lvt w 0.84 l 2.5 nf $fingers guard 0 topc 1 botc 0]
}
set unit_cell [device sky130_fd_pr__cap_mim_m3_1 w $unit_side l $unit_side]

# unit array, 7 x 5 with a ring of dummies; the 15 units of the 3 x 5 core are placed
# point-symmetric about the centre unit, which is bit 0
set half [expr {$unit_side / 2.0}]
set pitch_x [expr {$unit_side + 3.9}]
set pitch_y [expr {$unit_side + 2.0}]
set array_x0 4.0
set array_y0 14.0
set core {
    {3 3 2 3 3}
    {2 1 0 1 2}
    {3 3 2 3 3}
}
proc column_x {column} { expr {$::array_x0 + $column * $::pitch_x} }
proc row_y {row} { expr {$::array_y0 + $row * $::pitch_y} }
proc bit_of {column row} {
    if {$column < 1 || $column > 5 || $row < 1 || $row > 3} { return -1 }
    lindex $::core [expr {3 - $row}] [expr {$column - 1}]
}

# the generator draws the plate 0.73 um left of its cell origin, with the bottom
# plate's metal3 running on 1.66 um past the plate's right edge to its via3 strip.
# Each bottom plate also runs 1.84 um west, which leaves a slot of 0.4 um over the
# metal2 lines in every gap, so that no line reaches IN and no bit gains by its length.
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 7} {incr column} {
        set bit [bit_of $column $row]
        set name [expr {$bit < 0 ? "DUMMY_${column}_$row" : "C${bit}_${column}_$row"}]
        set x [column_x $column]
        set y [row_y $row]
        place $unit_cell $name [expr {$x + 0.73}] $y
        paint_um m3 [expr {$x - $half - 1.84}] [expr {$y - $half - 0.2}] [expr {$x - $half}] [expr {$y + $half + 0.2}]
    }
}

# bottom plates onto their bit's metal2 line under the row, by a via2 in the west
# extension; every via2 keeps 1.4 um from any plate
set line_offset(1,3) -0.75
set line_offset(1,2) 0.75
set line_offset(3,3) -0.75
set line_offset(3,2) 0.75
set line_offset(2,2) -0.9
set line_offset(2,1) 0.0
set line_offset(2,0) 0.9
for {set row 1} {$row <= 3} {incr row} {
    for {set column 1} {$column <= 5} {incr column} {
        set bit [bit_of $column $row]
        set x [expr {[column_x $column] - $half - 1.54}]
        set y [expr {[row_y $row] + $line_offset($row,$bit)}]
        via2 $x $y
        set line_end($row,$bit) [expr {$x + 0.19}]
    }
}

# dummies: top plate jumped to the bottom plate's strip, and metal3 joined round the ring
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 7} {incr column} {
        if {[bit_of $column $row] >= 0} continue
        set x [column_x $column]
        set y [row_y $row]
        paint_um m4 [expr {$x + $half - 0.4}] [expr {$y - 0.3}] [expr {$x + $half + 1.4}] [expr {$y + 0.3}]
        if {($row == 0 || $row == 4) && $column < 6} {
            paint_um m3 [expr {$x + $half + 1.5}] [expr {$y - 0.5}] [expr {[column_x [expr {$column + 1}]] - $half}] [expr {$y + 0.5}]
        }
        if {($column == 0 || $column == 6) && $row < 4} {
            paint_um m3 [expr {$x - 0.5}] [expr {$y + $half}] [expr {$x + 0.5}] [expr {[row_y [expr {$row + 1}]] - $half}]
        }
    }
}

# IN, top plates joined by a metal4 strap up each core column and by a bus in every
# gap of the core's rows, closed on the east side away from the drivers. The buses
# between core rows give every unit the same fringe onto its plate's rim.
set bus_low [expr {[row_y 1] - $half - 1.0}]
set bus_high [expr {[row_y 3] + $half + 1.0}]
set in_x [expr {[column_x 6] + $half + 2.3}]
for {set column 1} {$column <= 5} {incr column} {
    set x [column_x $column]
    paint_um m4 [expr {$x - 0.3}] $bus_low [expr {$x + 0.3}] $bus_high
}
for {set row 1} {$row <= 4} {incr row} {
    set y [expr {[row_y $row] - $half - 1.0}]
    paint_um m4 [expr {[column_x 0] + $half + 1.94}] [expr {$y - 0.25}] [expr {$in_x + 0.3}] [expr {$y + 0.25}]
}
paint_um m4 [expr {$in_x - 0.3}] [expr {$bus_low - 0.25}] [expr {$in_x + 0.3}] [expr {$bus_high + 0.25}]

# driver rows below the array, nmos on top under the vss rail, pmos below over the vdd rail
set yn 5.0
set yp 2.4
set gate_n_bottom [expr {$yn - 0.445}]
set gate_n_top [expr {$yn - 0.215}]
set gate_p_bottom [expr {$yp + 0.445}]
set gate_p_top [expr {$yp + 0.675}]
set drain_n [expr {$yn + 0.155}]
set drain_p [expr {$yp - 0.18}]
set middle [expr {($gate_n_bottom + $gate_p_top) / 2.0}]
set rail_n [expr {$yn + 1.1}]
set rail_p [expr {$yp - 1.5}]

# channel tracks between the vss rail and the array, one a bit, and the risers west of the array
set array_left [expr {[column_x 0] - $half}]
set array_bottom [expr {[row_y 0] - $half}]
for {set bit 0} {$bit < 4} {incr bit} {
    set track($bit) [expr {$array_bottom - 2.0 - 0.7 * $bit}]
    set riser($bit) [expr {$array_left - 2.7 - 0.8 * (3 - $bit)}]
}

set x [expr {$riser(0) - 1.6}]
set block_left [expr {$x - 2.0}]
foreach bit {0 1 2 3} {
    set fingers [expr {1 << $bit}]
    set first_x $x
    set link_x [expr {$first_x + 1.0}]
    set driver_x [expr {$link_x + 0.6 + $fingers * $pitch / 2.0}]
    set split [expr {$bit == 3 ? 0.4 : 0.0}]

    # first inverter, INJ to NB
    place $first_n MA${bit}N $first_x $yn
    place $first_p MA${bit}P $first_x $yp
    paint_um m1 [expr {$first_x - 0.335}] [expr {$yn + 0.3}] [expr {$first_x - 0.105}] [expr {$rail_n + 0.2}]
    paint_um m1 [expr {$first_x - 0.335}] [expr {$yp - 0.5}] [expr {$first_x - 0.105}] $rail_p
    paint_um m1 [expr {$first_x - 0.145}] $gate_p_bottom [expr {$first_x + 0.145}] $gate_n_top
    paint_um m1 [expr {$first_x - 0.65}] [expr {$middle - 0.165}] [expr {$first_x + 0.145}] [expr {$middle + 0.165}]
    via1 [expr {$first_x - 0.5}] $middle
    set inject_x($bit) [expr {$first_x - 0.5}]
    via1 [expr {$first_x + 0.22}] $drain_n
    via1 [expr {$first_x + 0.22}] $drain_p
    paint_um m2 [expr {$first_x + 0.08}] $drain_p [expr {$first_x + 0.36}] $drain_n
    paint_um m2 [expr {$first_x + 0.08}] [expr {$middle - 0.13}] [expr {$link_x + 0.16}] [expr {$middle + 0.13}]

    # second inverter, NB to D, gate buses joined west of the fingers
    place $driver_n($fingers) MD${bit}N $driver_x $yn
    set stripes_n {}
    for {set k 0} {$k <= $fingers} {incr k} { lappend stripes_n [stripe $driver_x $fingers $k] }
    set stripes_p {}
    if {$bit == 3} {
        set left_x [expr {$driver_x - 2 * $pitch - $split}]
        set right_x [expr {$driver_x + 2 * $pitch + $split}]
        place $driver_p(4) MD3P0 $left_x $yp
        place $driver_p(4) MD3P1 $right_x $yp
        foreach device_x [list $left_x $right_x] {
            for {set k 0} {$k <= 4} {incr k} { lappend stripes_p [stripe $device_x 4 $k] }
        }
        set gates_p_right [expr {[finger $right_x 4 3] + 1.23}]
    } else {
        place $driver_p($fingers) MD${bit}P $driver_x $yp
        set stripes_p $stripes_n
        set gates_p_right [expr {[finger $driver_x $fingers [expr {$fingers - 1}]] + 1.23}]
    }
    set gates_n_right [expr {[finger $driver_x $fingers [expr {$fingers - 1}]] + 1.23}]
    paint_um m1 [expr {$link_x - 0.15}] $gate_n_bottom $gates_n_right $gate_n_top
    paint_um m1 [expr {$link_x - 0.15}] $gate_p_bottom $gates_p_right $gate_p_top
    paint_um m1 [expr {$link_x - 0.15}] $gate_p_bottom [expr {$link_x + 0.15}] $gate_n_top
    via1 $link_x $middle

    # sources to the rails, drains onto a metal2 line in each row
    set drain_x [expr {max([lindex $stripes_n end], [lindex $stripes_p end]) + 0.6}]
    foreach stripes [list $stripes_n $stripes_p] y [list $drain_n $drain_p] nmos {1 0} {
        set k 0
        foreach sx $stripes {
            if {$k % 2 == 0} {
                if {$nmos} {
                    paint_um m1 [expr {$sx - 0.115}] [expr {$yn + 0.3}] [expr {$sx + 0.115}] [expr {$rail_n + 0.2}]
                } else {
                    paint_um m1 [expr {$sx - 0.115}] [expr {$yp - 0.5}] [expr {$sx + 0.115}] $rail_p
                }
            } else {
                via1 $sx $y
            }
            set k [expr {($k + 1) % ($bit == 3 && !$nmos ? 5 : $fingers + 1)}]
        }
        paint_um m2 [expr {[lindex $stripes 1] - 0.16}] [expr {$y - 0.15}] [expr {$drain_x + 0.14}] [expr {$y + 0.15}]
    }
    paint_um m2 [expr {$drain_x - 0.14}] $drain_p [expr {$drain_x + 0.14}] $drain_n

    # D up to its channel track, west to its riser, and up beside the array
    via2 $drain_x $drain_n
    paint_um m3 [expr {$drain_x - 0.15}] $drain_n [expr {$drain_x + 0.15}] $track($bit)
    via2 $drain_x $track($bit)
    paint_um m2 $riser($bit) [expr {$track($bit) - 0.14}] $drain_x [expr {$track($bit) + 0.14}]
    via2 $riser($bit) $track($bit)
    set drive_x($bit) $drain_x

    set x [expr {$drain_x + 1.1}]
}
set block_right [expr {$x + 1.0}]

# risers and row lines; a line ends at its bit's last unit in the row
foreach {row bit} {1 3 1 2 2 2 2 1 2 0 3 3 3 2} {
    set y [expr {[row_y $row] + $line_offset($row,$bit)}]
    via2 $riser($bit) $y
    paint_um m2 $riser($bit) [expr {$y - 0.15}] $line_end($row,$bit) [expr {$y + 0.15}]
    if {![info exists riser_top($bit)] || $y > $riser_top($bit)} { set riser_top($bit) $y }
}
foreach bit {0 1 2 3} {
    paint_um m3 [expr {$riser($bit) - 0.15}] $track($bit) [expr {$riser($bit) + 0.15}] $riser_top($bit)
}

# wells, rails and the substrate ring round the drivers
paint_um nwell [expr {$block_left + 1.1}] [expr {$yp - 2.1}] [expr {$block_right - 1.1}] [expr {$yp + 1.0}]
tap nsd nsc [expr {$block_left + 1.4}] [expr {$rail_p - 0.3}] [expr {$block_right - 1.4}] [expr {$rail_p + 0.3}]
tap psd psc $block_left [expr {$rail_n - 0.3}] $block_right [expr {$rail_n + 0.3}]
set ring_bottom [expr {$yp - 3.2}]
tap psd psc $block_left $ring_bottom $block_right [expr {$ring_bottom + 0.6}]
tap psd psc $block_left $ring_bottom [expr {$block_left + 0.6}] [expr {$rail_n + 0.3}]
tap psd psc [expr {$block_right - 0.6}] $ring_bottom $block_right [expr {$rail_n + 0.3}]

# dummy ring onto the vss rail, between the D2 and D3 verticals
set vss_x [expr {($drive_x(2) + $drive_x(3)) / 2.0}]
paint_um m3 [expr {$vss_x - 0.3}] $rail_n [expr {$vss_x + 0.3}] [row_y 0]
via2 $vss_x $rail_n
paint_um m2 $vss_x [expr {$rail_n - 0.14}] [expr {$vss_x + 0.7}] [expr {$rail_n + 0.14}]
via1 [expr {$vss_x + 0.6}] $rail_n

# INJ lines down through the vdd rail and the ring to the south edge
foreach bit {0 1 2 3} {
    paint_um m2 [expr {$inject_x($bit) - 0.14}] [expr {$ring_bottom - 0.6}] [expr {$inject_x($bit) + 0.14}] $middle
}

# ports in the symbol's order
pin VDD m1 [expr {$block_left + 1.6}] [expr {$rail_p - 0.2}] [expr {$block_left + 2.6}] [expr {$rail_p + 0.2}] 1
pin VSS m1 [expr {$block_left + 0.2}] [expr {$rail_n - 0.2}] [expr {$block_left + 1.2}] [expr {$rail_n + 0.2}] 2
foreach bit {0 1 2 3} {
    pin INJ$bit m2 [expr {$inject_x($bit) - 0.14}] [expr {$ring_bottom - 0.6}] [expr {$inject_x($bit) + 0.14}] [expr {$ring_bottom - 0.3}] [expr {$bit + 3}]
}
pin IN m4 [expr {$in_x - 0.3}] [expr {([row_y 2]) - 0.5}] [expr {$in_x + 0.3}] [expr {[row_y 2] + 0.5}] 7

# full drc, then write
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
puts "aegcsa_inject: [drc list count total] drc errors"
foreach {rule boxes} [drc listall why] {
    puts "drc: $rule ([llength $boxes])"
}
writeall force
quit -noprompt
