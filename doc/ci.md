# CI stages and their time

.ci/run installs the Debian and Python packages, then runs `make test`: the gm/ID tables, the tests, the sizing of
every configuration from its spec file, the sizing report and a whole `signoff run`, and then our two checks on each
configuration, the finger-form comparison of the extracted block with its schematic and the saturation check. Only
the general configuration exists so far.

## The resistor's spread

`make crossings` and `make resistor-study` run outside CI. On this project's 8-core machine, with four jobs each and
both at once, the crossings of the extracted general block took about 15 minutes and the two schematic runs of the
study about 10. In CI the resistor step adds the engine's span, 20 loop solutions on each of two resistor models
after the block is found (about 6 s on 6 processes in a scratch run), and the tests of the study model, the resistor
factor, the crossings module and the span's centring. `bash .ci/run` on fresh clones of commits c10dfdf and 3f25d56,
with an empty HOME, CI=true, no standard input and a read-only copy of the locked limits beside them, gave:

| Stage | c10dfdf, 8 cores | 3f25d56, 2 cores |
|---|---|---|
| pytest (893 tests and two listed misses) | 565 s | 879 s |
| spec check of the signoff run | 199 s | 586 s |
| faults check of the signoff run | 312 s | 667 s |
| whole of .ci/run | 23 min 29 s | 46 min 30 s |

The 2-core run bound every process to cores 0 and 1 with `taskset -c 0,1`, while short test runs of ours held other
cores. Both runs ended with SIGNOFF OPEN, the area alone failing and listed, and passed the finger-form and
saturation checks. The tests took 94 s more on 2 cores than at commit 15db4d7 below; commit aa7d23b then cut about
25 s of them by letting the resistor tests share two ngspice runs. The spec and faults stages grew by about 100 and
180 s over that commit, with the straps and wider tracks of commit 4a10110 in the extraction.

On 2 cores the shared part (packages, tables, coefficients and tests) now takes about 17 minutes and the general
configuration's own part about 30. Three configurations would need about 107 minutes against the limit of 60, so
the cut that the configurations step must make before it adds a configuration is now more than half of each
configuration's own part, or a smaller sign-off per configuration.

No crossing became a [[corner]] of signoff/gmbias_general.toml. signoff runs every row at every corner, about 18 runs
or 213 s of one core for each corner added, and the general configuration's own part already takes about 30 minutes
on 2 cores, more than the 20 minutes, a third of the limit, that one of three configurations may take. The
crossings' misses stand in signoff/pending instead.

## With the tree and the sizing for sigma

Since commit 15db4d7 the general block has the tree's own references and is sized for sigma. The engine screens
one candidate of each tier with three predictions, judges the block that it finds with predictions at the 15
signed-off conditions, and draws its resistor once more at the centred current. The block has 3712 um2 of gate in
more and longer fingers, and the tree adds twelve devices to every bench, to the prediction and to the extraction.
`bash .ci/run` on a fresh clone of commit 15db4d7, with an empty HOME, CI=true, no standard input and the locked
limits beside it, bound to two cores with `taskset -c 0,1` while scratch runs held other cores, gave:

| Stage | 15db4d7, 2 cores |
|---|---|
| pytest (825 tests and two listed misses) | 785 s |
| spec check of the signoff run | 488 s |
| faults check of the signoff run | 491 s |
| everything else up to the finger-form check: packages, tables, coefficients, sizing, views, report, DRC, LVS and extraction | about 10 min |
| whole, up to the finger-form check | 39 min 23 s |

That run stopped at the finger-form check (-1.57 % against 0.5 %), whose wire drops commit 4a10110 then cut with
met3 straps and wider rails (doc/mismatch.md); the saturation check did not run. The sign-off's verdict was SIGNOFF
OPEN, with the area alone failing and listed.

On 2 cores the shared part (packages, tables, coefficients and the tests) now takes about 16 minutes, 13 of them
the tests, and the general configuration's own part about 24 minutes with its two checks. Three configurations would therefore need about 90 minutes
on 2 cores, half again the limit of 60. The configurations step must cut about a third before it adds a
configuration: the startup bench's 40 us transients (named below), the whole-engine runs of the tests (the
budget-edge spec file alone takes over three minutes on 8 cores), and the engine's second centring pass, which
judges two tiers again, are the first places to look.

## With the mismatch prediction

Since commit 5164eea the build has one more shared stage, `make mismatch`, which evaluates the kit's mismatch
expressions for every form of the tables and runs the four Monte Carlo decks of 400 pairs that check them. The
sizing then predicts every sigma at all 45 stored conditions, and the mc bench holds a replica of n1, 64 more kit
instances in each of its 40 samples. `bash .ci/run` on a fresh clone of commit 5164eea, with an empty HOME, CI=true,
no standard input and the locked limits beside it, bound to two cores with `taskset -c 0,1` while a 1000-sample mc
run held cores 2 to 7, gave:

