| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Integration-node leakage of a single equal reset device sourced at the reset level, over that of the stacked reset; reset off, node at 1.0 V, 70 C, gmin at most 1e-15 S | at least 5 | 6 | x | tt temp=70 vdd=3.0 | 6 | 6 | met |
