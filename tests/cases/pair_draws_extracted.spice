* lines cut from an RC extraction of the strongarm layout by signoff extract: the input pair,
* the tail, one latch finger, one dummy and a few wire resistors
.subckt strongarm VDD VSS CLK INP INN OUTP OUTN
X0 tail__label11xt3 INN__label4xt0 q__label8xt3 VSS__label0xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.395 pd=2.79 as=0.395 ps=2.79 w=1 l=1
X5 VSS__label0xt6 VSS__label0xt3 VSS__label0xt5 VSS__label0xt4 sky130_fd_pr__nfet_g5v0d10v5 ad=0.395 pd=2.79 as=0 ps=0 w=1 l=1
X9 p__label7xt1 xq__label10xt5 xp__label9xt3 VSS__label0xt2 sky130_fd_pr__nfet_g5v0d10v5 ad=0.395 pd=2.79 as=0.395 ps=2.79 w=1 l=1
X14 tail__label11xt6 CLK__label2xt2 VSS__label0xt45 VSS__label0xt2 sky130_fd_pr__nfet_g5v0d10v5 ad=0.395 pd=2.79 as=0.395 ps=2.79 w=1 l=1
X15 q__label8xt2 INN__label4xt1 tail__label11xt5 VSS__label0xt2 sky130_fd_pr__nfet_g5v0d10v5 ad=0.395 pd=2.79 as=0.395 ps=2.79 w=1 l=1
X20 p__label7xt4 INP__label3xt0 tail__label11xt1 VSS__label0xt2 sky130_fd_pr__nfet_g5v0d10v5 ad=0.395 pd=2.79 as=0.395 ps=2.79 w=1 l=1
X28 tail__label11xt7 INP__label3xt1 p__label7xt3 VSS__label0xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.395 pd=2.79 as=0.395 ps=2.79 w=1 l=1
Rw0 tail tail__label11xn5 5.063
Rw1 tail tail__label11xn0 0.0963333
Rw2 tail__label11xn5 tail__label11xt4 126.9
Rw3 tail__label11xn5 tail__label11xt6 182.89
.ends