| Stage | 5164eea, 2 cores |
|---|---|
| make mismatch (four decks on two processes) | 9 s of ngspice time |
| pytest (744 tests and one listed miss) | 432 s |
| spec check of the signoff run | 292 s |
| faults check of the signoff run | 337 s |
| whole of .ci/run | 23 min 27 s |

The coefficients thus stay far inside the 2 minutes allowed them. The prediction's 45 conditions took 99 s on two
cores and 29 s on eight in scratch runs before that commit, about 4 s of one core each. Against the 21 min 18 s of
commit 5c5ebdd below, the tests grew by 41 s and the sizing by about 100 s.

The shared part (tables, coefficients and tests) now takes about 9.3 minutes on 2 cores and the general
configuration's own part about 14 minutes, so three configurations would reach about 52 minutes against the limit of
60. That leaves too little room for the sizing for sigma and the tree's references, which add devices to every bench
and the prediction. Before the next configuration is added we make the cut named below in the startup bench, and
measure again.

## With the engine's whole runs in the tests

Since commit 504b632 the tests run the whole sizing engine on five spec files of tests/cases/sizing: two that it
sizes, one refused for its supply current after four counted candidates, and two refused at the centred current.
`bash .ci/run` on fresh clones, with an empty HOME and the locked limits beside it, gave:

| Stage | 504b632, 8 cores | 5c5ebdd, 2 cores |
|---|---|---|
| pytest (646 tests and one listed miss) | 233 s | 391 s |
| spec check of the signoff run | 74 s | 287 s |
| faults check of the signoff run | 142 s | 349 s |
| whole of .ci/run | 9 min 39 s | 21 min 18 s |

Commit 5c5ebdd only rearranges the budget check of 504b632. The 2-core run bound every process to cores 0 and 1 with
`taskset -c 0,1`, while one more sizing run held cores 4 to 7 for its first four minutes. On 2 cores the tests now
take 255 s more than in the run of commit 61d5fc5 below, and they are shared by every configuration. The shared part
(tables and tests) thus grows from about 4.5 to about 8.5 minutes, and the general configuration's own part is about
13 minutes. Three configurations would therefore reach about 47 minutes on 2 cores, against 41 before, so the cut
named below becomes more pressing before the next configuration is added.

## With every bench and the faults

Since commit 61d5fc5 the sign-off runs every bench of the specification on the RC-extracted block with one kit
instance per finger, and plants three faults. A whole `signoff run` holds these ngspice runs:

| Part | Runs |
|---|---|
| dc, gmr and predict, at 5 corners and 3 temperatures | 15 each |
| line, three settled supplies in each run | 15 |
| startup, three transients in each run, at 2 supplies too | 30 |
| mc, 40 samples at tt | 40 |
| fault pmos_ratio_one (gmr_spread alone) | 15 |
| faults no_startup and no_startup_ramp (zero_state and startup_time alone) | 30 each |

That is 130 runs for the rows and 75 for the faults, and each fault also draws and extracts its own copy of the
block. `bash .ci/run` on a fresh clone of commit 61d5fc5, with an empty HOME and the locked limits beside it, gave:

| Stage | 8 cores | 2 cores |
|---|---|---|
| pytest (618 tests and one listed miss) | 122 s | 136 s |
| spec check of the signoff run | 81 s | 286 s |
| faults check of the signoff run | 153 s | 343 s |
| whole of .ci/run | 8 min 3 s | 16 min 34 s |

The 2-core run bound every process to two cores with `taskset -c 0,1` on this project's 8-core machine, while other
simulations ran on the remaining cores. On 2 cores the sign-off took about 10.5 minutes of the 16.6, and the faults
alone cost more than all the rows.

The general configuration alone thus stays under half of the 60-minute limit on 2 cores. The tables and the tests
are shared, about 4.5 minutes of the 2-core run, and each configuration brings its own sizing, report, sign-off and
checks, about 12 minutes. Three configurations would therefore reach about 41 minutes on 2 cores, and the
sensor-bias and adc-bias blocks, with other finger counts, may take longer. Before the next configuration is added
we measure again. If the estimate then comes near the limit, the first cut is in the startup bench, whose zero-state
and ramp transients run 40 us each in 30 runs of the rows and 60 runs of the faults. The slowest start-up measured so
far is 7.96 us against the 20 us limit, so a shorter run that still ends past 20 us would keep a dead start a miss.
We have not tried that cut yet.

## Stage times of commit 5abc696

