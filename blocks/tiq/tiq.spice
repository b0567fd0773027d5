* written by blocks/tiq/netlist.tcl
.subckt tiq in_1_24 out_1_24 in_1_12 out_1_12 in_1_6 out_1_6 in_1_3 out_1_3 in_1_1 out_1_1 in_3_1 out_3_1 in_6_1 out_6_1 in_12_1 out_12_1 in_24_1 out_24_1 VDD VSS
xp_1_24 out_1_24 in_1_24 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=1
xn_1_24 out_1_24 in_1_24 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=24
xp_1_12 out_1_12 in_1_12 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=1
xn_1_12 out_1_12 in_1_12 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=12
xp_1_6 out_1_6 in_1_6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=1
xn_1_6 out_1_6 in_1_6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=6
xp_1_3 out_1_3 in_1_3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=1
xn_1_3 out_1_3 in_1_3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=3
xp_1_1 out_1_1 in_1_1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=1
xn_1_1 out_1_1 in_1_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=1
xp_3_1 out_3_1 in_3_1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=3
xn_3_1 out_3_1 in_3_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=1
xp_6_1 out_6_1 in_6_1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=6
xn_6_1 out_6_1 in_6_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=1
xp_12_1 out_12_1 in_12_1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=12
xn_12_1 out_12_1 in_12_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=1
xp_24_1 out_24_1 in_24_1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=24
xn_24_1 out_24_1 in_24_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=1
.ends tiq
