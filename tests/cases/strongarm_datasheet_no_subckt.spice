* a netlist whose subcircuit has another name
.subckt latch VDD VSS CLK INP INN OUTP OUTN
.ends latch
