* the tiny pair with a capacitor inside each of p and q
.subckt tiny VSS INP INN p q
X0 p__a1 INP__a0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X1 q__b1 INN__b0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
R0 p p__a1 12.5
R1 q q__b1 12.5
C0 p__a1 VSS 2e-15
C1 p__a1 q__b1 5e-16
C2 q__b1 VSS 1.5e-15
C3 p__a1 INP__a0 3e-16
C4 q__b1 INN__b0 2e-16
C5 p INN 1e-16
C6 INP 0 4e-16
C7 p__a1 p 5e-15
C8 q q__b1 7e-15
.ends tiny
