| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference current under mismatch | at least 7, at most 13 | 8 | uA | tt sample 1 | 8 | 12 | met |
