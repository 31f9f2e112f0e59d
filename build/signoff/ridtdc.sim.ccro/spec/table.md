| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CCRO period over 30, extracted CCRO | at most 24 |  | ps |  |  |  | not measured |
| smallest adjacent tap spacing over a locked period, extracted CCRO, mismatch | at least 0.5 |  | LSB |  |  |  | not measured |
| largest adjacent tap spacing over a locked period, extracted CCRO, mismatch | at most 1.5 |  | LSB |  |  |  | not measured |
| enable to lasting lock in the intended mode, no forced initial condition (start-up) | at most 5 |  | ns |  |  |  | not measured |
