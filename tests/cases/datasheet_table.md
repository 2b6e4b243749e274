| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error | at most 1 | 0.157 | % of FS | slow | 0.05 | 0.157 | met on the schematic |
| gain ratio | 31.68 to 32.32 | 31.956 |  | tt | 31.956 | 32.092 | met on the schematic |
