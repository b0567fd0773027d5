| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred offset sigma that the sizing tool predicts for the chosen pair area | at most 10 | 4 | mV | tt | 4 | 4 | met |
| Input-referred offset sigma over 100 mismatch samples | at most 4.58 | 4.5826 | mV | tt, sigma of 3 samples | 4.5826 | 4.5826 | missed |
| Stretch: wrong decisions for a 30 mV differential input, clocked at 10 MHz | at most 0 | 1 | decisions | ff_cold_high | 0 | 1 | missed (stretch) |
| Sizing tool: fitted nfet Pelgrom coefficient over the kit's | at least 0.8, at most 1.2 | 1.19999 |  | tt | 1.19999 | 1.19999 | met (stretch) |
| Offset without mismatch, at every corner | at most 5 | 0.547 | mV | fs_hot_high | 0.078 | 0.547 | met (stretch) |
| Layout: one closed p-tap ring around every nfet, one closed n-tap ring around every pfet | at least 1 | 1 |  | tt | 1 | 1 | met |
