v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {20k shift, sets the nmos cascode gate} 350 -330 0 0 0.2 0.2 {}
T {reference diode, 4/2 in two fingers, sized for its 1/f noise,
which the buffer's tails copy 90 times} 330 -90 0 0 0.2 0.2 {}
T {reference diode, lvt since pfet_01v8 vth is near 1 v} 650 -570 0 0 0.2 0.2 {}
T {20k level shift for the pmos cascode gate} 670 -330 0 0 0.2 0.2 {}
T {cascode of the nmos mirror} 650 -210 0 0 0.2 0.2 {}
T {nmos mirror feeding the pmos diode, same geometry as mn0} 650 -90 0 0 0.2 0.2 {}
T {mirror to the amplifier, 6.7 to 7.3 ua over the corners, at 0.2 v source-drain} 970 -570 0 0 0.2 0.2 {}
T {cascode of the amplifier bias} 970 -450 0 0 0.2 0.2 {}
T {mirror to the buffer, same current as the amplifier's} 1290 -570 0 0 0.2 0.2 {}
T {cascode of the buffer bias} 1290 -450 0 0 0.2 0.2 {}
T {vcm divider, 0.535 of vdd, 22 ua} 1610 -450 0 0 0.2 0.2 {}
T {vcm divider, lower leg} 1610 -210 0 0 0.2 0.2 {}
T {rf replica, 20 separate copies of the rf device, each its own mismatch draw} 1910 -450 0 0 0.2 0.2 {}
T {100 na replica sink, sets rf near 10 mohm
l=20 stalls the zero-supply op at ss, and l=17.5
keeps the current with vbn from the 4/2 diode} 1910 -90 0 0 0.2 0.2 {}
T {rf-sized pmos, 40 mohm vcm filter} 2230 -570 0 0 0.2 0.2 {}
T {rf-sized pmos, 40 mohm vcm filter} 2230 -450 0 0 0.2 0.2 {}
T {rf-sized pmos, 40 mohm vcm filter} 2230 -330 0 0 0.2 0.2 {}
T {rf-sized pmos, 40 mohm vcm filter} 2230 -210 0 0 0.2 0.2 {}
T {4 pf, 1 khz corner with mf0 to mf3} 2235 -80 0 0 0.2 0.2 {}
T {mirror to the shaper, the same copy as the amplifier's} 970 -970 0 0 0.2 0.2 {}
T {mirror to the peak detector, the same copy as the amplifier's} 1290 -970 0 0 0.2 0.2 {}
N 60 -680 1580 -680 {lab=VDD}
N 960 -900 960 -940 {lab=VDD}
N 920 -870 880 -870 {lab=VBP}
N 960 -870 1000 -870 {lab=VDD}
N 960 -840 960 -780 {lab=PS4}
N 920 -750 880 -750 {lab=VBPC}
N 960 -750 1000 -750 {lab=VDD}
N 960 -720 960 -700 {lab=IBSH}
N 960 -700 1080 -700 {lab=IBSH}
N 1280 -900 1280 -940 {lab=VDD}
N 1240 -870 1200 -870 {lab=VBP}
N 1280 -870 1320 -870 {lab=VDD}
N 1280 -840 1280 -780 {lab=PS5}
N 1240 -750 1200 -750 {lab=VBPC}
N 1280 -750 1320 -750 {lab=VDD}
N 1280 -720 1280 -700 {lab=IBPK}
N 1280 -700 1400 -700 {lab=IBPK}
N 60 40 2220 40 {lab=VSS}
N 120 -440 320 -440 {lab=IREF}
N 320 -440 320 -390 {lab=IREF}
N 340 -360 380 -360 {lab=VSS}
N 320 -330 320 -150 {lab=VBN}
N 280 -120 260 -120 {lab=VBN}
N 260 -120 260 -200 {lab=VBN}
N 260 -200 320 -200 {lab=VBN}
N 320 -120 360 -120 {lab=VSS}
N 320 -90 320 40 {lab=VSS}
N 640 -630 640 -680 {lab=VDD}
N 640 -600 680 -600 {lab=VDD}
N 640 -570 640 -390 {lab=VBP}
N 600 -600 580 -600 {lab=VBP}
N 580 -600 580 -540 {lab=VBP}
N 580 -540 640 -540 {lab=VBP}
N 660 -360 700 -360 {lab=VSS}
N 640 -330 640 -270 {lab=VBPC}
N 600 -240 560 -240 {lab=IREF}
N 640 -240 680 -240 {lab=VSS}
N 640 -210 640 -150 {lab=NS1}
N 600 -120 560 -120 {lab=VBN}
N 640 -120 680 -120 {lab=VSS}
N 640 -90 640 40 {lab=VSS}
N 960 -630 960 -680 {lab=VDD}
N 920 -600 880 -600 {lab=VBP}
N 960 -600 1000 -600 {lab=VDD}
N 960 -570 960 -510 {lab=PS2}
N 920 -480 880 -480 {lab=VBPC}
N 960 -480 1000 -480 {lab=VDD}
N 960 -450 960 -400 {lab=IBAMP}
N 960 -400 1080 -400 {lab=IBAMP}
N 1280 -630 1280 -680 {lab=VDD}
N 1240 -600 1200 -600 {lab=VBP}
N 1280 -600 1320 -600 {lab=VDD}
N 1280 -570 1280 -510 {lab=PS3}
N 1240 -480 1200 -480 {lab=VBPC}
N 1280 -480 1320 -480 {lab=VDD}
N 1280 -450 1280 -400 {lab=IBBUF}
N 1280 -400 1400 -400 {lab=IBBUF}
N 1580 -510 1580 -680 {lab=VDD}
N 1600 -480 1640 -480 {lab=VSS}
N 1580 -450 1580 -270 {lab=VCMR}
N 1580 -210 1580 40 {lab=VSS}
N 1600 -240 1640 -240 {lab=VSS}
N 1900 -510 1900 -560 {lab=VCMR}
N 1900 -480 1940 -480 {lab=VDD}
N 1860 -480 1840 -480 {lab=VRF}
N 1840 -480 1840 -420 {lab=VRF}
N 1840 -420 1900 -420 {lab=VRF}
N 1900 -450 1900 -150 {lab=VRF}
N 1900 -300 1980 -300 {lab=VRF}
N 1860 -120 1820 -120 {lab=VBN}
N 1900 -120 1940 -120 {lab=VSS}
N 1900 -90 1900 40 {lab=VSS}
N 2220 -630 2220 -650 {lab=VCMR}
N 2180 -600 2140 -600 {lab=VRF}
N 2220 -600 2260 -600 {lab=VDD}
N 2220 -570 2220 -510 {lab=VF1}
N 2180 -480 2140 -480 {lab=VRF}
N 2220 -480 2260 -480 {lab=VDD}
N 2220 -450 2220 -390 {lab=VF2}
N 2180 -360 2140 -360 {lab=VRF}
N 2220 -360 2260 -360 {lab=VDD}
N 2220 -330 2220 -270 {lab=VF3}
N 2180 -240 2140 -240 {lab=VRF}
N 2220 -240 2260 -240 {lab=VDD}
N 2220 -210 2220 -150 {lab=VCM}
N 2220 -180 2380 -180 {lab=VCM}
N 2220 -90 2220 40 {lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 -360 2 0 {name=RC
L=21
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=MN0
L=2
W=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 620 -120 0 0 {name=MN1
L=2
W=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 620 -240 0 0 {name=MN1C
L=0.5
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 -360 2 0 {name=RP
L=21
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -600 0 0 {name=MP1
L=1
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -600 0 0 {name=MP2
L=1
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -480 0 0 {name=MP2C
L=1
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -600 0 0 {name=MP3
L=1
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -480 0 0 {name=MP3C
L=1
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 1580 -480 2 0 {name=R1
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 1580 -240 2 0 {name=R2
L=46
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -600 0 0 {name=MF0
L=2
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -480 0 0 {name=MF1
L=2
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -360 0 0 {name=MF2
L=2
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -240 0 0 {name=MF3
L=2
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 -120 0 0 {name=CVCM model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -480 0 0 {name=MPRF[19:0]
L=2
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -120 0 0 {name=MNRF
L=17.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 60 -680 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 40 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 120 -440 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} 1080 -400 0 0 {name=p4 lab=IBAMP}
C {devices/opin.sym} 1400 -400 0 0 {name=p5 lab=IBBUF}
C {devices/opin.sym} 2380 -180 0 0 {name=p6 lab=VCM}
C {devices/opin.sym} 1980 -300 0 0 {name=p7 lab=VRF}
C {devices/lab_pin.sym} 380 -360 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 360 -120 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 680 -600 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 580 -540 0 0 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 700 -360 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l7 lab=VBPC}
C {devices/lab_pin.sym} 560 -240 0 0 {name=l8 lab=IREF}
C {devices/lab_pin.sym} 680 -240 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 640 -180 0 0 {name=l10 lab=NS1}
C {devices/lab_pin.sym} 560 -120 0 0 {name=l11 lab=VBN}
C {devices/lab_pin.sym} 680 -120 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 1000 -600 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 960 -540 0 0 {name=l15 lab=PS2}
C {devices/lab_pin.sym} 880 -480 0 0 {name=l16 lab=VBPC}
C {devices/lab_pin.sym} 1000 -480 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1200 -600 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1280 -540 0 0 {name=l20 lab=PS3}
C {devices/lab_pin.sym} 1200 -480 0 0 {name=l21 lab=VBPC}
C {devices/lab_pin.sym} 1320 -480 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1640 -480 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1580 -360 0 1 {name=l24 lab=VCMR}
C {devices/lab_pin.sym} 1640 -240 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1900 -560 0 0 {name=l26 lab=VCMR}
C {devices/lab_pin.sym} 1940 -480 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l28 lab=VBN}
C {devices/lab_pin.sym} 1940 -120 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 2220 -650 0 0 {name=l30 lab=VCMR}
C {devices/lab_pin.sym} 2140 -600 0 0 {name=l31 lab=VRF}
C {devices/lab_pin.sym} 2260 -600 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 2220 -540 0 0 {name=l33 lab=VF1}
C {devices/lab_pin.sym} 2140 -480 0 0 {name=l34 lab=VRF}
C {devices/lab_pin.sym} 2260 -480 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 2220 -420 0 0 {name=l36 lab=VF2}
C {devices/lab_pin.sym} 2140 -360 0 0 {name=l37 lab=VRF}
C {devices/lab_pin.sym} 2260 -360 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 2220 -300 0 0 {name=l39 lab=VF3}
C {devices/lab_pin.sym} 2140 -240 0 0 {name=l40 lab=VRF}
C {devices/lab_pin.sym} 2260 -240 0 1 {name=l41 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -870 0 0 {name=MP4
L=1
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -750 0 0 {name=MP4C
L=1
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -870 0 0 {name=MP5
L=1
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -750 0 0 {name=MP5C
L=1
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -940 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 880 -870 0 0 {name=l43 lab=VBP}
C {devices/lab_pin.sym} 1000 -870 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 960 -810 0 0 {name=l45 lab=PS4}
C {devices/lab_pin.sym} 880 -750 0 0 {name=l46 lab=VBPC}
C {devices/lab_pin.sym} 1000 -750 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1280 -940 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1200 -870 0 0 {name=l49 lab=VBP}
C {devices/lab_pin.sym} 1320 -870 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1280 -810 0 0 {name=l51 lab=PS5}
C {devices/lab_pin.sym} 1200 -750 0 0 {name=l52 lab=VBPC}
C {devices/lab_pin.sym} 1320 -750 0 1 {name=l53 lab=VDD}
C {devices/opin.sym} 1080 -700 0 0 {name=p8 lab=IBSH}
C {devices/opin.sym} 1400 -700 0 0 {name=p9 lab=IBPK}
