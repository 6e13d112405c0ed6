# make runs this from build/layout, after the five leaf cells have been drawn there

# load reads a cell saved by an earlier run and paints over it, so the old
# cell is removed first
drc off
file delete -force aegcsa_channel.mag
load aegcsa_channel -force
catch {cellname delete (UNNAMED)}

source [file join [file dirname [info script]] procs.tcl]

# placement keeps each leaf's origin and orientation, which the shared place of
# the bias block does not, so that a wire inside a leaf can be written in that
# leaf's own coordinates
proc place {cell name x y orientation} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [format %.3f $x]um [format %.3f $y]um
    identify $name
    select clear
    set ::origin($cell) [list $x $y $orientation]
}

proc at {cell x y} {
    lassign $::origin($cell) x0 y0 orientation
    switch $orientation {
        0 { list [expr {$x0 + $x}] [expr {$y0 + $y}] }
        90 { list [expr {$x0 + $y}] [expr {$y0 - $x}] }
        90v { list [expr {$x0 + $y}] [expr {$y0 + $x}] }
        h { list [expr {$x0 - $x}] [expr {$y0 + $y}] }
    }
}

proc local {cell layer x1 y1 x2 y2} {
    lassign [at $cell $x1 $y1] a b
    lassign [at $cell $x2 $y2] c d
    paint_um $layer $a $b $c $d
}

