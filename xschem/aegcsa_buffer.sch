v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {en to enb inverter} 230 -310 0 0 0.2 0.2 {}
T {en to enb inverter} 230 -170 0 0 0.2 0.2 {}
T {enb to ena inverter} 530 -310 0 0 0.2 0.2 {}
T {enb to ena inverter} 530 -170 0 0 0.2 0.2 {}
T {local diode for the 10 ua bias} 790 -130 0 0 0.2 0.2 {}
T {tail gate filter, two lvt pmos with the gate on vss,
13 mohm at tt and about 90 mohm at ss_cold, so the bias
chain's 1/f noise and mb's stay out of the 90-unit tails} 830 -640 0 0 0.2 0.2 {}
T {0.85 pf on the tail gates, which the tails'
gate-drain capacitance would otherwise move
at 10 mhz now that mb no longer holds them} 1040 -600 0 0 0.2 0.2 {}
T {enabled pair, 270 ua each, gm near 2.8 ms
nf=4 rather than 6, so that each device is
two 2-finger units of an abba row with the
drain inside each unit, which keeps x and far small} 1030 -270 0 0 0.2 0.2 {}
T {enabled pair, fb side} 1390 -270 0 0 0.2 0.2 {}
T {disabled pair, fb side} 1750 -270 0 0 0.2 0.2 {}
T {disabled pair, far holds vcm
with no switch in the signal path} 2110 -270 0 0 0.2 0.2 {}
T {lvt pmos mirror, diode side} 1430 -530 0 1 0.2 0.2 {}
T {lvt pmos mirror} 1630 -530 0 0 0.2 0.2 {}
T {tail, 90 units} 1210 -130 0 0 0.2 0.2 {}
T {tail, 90 units} 1930 -130 0 0 0.2 0.2 {}
T {tail switch, steers the current
to one pair} 1210 -10 0 0 0.2 0.2 {}
T {tail switch, steers the current
to one pair} 1930 -10 0 0 0.2 0.2 {}
T {feed-forward from in to far, 0.2 pf} 2495 -262 0 0 0.2 0.2 {}
N 60 -700 1620 -700 {lab=VDD}
N 60 60 1920 60 {lab=VSS}
N 80 -270 140 -270 {lab=EN}
N 180 -340 140 -340 {lab=EN}
N 140 -340 140 -200 {lab=EN}
N 140 -200 180 -200 {lab=EN}
N 220 -370 220 -700 {lab=VDD}
N 220 -340 260 -340 {lab=VDD}
N 220 -310 220 -230 {lab=ENB}
N 220 -200 260 -200 {lab=VSS}
N 220 -170 220 60 {lab=VSS}
N 220 -270 440 -270 {lab=ENB}
N 480 -340 440 -340 {lab=ENB}
N 440 -340 440 -200 {lab=ENB}
N 440 -200 480 -200 {lab=ENB}
N 520 -370 520 -700 {lab=VDD}
N 520 -340 560 -340 {lab=VDD}
N 520 -310 520 -230 {lab=ENA}
N 520 -270 600 -270 {lab=ENA}
N 520 -200 560 -200 {lab=VSS}
N 520 -170 520 60 {lab=VSS}
N 700 -300 780 -300 {lab=IB}
N 780 -300 780 -190 {lab=IB}
N 740 -160 720 -160 {lab=IB}
N 720 -160 720 -230 {lab=IB}
N 720 -230 780 -230 {lab=IB}
N 780 -160 820 -160 {lab=VSS}
N 780 -130 780 60 {lab=VSS}
N 980 -300 940 -300 {lab=IN}
N 1020 -300 1060 -300 {lab=VSS}
N 1020 -330 1020 -440 {lab=X}
N 1020 -270 1020 -230 {lab=SA}
N 1340 -300 1300 -300 {lab=FB}
N 1380 -300 1420 -300 {lab=VSS}
N 1380 -330 1380 -400 {lab=FAR}
N 1380 -270 1380 -230 {lab=SA}
N 1020 -230 1380 -230 {lab=SA}
N 1200 -230 1200 -190 {lab=SA}
N 1160 -160 1120 -160 {lab=IB}
N 1200 -160 1240 -160 {lab=VSS}
N 1200 -130 1200 -70 {lab=TA}
N 1160 -40 1120 -40 {lab=ENA}
N 1200 -40 1240 -40 {lab=VSS}
N 1200 -10 1200 60 {lab=VSS}
N 1700 -300 1660 -300 {lab=FB}
N 1740 -300 1780 -300 {lab=VSS}
N 1740 -330 1740 -400 {lab=FAR}
N 1740 -270 1740 -230 {lab=SB}
N 2060 -300 2020 -300 {lab=VCM}
N 2100 -300 2140 -300 {lab=VSS}
N 2100 -330 2100 -440 {lab=X}
N 2100 -270 2100 -230 {lab=SB}
N 1740 -230 2100 -230 {lab=SB}
N 1920 -230 1920 -190 {lab=SB}
N 1880 -160 1840 -160 {lab=IB}
N 1920 -160 1960 -160 {lab=VSS}
N 1920 -130 1920 -70 {lab=TB}
N 1880 -40 1840 -40 {lab=ENB}
N 1920 -40 1960 -40 {lab=VSS}
N 1920 -10 1920 60 {lab=VSS}
N 1020 -440 2100 -440 {lab=X}
N 1380 -400 1740 -400 {lab=FAR}
N 1440 -590 1440 -700 {lab=VDD}
N 1440 -560 1400 -560 {lab=VDD}
N 1620 -590 1620 -700 {lab=VDD}
N 1620 -560 1660 -560 {lab=VDD}
N 1480 -560 1580 -560 {lab=X}
N 1440 -530 1440 -440 {lab=X}
N 1440 -500 1530 -500 {lab=X}
N 1530 -500 1530 -560 {lab=X}
N 1620 -530 1620 -480 {lab=FAR}
N 2480 -330 2480 -360 {lab=IN}
N 2480 -270 2480 -200 {lab=FAR}
N 2480 -200 2620 -200 {lab=FAR}
C {sky130_fd_pr/nfet_01v8.sym} 760 -160 0 0 {name=MB
L=0.5
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MI1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -340 0 0 {name=MI2
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MI3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 -340 0 0 {name=MI4
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -300 0 0 {name=M1A
L=0.5
W=30
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -300 0 0 {name=M2A
L=0.5
W=30
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -300 0 0 {name=M1B
L=0.5
W=30
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 -300 0 0 {name=M2B
L=0.5
W=30
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -560 0 1 {name=M3
L=0.5
W=40
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -560 0 0 {name=M4
L=0.5
W=40
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -160 0 0 {name=M5A
L=0.5
W=180
nf=18
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -160 0 0 {name=M5B
L=0.5
W=180
nf=18
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -40 0 0 {name=MSA
L=0.15
W=40
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -40 0 0 {name=MSB
L=0.15
W=40
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 -300 0 0 {name=CA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/iopin.sym} 60 -700 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 60 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 700 -300 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} 100 -620 0 0 {name=p4 lab=IN}
C {devices/ipin.sym} 100 -580 0 0 {name=p5 lab=VCM}
C {devices/opin.sym} 2620 -200 0 0 {name=p6 lab=FAR}
C {devices/ipin.sym} 100 -540 0 0 {name=p7 lab=FB}
C {devices/ipin.sym} 80 -270 0 0 {name=p8 lab=EN}
C {devices/lab_pin.sym} 260 -340 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 560 -340 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l6 lab=ENA}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l8 lab=IN}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 1300 -300 0 0 {name=l10 lab=FB}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l12 lab=SA}
C {devices/lab_pin.sym} 1120 -160 0 0 {name=l13 lab=TAIL_GATE}
C {devices/lab_pin.sym} 1240 -160 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1200 -100 0 0 {name=l15 lab=TA}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=l16 lab=ENA}
C {devices/lab_pin.sym} 1240 -40 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=l18 lab=FB}
C {devices/lab_pin.sym} 1780 -300 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l20 lab=VCM}
C {devices/lab_pin.sym} 2140 -300 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 2100 -230 0 1 {name=l22 lab=SB}
C {devices/lab_pin.sym} 1840 -160 0 0 {name=l23 lab=TAIL_GATE}
C {devices/lab_pin.sym} 1960 -160 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l25 lab=TB}
C {devices/lab_pin.sym} 1840 -40 0 0 {name=l26 lab=ENB}
C {devices/lab_pin.sym} 1960 -40 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1020 -440 0 0 {name=l28 lab=X}
C {devices/lab_pin.sym} 1740 -400 0 1 {name=l29 lab=FAR}
C {devices/lab_pin.sym} 1400 -560 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1660 -560 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1620 -480 0 1 {name=l32 lab=FAR}
C {devices/lab_pin.sym} 2480 -360 0 0 {name=l33 lab=IN}
N 780 -650 780 -670 {lab=IB}
N 780 -620 820 -620 {lab=VDD}
N 740 -620 720 -620 {lab=VSS}
N 780 -590 780 -550 {lab=FILTER}
N 780 -490 780 -470 {lab=TAIL_GATE}
N 780 -520 820 -520 {lab=VDD}
N 740 -520 720 -520 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -620 0 0 {name=MF1
L=10
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -520 0 0 {name=MF2
L=10
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -670 0 0 {name=l34 lab=IB}
C {devices/lab_pin.sym} 820 -620 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 720 -620 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 780 -570 0 0 {name=l37 lab=FILTER}
C {devices/lab_pin.sym} 780 -470 0 0 {name=l38 lab=TAIL_GATE}
C {devices/lab_pin.sym} 820 -520 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 720 -520 0 0 {name=l40 lab=VSS}
N 980 -530 980 -490 {lab=VSS}
N 980 -560 1020 -560 {lab=VSS}
N 940 -560 920 -560 {lab=TAIL_GATE}
N 980 -590 980 -610 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 -560 0 0 {name=MCAP
L=5.5
W=18
nf=3
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -490 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1020 -560 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 920 -560 0 0 {name=l43 lab=TAIL_GATE}
C {devices/lab_pin.sym} 980 -610 0 0 {name=l44 lab=VSS}
