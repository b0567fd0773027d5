Written by make strongarm-caps (tools/views/node_caps.tcl) from the RC extraction build/extracted/strongarm.spice of commit 97deede.

| Net a | Net b | a (fF) | b (fF) | a − b (fF) |
|---|---|---:|---:|---:|
| p | q | 5.536 | 5.637 | -0.101 |
| xp | xq | 14.626 | 14.546 | 0.080 |

Coupling of p and q

| Net | p (fF) | Mirror | q (fF) | p − q (fF) |
|---|---:|---|---:|---:|
| CLK | 1.218 | CLK | 1.211 | 0.006 |
| INN | 0.066 | INP | 0.057 | 0.008 |
| INP | 0.180 | INN | 0.219 | -0.039 |
| OUTP | 0.005 | OUTN | 0.005 | 0.000 |
| q | 0.805 | p | 0.805 | 0.000 |
| tail | 0.222 | tail | 0.195 | 0.027 |
| VDD | 0.546 | VDD | 0.554 | -0.009 |
| VSS | 1.612 | VSS | 1.616 | -0.005 |
| xp | 0.588 | xq | 0.616 | -0.029 |
| xq | 0.297 | xp | 0.359 | -0.062 |

Coupling of xp and xq

| Net | xp (fF) | Mirror | xq (fF) | xp − xq (fF) |
|---|---:|---|---:|---:|
| CLK | 0.210 | CLK | 0.176 | 0.034 |
| INN | none | INP | 0.011 | -0.011 |
| INP | 0.021 | INN | 0.035 | -0.013 |
| OUTN | 0.010 | OUTP | 0.010 | 0.000 |
| OUTP | 1.416 | OUTN | 1.416 | 0.001 |
| p | 0.588 | q | 0.616 | -0.029 |
| q | 0.359 | p | 0.297 | 0.062 |
| tail | 0.005 | tail | 0.011 | -0.006 |
| VDD | 5.682 | VDD | 5.680 | 0.001 |
| VSS | 4.250 | VSS | 4.209 | 0.041 |
| xq | 2.086 | xp | 2.086 | 0.000 |
