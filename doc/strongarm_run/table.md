| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred offset sigma that the sizing tool predicts for the chosen pair area | at most 10 | 9.0551 | mV | tt | 9.0551 | 9.0551 | met |
| Input-referred offset sigma over 100 mismatch samples | at most 12.5 | 8.285 | mV | tt, sigma of 100 samples | 8.285 | 8.285 | met |
| Stretch: wrong decisions for a 30 mV differential input, clocked at 10 MHz | at most 0 | 0 | decisions | tt | 0 | 0 | met (stretch) |
| Sizing tool: fitted nfet Pelgrom coefficient over the kit's | at least 0.8, at most 1.2 | 1.0823 |  | tt | 1.0823 | 1.0823 | met (stretch) |
| Sizing tool: fitted pfet Pelgrom coefficient over the kit's | at least 0.8, at most 1.2 | 1.0056 |  | tt | 1.0056 | 1.0056 | met (stretch) |
| Offset without mismatch, at every corner | at most 5 | 0.54688 | mV | fs_hot_high | 0.078125 | 0.54688 | met (stretch) |
| Layout: one closed p-tap ring around every nfet, one closed n-tap ring around every pfet | at least 1 | 1 |  | tt | 1 | 1 | met |
