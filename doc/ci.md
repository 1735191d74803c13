# CI stages and their time

.ci/run installs the Debian and Python packages, then runs `make test`: the tests, the build of every configuration
and a whole `signoff run` of each. Only the general configuration exists so far.

## Measured times

Each stage was run alone from a fresh clone with an empty HOME, on this project's 8-core machine. The 2-core column
is the same stage with its processes bound to two cores by `taskset -c 0,1` on that machine, which stands in for a
2-core machine but shares its memory and caches.

| Stage | 8 cores | 2 cores |
|---|---|---|
| apt-get update and install of make | 2.4 s | not measured |
| pip install of pytest, sympy and klayout (already present) | 1.3 s | not measured |
| pytest (157 tests; the 6 added since take under a second) | 75.8 s | 80.5 s |
| make build-general (design, netlist, benches, layout) | 1.2 s | 1.2 s |
| signoff run of gmbias_general (DRC, LVS, extraction, 15 dc and 30 startup runs) | 32.3 s | 115.1 s |

The whole of `bash .ci/run` took 101 s on 8 cores, with the locked limits beside the clone as CI has them, so that the lock
check ran too.

## Budget

On 2 cores the stages add up to about 3.3 minutes, against the limit of 60. The plan's full set of benches, faults,
gm/ID tables and the other two configurations will add most of the time. Of the 45 bench runs now, 30 are startup runs
with three transients each. The budget is measured again whenever a bench or a configuration is added.
