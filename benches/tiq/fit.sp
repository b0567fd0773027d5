fit inverters of tiq, switching thresholds from one dc sweep

vdd VDD 0 {vdd}
vss VSS 0 0
vsweep sweep 0 0
vin_1_24 in_1_24 sweep 0
vin_1_12 in_1_12 sweep 0
vin_1_6 in_1_6 sweep 0
vin_1_3 in_1_3 sweep 0
vin_1_1 in_1_1 sweep 0
vin_3_1 in_3_1 sweep 0
vin_6_1 in_6_1 sweep 0
vin_12_1 in_12_1 sweep 0
vin_24_1 in_24_1 sweep 0
xdut in_1_24 out_1_24 in_1_12 out_1_12 in_1_6 out_1_6 in_1_3 out_1_3 in_1_1 out_1_1
+ in_3_1 out_3_1 in_6_1 out_6_1 in_12_1 out_12_1 in_24_1 out_24_1
+ sweep out_even_1 sweep out_even_2 sweep out_even_3 sweep out_even_4
+ sweep out_even_5 sweep out_even_6 sweep out_even_7
+ sweep out_uneven_1 sweep out_uneven_2 sweep out_uneven_3 sweep out_uneven_4
+ sweep out_uneven_5 sweep out_uneven_6 sweep out_uneven_7 VDD VSS tiq

.dc vsweep 0 {vdd} 1m
.meas dc vm_1_24 when v(out_1_24)=v(sweep)
.meas dc vm_1_12 when v(out_1_12)=v(sweep)
.meas dc vm_1_6 when v(out_1_6)=v(sweep)
.meas dc vm_1_3 when v(out_1_3)=v(sweep)
.meas dc vm_1_1 when v(out_1_1)=v(sweep)
.meas dc vm_3_1 when v(out_3_1)=v(sweep)
.meas dc vm_6_1 when v(out_6_1)=v(sweep)
.meas dc vm_12_1 when v(out_12_1)=v(sweep)
.meas dc vm_24_1 when v(out_24_1)=v(sweep)
.end
