v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ibias diode, 6.7 ua from the bias block,
8/4 so that its 1/f noise stays small} 240 -160 0 0 0.15 0.15 {}
T {10 ua to the pmos diode} 660 -160 0 0 0.15 0.15 {}
T {pmos bias diode, 10 ua} 1080 -160 0 0 0.15 0.15 {}
T {ota tail, 5 ua, sets the loop crossover near 2.5 mhz} 1500 -160 0 0 0.15 0.15 {}
T {lvt pair in weak inversion, well on the tail
so that the tail fits under vdd at vcm} 1920 -160 0 0 0.15 0.15 {}
T {lvt pair, shaped side drives the sink} 2340 -160 0 0 0.15 0.15 {}
T {mirror, 8/8 for output resistance at x} 240 -420 0 0 0.15 0.15 {}
T {mirror, 8/8} 660 -420 0 0 0.15 0.15 {}
T {sink diode, takes the ota output current} 1080 -420 0 0 0.15 0.15 {}
T {one-way sink, equal to its diode, lvt so that
x stays under the tail with shaped at 0.15 v} 1500 -420 0 0 0.15 0.15 {}
T {hold, about 2 pf, bottom plate on vss} 1920 -420 0 0 0.15 0.15 {}
T {follower tail, 20 ua, its pole near 20 mhz
stays clear of the loop crossover} 2340 -420 0 0 0.15 0.15 {}
T {follower pair, well at vdd for headroom at 0.15 v} 240 -680 0 0 0.15 0.15 {}
T {follower pair} 660 -680 0 0 0.15 0.15 {}
T {follower mirror 16/2} 1080 -680 0 0 0.15 0.15 {}
T {follower mirror 16/2} 1500 -680 0 0 0.15 0.15 {}
T {2 ua for the pull-up and its copy} 1920 -680 0 0 0.15 0.15 {}
T {reset switch} 2340 -680 0 0 0.15 0.15 {}
T {pull-up diode} 240 -940 0 0 0.15 0.15 {}
T {pull-up, 2 ua, recharges ch at 1 v/us} 660 -940 0 0 0.15 0.15 {}
T {copy into the sink diode, 3/4 of the pull-up on purpose.
the ota supplies the other 0.5 ua in reset, about two sigma
of the mismatch, so once pd_rst falls the sink brings ch down to
the level at which the ota current is zero, as at a peak} 1080 -940 0 0 0.15 0.15 {}
T {keeps the pull-up gates at vdd while armed} 1500 -940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN0
L=4
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 0 {name=MN1
L=4
W=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -130 0 1 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -100 0 0 {name=MP0
L=2
W=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -100 0 0 {name=MP1
L=2
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -70 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 1440 -100 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 1480 -130 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1480 -100 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -100 0 0 {name=MP2
L=2
W=32
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -70 0 1 {name=l17 lab=NA}
C {devices/lab_pin.sym} 1860 -100 0 0 {name=l18 lab=PEAK}
C {devices/lab_pin.sym} 1900 -130 0 1 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 1900 -100 0 1 {name=l20 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -100 0 0 {name=MP3
L=2
W=32
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l21 lab=X}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l22 lab=SHAPED}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l24 lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -360 0 0 {name=MN2
L=8
W=8
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l25 lab=NA}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l26 lab=NA}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -360 0 0 {name=MN3
L=8
W=8
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -390 0 1 {name=l29 lab=X}
C {devices/lab_pin.sym} 600 -360 0 0 {name=l30 lab=NA}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 640 -360 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -360 0 0 {name=MN4
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -390 0 1 {name=l33 lab=X}
C {devices/lab_pin.sym} 1020 -360 0 0 {name=l34 lab=X}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1060 -360 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -360 0 0 {name=MN5
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -390 0 1 {name=l37 lab=HOLD}
C {devices/lab_pin.sym} 1440 -360 0 0 {name=l38 lab=X}
C {devices/lab_pin.sym} 1480 -330 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1480 -360 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 -360 0 0 {name=CH model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -390 0 1 {name=l41 lab=HOLD}
C {devices/lab_pin.sym} 1880 -330 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -360 0 0 {name=MP5
L=2
W=16
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l43 lab=FTAIL}
C {devices/lab_pin.sym} 2280 -360 0 0 {name=l44 lab=VBP}
C {devices/lab_pin.sym} 2320 -390 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 2320 -360 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -620 0 0 {name=MP6
L=0.5
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l47 lab=FA}
C {devices/lab_pin.sym} 180 -620 0 0 {name=l48 lab=HOLD}
C {devices/lab_pin.sym} 220 -650 0 1 {name=l49 lab=FTAIL}
C {devices/lab_pin.sym} 220 -620 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -620 0 0 {name=MP7
L=0.5
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -590 0 1 {name=l51 lab=PEAK}
C {devices/lab_pin.sym} 600 -620 0 0 {name=l52 lab=PEAK}
C {devices/lab_pin.sym} 640 -650 0 1 {name=l53 lab=FTAIL}
C {devices/lab_pin.sym} 640 -620 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -620 0 0 {name=MN6
L=2
W=16
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -650 0 1 {name=l55 lab=FA}
C {devices/lab_pin.sym} 1020 -620 0 0 {name=l56 lab=FA}
C {devices/lab_pin.sym} 1060 -590 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1060 -620 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -620 0 0 {name=MN7
L=2
W=16
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -650 0 1 {name=l59 lab=PEAK}
C {devices/lab_pin.sym} 1440 -620 0 0 {name=l60 lab=FA}
C {devices/lab_pin.sym} 1480 -590 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1480 -620 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -620 0 0 {name=MN8
L=4
W=2.4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -650 0 1 {name=l63 lab=RS}
C {devices/lab_pin.sym} 1860 -620 0 0 {name=l64 lab=IBIAS}
C {devices/lab_pin.sym} 1900 -590 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1900 -620 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -620 0 0 {name=MN9
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -650 0 1 {name=l67 lab=RP}
C {devices/lab_pin.sym} 2280 -620 0 0 {name=l68 lab=PD_RST}
C {devices/lab_pin.sym} 2320 -590 0 1 {name=l69 lab=RS}
C {devices/lab_pin.sym} 2320 -620 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -880 0 0 {name=MP8
L=4
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -850 0 1 {name=l71 lab=RP}
C {devices/lab_pin.sym} 180 -880 0 0 {name=l72 lab=RP}
C {devices/lab_pin.sym} 220 -910 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 220 -880 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 -880 0 0 {name=MP9
L=4
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -850 0 1 {name=l75 lab=HOLD}
C {devices/lab_pin.sym} 600 -880 0 0 {name=l76 lab=RP}
C {devices/lab_pin.sym} 640 -910 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 640 -880 0 1 {name=l78 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -880 0 0 {name=MP11
L=4
W=1.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -850 0 1 {name=l79 lab=X}
C {devices/lab_pin.sym} 1020 -880 0 0 {name=l80 lab=RP}
C {devices/lab_pin.sym} 1060 -910 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1060 -880 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -880 0 0 {name=MP10
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -850 0 1 {name=l83 lab=RP}
C {devices/lab_pin.sym} 1440 -880 0 0 {name=l84 lab=PD_RST}
C {devices/lab_pin.sym} 1480 -910 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1480 -880 0 1 {name=l86 lab=VDD}
C {devices/iopin.sym} 40 -160 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -220 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -280 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} 40 -340 0 0 {name=p4 lab=SHAPED}
C {devices/ipin.sym} 40 -400 0 0 {name=p5 lab=PD_RST}
C {devices/opin.sym} 40 -460 0 0 {name=p6 lab=PEAK}
