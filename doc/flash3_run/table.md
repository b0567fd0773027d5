| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Row 1: no missing codes on a slow ramp | at most 0 | 0 | codes | tt | 0 | 0 | met |
| Row 1: monotonic codes on a slow ramp | at most 0 | 0 | steps | tt | 0 | 0 | met |
| Row 2: best-fit DNL | at most 0.5 | 0.088533 | LSB | ff_cold_high | 0.046652 | 0.088533 | met |
| Row 2: best-fit DNL in every one of 40 mismatch samples (the specification asks 90%) | at most 0.5 | 0.15625 | LSB | tt sample 32 | 0.018583 | 0.15625 | met |
| Row 3: best-fit INL | at most 0.5 | 0.068079 | LSB | ss_hot_low | 0.031935 | 0.068079 | met |
| Row 4: span from first to last transition | at least 0.5 | 0.5849 | V | ss_cold_low | 0.5849 | 1.3262 | met |
| Row 5: delay from input step to settled code | at most 50 | 14.407 | ns | ss_hot_low | 7.1901 | 14.407 | met |
| Row 6: average supply current, full-scale ramp at 10 MS/s | at most 2 | 0.42793 | mA | ff_cold_high | 0.1465 | 0.42793 | met |
| Stretch: layout area at most 0.02 mm2 | at most 20000 | 4975.4 | um2 | the bounding box of flash3 | 4975.4 | 4975.4 | met (stretch) |
| Stretch, 5 V supply: row 1, no missing codes | at most 0 | 0 | codes | tt vdd=5.0 | 0 | 0 | met (stretch) |
| Stretch, 5 V supply: row 1, monotonic codes | at most 0 | 0 | steps | tt vdd=5.0 | 0 | 0 | met (stretch) |
| Stretch, 5 V supply: row 2, best-fit DNL | at most 0.5 | 0.13608 | LSB | ff_cold_high vdd=5.0 | 0.068025 | 0.13608 | met (stretch) |
| Stretch, 5 V supply: row 2, best-fit DNL in every one of 10 mismatch samples | at most 0.5 | 0.11162 | LSB | tt vdd=5.0 sample 6 | 0.087828 | 0.11162 | met (stretch) |
| Stretch, 5 V supply: row 3, best-fit INL | at most 0.5 | 0.072309 | LSB | sf_cold_low vdd=5.0 | 0.050462 | 0.072309 | met (stretch) |
| Stretch, 5 V supply: row 4, span | at least 0.5 | 1.8789 | V | ss_cold_low vdd=5.0 | 1.8789 | 2.2169 | met (stretch) |
| Stretch, 5 V supply: row 5, delay to settled code | at most 50 | 7.561 | ns | ss_hot_low vdd=5.0 | 5.1117 | 7.561 | met (stretch) |
| Stretch, 5 V supply: row 6, average supply current | at most 2 | 1.1066 | mA | ff_cold_high vdd=5.0 | 0.69621 | 1.1066 | met (stretch) |
| Encoder: the eight thermometer codes give the fixture's outputs | at most 0 | 0 | codes | tt | 0 | 0 | met |
| Encoder: worst ROM bit-line low level | at most 0.3 | 0.12291 | V | fs_hot_high | 0.055192 | 0.12291 | met |
| Encoder: settled codes other than k - 1 or k across each transition, c_k in 0.1 mV levels | at most 0 | 0 | levels | tt | 0 | 0 | met |
| Converter: settled levels across a transition with a code other than k - 1 and k | at most 0 | 0 | levels | tt staircase=1 | 0 | 0 | met |
| Converter: widest window of a wrong code around a transition, at every corner | at most 0.5 | 0 | mV | tt | 0 | 0 | met (stretch) |
| Converter: widest window of a wrong code around a transition, in every mismatch sample | at most 0.5 | 0.046559 | mV | tt sample 23 | 0 | 0.046559 | met (stretch) |
