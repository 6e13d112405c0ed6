v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IBIAS dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=SHAPED dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=PD_RST dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=PEAK dir=out}
T {@symname} -80 -115 0 0 0.3 0.3 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
T {VDD} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 63 0 0 0.2 0.2 {hcenter=true}
T {IBIAS} -75 -46 0 0 0.2 0.2 {}
T {SHAPED} -75 -6 0 0 0.2 0.2 {}
T {PD_RST} -75 34 0 0 0.2 0.2 {}
T {PEAK} 75 -6 0 1 0.2 0.2 {}
