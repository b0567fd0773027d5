.subckt empty A B
r1 A B 1k
.ends empty
