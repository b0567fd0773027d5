fit inverters of tiq, switching thresholds from one op and a centred dc sweep

* during the op each fit input follows its own output, so it settles at its threshold; the
* tie is then cut and the input held at that op point above the offset node
vdd VDD 0 {vdd}
vss VSS 0 0
voffset offset 0 0
etie_1_24 tie_1_24 offset out_1_24 offset 1
vin_1_24 in_1_24 tie_1_24 0
etie_1_12 tie_1_12 offset out_1_12 offset 1
vin_1_12 in_1_12 tie_1_12 0
etie_1_6 tie_1_6 offset out_1_6 offset 1
vin_1_6 in_1_6 tie_1_6 0
etie_1_3 tie_1_3 offset out_1_3 offset 1
vin_1_3 in_1_3 tie_1_3 0
etie_1_1 tie_1_1 offset out_1_1 offset 1
vin_1_1 in_1_1 tie_1_1 0
etie_3_1 tie_3_1 offset out_3_1 offset 1
vin_3_1 in_3_1 tie_3_1 0
etie_6_1 tie_6_1 offset out_6_1 offset 1
vin_6_1 in_6_1 tie_6_1 0
etie_12_1 tie_12_1 offset out_12_1 offset 1
vin_12_1 in_12_1 tie_12_1 0
etie_24_1 tie_24_1 offset out_24_1 offset 1
vin_24_1 in_24_1 tie_24_1 0

* the proof inverters are not measured here; their inputs sit at VSS so that they draw no
* current through the shared supply wiring of the extracted cell
xdut in_1_24 out_1_24 in_1_12 out_1_12 in_1_6 out_1_6 in_1_3 out_1_3 in_1_1 out_1_1
+ in_3_1 out_3_1 in_6_1 out_6_1 in_12_1 out_12_1 in_24_1 out_24_1
+ VSS out_even_1 VSS out_even_2 VSS out_even_3 VSS out_even_4
+ VSS out_even_5 VSS out_even_6 VSS out_even_7
+ VSS out_uneven_1 VSS out_uneven_2 VSS out_uneven_3 VSS out_uneven_4
+ VSS out_uneven_5 VSS out_uneven_6 VSS out_uneven_7 VDD VSS tiq

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
wrdata op.dat v(out_1_24) v(out_1_12) v(out_1_6) v(out_1_3) v(out_1_1) v(out_3_1) v(out_6_1) v(out_12_1) v(out_24_1)
foreach tag 1_24 1_12 1_6 1_3 1_1 3_1 6_1 12_1 24_1
  let vop_$tag = v(out_$tag)
  alter etie_$tag gain = 0
  alter vin_$tag dc = vop_$tag
end

dc voffset -5m 5m 0.1m
wrdata sweep.dat v(in_1_24) v(out_1_24) v(in_1_12) v(out_1_12) v(in_1_6) v(out_1_6) v(in_1_3) v(out_1_3) v(in_1_1) v(out_1_1) v(in_3_1) v(out_3_1) v(in_6_1) v(out_6_1) v(in_12_1) v(out_12_1) v(in_24_1) v(out_24_1)
foreach tag 1_24 1_12 1_6 1_3 1_1 3_1 6_1 12_1 24_1
  meas dc vm_$tag find v(in_$tag) when v(out_$tag)=v(in_$tag)
end

* batch runs from a control block print no analysis time, and the solver and method tables read it
rusage totiter time
.endc
.end
