* behavioural stand-in for flash3, for the tests of the ramp deck's passes: comparator k
* switches at tk, smoothed over width volts, its restoring inverter's output r_k falls lagk
* volts later, and the outputs are the binary code of the seven comparators
.subckt flash3 VDD VSS VIN D2 D1 D0 t1=1.05 t2=1.21 t3=1.37 t4=1.53 t5=1.69 t6=1.85 t7=2.01
+ lag1=0 lag2=0 lag3=0 lag4=0 lag5=0 lag6=0 lag7=0 width=2u
bs1 s1 0 v = {0.5 + 0.5 * tanh((v(VIN) - t1) / width)}
bs2 s2 0 v = {0.5 + 0.5 * tanh((v(VIN) - t2) / width)}
bs3 s3 0 v = {0.5 + 0.5 * tanh((v(VIN) - t3) / width)}
bs4 s4 0 v = {0.5 + 0.5 * tanh((v(VIN) - t4) / width)}
bs5 s5 0 v = {0.5 + 0.5 * tanh((v(VIN) - t5) / width)}
bs6 s6 0 v = {0.5 + 0.5 * tanh((v(VIN) - t6) / width)}
bs7 s7 0 v = {0.5 + 0.5 * tanh((v(VIN) - t7) / width)}
br1 r1 0 v = {v(VDD) * (0.5 - 0.5 * tanh((v(VIN) - t1 - lag1) / width))}
br2 r2 0 v = {v(VDD) * (0.5 - 0.5 * tanh((v(VIN) - t2 - lag2) / width))}
br3 r3 0 v = {v(VDD) * (0.5 - 0.5 * tanh((v(VIN) - t3 - lag3) / width))}
br4 r4 0 v = {v(VDD) * (0.5 - 0.5 * tanh((v(VIN) - t4 - lag4) / width))}
br5 r5 0 v = {v(VDD) * (0.5 - 0.5 * tanh((v(VIN) - t5 - lag5) / width))}
br6 r6 0 v = {v(VDD) * (0.5 - 0.5 * tanh((v(VIN) - t6 - lag6) / width))}
br7 r7 0 v = {v(VDD) * (0.5 - 0.5 * tanh((v(VIN) - t7 - lag7) / width))}
bd2 D2 0 v = {v(VDD) * v(s4)}
bd1 D1 0 v = {v(VDD) * (v(s2) - v(s4) + v(s6))}
bd0 D0 0 v = {v(VDD) * (v(s1) - v(s2) + v(s3) - v(s4) + v(s5) - v(s6) + v(s7))}
.ends
