v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.878 pf, which extracts as 0.917 pf at tt with the 39 ff that magic adds between the plates} 315 -55 0 0 0.2 0.2 {}
T {only 100/110 of the charge reaches cf, so 0.917 pf centres the gain} 315 -35 0 0 0.2 0.2 {}
T {rf, weak inversion near 10 mohm at vrf} 670 -70 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=CF model=cap_mim_m3_1 W=20.81 L=20.81 MF=1 spiceprefix=X}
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
