| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Row 1: no missing codes on a slow ramp | at most 0 | 0 | codes | tt | 0 | 0 | met |
| Row 2: best-fit DNL | at most 0.5 | 0.49999 | LSB | fs_hot_high | 0.02 | 0.49999 | met |
| Row 3: best-fit INL | at most 0.5 | 0.50001 | LSB | fs_hot_high | 0.01 | 0.50001 | missed |
| Row 4: span from first to last transition | at least 0.5 | 0.50001 | V | tt | 0.50001 | 0.96 | met |
| Stretch, 5 V supply: row 4, span | at least 0.5 | 0.49999 | V | tt vdd=5.0 | 0.49999 | 0.49999 | missed (stretch) |
| Stretch: layout area at most 0.02 mm2 | at most 20000 | 4457.1 | um2 | the bounding box of flash3 | 4457.1 | 4457.1 | met (stretch) |
