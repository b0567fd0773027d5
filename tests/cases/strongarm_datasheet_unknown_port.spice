* the strongarm subcircuit with a port that the datasheet does not describe
.subckt strongarm VDD VSS CLK INP INN OUTP OUTN VBIAS
.ends strongarm
