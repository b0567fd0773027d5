* strongarm with two INP fingers against three INN fingers
.subckt strongarm VDD VSS CLK INP INN OUTP OUTN
xinp p INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=2 m=2
X0 tail__label11xt3 INN__label4xt0 q__label8xt3 VSS__label0xt0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X1 q__label8xt2 INN__label4xt1 tail__label11xt5 VSS__label0xt2 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X2 q__label8xt1 INN__label4xt2 tail__label11xt4 VSS__label0xt2 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xtail tail CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=4 m=4
.ends strongarm
