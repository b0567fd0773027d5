.subckt pair in out VDD VSS
xp out in VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
+ mult=4 m=4
xn out in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=4
+ m=2
.ends pair
