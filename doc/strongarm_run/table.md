| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred offset sigma that the sizing tool predicts for the chosen pair area | at most 10 | 9.0551 | mV | tt | 9.0551 | 9.0551 | met on the schematic |
| Input-referred offset sigma over 100 mismatch samples | at most 12.5 | 10.641 | mV | tt, sigma of 100 samples | 10.641 | 10.641 | met on the schematic |
| Stretch: wrong decisions for a 30 mV differential input, clocked at 10 MHz | at most 0 |  | decisions |  |  |  | not measured (stretch) |
| Sizing tool: fitted nfet Pelgrom coefficient over the kit's | at least 0.8, at most 1.2 | 1.0823 |  | tt | 1.0823 | 1.0823 | met on the schematic (stretch) |
| Sizing tool: fitted pfet Pelgrom coefficient over the kit's | at least 0.8, at most 1.2 | 1.0056 |  | tt | 1.0056 | 1.0056 | met on the schematic (stretch) |
| Offset without mismatch, at every corner | at most 5 | 0.078125 | mV | tt | 0.078125 | 0.078125 | met on the schematic (stretch) |
