.subckt garbled VSS p q
C0 p VSS 2e-15
C1 q VSS
C2 p q 5e-16
.ends garbled
