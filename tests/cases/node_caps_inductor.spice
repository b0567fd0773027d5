.subckt coil VSS p q
C0 p VSS 2e-15
C1 q VSS 1e-15
L0 p q 1n
.ends coil
