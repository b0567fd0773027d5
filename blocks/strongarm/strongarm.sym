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
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=CLK dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=INN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTP dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=OUTN dir=out}
T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 43 0 0 0.2 0.2 {hcenter=true}
T {CLK} -55 34 0 0 0.2 0.2 {}
T {INP} -55 -26 0 0 0.2 0.2 {}
T {INN} -55 -6 0 0 0.2 0.2 {}
T {OUTP} 55 -26 0 1 0.2 0.2 {}
T {OUTN} 55 -6 0 1 0.2 0.2 {}
T {@symname} 0 -35 0 0 0.3 0.3 {hcenter=true}
T {StrongARM latch} 0 15 0 0 0.15 0.15 {hcenter=true}
T {@name} 65 -75 0 0 0.2 0.2 {}
