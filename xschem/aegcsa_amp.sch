v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local diode for the 10 ua bias} 230 -10 0 0 0.2 0.2 {}
T {lvt input pair, 75 ua each} 430 -170 0 0 0.2 0.2 {}
T {lvt input pair, 75 ua each} 770 -170 0 1 0.2 0.2 {}
T {lvt mirror diode on the inn side} 410 -390 0 1 0.2 0.2 {}
T {lvt mirror, out inverts inn} 790 -390 0 0 0.2 0.2 {}
T {tail, 20 units} 550 -10 0 0 0.2 0.2 {}
T {second sink, on in the quarter range only,
where full scale would slew out on m7 alone} 1750 -10 0 0 0.2 0.2 {}
T {lvt switch on the drain side, about 20 ohm,
so its gate sees no swing of out when off} 1750 -150 0 0 0.2 0.2 {}
T {second stage, 6x the mirror
for zero systematic offset} 1390 -390 0 0 0.2 0.2 {}
T {sink, 60 units, slews 2 pf,
cf and cc above 80 v/us} 1390 -10 0 0 0.2 0.2 {}
T {nulling resistor,
lhp zero near 60 mhz} 1190 -210 0 0 0.2 0.2 {}
T {miller capacitor, 1.31 pf drawn, 1.37 pf with the 61 ff that extraction adds between its plates} 1175 -105 0 0 0.2 0.2 {}
N 60 -520 1380 -520 {lab=VDD}
N 60 60 1380 60 {lab=VSS}
N 100 -120 220 -120 {lab=IB}
N 220 -120 220 -70 {lab=IB}
N 180 -40 160 -40 {lab=IB}
N 160 -40 160 -100 {lab=IB}
N 160 -100 220 -100 {lab=IB}
N 220 -10 220 60 {lab=VSS}
N 220 -40 260 -40 {lab=VSS}
N 100 -200 380 -200 {lab=INN}
N 420 -200 460 -200 {lab=VSS}
N 820 -200 860 -200 {lab=INP}
N 780 -200 740 -200 {lab=VSS}
N 420 -450 420 -520 {lab=VDD}
N 420 -420 380 -420 {lab=VDD}
N 780 -450 780 -520 {lab=VDD}
N 780 -420 820 -420 {lab=VDD}
N 460 -420 740 -420 {lab=X}
N 420 -390 420 -230 {lab=X}
N 420 -340 520 -340 {lab=X}
N 520 -340 520 -420 {lab=X}
N 780 -390 780 -230 {lab=Y}
N 780 -300 1260 -300 {lab=Y}
N 1260 -300 1260 -420 {lab=Y}
N 1260 -420 1340 -420 {lab=Y}
N 1160 -300 1160 -270 {lab=Y}
N 420 -170 420 -120 {lab=TAIL}
N 780 -170 780 -120 {lab=TAIL}
N 420 -120 780 -120 {lab=TAIL}
N 540 -120 540 -70 {lab=TAIL}
N 540 -10 540 60 {lab=VSS}
N 540 -40 580 -40 {lab=VSS}
N 500 -40 480 -40 {lab=IB}
N 1160 -210 1160 -170 {lab=Z}
N 1160 -110 1160 -80 {lab=OUT}
N 1160 -80 1380 -80 {lab=OUT}
N 1180 -240 1220 -240 {lab=VSS}
N 1380 -450 1380 -520 {lab=VDD}
N 1380 -420 1420 -420 {lab=VDD}
N 1380 -390 1380 -70 {lab=OUT}
N 1380 -220 1560 -220 {lab=OUT}
N 1380 -10 1380 60 {lab=VSS}
N 1380 -40 1420 -40 {lab=VSS}
N 1340 -40 1300 -40 {lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=MB
L=0.5
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M1
L=0.5
W=20
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 1 {name=M2
L=0.5
W=20
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -420 0 1 {name=M3
L=0.5
W=10
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -420 0 0 {name=M4
L=0.5
W=10
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 520 -40 0 0 {name=M5
L=0.5
W=40
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -420 0 0 {name=M6
L=0.5
W=60
nf=6
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -40 0 0 {name=M7
L=0.5
W=120
nf=12
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 -240 2 0 {name=RZ
L=1
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -140 0 0 {name=CC model=cap_mim_m3_1 W=25.4 L=25.4 MF=1 spiceprefix=X}
C {devices/iopin.sym} 60 -520 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 60 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 -120 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} 100 -280 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} 100 -200 0 0 {name=p5 lab=INN}
C {devices/opin.sym} 1560 -220 0 0 {name=p6 lab=OUT}
C {devices/lab_pin.sym} 260 -40 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l4 lab=INP}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 520 -340 0 1 {name=l7 lab=X}
C {devices/lab_pin.sym} 1260 -300 0 1 {name=l8 lab=Y}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 580 -40 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l11 lab=IB}
C {devices/lab_pin.sym} 1160 -190 0 0 {name=l12 lab=Z}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1420 -40 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1300 -40 0 0 {name=l16 lab=IB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -140 0 0 {name=M9
L=0.15
W=20
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M8
L=0.5
W=120
nf=12
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/ipin.sym} 100 -40 0 0 {name=p7 lab=GAIN_LO}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l17 lab=OUT}
C {devices/lab_pin.sym} 1680 -140 0 0 {name=l18 lab=GAIN_LO}
C {devices/lab_pin.sym} 1720 -110 0 1 {name=l19 lab=D8}
C {devices/lab_pin.sym} 1720 -140 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l21 lab=D8}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l22 lab=IB}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l24 lab=VSS}
