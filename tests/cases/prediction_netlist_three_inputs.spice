* strongarm with a third device on INP
.subckt strongarm VDD VSS CLK INP INN OUTP OUTN
xtail tail CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=4 m=4
xinp p INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=2 m=2
xinq q INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=2 m=2
xinr r INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xnlp xp xq p VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=2 m=2
xnlq xq xp q VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=2 m=2
xplp xp xq VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=2 m=2
xplq xq xp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=2 m=2
xrsp p CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xrsq q CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xrsxp xp CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xrsxq xq CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xbufpp OUTP xp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xbufnp OUTP xp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xbufpq OUTN xq VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=1 m=1
xbufnq OUTN xq VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
.ends strongarm
