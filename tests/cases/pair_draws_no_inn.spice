* strongarm whose INN device has lost its gate to VSS
.subckt strongarm VDD VSS CLK INP INN OUTP OUTN
X0 tail__label11xt3 VSS__label0xt9 q__label8xt3 VSS__label0xt0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X1 p__label7xt4 INP__label3xt0 tail__label11xt1 VSS__label0xt2 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X2 tail__label11xt6 CLK__label2xt2 VSS__label0xt45 VSS__label0xt2 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends strongarm
