# CI stages and their time

.ci/run installs the Debian and Python packages, then runs `make test`: the tests, the build of every configuration,
a whole `signoff run` of each, and then our two checks on each configuration, the finger-form comparison of the
extracted block with its schematic and the saturation check. Only the general configuration exists so far.

## Measured times

Each stage is read from one run of `bash .ci/run` in a fresh clone with an empty HOME and the locked limits beside
it, as CI has them, on this project's 8-core machine. The 2-core column is a second such run with every process
bound to two cores by `taskset -c 0,1` on that machine, which stands in for a 2-core machine but shares its memory
and caches.

| Stage | 8 cores | 2 cores |
|---|---|---|
| apt-get update, install of make, pip install of pytest, sympy and klayout (already present) | 4 s | 4 s |
| pytest (300 tests and one listed miss) | 101 s | 129 s |
| make build-general (design, netlist, benches, layout) | 1 s | 1 s |
| signoff run of gmbias_general (DRC, LVS, RC extraction, 15 dc and 30 startup runs) | 82 s | 223 s |
| finger-form check (4 dc runs) | 18 s | 18 s |
| saturation check (30 dc runs on the schematic) | 71 s | 93 s |
| whole of .ci/run | 4 min 38 s | 7 min 48 s |

## What moved the times

Every finger is now its own kit instance and extraction is RC, so the extracted block holds about 6,000 wire
resistors. With the benches as they were (default solver, 20 ns step) the spec stage of the sign-off run took 495 s
on 8 cores shared with other runs, and the whole make took 55 core-minutes. On a dc run of that first RC-extracted layout at tt and 27 C, KLU with a 100 ns step
read the same four reference currents to six digits as the default solver with a 20 ns step, in 4.9 s against 44 s
on a loaded machine. A startup run of the present extracted block at ff, -40 C and 1.98 V took 18.6 s with KLU and
a 50 ns step and 38.4 s with a 20 ns step. A 100 ns step voided one startup run on the schematic (doc/first_cut.md,
section Start-up), so the benches step at 50 ns.

The guard tests of the settling run use the dc deck, not the three-transient startup deck, and run in parallel.
That took tests/test_benches.py from 61.9 s to 31.5 s on a loaded 8-core machine, run back to back.

## Budget

On 2 cores the whole run takes 7 min 48 s against the limit of 60 minutes. The plan's full set of benches, faults, gm/ID
tables and the other two configurations will add most of the time, so the budget is measured again whenever a
bench or a configuration is added.
