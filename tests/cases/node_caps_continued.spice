.subckt continued VSS p
+ q
C0 p VSS
+ 2e-15
C1 q
* the comment does not end the statement
+ VSS 1e-15
C2 p
+ q
+ 5e-16
.ends continued
