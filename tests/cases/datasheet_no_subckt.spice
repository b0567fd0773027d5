* flash3 without its subcircuit line
xpq1 t1 VIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
.ends
