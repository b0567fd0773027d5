* a port that the labelled ring case does not label
.subckt guardring_ports VDD VSS
+ OUT
.ends guardring_ports
