* written by blocks/tiq/netlist.tcl
.subckt tiq in_1_24 out_1_24 in_1_12 out_1_12 in_1_6 out_1_6 in_1_3 out_1_3 in_1_1 out_1_1 in_3_1 out_3_1 in_6_1 out_6_1 in_12_1 out_12_1 in_24_1 out_24_1 in_even_1 out_even_1 in_even_2 out_even_2 in_even_3 out_even_3 in_even_4 out_even_4 in_even_5 out_even_5 in_even_6 out_even_6 in_even_7 out_even_7 in_uneven_1 out_uneven_1 in_uneven_2 out_uneven_2 in_uneven_3 out_uneven_3 in_uneven_4 out_uneven_4 in_uneven_5 out_uneven_5 in_uneven_6 out_uneven_6 in_uneven_7 out_uneven_7 VDD VSS
xp_1_24 out_1_24 in_1_24 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xn_1_24 out_1_24 in_1_24 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=24 m=24
xp_1_12 out_1_12 in_1_12 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xn_1_12 out_1_12 in_1_12 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=12 m=12
xp_1_6 out_1_6 in_1_6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xn_1_6 out_1_6 in_1_6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=6 m=6
xp_1_3 out_1_3 in_1_3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xn_1_3 out_1_3 in_1_3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=3 m=3
xp_1_1 out_1_1 in_1_1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xn_1_1 out_1_1 in_1_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xp_3_1 out_3_1 in_3_1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=3 m=3
xn_3_1 out_3_1 in_3_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xp_6_1 out_6_1 in_6_1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=6 m=6
xn_6_1 out_6_1 in_6_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xp_12_1 out_12_1 in_12_1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=12 m=12
xn_12_1 out_12_1 in_12_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xp_24_1 out_24_1 in_24_1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=24 m=24
xn_24_1 out_24_1 in_24_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xp_even_1 out_even_1 in_even_1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xn_even_1 out_even_1 in_even_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=13 m=13
xp_even_2 out_even_2 in_even_2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=5 m=5
xn_even_2 out_even_2 in_even_2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=19 m=19
xp_even_3 out_even_3 in_even_3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=7 m=7
xn_even_3 out_even_3 in_even_3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=11 m=11
xp_even_4 out_even_4 in_even_4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=11 m=11
xn_even_4 out_even_4 in_even_4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=8 m=8
xp_even_5 out_even_5 in_even_5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=11 m=11
xn_even_5 out_even_5 in_even_5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=4 m=4
xp_even_6 out_even_6 in_even_6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=11 m=11
xn_even_6 out_even_6 in_even_6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=2 m=2
xp_even_7 out_even_7 in_even_7 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=23 m=23
xn_even_7 out_even_7 in_even_7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=2 m=2
xp_uneven_1 out_uneven_1 in_uneven_1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xn_uneven_1 out_uneven_1 in_uneven_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=17 m=17
xp_uneven_2 out_uneven_2 in_uneven_2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=2 m=2
xn_uneven_2 out_uneven_2 in_uneven_2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=17 m=17
xp_uneven_3 out_uneven_3 in_uneven_3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=7 m=7
xn_uneven_3 out_uneven_3 in_uneven_3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=11 m=11
xp_uneven_4 out_uneven_4 in_uneven_4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=13 m=13
xn_uneven_4 out_uneven_4 in_uneven_4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=11 m=11
xp_uneven_5 out_uneven_5 in_uneven_5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=14 m=14
xn_uneven_5 out_uneven_5 in_uneven_5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=3 m=3
xp_uneven_6 out_uneven_6 in_uneven_6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=21 m=21
xn_uneven_6 out_uneven_6 in_uneven_6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=2 m=2
xp_uneven_7 out_uneven_7 in_uneven_7 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=18 m=18
xn_uneven_7 out_uneven_7 in_uneven_7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
.ends tiq
