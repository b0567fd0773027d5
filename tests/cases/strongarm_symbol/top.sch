v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {strongarm.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -80 3 0 {name=p1 lab=VDD}
C {iopin.sym} 0 80 1 0 {name=p2 lab=VSS}
C {ipin.sym} -80 40 0 0 {name=p3 lab=CLK}
C {ipin.sym} -80 -20 0 0 {name=p4 lab=INP}
C {ipin.sym} -80 0 0 0 {name=p5 lab=INN}
C {opin.sym} 80 -20 0 0 {name=p6 lab=OUTP}
C {opin.sym} 80 0 0 0 {name=p7 lab=OUTN}
