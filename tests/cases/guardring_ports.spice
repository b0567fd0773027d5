* ports of the labelled ring case
.subckt guardring_ports VDD VSS
.ends guardring_ports
