* flash3 with a port that the datasheet does not describe
.subckt flash3 VDD VSS VIN CLK D2 D1 D0
.ends
