v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VIN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=D2 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=D1 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=D0 dir=out}
T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 43 0 0 0.2 0.2 {hcenter=true}
T {VIN} -55 -6 0 0 0.2 0.2 {}
T {D2} 55 -26 0 1 0.2 0.2 {}
T {D1} 55 -6 0 1 0.2 0.2 {}
T {D0} 55 14 0 1 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {3-bit TIQ flash} 0 5 0 0 0.15 0.15 {hcenter=true}
T {@name} 65 -75 0 0 0.2 0.2 {}
