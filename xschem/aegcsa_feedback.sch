v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.864 pf, which extracts as 0.916 pf at tt with the 40 ff that magic adds between the plates
and the 14 ff that the switch stripes put between x2 and in} 315 -55 0 0 0.2 0.2 {}
T {only 100/110 of the charge reaches cf, so 0.916 pf centres the gain} 315 -15 0 0 0.2 0.2 {}
T {rf, weak inversion near 10 mohm at vrf} 670 -70 0 0 0.2 0.2 {}
T {cf2, three plates equal to cf, so the two gains are a ratio of matched plates;
the layout adds a 52 ff metal comb from x2 to out against the 14 ff that s extracts from x2 to in,
which counts in the default range only} 1015 -55 0 0 0.2 0.2 {}
T {rf2, three devices equal to rf on the same gate, holds x2 at the dc level of out when s is off} 1015 -250 0 0 0.2 0.2 {}
T {s, lvt transmission gate near 100 ohm at ss_cold, which puts the zero with cf2 near 600 mhz;
standard devices are 10 to 100 times more resistive there, and wider ones load in with more junction} 1015 -560 0 0 0.2 0.2 {}
T {gain_lo through two inverters, so both gates of s swing rail to rail} 1015 -760 0 0 0.2 0.2 {}
N 100 -200 300 -200 {lab=IN}
N 300 -200 300 -130 {lab=IN}
N 300 -200 640 -200 {lab=IN}
N 640 -200 640 -130 {lab=IN}
N 300 -70 300 0 {lab=OUT}
N 640 -70 640 0 {lab=OUT}
N 300 0 640 0 {lab=OUT}
N 640 0 780 0 {lab=OUT}
N 600 -100 560 -100 {lab=VRF}
N 640 -100 680 -100 {lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=CF model=cap_mim_m3_1 W=20.62 L=20.62 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -100 0 0 {name=MRF
L=2
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/iopin.sym} 100 -200 0 1 {name=p1 lab=IN}
C {devices/iopin.sym} 780 0 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} 560 -100 0 0 {name=p3 lab=VRF}
C {devices/iopin.sym} 680 -100 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=CF2A model=cap_mim_m3_1 W=20.62 L=20.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -130 0 1 {name=l1 lab=X2}
C {devices/lab_pin.sym} 1000 -70 0 1 {name=l2 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -100 0 0 {name=CF2B model=cap_mim_m3_1 W=20.62 L=20.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -130 0 1 {name=l3 lab=X2}
C {devices/lab_pin.sym} 1160 -70 0 1 {name=l4 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -100 0 0 {name=CF2C model=cap_mim_m3_1 W=20.62 L=20.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l5 lab=X2}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l6 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MRF2A
L=2
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l7 lab=X2}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l8 lab=VRF}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -300 0 0 {name=MRF2B
L=2
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -330 0 1 {name=l11 lab=X2}
C {devices/lab_pin.sym} 1140 -300 0 0 {name=l12 lab=VRF}
C {devices/lab_pin.sym} 1180 -270 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -300 0 0 {name=MRF2C
L=2
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -330 0 1 {name=l15 lab=X2}
C {devices/lab_pin.sym} 1300 -300 0 0 {name=l16 lab=VRF}
C {devices/lab_pin.sym} 1340 -270 0 1 {name=l17 lab=OUT}
C {devices/lab_pin.sym} 1340 -300 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -500 0 0 {name=MSN
L=0.15
W=100
nf=10
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l19 lab=X2}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l20 lab=GL}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l21 lab=IN}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -500 0 0 {name=MSP
L=0.35
W=100
nf=10
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -530 0 1 {name=l23 lab=IN}
C {devices/lab_pin.sym} 1140 -500 0 0 {name=l24 lab=GLB}
C {devices/lab_pin.sym} 1180 -470 0 1 {name=l25 lab=X2}
C {devices/lab_pin.sym} 1180 -500 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MI1P
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l28 lab=GAIN_LO}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l29 lab=GLB}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -620 0 0 {name=MI1N
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -650 0 1 {name=l31 lab=GLB}
C {devices/lab_pin.sym} 980 -620 0 0 {name=l32 lab=GAIN_LO}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1020 -620 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -700 0 0 {name=MI2P
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -730 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1140 -700 0 0 {name=l36 lab=GLB}
C {devices/lab_pin.sym} 1180 -670 0 1 {name=l37 lab=GL}
C {devices/lab_pin.sym} 1180 -700 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -620 0 0 {name=MI2N
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -650 0 1 {name=l39 lab=GL}
C {devices/lab_pin.sym} 1140 -620 0 0 {name=l40 lab=GLB}
C {devices/lab_pin.sym} 1180 -590 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1180 -620 0 1 {name=l42 lab=VSS}
C {devices/iopin.sym} 680 -160 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} 560 -240 0 0 {name=p6 lab=GAIN_LO}
