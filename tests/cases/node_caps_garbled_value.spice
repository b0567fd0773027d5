.subckt garbled VSS p q
C0 p VSS 2e-15
C1 q VSS 1.5e-1x5
C2 p q 5e-16
.ends garbled
