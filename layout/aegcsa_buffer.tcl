drc euclidean on
drc style drc(full)
drc off
cellname rename (UNNAMED) aegcsa_buffer
load aegcsa_buffer

source [file join [file dirname [info script]] procs.tcl]

# the buffer's via2 runs its metal2 0.185 um along y and its via3 its metal3
# 0.19 um along y, and its tap strips grow the local interconnect round the
# contact, none of which the shared procedures draw, so these three stay here
proc via2 {x y} {
    paint_um metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    paint_um metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    paint_um via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    paint_um metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    paint_um metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    paint_um via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc tap {contact x1 y1 x2 y2} {
    paint_um locali [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    paint_um $contact $x1 $y1 $x2 $y2
    paint_um mcon $x1 $y1 $x2 $y2
}

proc place {cell name x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    paint_um $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

set unit [device sky130_fd_pr__nfet_01v8_lvt w 7.5 l 0.5 nf 2 guard 0]
set dummy [device sky130_fd_pr__nfet_01v8_lvt w 7.5 l 0.5 nf 1 guard 0]
set mirror [device sky130_fd_pr__pfet_01v8_lvt w 10 l 0.5 nf 4 guard 0 topc 0]
set tail [device sky130_fd_pr__nfet_01v8 w 10 l 0.5 nf 18 guard 0 botc 0]
set switch [device sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 4 guard 0]
set diode [device sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 1 guard 0 botc 0]
set filter [device sky130_fd_pr__pfet_01v8_lvt w 0.42 l 10 nf 1 guard 0]
set gate_cap [device sky130_fd_pr__nfet_01v8 w 6 l 5.5 nf 3 guard 0 topc 1 botc 0]
set inverter_n [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 botc 0]
set inverter_p [device sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 0]
set capacitor [device sky130_fd_pr__cap_mim_m3_1 w 10 l 10]

# input pairs as two abba rows of 2-finger units, row a on tail sa and row b on tail sb
set units {-2.37 signal -0.79 feedback 0.79 feedback 2.37 signal}
foreach {row y} {a 4.65 b -4.65} {
    set index 0
    foreach {x role} $units {
        set name [expr {$role eq "signal" ? "M1" : "M2"}][string toupper $row]
        place $unit ${name}_[expr {$index / 2}] $x $y
        incr index
    }
    place $dummy MD${row}_0 -4.145 $y
    place $dummy MD${row}_1 4.145 $y

    # buses: source, far, x
    paint_um metal2 -3.4 [expr {$y - 2.2}] 3.4 [expr {$y - 1.6}]
    paint_um metal2 -1.0 [expr {$y - 0.3}] 1.0 [expr {$y + 0.3}]
    paint_um metal2 -2.6 [expr {$y + 1.6}] 2.6 [expr {$y + 2.2}]
    foreach x {-3.16 -1.58 0 1.58 3.16} {
        via1 $x [expr {$y - 1.9}]
    }
    foreach {x role} $units {
        if {$role eq "signal"} {
            via1 $x [expr {$y + 1.9}]
        } else {
            via1 $x $y
        }
    }

    # gates: fb between the rows, in above row a, vcm below row b
    foreach {x role} $units {
        if {($role eq "signal") == ($row eq "a")} {
            set gate [expr {$y + 4.19}]
            paint_um metal1 [expr {$x - 0.625}] [expr {$y + 3.91}] [expr {$x + 0.625}] [expr {$y + 4.46}]
        } else {
            set gate [expr {$y - 4.19}]
            paint_um metal1 [expr {$x - 0.625}] [expr {$y - 3.91}] [expr {$x + 0.625}] [expr {$y - 4.46}]
        }
        via1 $x $gate
    }

    # dummies tied to the ring
    foreach side {-1 1} {
        set x [expr {$side * 4.145}]
        foreach end {-1 1} {
            paint_um metal1 [expr {$x - 0.51}] [expr {$y + $end * 3.6}] [expr {$x + 0.51}] [expr {$y + $end * 4.14}]
            paint_um metal1 [expr {$side * 4.5}] [expr {$y + $end * 3.6}] [expr {$side * 5.2}] [expr {$y + $end * 3.9}]
        }
    }
}

# gate buses
paint_um metal2 -2.8 8.62 12.2 9.06
paint_um metal2 -9.3 -0.68 1.0 0.68
paint_um metal2 -9.3 -9.06 2.8 -8.62

# substrate ring around both pairs
foreach {x1 y1 x2 y2} {-5.41 -9.91 5.41 -9.5  -5.41 9.5 5.41 9.91  -5.41 -9.91 -5.0 9.91  5.0 -9.91 5.41 9.91} {
    paint_um psd $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} {-5.29 -9.79 5.29 -9.62  -5.29 9.62 5.29 9.79  -5.29 -9.79 -5.12 9.79  5.12 -9.79 5.29 9.79} {
    tap psc $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} {-5.35 -9.85 5.35 -9.56  -5.35 9.56 5.35 9.85  -5.35 -9.85 -5.06 9.85  5.06 -9.85 5.35 9.85} {
    paint_um metal1 $x1 $y1 $x2 $y2
}

# risers: x and sa on the left, far and sb on the right
paint_um metal2 -6.5 6.25 -2.6 6.85
paint_um metal2 -6.5 -3.05 -2.6 -2.45
paint_um metal2 -7.5 2.45 -3.4 3.05
paint_um metal2 1.0 4.35 6.5 4.95
paint_um metal2 1.0 -4.95 6.5 -4.35
paint_um metal2 3.4 -6.85 7.5 -6.25
paint_um metal3 -6.5 -2.95 -6.1 14.6
paint_um metal3 -7.5 -14.0 -7.1 2.95
paint_um metal3 6.1 -4.85 6.5 17.6
paint_um metal3 7.1 -14.0 7.5 -6.35
foreach {x y} {-6.3 6.55  -6.3 -2.75  -7.3 2.75  6.3 4.65  6.3 -4.65  7.3 -6.55  -6.3 14.4  6.3 17.4  -7.3 -13.8  7.3 -13.8} {
    via2 $x $y
}

# pmos mirror, m3 diode side on the left
set yp 16.4
place $mirror M3 -2.1 $yp
place $mirror M4 2.1 $yp
paint_um metal1 -4.5 [expr {$yp - 5.255}] 3.515 [expr {$yp - 5.025}]
via1 -4.3 [expr {$yp - 5.14}]
paint_um metal2 -4.46 [expr {$yp - 5.14}] -4.14 [expr {$yp - 2.0}]
paint_um metal2 -6.5 [expr {$yp - 2.3}] -1.11 [expr {$yp - 1.7}]
paint_um metal2 1.11 [expr {$yp + 0.7}] 6.5 [expr {$yp + 1.3}]
foreach x {-2.89 -1.31} {
    via1 $x [expr {$yp - 2.0}]
}
foreach x {1.31 2.89} {
    via1 $x [expr {$yp + 1.0}]
}
foreach x {-3.68 -2.1 -0.52 0.52 2.1 3.68} {
    paint_um metal1 [expr {$x - 0.115}] [expr {$yp + 5.0}] [expr {$x + 0.115}] 22.3
}

# enable inverters, en to enb and enb to ena
set yn 13.0
set yi 20.0
foreach {x n p} {-15.0 MI1 MI2 -12.0 MI3 MI4} {
    place $inverter_n $n $x $yn
    place $inverter_p $p $x $yi
    paint_um metal1 [expr {$x - 0.145}] [expr {$yn + 0.215}] [expr {$x + 0.145}] [expr {$yi - 0.445}]
    paint_um metal1 [expr {$x - 0.335}] 12.0 [expr {$x - 0.105}] [expr {$yn - 0.3}]
    paint_um metal1 [expr {$x - 0.335}] [expr {$yi + 0.5}] [expr {$x - 0.105}] 22.3
    paint_um metal1 [expr {$x + 0.105}] [expr {$yn - 0.365}] [expr {$x + 0.75}] [expr {$yn + 0.055}]
    paint_um metal1 [expr {$x + 0.105}] [expr {$yi - 0.24}] [expr {$x + 0.75}] [expr {$yi + 0.6}]
    paint_um metal1 [expr {$x + 0.45}] [expr {$yn - 0.365}] [expr {$x + 0.75}] [expr {$yi + 0.6}]
}
via1 -14.4 17.0
paint_um metal2 -20.1 16.87 -14.24 17.13
via1 -14.4 16.0
paint_um metal2 -14.56 15.87 -11.84 16.13
via1 -12.0 16.0
via1 -11.4 15.0
paint_um metal2 -19.4 14.87 -11.24 15.13
via2 -19.9 17.0
via2 -19.2 15.0

# wells, taps and rails at the top
paint_um nwell -16.0 18.8 4.005 23.3
paint_um nwell -4.005 11.08 4.005 18.8
paint_um nsd -15.8 22.35 3.8 22.85
tap nsc -15.6 22.515 3.6 22.685
paint_um metal1 -16.0 22.2 8.0 23.0
paint_um psd -15.8 11.45 -11.2 12.05
tap psc -15.6 11.665 -11.4 11.835
paint_um metal1 -15.8 11.5 -5.06 12.0
paint_um metal1 -5.35 9.56 -5.06 12.0

# tails with their switches and the tail gate bus
set yt -15.8
set ys [expr {$yt - 0.155}]
place $tail M5A -8.1 $yt
place $tail M5B 8.1 $yt
place $switch MSA -16.86 $ys
place $switch MSB 16.86 $ys h
paint_um metal1 -15.045 [expr {$yt + 5.005}] 15.045 [expr {$yt + 5.235}]
paint_um metal1 -0.51 -22.0 -0.28 [expr {$yt + 3.96}]
via1 -0.395 -9.7
paint_um metal2 -0.555 -12.2 -0.235 -9.57
via1 -0.395 -12.0

foreach side {-1 1} {
    set x0 [expr {$side * 8.1}]
    paint_um metal2 [expr {$x0 - 6.6}] [expr {$yt + 1.7}] [expr {$x0 + 6.6}] [expr {$yt + 2.3}]
    paint_um metal2 [expr {$side * 17.54}] [expr {$yt - 2.3}] [expr {$side * 0.83}] [expr {$yt - 1.7}]
    for {set k 0} {$k <= 18} {incr k} {
        set x [expr {$x0 + ($k - 9) * 0.79}]
        if {$k % 2} {
            via1 $x [expr {$yt + 2.0}]
        } else {
            via1 $x [expr {$yt - 2.0}]
        }
    }

    # switch: drains to the tail source, sources to vss, gate pads joined on the outer side
    set xs [expr {$side * 16.86}]
    foreach offset {-0.48 0.48} {
        via1 [expr {$xs + $offset}] [expr {$yt - 2.0}]
    }
    paint_um metal2 [expr {$xs - 1.12}] [expr {$yt - 3.9}] [expr {$xs + 1.12}] [expr {$yt - 3.3}]
    foreach offset {-0.96 0 0.96} {
        via1 [expr {$xs + $offset}] [expr {$yt - 3.6}]
    }
    set inner [expr {$xs - $side * 0.96}]
    paint_um metal1 [expr {$inner - 0.115}] -22.0 [expr {$inner + 0.115}] [expr {$ys - 4.9}]
    set outer [expr {$xs + $side * 1.4}]
    paint_um metal1 [expr {$outer - 0.15}] [expr {$ys - 5.39}] [expr {$outer + 0.15}] [expr {$ys + 5.39}]
    paint_um metal1 $outer [expr {$ys + 5.16}] [expr {$xs - $side * 0.865}] [expr {$ys + 5.39}]
    paint_um metal1 $outer [expr {$ys - 5.39}] [expr {$xs - $side * 0.385}] [expr {$ys - 5.16}]
}

# enable lines down the left edge
paint_um metal3 -19.4 -15.9 -19.0 15.2
via2 -19.2 -15.7
paint_um metal2 -19.36 -15.83 -18.1 -15.57
via1 -18.26 -15.7
paint_um metal3 -20.1 -22.9 -19.7 17.2
via2 -19.9 -22.9
paint_um metal2 -20.06 -23.1 18.42 -22.7
paint_um metal2 18.1 -23.1 18.42 -20.4
via1 18.26 -20.6

# tail gate filter MF1 MF2 standing in an extension of the mirror's well,
# gates on the substrate strip that crosses them, joined at the top
set filter_y 13.0
set ib_x -10.2
set tail_gate_x -10.865
paint_um nwell -10.3 7.0 -6.4 18.8
foreach {name x} {MF1 -9.4 MF2 -7.6} {
    place $filter $name $x $filter_y 90
    paint_um metal1 [expr {$x - 0.15}] [expr {$filter_y + 5.03}] [expr {$x + 0.15}] [expr {$filter_y + 5.7}]
}
paint_um metal1 -9.55 [expr {$filter_y + 5.4}] -7.45 [expr {$filter_y + 5.7}]

# ib: filter input and the diode MB, which sits beside the tails
paint_um metal1 -9.55 6.9 -9.25 [expr {$filter_y - 5.03}]
paint_um metal1 [expr {$ib_x - 0.16}] 6.9 -9.25 7.2
via1 $ib_x 7.05
paint_um metal2 [expr {$ib_x - 0.14}] -9.9 [expr {$ib_x + 0.14}] 7.05
set mb_x -8.3
set mb_y -5.0
place $diode MB $mb_x $mb_y
paint_um metal1 [expr {$mb_x - 0.51}] [expr {$mb_y + 0.8}] [expr {$mb_x - 0.28}] [expr {$mb_y + 1.235}]
paint_um metal1 [expr {$ib_x - 0.16}] [expr {$mb_y + 1.005}] [expr {$mb_x + 0.23}] [expr {$mb_y + 1.235}]
via1 $ib_x [expr {$mb_y + 1.12}]
paint_um metal1 [expr {$mb_x + 0.28}] [expr {$mb_y - 0.3}] -5.06 [expr {$mb_y}]

# tail gate: filter output down to the bus
paint_um metal1 -7.75 6.2 -7.45 [expr {$filter_y - 5.03}]
paint_um metal1 [expr {$tail_gate_x - 0.16}] 6.2 -7.45 6.5
via1 $tail_gate_x 6.35
paint_um metal2 [expr {$tail_gate_x - 0.14}] [expr {$yt + 5.12}] [expr {$tail_gate_x + 0.14}] 6.35
via1 $tail_gate_x [expr {$yt + 5.12}] x

# tail gate capacitor MCAP on its side, gate pads to the east joined to the tail
# gate, the three fingers' diffusion bars to the west on a spine up to the substrate strip
set cap_x -14.6
set cap_y 0.0
place $gate_cap MCAP $cap_x $cap_y 90
paint_um metal1 [expr {$cap_x + 3.005}] [expr {$cap_y - 8.52}] [expr {$cap_x + 3.235}] [expr {$cap_y + 8.52}]
paint_um metal1 [expr {$cap_x + 3.005}] [expr {$cap_y - 0.15}] [expr {$tail_gate_x - 0.13}] [expr {$cap_y + 0.15}]
via1 $tail_gate_x $cap_y
foreach offset {-8.685 -2.895 2.895 8.685} {
    paint_um metal1 -18.3 [expr {$cap_y + $offset - 0.115}] [expr {$cap_x - 3.0}] [expr {$cap_y + $offset + 0.115}]
}
paint_um metal1 -18.3 [expr {$cap_y - 8.8}] -18.0 12.0
paint_um metal1 -18.3 11.5 -15.8 12.0

# substrate rail at the bottom
paint_um psd -18.8 -22.45 18.8 -21.85
tap psc -18.6 -22.235 18.6 -22.065
paint_um metal1 -18.8 -22.55 18.8 -21.75

# feed-forward capacitor, bottom plate on far and top plate on in; every via2 stays
# 1.4 um or more from the mim (capm.8)
set xc 14.7
set yc 1.0
place $capacitor CA $xc $yc
paint_um metal3 6.1 0.5 [expr {$xc - 5.9}] 1.3
via2 12.0 8.84
paint_um metal3 11.835 7.8 12.165 9.0
via3 12.0 8.0
paint_um metal4 11.8 [expr {$yc + 4.5}] 12.2 8.2

# ports
pin VDD metal1 -16.0 22.2 8.0 23.0
pin VSS metal1 -18.8 -22.55 18.8 -21.75
via1 $ib_x -9.9
pin IB metal2 [expr {$ib_x - 0.13}] -10.06 [expr {$ib_x + 0.13}] -9.74
pin IN metal2 6.8 8.62 7.6 9.06
pin VCM metal2 -9.3 -9.06 -8.5 -8.62
pin FAR metal3 6.1 9.0 6.5 10.0
pin FB metal2 -9.3 -0.68 -8.5 0.68
pin EN metal1 -15.145 16.3 -14.855 16.8

select top cell
writeall force
quit -noprompt
