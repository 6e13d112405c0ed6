# make runs this from build/layout, where the device cells are written beside aegcsa_bias.mag

drc off
load aegcsa_bias -force
catch {cellname delete (UNNAMED)}

source [file join [file dirname [info script]] procs.tcl]

# vcm capacitor CVCM, side of the square plate in um, the same as W and L in the schematic
set vcm_cap_side 44

proc place {cell name x y {orientation 0} {shift 0}} {
    box 0 0 0 0
    set y [expr {$y - $shift}]
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc hwire {layer x1 x2 y half} {
    paint_um $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 half} {
    paint_um $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc pin {name layer index x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# device cells
set nmos_cell [device sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 1 guard 0 topc 0 botc 1]
set reference_cell [device sky130_fd_pr__nfet_01v8 w 2 l 2 nf 2 guard 0 topc 0 botc 1]
set reference_dummy_cell [device sky130_fd_pr__nfet_01v8 w 2 l 2 nf 1 guard 0 topc 0 botc 1]
set sink_cell [device sky130_fd_pr__nfet_01v8 w 0.42 l 17.5 nf 1 guard 0 topc 1 botc 0]
set mirror_cell [device sky130_fd_pr__pfet_01v8_lvt w 4 l 1 nf 1 guard 0 topc 0 botc 1]
set replica_cell [device sky130_fd_pr__pfet_01v8_lvt w 2 l 2 nf 1 guard 0 topc 1 botc 0]
set shift_cell [device sky130_fd_pr__res_high_po_0p35 l 21 guard 1]
set upper_cell [device sky130_fd_pr__res_high_po_0p35 l 40 guard 1]
set lower_cell [device sky130_fd_pr__res_high_po_0p35 l 46 guard 1]
# the mim generator clamps a plate to 30 um unless wmax and lmax are raised with it
set vcm_cell [device sky130_fd_pr__cap_mim_m3_1 w $vcm_cap_side l $vcm_cap_side wmax $vcm_cap_side lmax $vcm_cap_side]

# the generators centre each cell on its bounding box, so a cell with gate
# contacts on one side only has its channel this far off centre, in um
set nmos_shift 0.155
set sink_shift -0.155
set mirror_shift 0.18
set replica_shift -0.18

# poly resistors lie along x, each in its own guard ring from the generator. A
# ring spans the body plus 5.46 um, and a contact head starts 0.68 um inside it.
set ring_left 0.9
proc resistor {cell name body y} {
    global ring_left
    set length [expr {$body + 5.46}]
    place $cell $name [expr {$ring_left + $length / 2.0}] $y 90
    return [list [expr {$ring_left + 1.65}] [expr {$ring_left + $length - 1.65}]]
}

# vcm divider along the bottom, under the transistors and the capacitor
set lower_y 1.8
set upper_y 4.2
set lower_heads [resistor $lower_cell R2 46 $lower_y]
set upper_heads [resistor $upper_cell R1 40 $upper_y]

# level shifts above the divider
set shift_n_y 7.4
set shift_p_y 9.8
resistor $shift_cell RC 21 $shift_n_y
set shift_p_heads [resistor $shift_cell RP 21 $shift_p_y]

# substrate: rail along the bottom, strips across the transistor column, sides
set column_right 28.3
set width 75.0
tap psd psc 0 0 $width 0.6
tap psd psc 0 0 0.6 17.6
tap psd psc 0 5.6 $column_right 6.2
tap psd psc 0 11.0 $column_right 11.6
tap psd psc 0 17.0 $column_right 17.6
tap psd psc [expr {$column_right - 0.6}] 5.6 $column_right 17.6

# every resistor ring joined to the next ring or strip in local interconnect
foreach {y1 y2} {0.4 1.1  2.5 3.5  4.9 5.8  6.0 6.7  8.1 9.1  10.5 11.2} {
    paint_um li 13.5 $y1 14.0 $y2
}

# rf replica sink, drain on the west end
set sink_x 10.25
set sink_y 12.6
place $sink_cell MNRF $sink_x $sink_y 0 $sink_shift
set sink_drain [expr {$sink_x - 8.895}]
set sink_source [expr {$sink_x + 8.895}]
paint_um m1 [expr {$sink_source - 0.115}] 11.5 [expr {$sink_source + 0.115}] $sink_y

# nmos mirror as dummy MN0 MN1 dummy, two fingers each with the drain in the
# middle, and its cascode beside it
set nmos_y 15.0
set nmos_x {3.0 7.225 12.595 16.82 19.155}
foreach x $nmos_x name {DUMMY1 MN0 MN1 DUMMY2 MN1C} cell [list $reference_dummy_cell $reference_cell \
        $reference_cell $reference_dummy_cell $nmos_cell] {
    place $cell $name $x $nmos_y 0 $nmos_shift
}
foreach i {0 3} {
    set x [lindex $nmos_x $i]
    paint_um m1 [expr {$x - 1.26}] [expr {$nmos_y - 1.39}] [expr {$x + 1.26}] 17.1
}
foreach i {1 2} {
    foreach side {-1 1} {
        set x [expr {[lindex $nmos_x $i] + $side * 2.29}]
        paint_um m1 [expr {$x - 0.115}] [expr {$nmos_y + 0.9}] [expr {$x + 0.115}] 17.1
    }
}

# vbn: diode drain, mirror gates, sink gate and the rc head
set mn0_x [lindex $nmos_x 1]
set mn1_x [lindex $nmos_x 2]
set cascode_x [lindex $nmos_x 4]
paint_um m1 [expr {$mn0_x - 2.125}] [expr {$nmos_y - 1.39}] [expr {$mn1_x + 2.125}] [expr {$nmos_y - 1.16}]
paint_um m1 [expr {$mn0_x - 0.115}] [expr {$nmos_y - 1.39}] [expr {$mn0_x + 0.115}] [expr {$nmos_y - 0.9}]
set sink_gate_x [expr {$mn0_x - 1.2}]
paint_um m1 [expr {$sink_gate_x - 0.115}] [expr {$sink_y + 0.5}] [expr {$sink_gate_x + 0.115}] [expr {$nmos_y - 1.3}]
set vbn_x 25.0
paint_um m1 [expr {$sink_x + 8.5}] [expr {$sink_y + 0.37}] [expr {$vbn_x + 0.16}] [expr {$sink_y + 0.6}]
via1 $vbn_x [expr {$sink_y + 0.485}]
via1 $vbn_x $shift_n_y
vwire m2 $vbn_x $shift_n_y [expr {$sink_y + 0.485}] 0.14

# ns1, mirror drain to cascode source
via1 $mn1_x $nmos_y
via1 [expr {$cascode_x - 0.395}] $nmos_y
hwire m2 $mn1_x [expr {$cascode_x - 0.395}] $nmos_y 0.13

# iref: cascode gate, rc head and the pin on the west edge
set iref_x 2.0
set gate_n_y [expr {$nmos_y - 1.275}]
via1 $cascode_x $gate_n_y
hwire m2 $iref_x $cascode_x $gate_n_y 0.13
vwire m2 $iref_x $shift_n_y $gate_n_y 0.14
via1 $iref_x $shift_n_y
hwire m2 0 $iref_x $shift_n_y 0.13

# n-well with its tap ring and a rail between the mirror row and the replica array
set well_left 3.1
set well_right 27.8
set well_bottom 18.0
set well_top 38.4
paint_um nwell $well_left $well_bottom $well_right $well_top
tap nsd nsc 3.3 18.2 27.6 18.8
tap nsd nsc 3.3 37.6 27.6 38.2
tap nsd nsc 3.3 18.2 3.9 38.2
tap nsd nsc 27.0 18.2 27.6 38.2
tap nsd nsc 3.3 24.3 27.6 24.9

# pmos mirror as dummy MP2 MP4 MP1 MP5 MP3 dummy, each pair of outputs
# symmetric about the reference, with the cascodes at the ends
set mirror_y 21.7
set mirror_x {5.75 7.75 9.75 11.75 13.75 15.75 17.75 19.75 21.75 23.75 25.75}
foreach x $mirror_x name {MP2C DUMMY3 MP2 MP4 MP1 MP5 MP3 DUMMY4 MP3C MP4C MP5C} {
    place $mirror_cell $name $x $mirror_y 0 $mirror_shift
}
foreach i {1 7} {
    set x [lindex $mirror_x $i]
    paint_um m1 [expr {$x - 0.76}] [expr {$mirror_y - 2.435}] [expr {$x + 0.76}] 24.4
}
foreach i {2 3 4 5 6} {
    set x [expr {[lindex $mirror_x $i] - 0.645}]
    paint_um m1 [expr {$x - 0.115}] [expr {$mirror_y + 1.9}] [expr {$x + 0.115}] 24.4
}

# vbp: reference drain and the three mirror gates, up from the rp head on metal3
set mp2_x [lindex $mirror_x 2]
set mp4_x [lindex $mirror_x 3]
set mp1_x [lindex $mirror_x 4]
set mp5_x [lindex $mirror_x 5]
set mp3_x [lindex $mirror_x 6]
paint_um m1 [expr {$mp2_x - 0.48}] [expr {$mirror_y - 2.435}] [expr {$mp3_x + 0.48}] [expr {$mirror_y - 2.205}]
paint_um m1 [expr {$mp1_x + 0.53}] [expr {$mirror_y - 2.435}] [expr {$mp1_x + 0.76}] [expr {$mirror_y - 1.9}]
set vbp_x 3.8
set vbp_y 19.95
via1 [lindex $shift_p_heads 0] $shift_p_y
hwire m2 [lindex $shift_p_heads 0] $vbp_x $shift_p_y 0.13
via2 $vbp_x $shift_p_y
vwire m3 $vbp_x $shift_p_y $vbp_y 0.15
via2 $vbp_x $vbp_y
hwire m2 $vbp_x [expr {$mp1_x + 0.645}] $vbp_y 0.13
via1 [expr {$mp1_x + 0.645}] $vbp_y

# vbpc: cascode gates, nmos cascode drain and the rp head
set cascode_p_left [lindex $mirror_x 0]
set cascode_p_right [lindex $mirror_x 8]
set cascode_shaper [lindex $mirror_x 9]
set cascode_peak [lindex $mirror_x 10]
set vbpc_y [expr {$mirror_y - 2.5}]
foreach x [list $cascode_p_left $cascode_p_right $cascode_shaper $cascode_peak] {
    via1 $x $vbpc_y
}
set vbpc_x 26.2
hwire m2 $cascode_p_left $vbpc_x $vbpc_y 0.13
via1 [expr {$cascode_x + 0.395}] 15.6
vwire m2 [expr {$cascode_x + 0.395}] 15.6 $vbpc_y 0.14
via1 $vbpc_x $shift_p_y
vwire m2 $vbpc_x $shift_p_y $vbpc_y 0.14

# ps2 to ps5, mirror drains to cascode sources, one track each where they overlap
set source_y [expr {$mirror_y + 0.8}]
foreach {mirror cascode y} [list $mp2_x $cascode_p_left $source_y $mp3_x $cascode_p_right $source_y \
        $mp4_x $cascode_shaper [expr {$mirror_y + 1.4}] $mp5_x $cascode_peak [expr {$mirror_y - 0.2}]] {
    set from [expr {$mirror + 0.645}]
    set to [expr {$cascode + ($cascode < $mirror ? 0.645 : -0.645)}]
    via1 $from $y
    via1 $to $y
    hwire m2 $from $to $y 0.13
}

# mirror outputs to the west edge
set ibamp_y $mirror_y
set ibbuf_y [expr {$mirror_y - 1.0}]
via1 [expr {$cascode_p_left - 0.645}] $ibamp_y
hwire m2 0 [expr {$cascode_p_left - 0.645}] $ibamp_y 0.13
via1 [expr {$cascode_p_right + 0.645}] $ibbuf_y
hwire m2 0 [expr {$cascode_p_right + 0.645}] $ibbuf_y 0.13

# outputs for the next stage to the east edge, under the vcm capacitor
set ibsh_y [expr {$mirror_y + 0.5}]
set ibpk_y [expr {$mirror_y - 1.0}]
via1 [expr {$cascode_shaper + 0.645}] $ibsh_y
hwire m2 [expr {$cascode_shaper + 0.645}] $width $ibsh_y 0.13
via1 [expr {$cascode_peak + 0.645}] $ibpk_y
hwire m2 [expr {$cascode_peak + 0.645}] $width $ibpk_y 0.13

# rf replica and vcm filter, 24 separate devices of the rf size in four rows of six.
# MF0 to MF3 close the first row, so the filter ends next to the capacitor.
set replica_x {6.25 9.25 12.25 15.25 18.25 21.25}
set replica_rows {26.7 29.7 32.7 35.7}
set names {MPRF[0] MPRF[1] MF0 MF1 MF2 MF3}
for {set index 2} {$index < 20} {incr index} {
    lappend names "MPRF\[$index\]"
}
set vcmr_x 2.6
set vrf_x 4.45
foreach y $replica_rows row {0 1 2 3} {
    set last_source 0
    foreach x $replica_x column {0 1 2 3 4 5} {
        set name [lindex $names [expr {$row * 6 + $column}]]
        place $replica_cell $name $x $y 0 $replica_shift
        if {[string match MPRF* $name] || $name eq "MF0"} {
            via1 [expr {$x - 1.145}] [expr {$y - 0.5}]
            set last_source [expr {$x - 1.145}]
        }
        if {[string match MPRF* $name]} {
            paint_um m1 [expr {$x + 0.9}] [expr {$y + 0.9}] [expr {$x + 1.26}] [expr {$y + 1.435}]
        }
    }

    # vcmr bus of the row and the gate line, which is vrf
    hwire m2 $vcmr_x $last_source [expr {$y - 0.5}] 0.13
    via2 $vcmr_x [expr {$y - 0.5}]
    paint_um m1 [expr {$vrf_x - 0.15}] [expr {$y + 1.205}] [expr {[lindex $replica_x end] + 0.98}] [expr {$y + 1.435}]
}
set first_row [lindex $replica_rows 0]
set last_row [lindex $replica_rows end]
paint_um m1 [expr {$vrf_x - 0.15}] [expr {$first_row + 1.205}] [expr {$vrf_x + 0.15}] [expr {$last_row + 1.435}]

# filter chain MF0 to MF3, drain to source in metal1
foreach column {2 3 4} {
    set x [lindex $replica_x $column]
    paint_um m1 [expr {$x + 1.03}] [expr {$first_row - 0.15}] [expr {$x + 1.97}] [expr {$first_row + 0.15}]
}

# vcmr: divider heads and row buses on metal3 along the west side
foreach y [list $lower_y $upper_y] {
    via1 [expr {$vcmr_x - 0.5}] $y
    hwire m2 [expr {$vcmr_x - 0.5}] $vcmr_x $y 0.13
    via2 $vcmr_x $y
}
vwire m3 $vcmr_x $lower_y [expr {$last_row - 0.5}] 0.15

# vrf: sink drain, pin on the west edge, up on metal3 to the gate lines
set vrf_m3_x 0.6
set vrf_top [expr {$last_row + 1.3}]
via1 $sink_drain $sink_y
hwire m2 0 $sink_drain $sink_y 0.13
via2 $vrf_m3_x $sink_y
vwire m3 $vrf_m3_x $sink_y $vrf_top 0.15
via2 $vrf_m3_x $vrf_top
hwire m2 $vrf_m3_x $vrf_x $vrf_top 0.13
via1 $vrf_x $vrf_top

# vdd: r1 head to the well ring
set vdd_x 23.7
via1 [lindex $upper_heads 1] $upper_y
hwire m2 $vdd_x [lindex $upper_heads 1] $upper_y 0.13
vwire m2 $vdd_x $upper_y 18.5 0.14
via1 $vdd_x 18.5

# vss: r2 head down to the rail
set vss_head [lindex $lower_heads 1]
paint_um m1 [expr {$vss_head - 0.15}] 0.1 [expr {$vss_head + 0.15}] $lower_y

# vcm capacitor, bottom plate on metal3 down to the rail. Every via2 and
# the vcm metal3 stay 2 um or more from the capm edge (capm.8, capm.11).
set vcm_cap_left 29.0
set vcm_cap_bottom 5.6
set vcm_x [expr {$vcm_cap_left + $vcm_cap_side / 2.0 + 0.93}]
set vcm_y [expr {$vcm_cap_bottom + $vcm_cap_side / 2.0 + 0.2}]
place $vcm_cell CVCM $vcm_x $vcm_y
set plate_drop 40.0
paint_um m3 [expr {$plate_drop - 0.3}] 0.1 [expr {$plate_drop + 0.3}] [expr {$vcm_cap_bottom + 0.5}]
via2 $plate_drop 0.3
via1 [expr {$plate_drop + 0.6}] 0.3
hwire m2 $plate_drop [expr {$plate_drop + 0.6}] 0.3 0.13

# vcm: filter output up to the top plate on metal4
set filter_end [expr {[lindex $replica_x end] + 1.145}]
via1 $filter_end $first_row
hwire m2 $filter_end 26.0 $first_row 0.13
via2 26.0 $first_row
hwire m3 26.0 26.6 $first_row 0.165
via3 26.6 $first_row
paint_um m4 26.4 [expr {$first_row - 0.3}] [expr {$vcm_cap_left + 0.8}] [expr {$first_row + 0.3}]

# ports in the symbol's order
pin VDD m1 1 10.0 37.7 11.0 38.1
pin VSS m1 2 10.0 0.1 11.0 0.5
pin IREF m2 3 0 [expr {$shift_n_y - 0.13}] 0.4 [expr {$shift_n_y + 0.13}]
pin IBAMP m2 4 0 [expr {$ibamp_y - 0.13}] 0.4 [expr {$ibamp_y + 0.13}]
pin IBBUF m2 5 0 [expr {$ibbuf_y - 0.13}] 0.4 [expr {$ibbuf_y + 0.13}]
pin VCM m4 6 26.4 [expr {$first_row - 0.3}] 27.0 [expr {$first_row + 0.3}]
pin VRF m2 7 0 [expr {$sink_y - 0.13}] 0.4 [expr {$sink_y + 0.13}]
pin IBSH m2 8 [expr {$width - 0.4}] [expr {$ibsh_y - 0.13}] $width [expr {$ibsh_y + 0.13}]
pin IBPK m2 9 [expr {$width - 0.4}] [expr {$ibpk_y - 0.13}] $width [expr {$ibpk_y + 0.13}]

# full drc, then write
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "aegcsa_bias: $errors drc errors"
if {$errors > 0} {
    foreach {rule boxes} [drc listall why] {
        puts "drc: $rule ([llength $boxes])"; foreach b [lrange $boxes 0 11] { puts "   [lmap v $b {expr {$v * 0.005}}]" }
    }
}
writeall force
quit -noprompt
