# make runs this from build/layout, where the device cells are written beside aegcsa_amp.mag

drc off
load aegcsa_amp -force
catch {cellname delete (UNNAMED)}

source [file join [file dirname [info script]] procs.tcl]

# miller capacitor CC, side of the square plate in um, the same as W and L in the schematic
set miller_cap_side 25.4

# the generators centre each cell on its bounding box, so a cell with gate
# contacts on one side only has its channel 0.155 um off centre
proc place {cell name x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# source and drain stripes, and gates, of a multi-finger device at x0
proc stripe {x0 fingers k} {
    expr {$x0 + ($k - $fingers / 2.0) * 0.79}
}
proc gate {x0 fingers k} {
    expr {$x0 + ($k - ($fingers - 1) / 2.0) * 0.79}
}

# device cells
set pair_cell [device sky130_fd_pr__nfet_01v8_lvt w 10 l 0.5 nf 1 guard 0 topc 1 botc 1]
set tail_cell [device sky130_fd_pr__nfet_01v8 w 10 l 0.5 nf 4 guard 0 topc 1 botc 0]
set sink_cell [device sky130_fd_pr__nfet_01v8 w 10 l 0.5 nf 12 guard 0 topc 1 botc 0]
set switch_cell [device sky130_fd_pr__nfet_01v8_lvt w 10 l 0.15 nf 2 guard 0 topc 1 botc 0]
set diode_cell [device sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 1 guard 0 topc 1 botc 0]
set mirror_cell [device sky130_fd_pr__pfet_01v8_lvt w 10 l 0.5 nf 1 guard 0 topc 0 botc 1]
set driver_cell [device sky130_fd_pr__pfet_01v8_lvt w 10 l 0.5 nf 6 guard 0 topc 0 botc 1]
set zero_cell [device sky130_fd_pr__res_high_po_0p35 l 1 guard 0]
set miller_cell [device sky130_fd_pr__cap_mim_m3_1 w $miller_cap_side l $miller_cap_side]

# centre lines of the nmos and pmos rows
set yn 6.6
set yp 19.6

# input pair as dummy A B B A dummy, one 10 um finger each
set unit {2.0 3.4 4.8 6.2 7.6 9.0}
foreach x $unit name {DUMMY1 M1A M2A M2B M1B DUMMY2} {
    place $pair_cell $name $x $yn
}

# substrate rail along the bottom, which closes the guard ring of the pair
tap psd psc 0.4 0.35 38.0 0.95
tap psd psc 0.4 0.35 1.0 12.85
tap psd psc 9.94 0.35 10.54 12.85
tap psd psc 0.4 12.25 10.54 12.85

# pair dummies, gate, source and drain on the ring
set left [lindex $unit 0]
set right [lindex $unit 5]
paint_um m1 0.5 [expr {$yn - 5.39}] [expr {$left + 0.51}] [expr {$yn + 5.39}]
paint_um m1 [expr {$right - 0.51}] [expr {$yn - 5.39}] 10.44 [expr {$yn + 5.39}]

# pair gates, inn on the bottom contacts and inp on the top ones
set inn_y [expr {$yn - 5.275}]
set inp_y [expr {$yn + 5.275}]
paint_um m2 0 [expr {$inn_y - 0.15}] [expr {[lindex $unit 4] + 0.16}] [expr {$inn_y + 0.15}]
paint_um m2 0 [expr {$inp_y - 0.15}] [expr {[lindex $unit 3] + 0.16}] [expr {$inp_y + 0.15}]
foreach i {1 4} {
    set x [lindex $unit $i]
    paint_um m1 [expr {$x - 0.23}] [expr {$inn_y - 0.13}] [expr {$x + 0.23}] [expr {$inn_y + 0.13}]
    via1 $x $inn_y
}
foreach i {2 3} {
    set x [lindex $unit $i]
    paint_um m1 [expr {$x - 0.23}] [expr {$inp_y - 0.13}] [expr {$x + 0.23}] [expr {$inp_y + 0.13}]
    via1 $x $inp_y
}

# pair drains and sources on metal2 straps
set tail_y [expr {$yn - 2.0}]
set x_y [expr {$yn + 1.0}]
set y_y [expr {$yn + 3.0}]
paint_um m2 3.6 [expr {$tail_y - 0.15}] 13.65 [expr {$tail_y + 0.15}]
paint_um m2 2.84 [expr {$x_y - 0.15}] 8.16 [expr {$x_y + 0.15}]
paint_um m2 5.03 [expr {$y_y - 0.15}] 6.4 [expr {$y_y + 0.15}]
foreach i {1 4} side {-1 1} {
    via1 [expr {[lindex $unit $i] + $side * 0.395}] $x_y
    via1 [expr {[lindex $unit $i] - $side * 0.395}] $tail_y
}
foreach i {2 3} side {1 -1} {
    via1 [expr {[lindex $unit $i] + $side * 0.395}] $y_y
    via1 [expr {[lindex $unit $i] - $side * 0.395}] $tail_y
}

# tail, bias diode and both output sinks, sources down to the rail
set tail_x 12.7
set diode_x 15.3
set sink_x 21.1
set second_sink_x 31.2
set out_x 38.4
place $tail_cell M5 $tail_x $yn
place $diode_cell MB $diode_x [expr {$yn + 4.0}]
place $sink_cell M7 $sink_x $yn
place $sink_cell M8 $second_sink_x $yn
set bottom [expr {$yn - 5.155}]
foreach k {0 2 4} {
    set x [stripe $tail_x 4 $k]
    paint_um m1 [expr {$x - 0.115}] 0.8 [expr {$x + 0.115}] [expr {$bottom + 0.06}]
}
foreach k {1 3} {
    via1 [stripe $tail_x 4 $k] $tail_y
}
foreach k {0 2 4 6 8 10 12} {
    foreach x [list [stripe $sink_x 12 $k] [stripe $second_sink_x 12 $k]] {
        paint_um m1 [expr {$x - 0.115}] 0.8 [expr {$x + 0.115}] [expr {$bottom + 0.06}]
    }
}
paint_um m2 [expr {[stripe $sink_x 12 1] - 0.16}] [expr {$yn - 0.15}] [expr {$out_x + 0.3}] [expr {$yn + 0.15}]
foreach k {1 3 5 7 9 11} {
    via1 [stripe $sink_x 12 $k] $yn
}
paint_um m1 [expr {$diode_x - 0.51}] 0.8 [expr {$diode_x - 0.28}] [expr {$yn + 2.905}]

# gain_lo switch with its middle stripe on out, so out sees the smaller drain;
# its outer stripes and the second sink's drains form d8
set switch_x 37.1
set d8_y [expr {$yn - 2.0}]
place $switch_cell M9 $switch_x $yn
paint_um m2 [expr {[stripe $second_sink_x 12 1] - 0.16}] [expr {$d8_y - 0.15}] [expr {$switch_x + 0.64}] [expr {$d8_y + 0.15}]
foreach k {1 3 5 7 9 11} {
    via1 [stripe $second_sink_x 12 $k] $d8_y
}
via1 [expr {$switch_x - 0.48}] $d8_y
via1 [expr {$switch_x + 0.48}] $d8_y
via1 $switch_x $yn

# at l 0.15 the generator contacts the two switch gates at opposite ends, so
# poly joins them across the top, and the lone contact at the bottom gets
# enough metal1 for met1.6
paint_um poly [expr {$switch_x - 0.315}] [expr {$yn + 5.11}] [expr {$switch_x + 0.405}] [expr {$yn + 5.44}]
paint_um m1 [expr {$switch_x - 0.385}] [expr {$yn - 5.6}] [expr {$switch_x - 0.095}] [expr {$yn - 5.16}]

# gain_lo strap up from the top contact
paint_um m1 [expr {$switch_x + 0.095}] [expr {$yn + 5.16}] [expr {$switch_x + 0.385}] [expr {$yn + 5.9}]

# ib, every nmos gate and the diode drain
set ib_bottom [expr {$yn + 5.005}]
set ib_top [expr {$yn + 5.235}]
paint_um m1 [expr {[gate $tail_x 4 0] - 0.23}] $ib_bottom [expr {[gate $second_sink_x 12 11] + 0.23}] $ib_top
paint_um m1 [expr {$diode_x + 0.28}] [expr {$yn + 4.785}] [expr {$diode_x + 0.51}] $ib_top

# pmos mirror as dummy M3 M4 dummy, and the second stage
set mirror {3.4 4.8 6.2 7.6}
foreach x $mirror name {DUMMY3 M3 M4 DUMMY4} {
    place $mirror_cell $name $x $yp
}
set driver_x 21.1
place $driver_cell M6 $driver_x $yp
paint_um nwell 2.0 14.0 24.0 26.0
tap nsd nsc 2.3 25.18 23.7 25.78

# sources and dummies up to the n-well rail
set pmos_top [expr {$yp + 5.18}]
foreach x [list [lindex $mirror 0] [lindex $mirror 3]] {
    paint_um m1 [expr {$x - 0.51}] [expr {$yp - 5.255}] [expr {$x + 0.51}] 25.4
}
foreach x [list [expr {[lindex $mirror 1] + 0.395}] [expr {[lindex $mirror 2] - 0.395}]] {
    paint_um m1 [expr {$x - 0.115}] [expr {$pmos_top - 0.06}] [expr {$x + 0.115}] 25.4
}
foreach k {0 2 4 6} {
    set x [stripe $driver_x 6 $k]
    paint_um m1 [expr {$x - 0.115}] [expr {$pmos_top - 0.06}] [expr {$x + 0.115}] 25.4
}

# x, mirror gates and the M3 drain, up from the pair on metal3
set pgate_bottom [expr {$yp - 5.255}]
set pgate_top [expr {$yp - 5.025}]
set m3_x [lindex $mirror 1]
set m4_x [lindex $mirror 2]
paint_um m1 [expr {$m3_x - 0.51}] $pgate_bottom [expr {$m4_x + 0.23}] $pgate_top
paint_um m1 [expr {$m3_x - 0.51}] $pgate_bottom [expr {$m3_x - 0.28}] [expr {$yp - 4.76}]
set x_top [expr {$yp - 5.9}]
via2 $m3_x $x_y
paint_um m3 [expr {$m3_x - 0.165}] $x_y [expr {$m3_x + 0.165}] $x_top
via2 $m3_x $x_top
paint_um m2 [expr {$m3_x - 0.14}] $x_top [expr {$m3_x + 0.14}] [expr {$yp - 5.14}]
via1 $m3_x [expr {$yp - 5.14}]

# y, M4 drain to the second-stage gates and the nulling resistor
set y_line [expr {$yp - 4.5}]
via2 $m4_x $y_y
paint_um m3 [expr {$m4_x - 0.165}] $y_y [expr {$m4_x + 0.165}] $y_line
via2 $m4_x $y_line
paint_um m2 [expr {$m4_x - 0.16}] [expr {$y_line - 0.15}] 18.05 [expr {$y_line + 0.15}]
via1 [expr {$m4_x + 0.395}] $y_line
set zero_x 25.0
set zero_y [expr {$yp - 3.0}]
place $zero_cell RZ $zero_x $zero_y
paint_um m1 17.7 $pgate_bottom [expr {$zero_x + 0.125}] $pgate_top
paint_um m2 17.76 [expr {$yp - 5.14}] 18.04 $y_line
via1 17.9 [expr {$yp - 5.14}]

# out, both output devices onto the bottom plate
set out_y [expr {$yp + 2.0}]
paint_um m2 [expr {[stripe $driver_x 6 1] - 0.16}] [expr {$out_y - 0.15}] [expr {$out_x + 0.3}] [expr {$out_y + 0.15}]
foreach k {1 3 5} {
    via1 [stripe $driver_x 6 $k] $out_y
}
via2 $out_x $yn
via2 $out_x $out_y
paint_um m3 [expr {$out_x - 0.3}] [expr {$yn - 0.3}] [expr {$out_x + 1.7}] [expr {$out_y + 0.3}]

# the capm edge stays 1.6 um clear of the out vias (capm.8)
set miller_x [expr {$out_x + 2.5 + $miller_cap_side / 2.0}]
set miller_y [expr {$miller_cap_side / 2.0 + 0.2}]
place $miller_cell CC $miller_x $miller_y

# z, resistor to the top plate on metal4
set z_y [expr {$zero_y + 2.1}]
via1 $zero_x $z_y
paint_um m2 [expr {$zero_x - 0.16}] [expr {$z_y - 0.15}] 26.0 [expr {$z_y + 0.15}]
via2 25.85 $z_y
paint_um m3 25.6 [expr {$z_y - 0.4}] 26.5 [expr {$z_y + 0.4}]
via3 26.2 $z_y
paint_um m4 26.0 [expr {$z_y - 0.4}] [expr {$out_x + 2.2}] [expr {$z_y + 0.4}]

# ports
pin VDD m1 10.0 25.28 11.0 25.68
pin VSS m1 2.0 0.45 3.0 0.85
pin IB m1 19.0 $ib_bottom 19.5 $ib_top
pin INP m2 0 [expr {$inp_y - 0.15}] 0.3 [expr {$inp_y + 0.15}]
pin INN m2 0 [expr {$inn_y - 0.15}] 0.3 [expr {$inn_y + 0.15}]
pin OUT m2 [expr {$out_x - 0.7}] [expr {$yn - 0.15}] [expr {$out_x - 0.2}] [expr {$yn + 0.15}]
pin GAIN_LO m1 [expr {$switch_x + 0.095}] [expr {$yn + 5.5}] [expr {$switch_x + 0.385}] [expr {$yn + 5.9}]

# full drc, then write
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "aegcsa_amp: $errors drc errors"
if {$errors > 0} {
    puts [drc listall why]
}
writeall force
quit -noprompt
