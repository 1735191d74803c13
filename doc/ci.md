# CI stages and their time

.ci/run installs the Debian and Python packages, then runs `make test`: the tests, the gm/ID tables, the sizing
report and a whole `signoff run` of every configuration, and then our two checks on each configuration, the
finger-form comparison of the extracted block with its schematic and the saturation check. Only the general
configuration exists so far.

## Measured times

The whole-run times come from `bash .ci/run` in a fresh clone of commit ea9bc01 with an empty HOME and the locked
limits beside it, as CI has them, on this project's 8-core machine. The 2-core run bound every process to two cores
with `taskset -c 0,1` on that machine, which stands in for a 2-core machine but shares its memory and caches. The
stage times come from a second pass over the same clone, each stage started alone from an empty build/ and timed
on its own, once on 8 cores and once under `taskset -c 0,1`.

| Stage | 8 cores | 2 cores |
|---|---|---|
| apt-get update, install of make, pip install of pytest, numpy, sympy and klayout (already present) | 4 s | 4 s |
| pytest (422 tests and one listed miss) | 105 s | 123 s |
| make build-general (design, netlist, benches, layout) | 2 s | 2 s |
| make gmid (15 tables, one ngspice process each) | 23 s | 56 s |
| make report-general (5 ngspice processes, 3 temperatures each) | 14 s | 21 s |
| signoff run of gmbias_general (DRC, LVS, RC extraction, 15 dc and 30 startup runs) | 51 s | 165 s |
| finger-form check (4 dc runs) | 13 s | 11 s |
| saturation check (30 dc runs on the schematic) | 44 s | 73 s |
| whole of .ci/run | 4 min 25 s | 6 min 50 s |

A second `make gmid` on built tables loads and reuses all 15 in 1.2 s. On an 8-core run the tables needed about
114 s of processor time, 9 to 11 s for each transistor table and 3.5 to 4 s for each resistor table. About 4 s of
each is the loading of the kit's library, and the rest of a transistor table is 210 gate sweeps (10 drain, 7 body
and 3 temperature points) over 24 finger sizes at once. Run alone on 8 cores, the new tests of the tables, the loop,
the report and the theory took about 40 s of the pytest time, since they build small tables and run a few
schematic decks.

## What moved the times

Every finger is its own kit instance and extraction is RC, so the extracted block holds about 6,000 wire
resistors. With the benches as they were (default solver, 20 ns step) the spec stage of the sign-off run took 495 s
on 8 cores shared with other runs, and the whole make took 55 core-minutes. On a dc run of that first RC-extracted
layout at tt and 27 C, KLU with a 100 ns step read the same four reference currents to six digits as the default
solver with a 20 ns step, in 4.9 s against 44 s on a loaded machine. A startup run of the extracted block at ff,
-40 C and 1.98 V took 18.6 s with KLU and a 50 ns step and 38.4 s with a 20 ns step. A 100 ns step voided one
startup run on the schematic (doc/first_cut.md, section Start-up), so the benches step at 50 ns.

The guard tests of the settling run use the dc deck, not the three-transient startup deck, and run in parallel.
That took tests/test_benches.py from 61.9 s to 31.5 s on a loaded 8-core machine, run back to back.

## Budget

On 2 cores the whole run takes 6 min 50 s against the limit of 60 minutes. The tables and the report added about
80 s there. The plan's remaining benches, the faults and the other two configurations will add most of the time,
so the budget is measured again whenever a bench or a configuration is added.
