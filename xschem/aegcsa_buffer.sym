v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 0 100 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IB dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCM dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=FAR dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=FB dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=EN dir=in}
T {@symname} -80 -135 0 0 0.3 0.3 {}
T {@name} 85 -135 0 0 0.2 0.2 {}
T {VDD} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 83 0 0 0.2 0.2 {hcenter=true}
T {IB} -75 -86 0 0 0.2 0.2 {}
T {IN} -75 -46 0 0 0.2 0.2 {}
T {VCM} -75 -6 0 0 0.2 0.2 {}
T {FB} -75 34 0 0 0.2 0.2 {}
T {EN} -75 74 0 0 0.2 0.2 {}
T {FAR} 75 -6 0 1 0.2 0.2 {}
