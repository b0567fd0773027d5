.subckt bare VSS p q r
R0 q__a q__b 10
R1 r r__a 10
C0 p VSS 2e-15
C1 q__a q__b 1e-15
.ends bare
