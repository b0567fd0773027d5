* written by blocks/flash3/netlist.tcl from comparators.csv and tests/fixtures/thermometer_table.tsv
.subckt flash3 VDD VSS VIN D2 D1 D0
xpq1 t1 VIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnq1 t1 VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=8 m=8
xpbal1 c1 t1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnbal1 c1 t1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=8 m=8
xpq2 t2 VIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=3 m=3
xnq2 t2 VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=8 m=8
xpbal2 c2 t2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=3 m=3
xnbal2 c2 t2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=8 m=8
xpq3 t3 VIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=10 m=10
xnq3 t3 VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=11 m=11
xpbal3 c3 t3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=10 m=10
xnbal3 c3 t3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=11 m=11
xpq4 t4 VIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=2 m=2
xnq4 t4 VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpbal4 c4 t4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=2 m=2
xnbal4 c4 t4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpq5 t5 VIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=4 m=4
xnq5 t5 VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpbal5 c5 t5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=4 m=4
xnbal5 c5 t5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpq6 t6 VIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=17 m=17
xnq6 t6 VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=2 m=2
xpbal6 c6 t6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=17 m=17
xnbal6 c6 t6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=2 m=2
xpq7 t7 VIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=20 m=20
xnq7 t7 VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpbal7 c7 t7 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=20 m=20
xnbal7 c7 t7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpr1 r1 c1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnr1 r1 c1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xps1 s1 r1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xns1 s1 r1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkp1_1 kp1_1 s1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkp1_2 r1 s1 kp1_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn1_1 kn1_1 s1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn1_2 kn1_2 s1 kn1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn1_3 kn1_3 s1 kn1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn1_4 kn1_4 s1 kn1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn1_5 kn1_5 s1 kn1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn1_6 r1 s1 kn1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpr2 r2 c2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnr2 r2 c2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xps2 s2 r2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xns2 s2 r2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkp2_1 kp2_1 s2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkp2_2 r2 s2 kp2_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn2_1 kn2_1 s2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn2_2 kn2_2 s2 kn2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn2_3 kn2_3 s2 kn2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn2_4 kn2_4 s2 kn2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn2_5 kn2_5 s2 kn2_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn2_6 r2 s2 kn2_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpr3 r3 c3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnr3 r3 c3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xps3 s3 r3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xns3 s3 r3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkp3_1 kp3_1 s3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkp3_2 r3 s3 kp3_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn3_1 kn3_1 s3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn3_2 kn3_2 s3 kn3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn3_3 kn3_3 s3 kn3_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn3_4 kn3_4 s3 kn3_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn3_5 kn3_5 s3 kn3_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn3_6 r3 s3 kn3_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpr4 r4 c4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnr4 r4 c4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xps4 s4 r4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xns4 s4 r4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkp4_1 kp4_1 s4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkp4_2 r4 s4 kp4_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn4_1 kn4_1 s4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn4_2 kn4_2 s4 kn4_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn4_3 kn4_3 s4 kn4_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn4_4 kn4_4 s4 kn4_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn4_5 kn4_5 s4 kn4_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn4_6 r4 s4 kn4_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpr5 r5 c5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnr5 r5 c5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xps5 s5 r5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xns5 s5 r5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkp5_1 kp5_1 s5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkp5_2 r5 s5 kp5_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn5_1 kn5_1 s5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn5_2 kn5_2 s5 kn5_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn5_3 kn5_3 s5 kn5_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn5_4 kn5_4 s5 kn5_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn5_5 kn5_5 s5 kn5_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn5_6 r5 s5 kn5_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpr6 r6 c6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnr6 r6 c6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xps6 s6 r6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xns6 s6 r6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkp6_1 kp6_1 s6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkp6_2 r6 s6 kp6_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn6_1 kn6_1 s6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn6_2 kn6_2 s6 kn6_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn6_3 kn6_3 s6 kn6_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn6_4 kn6_4 s6 kn6_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn6_5 kn6_5 s6 kn6_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn6_6 r6 s6 kn6_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpr7 r7 c7 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnr7 r7 c7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpw7 w7 r7 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnw7 w7 r7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkp7_1 kp7_1 w7 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkp7_2 r7 w7 kp7_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn7_1 kn7_1 w7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn7_2 kn7_2 w7 kn7_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn7_3 kn7_3 w7 kn7_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn7_4 kn7_4 w7 kn7_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn7_5 kn7_5 w7 kn7_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xkn7_6 r7 w7 kn7_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpa1 pw1 r1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpb1 w1 s2 pw1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xna1 w1 r1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnb1 w1 s2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpa2 pw2 r2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpb2 w2 s3 pw2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xna2 w2 r2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnb2 w2 s3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpa3 pw3 r3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpb3 w3 s4 pw3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xna3 w3 r3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnb3 w3 s4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpa4 pw4 r4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpb4 w4 s5 pw4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xna4 w4 r4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnb4 w4 s5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpa5 pw5 r5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpb5 w5 s6 pw5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xna5 w5 r5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnb5 w5 s6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpa6 pw6 r6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpb6 w6 w7 pw6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xna6 w6 r6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnb6 w6 w7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xrom1_0 b0 w1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xrom2_1 b1 w2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xrom3_1 b1 w3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xrom3_0 b0 w3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xrom4_2 b2 w4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xrom5_2 b2 w5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xrom5_0 b0 w5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xrom6_2 b2 w6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xrom6_1 b1 w6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xrom7_2 b2 w7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xrom7_1 b1 w7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xrom7_0 b0 w7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpu2_1 b2_1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpu2_2 b2_2 VSS b2_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpu2_3 b2_3 VSS b2_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpu2_4 b2 VSS b2_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpd2 D2 b2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnd2 D2 b2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpu1_1 b1_1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpu1_2 b1_2 VSS b1_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpu1_3 b1_3 VSS b1_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpu1_4 b1 VSS b1_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpd1 D1 b1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnd1 D1 b1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpu0_1 b0_1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpu0_2 b0_2 VSS b0_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpu0_3 b0_3 VSS b0_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpu0_4 b0 VSS b0_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xpd0 D0 b0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnd0 D0 b0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
.ends flash3
