| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold midpoints at which a rail disagrees with its datum | at most 0 | 0 |  | tt | 0 | 0 | met |
| mean energy from PC a cycle over every transition | at most 1.64 | 4.1136 | fJ | ff | 3.5572 | 4.1136 | missed (stretch) |
| hold midpoints at which a rail disagrees with its datum | at most 0 |  |  |  |  |  | not measured |
