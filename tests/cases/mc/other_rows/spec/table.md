| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gm*R of the reference NMOS against its tt, 27 C value | at least -4.89, at most 4.89 | -1.46 | % | ff, -40 C | -1.46 | 0.36 | met |
| reference current delivered at each tap, divided by its ratio, 10 uA +/-30 % | at least 7, at most 13 | 7.74 | uA | ff, -40 C | 7.74 | 11.84 | met |
| area | at most 15000 | 11359 | um2 |  | 11359 | 11359 | met |