The whole-run times come from `bash .ci/run` in a fresh clone of commit 5abc696 with an empty HOME and the locked
limits beside it, as CI has them, on this project's 8-core machine. The 2-core run bound every process to two cores
with `taskset -c 0,1` on that machine, which stands in for a 2-core machine but shares its memory and caches. The
stage times come from a second pass over another clone of the same commit, each stage started alone from an empty
build/ and timed on its own, once on 8 cores and once under `taskset -c 2,3` while the 2-core whole run held cores
0 and 1.

| Stage | 8 cores | 2 cores |
|---|---|---|
| make gmid (15 tables, one ngspice process each) | 35 s | 115 s |
| pytest (529 tests and one listed miss) | 166 s | 200 s |
| kon-gmbias size (the engine, one process per core) | 91 s | 169 s |
| netlist, benches and layout | 3 s | 3 s |
| kon-gmbias report (5 ngspice processes, 3 temperatures each) | 44 s | 51 s |
| signoff run of gmbias_general (DRC, LVS, RC extraction, 15 dc, 30 startup and 15 predict runs) | 115 s | 339 s |
| finger-form check (4 dc runs) | 7 s | 5 s |
| saturation check (30 dc runs on the schematic) | 20 s | 19 s |
| whole of .ci/run | 7 min 24 s | 15 min 14 s |

The machine was not idle during the 8-core stage pass, so its stages add up to more than the whole run. On 2 cores
the sign-off run is the largest stage, and its spec stage alone took 344 s in the whole run.

## The schematic step

`kon-gmbias schematic` draws the four cells and runs xschem once to netlist them and once for each picture. It took
1.7 s for the general configuration on this machine, so the build stage stays at a few seconds. `bash .ci/run` on a
fresh clone of commit 6e24e96 with an empty HOME and the locked limits beside it exited 0 in 4 min 53 s on 8 cores,
with 559 tests passed and one listed miss, and in 9 min 14 s under `taskset -c 0,1`, where the spec stage of the
sign-off run took 202 s. That 2-core run was faster than the 15 min 14 s of commit 5abc696 above, which ran on a
busier machine, so the two figures say little about each other.

## What moved the times in the step of the engine

The tables grew by a third: the gate sweep reaches 2 V, the drain list gained 10 mV, 25 mV, 1.6 V and 2 V, and
pfet a 20 um length. The engine solves the whole block at many conditions of each candidate that it tries, in one
process per core. For the general configuration that took 3 min 54 s of processor time and 60 s of wall time on 8
cores in a run of the working tree before commit 5abc696, with the same design as its result.

Every bench now starts its settle from the engine's operating point of its own corner, temperature and supply, so
the settle is 2 us instead of 20 us. In scratch runs before commit d4e4c8b, on the first-cut extracted block with
the sign-off tool's header, one at a time at five conditions, the median run took:

| Deck | 20 us settle from the tt seeds | 2 us settle from matched seeds | Saved |
|---|---|---|---|
| dc | 2.48 s | 1.29 s | 1.19 s |
| startup | 8.63 s | 7.43 s | 1.21 s |

Our own ngspice runs (the report, the saturation and finger-form checks and the tests) used to load the models
with `.lib`, which took about 3 s more per run than the sign-off tool's plain includes of the same files. They now
include the corner's files directly. With both changes the saturation check took 20 s on 8 cores, against 44 s in
the stage pass of commit ea9bc01.

The benches also run at reltol 1e-4 instead of ngspice's 1e-3, because one extraction of the sized block jumped
into a spurious state of the xhigh_po card in a ramp run (doc/design_review.rst, finding P1). That costs some of the
time that the short settle saved: the spec stage of the sign-off run took 99 s in the whole 8-core run, against
75 s in a run of the commit before on a busier machine.

## Earlier findings

Every finger is its own kit instance and extraction is RC, so the first extracted block held about 6,000 wire
resistors. With the first benches (default solver, 20 ns step) the spec stage of the sign-off run took 495 s on 8
cores shared with other runs. On a dc run of the first RC-extracted layout at tt and 27 C, KLU with a 100 ns step
read the same four reference currents to six digits as the default solver with a 20 ns step, in 4.9 s against 44 s
on a loaded machine. A 100 ns step voided one startup run on the schematic (doc/first_cut.md, section Start-up), so
the benches step at 50 ns.

## Budget

On 2 cores the whole run took 16 min 34 s at commit 61d5fc5, with every bench and three faults, against the limit of
60 minutes. It took 15 min 14 s at commit 5abc696 on a busier machine and 9 min 14 s at commit 6e24e96, before the
gmr, line and mc benches and the faults. The budget is measured again whenever a bench, a fault or a configuration
is added.
