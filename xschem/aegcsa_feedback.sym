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
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 0 60 0 80 {}
L 4 40 60 40 80 {}
L 4 -40 60 -40 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VRF dir=in}
B 5 37.5 77.5 42.5 82.5 {name=GAIN_LO dir=in}
T {@symname} -80 -95 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {IN} -75 -6 0 0 0.2 0.2 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
T {VRF} 0 43 0 0 0.2 0.2 {hcenter=true}
T {VSS} -40 43 0 0 0.2 0.2 {hcenter=true}
T {GAIN_LO} 40 43 0 0 0.2 0.2 {hcenter=true}
