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
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INJ0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INJ1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INJ2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=INJ3 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=IN dir=out}
T {@symname} -80 -135 0 0 0.3 0.3 {}
T {@name} 85 -135 0 0 0.2 0.2 {}
T {VDD} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 83 0 0 0.2 0.2 {hcenter=true}
T {INJ0} -75 -66 0 0 0.2 0.2 {}
T {INJ1} -75 -26 0 0 0.2 0.2 {}
T {INJ2} -75 14 0 0 0.2 0.2 {}
T {INJ3} -75 54 0 0 0.2 0.2 {}
T {IN} 75 -6 0 1 0.2 0.2 {}
