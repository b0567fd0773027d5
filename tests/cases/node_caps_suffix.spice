.subckt suffix a b
C0 a b 1.5f
C1 a 0 250a
C2 a 0 0.001p
C3 a 0 2e-6n
C4 a 0 3e-9u
C5 a 0 4e-12m
C6 a 0 010f
C7 b 0 1F
C8 b 0 0.5fF
.ends suffix
