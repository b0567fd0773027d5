| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Row 1: no missing codes on a slow ramp | at most 0 | 0 | codes | tt | 0 | 0 | met |
| Row 1: monotonic codes on a slow ramp | at most 0 | 0 | steps | tt | 0 | 0 | met |
| Row 2: best-fit DNL | at most 0.5 | 0.088899 | LSB | ff_cold_high | 0.046471 | 0.088899 | met |
| Row 2: best-fit DNL in every one of 40 mismatch samples (the specification asks 90%) | at most 0.5 | 0.16541 | LSB | tt sample 22 | 0.0092972 | 0.16541 | met |
| Row 3: best-fit INL | at most 0.5 | 0.067554 | LSB | ss_hot_low | 0.031652 | 0.067554 | met |
| Row 4: span from first to last transition | at least 0.5 | 0.58489 | V | ss_cold_low | 0.58489 | 1.3262 | met |
| Row 5: delay from input step to settled code | at most 50 | 12.749 | ns | ss_hot_low | 5.7057 | 12.749 | met |
| Row 6: average supply current, full-scale ramp at 10 MS/s | at most 2 | 0.42766 | mA | ff_cold_high | 0.14629 | 0.42766 | met |
| Stretch: layout area at most 0.02 mm2 | at most 20000 | 4457.1 | um2 | the bounding box of flash3 | 4457.1 | 4457.1 | met (stretch) |
| Stretch, 5 V supply: row 1, no missing codes | at most 0 | 0 | codes | tt vdd=5.0 | 0 | 0 | met (stretch) |
| Stretch, 5 V supply: row 1, monotonic codes | at most 0 | 0 | steps | tt vdd=5.0 | 0 | 0 | met (stretch) |
| Stretch, 5 V supply: row 2, best-fit DNL | at most 0.5 | 0.13668 | LSB | ff_cold_high vdd=5.0 | 0.067668 | 0.13668 | met (stretch) |
| Stretch, 5 V supply: row 2, best-fit DNL in every one of 10 mismatch samples | at most 0.5 | 0.13154 | LSB | tt vdd=5.0 sample 5 | 0.079665 | 0.13154 | met (stretch) |
| Stretch, 5 V supply: row 3, best-fit INL | at most 0.5 | 0.072802 | LSB | sf_cold_low vdd=5.0 | 0.049713 | 0.072802 | met (stretch) |
| Stretch, 5 V supply: row 4, span | at least 0.5 | 1.8791 | V | ss_cold_low vdd=5.0 | 1.8791 | 2.2168 | met (stretch) |
| Stretch, 5 V supply: row 5, delay to settled code | at most 50 | 6.2879 | ns | ss_hot_low vdd=5.0 | 3.939 | 6.2879 | met (stretch) |
| Stretch, 5 V supply: row 6, average supply current | at most 2 | 1.1056 | mA | ff_cold_high vdd=5.0 | 0.69715 | 1.1056 | met (stretch) |
| Encoder: the eight thermometer codes give the fixture's outputs | at most 0 | 0 | codes | tt | 0 | 0 | met |
| Encoder: worst ROM bit-line low level | at most 0.3 | 0.12283 | V | fs_hot_high | 0.055131 | 0.12283 | met |
| Converter: widest window of a wrong code around a transition, at every corner | at most 0.5 | 0.18169 | mV | fs_hot_high | 0.037017 | 0.18169 | met (stretch) |
| Converter: widest window of a wrong code around a transition, in every mismatch sample | at most 0.5 | 0.096908 | mV | tt sample 38 | 0.07192 | 0.096908 | met (stretch) |
