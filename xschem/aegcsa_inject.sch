v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first inverter of bit 0} 330 -50 0 0 0.2 0.2 {}
T {first inverter of bit 0} 330 110 0 0 0.2 0.2 {}
T {one finger, l=2.5, lvt since pfet_01v8
is too weak at long l and 1.71 v} 670 -50 0 0 0.2 0.2 {}
T {one finger, l=2.5 for 2 to 5 ns edges} 670 110 0 0 0.2 0.2 {}
T {3.01 um unit, 19.97 ff at tt, drawn 21.84 ff with the 1.87 ff
that extraction adds, so code 15 gives 0.589 pc; own mismatch draw} 975 -135 0 0 0.2 0.2 {}
T {first inverter of bit 1} 330 310 0 0 0.2 0.2 {}
T {first inverter of bit 1} 330 470 0 0 0.2 0.2 {}
T {2 fingers, l=2.5, lvt since pfet_01v8
is too weak at long l and 1.71 v} 670 310 0 0 0.2 0.2 {}
T {2 fingers, l=2.5 for 2 to 5 ns edges} 670 470 0 0 0.2 0.2 {}
T {same unit, own mismatch draw} 975 240 0 0 0.2 0.2 {}
T {same unit, own mismatch draw} 1155 240 0 0 0.2 0.2 {}
T {first inverter of bit 2} 330 670 0 0 0.2 0.2 {}
T {first inverter of bit 2} 330 830 0 0 0.2 0.2 {}
T {4 fingers, l=2.5, lvt since pfet_01v8
is too weak at long l and 1.71 v} 670 670 0 0 0.2 0.2 {}
T {4 fingers, l=2.5 for 2 to 5 ns edges} 670 830 0 0 0.2 0.2 {}
T {same unit, own mismatch draw} 975 600 0 0 0.2 0.2 {}
T {same unit, own mismatch draw} 1155 600 0 0 0.2 0.2 {}
T {same unit, own mismatch draw} 1335 600 0 0 0.2 0.2 {}
T {same unit, own mismatch draw} 1515 600 0 0 0.2 0.2 {}
T {first inverter of bit 3} 330 1030 0 0 0.2 0.2 {}
T {first inverter of bit 3} 330 1190 0 0 0.2 0.2 {}
T {two of bit 2's pull-up, because the kit's
w=6.72 nf=8 lvt bin has a negative mobility at ff} 670 1030 0 0 0.2 0.2 {}
T {8 fingers, l=2.5 for 2 to 5 ns edges} 670 1190 0 0 0.2 0.2 {}
T {same unit, own mismatch draw} 975 960 0 0 0.2 0.2 {}
T {same unit, own mismatch draw} 1155 960 0 0 0.2 0.2 {}
T {same unit, own mismatch draw} 1335 960 0 0 0.2 0.2 {}
T {same unit, own mismatch draw} 1515 960 0 0 0.2 0.2 {}
T {same unit, own mismatch draw} 1695 960 0 0 0.2 0.2 {}
T {same unit, own mismatch draw} 1875 960 0 0 0.2 0.2 {}
T {same unit, own mismatch draw} 2055 960 0 0 0.2 0.2 {}
T {same unit, own mismatch draw} 2235 960 0 0 0.2 0.2 {}
N 120 -160 660 -160 {lab=VDD}
N 120 160 660 160 {lab=VSS}
N 160 0 260 0 {lab=INJ0}
N 280 -80 260 -80 {lab=INJ0}
N 260 -80 260 80 {lab=INJ0}
N 260 80 280 80 {lab=INJ0}
N 320 -110 320 -160 {lab=VDD}
N 320 -80 360 -80 {lab=VDD}
N 320 -50 320 50 {lab=NB0}
N 320 80 360 80 {lab=VSS}
N 320 110 320 160 {lab=VSS}
N 320 0 600 0 {lab=NB0}
N 620 -80 600 -80 {lab=NB0}
N 600 -80 600 80 {lab=NB0}
N 600 80 620 80 {lab=NB0}
N 660 -110 660 -160 {lab=VDD}
N 660 -80 700 -80 {lab=VDD}
N 660 -50 660 50 {lab=D0}
N 660 80 700 80 {lab=VSS}
N 660 110 660 160 {lab=VSS}
N 660 0 960 0 {lab=D0}
N 960 -60 960 -90 {lab=IN}
N 960 -90 2700 -90 {lab=IN}
N 120 200 660 200 {lab=VDD}
N 120 520 660 520 {lab=VSS}
N 160 360 260 360 {lab=INJ1}
N 280 280 260 280 {lab=INJ1}
N 260 280 260 440 {lab=INJ1}
N 260 440 280 440 {lab=INJ1}
N 320 250 320 200 {lab=VDD}
N 320 280 360 280 {lab=VDD}
N 320 310 320 410 {lab=NB1}
N 320 440 360 440 {lab=VSS}
N 320 470 320 520 {lab=VSS}
N 320 360 600 360 {lab=NB1}
N 620 280 600 280 {lab=NB1}
N 600 280 600 440 {lab=NB1}
N 600 440 620 440 {lab=NB1}
N 660 250 660 200 {lab=VDD}
N 660 280 700 280 {lab=VDD}
N 660 310 660 410 {lab=D1}
N 660 440 700 440 {lab=VSS}
N 660 470 660 520 {lab=VSS}
N 660 360 1140 360 {lab=D1}
N 960 300 960 270 {lab=IN}
N 1140 300 1140 270 {lab=IN}
N 960 270 2600 270 {lab=IN}
N 120 560 660 560 {lab=VDD}
N 120 880 660 880 {lab=VSS}
N 160 720 260 720 {lab=INJ2}
N 280 640 260 640 {lab=INJ2}
N 260 640 260 800 {lab=INJ2}
N 260 800 280 800 {lab=INJ2}
N 320 610 320 560 {lab=VDD}
N 320 640 360 640 {lab=VDD}
N 320 670 320 770 {lab=NB2}
N 320 800 360 800 {lab=VSS}
N 320 830 320 880 {lab=VSS}
N 320 720 600 720 {lab=NB2}
N 620 640 600 640 {lab=NB2}
N 600 640 600 800 {lab=NB2}
N 600 800 620 800 {lab=NB2}
N 660 610 660 560 {lab=VDD}
N 660 640 700 640 {lab=VDD}
N 660 670 660 770 {lab=D2}
N 660 800 700 800 {lab=VSS}
N 660 830 660 880 {lab=VSS}
N 660 720 1500 720 {lab=D2}
N 960 660 960 630 {lab=IN}
N 1140 660 1140 630 {lab=IN}
N 1320 660 1320 630 {lab=IN}
N 1500 660 1500 630 {lab=IN}
N 960 630 2600 630 {lab=IN}
N 120 920 660 920 {lab=VDD}
N 120 1240 660 1240 {lab=VSS}
N 160 1080 260 1080 {lab=INJ3}
N 280 1000 260 1000 {lab=INJ3}
N 260 1000 260 1160 {lab=INJ3}
N 260 1160 280 1160 {lab=INJ3}
N 320 970 320 920 {lab=VDD}
N 320 1000 360 1000 {lab=VDD}
N 320 1030 320 1130 {lab=NB3}
N 320 1160 360 1160 {lab=VSS}
N 320 1190 320 1240 {lab=VSS}
N 320 1080 600 1080 {lab=NB3}
N 620 1000 600 1000 {lab=NB3}
N 600 1000 600 1160 {lab=NB3}
N 600 1160 620 1160 {lab=NB3}
N 660 970 660 920 {lab=VDD}
N 660 1000 700 1000 {lab=VDD}
N 660 1030 660 1130 {lab=D3}
N 660 1160 700 1160 {lab=VSS}
N 660 1190 660 1240 {lab=VSS}
N 660 1080 2220 1080 {lab=D3}
N 960 1020 960 990 {lab=IN}
N 1140 1020 1140 990 {lab=IN}
N 1320 1020 1320 990 {lab=IN}
N 1500 1020 1500 990 {lab=IN}
N 1680 1020 1680 990 {lab=IN}
N 1860 1020 1860 990 {lab=IN}
N 2040 1020 2040 990 {lab=IN}
N 2220 1020 2220 990 {lab=IN}
N 960 990 2600 990 {lab=IN}
N 2600 -90 2600 990 {lab=IN}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MA0N
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=MA0P
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 640 80 0 0 {name=MD0N
L=2.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -80 0 0 {name=MD0P
L=2.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -30 0 0 {name=C0_0 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 440 0 0 {name=MA1N
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 280 0 0 {name=MA1P
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=MD1N
L=2.5
W=0.84
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 280 0 0 {name=MD1P
L=2.5
W=1.68
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 330 0 0 {name=C1_0 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 330 0 0 {name=C1_1 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MA2N
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 640 0 0 {name=MA2P
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 640 800 0 0 {name=MD2N
L=2.5
W=1.68
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 640 0 0 {name=MD2P
L=2.5
W=3.36
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 690 0 0 {name=C2_0 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 690 0 0 {name=C2_1 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 690 0 0 {name=C2_2 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 690 0 0 {name=C2_3 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1160 0 0 {name=MA3N
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MA3P
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 640 1160 0 0 {name=MD3N
L=2.5
W=3.36
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1000 0 0 {name=MD3P[1:0]
L=2.5
W=3.36
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1050 0 0 {name=C3_0 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1050 0 0 {name=C3_1 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 1050 0 0 {name=C3_2 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1050 0 0 {name=C3_3 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1050 0 0 {name=C3_4 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 1050 0 0 {name=C3_5 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 1050 0 0 {name=C3_6 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 1050 0 0 {name=C3_7 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/iopin.sym} 120 -160 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 120 1240 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 160 0 0 0 {name=p3 lab=INJ0}
C {devices/ipin.sym} 160 360 0 0 {name=p4 lab=INJ1}
C {devices/ipin.sym} 160 720 0 0 {name=p5 lab=INJ2}
C {devices/ipin.sym} 160 1080 0 0 {name=p6 lab=INJ3}
C {devices/opin.sym} 2700 -90 0 0 {name=p7 lab=IN}
C {devices/lab_pin.sym} 120 160 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 360 -80 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 360 80 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 600 -80 0 0 {name=l4 lab=NB0}
C {devices/lab_pin.sym} 700 -80 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 700 80 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 660 0 0 0 {name=l7 lab=D0}
C {devices/lab_pin.sym} 120 200 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 120 520 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 360 280 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 360 440 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 600 280 0 0 {name=l13 lab=NB1}
C {devices/lab_pin.sym} 700 280 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 700 440 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 660 360 0 0 {name=l16 lab=D1}
C {devices/lab_pin.sym} 120 560 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 120 880 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 360 640 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 360 800 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 600 640 0 0 {name=l22 lab=NB2}
C {devices/lab_pin.sym} 700 640 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 700 800 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 660 720 0 0 {name=l25 lab=D2}
C {devices/lab_pin.sym} 120 920 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 360 1000 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 360 1160 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l30 lab=NB3}
C {devices/lab_pin.sym} 700 1000 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 700 1160 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 660 1080 0 0 {name=l33 lab=D3}
