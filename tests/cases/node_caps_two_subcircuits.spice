.subckt first VSS p q
C0 p VSS 2e-15
C1 q VSS 1e-15
.ends first
.subckt second VSS p q
C0 p VSS 3e-15
.ends second
