| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference current delivered at each tap, divided by its ratio, under mismatch | at least 7, at most 13 | 8 | uA | tt sample 1 | 8 | 12 | met |
| tap-to-tap current sigma/mean, NBIAS0 against NBIAS1 | at most 0.015 | 0.1 |  | tt, sigma/mean of 3 samples | 0.1 | 0.1 | missed (stretch) |
| tap-to-tap current sigma/mean, PBIAS0 against PBIAS1 | at most 0.015 | 0.2 |  | tt, sigma/mean of 3 samples | 0.2 | 0.2 | missed (stretch) |
