# drawing procedures that the block scripts source; coordinates in um

proc paint_um {layer x1 y1 x2 y2} {
    set left [format %.3f [expr {min($x1, $x2)}]]
    set right [format %.3f [expr {max($x1, $x2)}]]
    set bottom [format %.3f [expr {min($y1, $y2)}]]
    set top [format %.3f [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc device {generator args} {
    box 0 0 0 0
    set parameters [sky130::${generator}_defaults]
    foreach {key value} $args { dict set parameters $key $value }
    magic::gencell sky130::$generator scratch {*}$parameters
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    return $cell
}

# single vias: the lower metal runs long along the axis given and the upper one
# across it, each reaching 0.03 um past the cut on its long axis
proc pad {layer x y along long short} {
    if {$along eq "x"} {
        paint_um $layer [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
    } else {
        paint_um $layer [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]
    }
}

proc across {along} {
    expr {$along eq "x" ? "y" : "x"}
}

proc via1 {x y {along y}} {
    pad m1 $x $y $along 0.16 0.13
    pad m2 $x $y [across $along] 0.16 0.13
    pad via1 $x $y x 0.13 0.13
}

proc via2 {x y {along x}} {
    pad m2 $x $y $along 0.19 0.14
    pad m3 $x $y x 0.165 0.165
    pad via2 $x $y x 0.14 0.14
}

proc via3 {x y {along x}} {
    pad m3 $x $y $along 0.19 0.16
    pad m4 $x $y x 0.165 0.165
    pad via3 $x $y x 0.16 0.16
}

# metal3 between a via2 and a via3 at one spot, large enough for its minimum area
proc via23 {x y {along x}} {
    via2 $x $y $along
    via3 $x $y x
    pad m3 $x $y x 0.25 0.25
}

# via stack from metal lower to metal upper on 0.7 um pads, where there is room
proc stack {x y lower upper} {
    set vias {via1 via2 via3}
    for {set level $lower} {$level <= $upper} {incr level} {
        paint_um metal$level [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    }
    for {set level $lower} {$level < $upper} {incr level} {
        paint_um [lindex $vias [expr {$level - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# straight wire of the given width between two points on one axis
proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        paint_um $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        paint_um $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# tap strip 0.6 um wide, contacted to metal1 along its whole length
proc tap {diffusion contact x1 y1 x2 y2} {
    paint_um $diffusion $x1 $y1 $x2 $y2
    paint_um li [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    paint_um m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    paint_um $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    paint_um mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