proc pin {name layer x1 y1 x2 y2 index class use} {
    paint_um $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# injection array, feedback and amplifier in the upper row, buffer and bias in
# the lower one. The channel between the rows carries IN from the west edge to
# the amplifier input, with VDD below it and VSS above it.
set width 128.0
set height 130.0
place aegcsa_inject xinject 2.9 114.245 90
place aegcsa_feedback xfeedback 66.05 97.8 0
place aegcsa_amp xamp 91.8 62.0 90v
place aegcsa_buffer xbuffer 22.13 26.1 h
place aegcsa_bias xbias 49.33 3.0 0

set south_y 1.25
set vdd_y 54.8
set ib_amp_y 56.15
set in_y 58.0
set vrf_y 59.75
set gain_y 60.35
set vss_y 61.4

# tracks in the gap between buffer and bias, west to east
set buf_en_x 43.0
set iref_x 44.0
set vcm_x 45.0
set ib_buf_x 46.0
set vrf_x 47.0
set ib_amp_x 48.0

# tracks in the gap between injection array and feedback
set vdd_fb_x 40.0
set vrf_fb_x 41.0

# trunks at the east edge
set vdd_trunk_x 120.0
set vss_trunk_x 127.0

# VSS: rail along the south edge for the lower row, rail along the top of the
# channel for the upper row, joined by a trunk at the east edge
paint_um m1 0.5 [expr {$south_y - 0.75}] $width [expr {$south_y + 0.75}]
paint_um m1 2.0 [expr {$vss_y - 0.4}] $width [expr {$vss_y + 0.4}]
foreach x {-15 -5 5 15} {
    local aegcsa_buffer m1 [expr {$x - 0.4}] -24.3 [expr {$x + 0.4}] -22.0
}
foreach x {10 30 50 70} {
    local aegcsa_bias m1 [expr {$x - 0.5}] -1.2 [expr {$x + 0.5}] 0.3
}
set y [lindex [at aegcsa_inject 51.9 0] 1]
foreach x {5.0 7.5} {
    paint_um m1 [expr {$x - 0.5}] $vss_y [expr {$x + 0.5}] $y
}
set y [lindex [at aegcsa_feedback 0 -35.4] 1]
foreach x {46.0 52.0 64.0 70.0} {
    paint_um m1 [expr {$x - 0.5}] $vss_y [expr {$x + 0.5}] $y
}
set y [lindex [at aegcsa_amp 0.7 0] 1]
foreach x {96.5 100.5} {
    paint_um m1 [expr {$x - 0.5}] $vss_y [expr {$x + 0.5}] $y
}
paint_um m3 [expr {$vss_trunk_x - 1.0}] [expr {$south_y - 0.75}] [expr {$vss_trunk_x + 1.0}] [expr {$vss_y + 0.4}]
stack $vss_trunk_x $south_y 1 3
stack $vss_trunk_x $vss_y 1 3

# VDD: rail along the bottom of the channel for the lower row and a trunk at
# the east edge up to the amplifier's n-well rail. The feedback's rf ring and
# the injection drivers reach the rail across IN.
paint_um m1 3.0 [expr {$vdd_y - 0.5}] 121.0 [expr {$vdd_y + 0.5}]
set y [lindex [at aegcsa_buffer 0 22.5] 1]
foreach x {20.0 30.0} {
    paint_um m1 [expr {$x - 0.5}] $y [expr {$x + 0.5}] $vdd_y
}
lassign [at aegcsa_bias 10.5 37.9] x y
wire m1 $x $y $x $vdd_y 0.6
paint_um m3 [expr {$vdd_trunk_x - 1.0}] [expr {$vdd_y - 0.35}] [expr {$vdd_trunk_x + 1.0}] $height
stack $vdd_trunk_x $vdd_y 1 3
lassign [at aegcsa_amp 13.0 25.36] x y
paint_um m1 $x [expr {$y - 0.5}] [expr {$vdd_trunk_x + 0.35}] [expr {$y + 0.5}]
stack $vdd_trunk_x $y 1 3
lassign [at aegcsa_inject 50.4 0.9] x y
via1 $x $y y
wire m2 $x $vdd_y $x $y 0.3
via1 $x $vdd_y y
lassign [at aegcsa_feedback -22.85 -29.05] x y
paint_um m1 [expr {$vdd_fb_x - 0.3}] [expr {$y - 0.2}] $x [expr {$y + 0.2}]
via1 $vdd_fb_x $y x
via2 $vdd_fb_x $y y
wire m3 $vdd_fb_x $vdd_y $vdd_fb_x $y 0.4
via2 $vdd_fb_x $vdd_y y
via1 $vdd_fb_x $vdd_y x

# IN, one metal4 bus from the west edge to the amplifier input, and each leaf
# straight down or up onto it
lassign [at aegcsa_amp 0.6 1.325] inn_x inn_y
paint_um m4 0 [expr {$in_y - 0.5}] [expr {$inn_x + 0.3}] [expr {$in_y + 0.5}]
local aegcsa_inject m4 49.265 23.72 52.245 24.32
lassign [at aegcsa_inject 52.245 24.02] x y
wire m4 $x [expr {$in_y - 0.5}] $x $y 0.6
lassign [at aegcsa_feedback -7.95 -23.6] x y
wire m4 $x [expr {$in_y - 0.5}] $x $y 0.6
local aegcsa_buffer m4 11.7 7.6 12.3 23.3
lassign [at aegcsa_buffer 12.0 23.3] x y
wire m4 $x $y $x [expr {$in_y + 0.5}] 0.6
via23 $inn_x $inn_y y
wire m4 $inn_x [expr {$in_y - 0.5}] $inn_x [expr {$inn_y + 0.35}] 0.6

# OUT, the feedback's bottom-plate sheet bridged to the Miller plate
lassign [at aegcsa_feedback 23.1 21.6] x1 y1
lassign [at aegcsa_amp 40.5 0.15] x2 y2
paint_um m3 $x1 $y1 $x2 $y2

# FAR leaves the buffer's CA plate westward, and the buffer's sense input FB
# joins the FAR riser inside the buffer
lassign [at aegcsa_buffer 19.6 -3.1] x far_bottom
lassign [at aegcsa_buffer 19.6 4.9] x far_top
paint_um m3 0 $far_bottom $x $far_top
lassign [at aegcsa_buffer 0.5 0] x y
via2 $x $y x
local aegcsa_buffer m3 0.335 -0.165 6.3 0.165

# IREF from the bias block to the south edge
lassign [at aegcsa_bias 0 7.4] x y
paint_um m2 [expr {$iref_x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
via2 $iref_x $y x
wire m3 $iref_x 0 $iref_x $y 0.3

# VRF up through the channel to the feedback's west edge
lassign [at aegcsa_bias 0 12.6] x y
paint_um m2 [expr {$vrf_x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
via2 $vrf_x $y x
wire m3 $vrf_x [expr {$y - 0.15}] $vrf_x [expr {$vrf_y + 0.15}] 0.3
wire m3 [expr {$vrf_fb_x - 0.15}] $vrf_y [expr {$vrf_x + 0.15}] $vrf_y 0.3
lassign [at aegcsa_feedback -23.28 -30.24] x y
wire m3 $vrf_fb_x [expr {$vrf_y - 0.15}] $vrf_fb_x $y 0.3
via2 $vrf_fb_x $y x
paint_um m2 $vrf_fb_x [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]

# IBBUF across to the buffer's IB pin
lassign [at aegcsa_bias 0 20.7] x y
paint_um m2 [expr {$ib_buf_x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
via23 $ib_buf_x $y
lassign [at aegcsa_buffer -10.2 -9.9] strap_x strap_y
wire m4 $ib_buf_x $strap_y $ib_buf_x $y 0.6
wire m4 $strap_x $strap_y [expr {$ib_buf_x + 0.3}] $strap_y 0.6
via1 $strap_x $strap_y x
via23 $strap_x $strap_y y

# VCM, from the filter capacitor's top plate to the buffer and, straight up,
# to the amplifier's positive input. The buffer's branch leaves the plate over
# the empty corner above the bias devices, away from the filter's input.
lassign [at aegcsa_bias 29.8 45.0] x y
wire m4 [expr {$vcm_x - 0.3}] $y $x $y 0.6
lassign [at aegcsa_buffer -8.9 -8.84] pin_x pin_y
wire m4 $vcm_x $pin_y $vcm_x [expr {$y + 0.3}] 0.6
wire m4 $pin_x $pin_y [expr {$vcm_x + 0.3}] $pin_y 0.6
via23 $pin_x $pin_y
lassign [at aegcsa_amp 0.6 11.875] inp_x inp_y
lassign [at aegcsa_bias 0 49.3] x y
wire m4 $inp_x $y $inp_x [expr {$inp_y + 0.35}] 0.6
via23 $inp_x $inp_y y

# IBAMP along the channel and up into the amplifier, over its pair to the
# bias strap
lassign [at aegcsa_bias 0 21.7] x y
paint_um m2 [expr {$ib_amp_x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
via2 $ib_amp_x $y x
wire m3 $ib_amp_x $y $ib_amp_x $ib_amp_y 0.3
via2 $ib_amp_x $ib_amp_y x
lassign [at aegcsa_amp 11.6 11.72] tap_x tap_y
lassign [at aegcsa_amp 11.6 16.5] riser_x riser_y
wire m2 [expr {$ib_amp_x - 0.19}] $ib_amp_y [expr {$riser_x + 0.19}] $ib_amp_y 0.3
via23 $riser_x $ib_amp_y
wire m4 $riser_x $ib_amp_y $riser_x [expr {$riser_y + 0.165}] 0.6
via1 $tap_x $tap_y y
via2 $tap_x $tap_y x
wire m3 $tap_x $tap_y $riser_x $tap_y 0.33
via3 $riser_x $riser_y x

# BUF_EN from the buffer's enable strap to the south edge
lassign [at aegcsa_buffer -15.0 16.5] x y
via1 $x $y y
via23 $x $y
wire m4 $x $y [expr {$buf_en_x + 0.3}] $y 0.6
via3 $buf_en_x $y y
wire m3 $buf_en_x 0 $buf_en_x $y 0.3

# GAIN_LO, down out of the feedback and the amplifier to one line along the
# channel and out at the east edge
local aegcsa_feedback m1 6.45 -29.6 7.3 -29.3
lassign [at aegcsa_feedback 6.6 -29.45] x y
via1 $x $y y
wire m2 $x [expr {$gain_y - 0.15}] $x $y 0.3
lassign [at aegcsa_amp 37.34 12.4] x y
via1 $x $y x
local aegcsa_amp m2 37.19 12.27 37.49 13.15
local aegcsa_amp m2 0 12.85 37.49 13.15
lassign [at aegcsa_amp 0 13.0] x y
wire m2 $x [expr {$gain_y - 0.15}] $x $y 0.3
wire m2 72.5 $gain_y $width $gain_y 0.3

# VRF, VCM and the next stage's currents leave by the north edge at its east
# end, away from the INJ lines and FAR. VRF runs on from the channel's VRF
# track and goes up to metal4 before the VDD trunk.
set vrf_north_x 121.8
set vcm_north_x 123.0
set ibsh_north_x 124.8
set ibpk_north_x 125.5
wire m3 $vrf_x $vrf_y 117.5 $vrf_y 0.3
via3 117.5 $vrf_y
wire m4 117.5 $vrf_y $vrf_north_x $vrf_y 0.3
wire m4 $vrf_north_x [expr {$vrf_y - 0.15}] $vrf_north_x $height 0.3

# VCM off the top edge of the filter capacitor's plate
lassign [at aegcsa_bias 72.2 49.0] x y
paint_um m4 $x $y [expr {$vcm_north_x + 0.2}] [expr {$y + 0.6}]
wire m4 $vcm_north_x $y $vcm_north_x $height 0.4

# IBSH and IBPK from the bias block's east edge, each through a metal3 pad
# drawn tall, so that it keeps clear of the capacitor and of the VSS trunk
foreach {name x} [list IBSH $ibsh_north_x IBPK $ibpk_north_x] local_y {22.2 20.7} {
    lassign [at aegcsa_bias 74.6 $local_y] x0 y
    paint_um m2 $x0 [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    via2 $x $y y
    paint_um m3 [expr {$x - 0.165}] [expr {$y - 0.4}] [expr {$x + 0.165}] [expr {$y + 0.4}]
    via3 $x $y y
    wire m4 $x [expr {$y - 0.165}] $x $height 0.3
}

# INJ0 to INJ3 straight out to the west edge
foreach bit {0 1 2 3} left {-4.845 1.245 10.125 24.585} {
    lassign [at aegcsa_inject [expr {$left + 0.14}] -1.4] x y
    set inj_y($bit) $y
    paint_um m2 0 [expr {$y - 0.14}] [expr {$x + 0.3}] [expr {$y + 0.14}]
}

# ports in the subcircuit's order
pin VDD m3 [expr {$vdd_trunk_x - 1.0}] [expr {$height - 1.0}] [expr {$vdd_trunk_x + 1.0}] $height 1 inout power
pin VSS m3 [expr {$vss_trunk_x - 1.0}] 28.0 $width 32.0 2 inout ground
pin IREF m3 [expr {$iref_x - 0.3}] 0 [expr {$iref_x + 0.3}] 1.0 3 input analog
pin IN m4 0 [expr {$in_y - 0.5}] 1.0 [expr {$in_y + 0.5}] 4 input analog
pin OUT m3 100.0 [expr {$height - 1.0}] 108.0 $height 5 output analog
pin FAR m3 0 $far_bottom 1.0 $far_top 6 output analog
pin BUF_EN m3 [expr {$buf_en_x - 0.3}] 0 [expr {$buf_en_x + 0.3}] 1.0 7 input signal
foreach bit {0 1 2 3} {
    pin INJ$bit m2 0 [expr {$inj_y($bit) - 0.14}] 1.0 [expr {$inj_y($bit) + 0.14}] [expr {8 + $bit}] input signal
}
pin GAIN_LO m2 [expr {$width - 1.0}] [expr {$gain_y - 0.15}] $width [expr {$gain_y + 0.15}] 12 input signal
pin VCM m4 [expr {$vcm_north_x - 0.2}] [expr {$height - 1.0}] [expr {$vcm_north_x + 0.2}] $height 13 output analog
pin VRF m4 [expr {$vrf_north_x - 0.15}] [expr {$height - 1.0}] [expr {$vrf_north_x + 0.15}] $height 14 output analog
pin IBSH m4 [expr {$ibsh_north_x - 0.15}] [expr {$height - 1.0}] [expr {$ibsh_north_x + 0.15}] $height 15 output analog
pin IBPK m4 [expr {$ibpk_north_x - 0.15}] [expr {$height - 1.0}] [expr {$ibpk_north_x + 0.15}] $height 16 output analog

# full drc, then the cell, its gds and its lef. Only the top cell is saved, so
# the leaves and their devices keep the files that their own scripts wrote.
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "aegcsa_channel: $errors drc errors"
foreach {rule boxes} [drc listall why] {
    puts "drc: $rule ([llength $boxes])"
    foreach b $boxes { puts "   [lmap v $b {expr {$v * 0.005}}]" }
}
save aegcsa_channel
gds write aegcsa_channel.gds
property LEFclass BLOCK
lef write aegcsa_channel.lef -hide
quit -noprompt
