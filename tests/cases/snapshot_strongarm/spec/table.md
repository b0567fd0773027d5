| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred offset sigma that the sizing tool predicts for the chosen pair area | at most 10 | 9.1 | mV | tt | 9.1 | 9.1 | met on the schematic |
