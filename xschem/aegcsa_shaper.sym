v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=IBIAS dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VCM dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VRF dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=OUT dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=SHAPED dir=out}
T {@symname} -80 -95 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 43 0 0 0.2 0.2 {hcenter=true}
T {OUT} -75 -46 0 0 0.2 0.2 {}
T {VRF} -75 -26 0 0 0.2 0.2 {}
T {IBIAS} -75 14 0 0 0.2 0.2 {}
T {VCM} -75 34 0 0 0.2 0.2 {}
T {SHAPED} 75 -6 0 1 0.2 0.2 {}
