drc euclidean on
drc style drc(full)
snap internal

# cf side in um, equal to W and L of CF in the schematic
set mim_side 20.81

load aegcsa_feedback
cellname delete (UNNAMED)
box 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via stack at x y from metal lower to metal upper, square pads on each metal
proc stack {x y lower upper} {
    set vias {via1 via2 via3}
    for {set level $lower} {$level <= $upper} {incr level} {
        rect metal$level [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    }
    for {set level $lower} {$level < $upper} {incr level} {
        rect [lindex $vias [expr {$level - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# cf, bottom plate on metal3 (OUT), top plate on metal4 (IN)
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w $mim_side
dict set p l $mim_side
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cf {*}$p

# rf west of cf, in its own n-well ring
set cx -6.0
set cy [expr {$mim_side / 2.0}]
box [expr {$cx - 1.715}]um [expr {$cy - 1.83}]um [expr {$cx - 1.715}]um [expr {$cy - 1.83}]um
set p [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults]
dict set p w 2
dict set p l 2
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt rf {*}$p
select clear

# IN, east diffusion up to metal4 and into the top plate
# The stack keeps over 2 um from the capm edge, for capm.8 (via2) and capm.11 (metal3 of another net).
set xin -2.6
rect metal1 [expr {$cx + 1.03}] [expr {$cy + 0.15}] [expr {$xin + 0.3}] [expr {$cy + 0.75}]
stack $xin [expr {$cy + 0.45}] 1 4
rect metal4 [expr {$xin - 0.3}] [expr {$cy + 0.15}] 1.0 [expr {$cy + 0.75}]

# OUT, west diffusion down to metal3 and round to the bottom plate
set xout [expr {$cx - 3.0}]
rect metal1 [expr {$xout - 0.3}] [expr {$cy - 0.3}] [expr {$cx - 1.03}] [expr {$cy + 0.3}]
stack $xout $cy 1 3
rect metal3 [expr {$xout - 0.3}] [expr {$cy - 4.0}] [expr {$xout + 0.3}] [expr {$cy + 0.3}]
rect metal3 [expr {$xout - 0.3}] [expr {$cy - 4.0}] 0.5 [expr {$cy - 3.0}]

# VRF from the south gate contact
rect metal1 [expr {$cx - 0.3}] [expr {$cy - 3.0}] [expr {$cx + 0.3}] [expr {$cy - 1.21}]

# VDD on the north side of the n-well ring
rect mcon [expr {$cx - 0.6}] [expr {$cy + 1.745}] [expr {$cx + 0.6}] [expr {$cy + 1.915}]
rect metal1 [expr {$cx - 0.7}] [expr {$cy + 1.685}] [expr {$cx + 0.7}] [expr {$cy + 3.0}]

# ports in the symbol's order
pin VDD metal1 [expr {$cx - 0.6}] [expr {$cy + 2.4}] [expr {$cx + 0.6}] [expr {$cy + 3.0}] 1
pin IN metal4 [expr {$xin - 0.3}] [expr {$cy + 0.15}] [expr {$xin + 0.9}] [expr {$cy + 0.75}] 2
pin OUT metal3 [expr {$xout + 1.0}] [expr {$cy - 4.0}] [expr {$xout + 2.0}] [expr {$cy - 3.0}] 3
pin VRF metal1 [expr {$cx - 0.3}] [expr {$cy - 3.0}] [expr {$cx + 0.3}] [expr {$cy - 2.4}] 4

# full drc of the whole cell
select top cell
drc check
drc catchup
puts "drc: [drc list count total] errors"
foreach {rule boxes} [drc listall why] {
    puts "drc: $rule ([llength $boxes])"
}

writeall force
quit -noprompt
