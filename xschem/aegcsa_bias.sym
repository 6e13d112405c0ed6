v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -100 0 -80 0 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 80 100 100 100 {}
L 4 80 -100 100 -100 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=IREF dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=IBAMP dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=IBBUF dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VCM dir=out}
B 5 97.5 57.5 102.5 62.5 {name=VRF dir=out}
B 5 97.5 97.5 102.5 102.5 {name=IBSH dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=IBPK dir=out}
T {@symname} -80 -175 0 0 0.3 0.3 {}
T {@name} 85 -175 0 0 0.2 0.2 {}
T {VDD} 0 -135 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 123 0 0 0.2 0.2 {hcenter=true}
T {IREF} -75 -6 0 0 0.2 0.2 {}
T {IBAMP} 75 -66 0 1 0.2 0.2 {}
T {IBBUF} 75 -26 0 1 0.2 0.2 {}
T {VCM} 75 14 0 1 0.2 0.2 {}
T {VRF} 75 54 0 1 0.2 0.2 {}
T {IBSH} 75 94 0 1 0.2 0.2 {}
T {IBPK} 75 -106 0 1 0.2 0.2 {}
