# kon-gmbias

kon-gmbias sizes, draws and verifies a beta-multiplier constant-gm bias generator with its distribution tree on
SKY130 (nfet_01v8, pfet_01v8 and res_xhigh_po). From a small spec file it sizes the block from gm/ID tables, draws
the xschem schematics, the layout and the benches of one configuration, sets the loop solved from the tables beside
ngspice in a sizing report, and `signoff` judges the extracted block against the specification over corners and
mismatch.

## The block

The reference NMOS n1 carries the resistor R in its source, n2 is diode-connected, and the PMOS mirror p1, p2 sets
I2 = m*I1 with m = 1/2. gm of n1 times R then depends on geometry alone. Low-voltage cascodes sit on both sides of
the core, with their bias made on chip. A start-up circuit injects current until the core runs. In the
distribution tree a copy of p1 feeds an NMOS reference that the pbias taps mirror, and an NMOS copy of that
reference feeds a PMOS reference that the nbias taps mirror. Both references are low-voltage cascode diodes in
strong inversion, with a cascode bias of their own, so that the taps match each other and keep off the core's
small devices (doc/mismatch.md).

![Top cell of the general configuration](doc/schematics/general/gmbias_general.svg)

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V, 1.8 V nominal |
| VSS | ground | substrate and all NMOS bodies |
| NBIAS0, NBIAS1 | output | source 0.5*I1 into a receiver's diode-connected NMOS |
| PBIAS0, PBIAS1 | output | sink 0.5*I1 from a receiver's diode-connected PMOS |

The general configuration (designs/general.toml) asks for I1 = 10 uA within +/-30 % and a gm of n1 of 184 uS, and
gives the taps and the pbias receivers. The engine sizes everything else (doc/sizing.md). The hand-sized first block
that came before it is in doc/first_cut.md.

## Set-up and use

Two commands do all the set-up on a machine of the project's kind:

    make          # builds the general configuration, its sizing report and runs signoff on it
    make test     # runs the tests, builds and signs off every configuration, runs our own checks on each,
                  # prints signoff/pending

`make build-general` builds the views alone under build/general/, `make views-general` draws them again from the
built design.json without sizing, and `make update-views` copies design.json, the schematics, the netlist and the
benches into views/general/ and the schematic pictures into doc/schematics/general/ after a deliberate change. The command behind the steps is `kon-gmbias` (or `python3 -m kongmbias`): `size`,
`schematic`, `benches` and `layout`. `size` chooses every device from the tables, prints the supply budget and the
headroom, and writes design.json with the block's operating point at every corner, temperature and supply; a spec
that cannot be sized stops it with one line naming the key. The last three read one description of the circuit
(kongmbias/circuit.py), and every finger of a device is its own kit instance with nf=1, as the layout extracts.
Every command after `size` reads design.json once into a Design (kongmbias/design_file.py), which holds the checked
design with its kit, its circuit description and its operating points, and the writers, benches, checks and report
all work from it.

`schematic` draws an xschem schematic and symbol of each cell: the core, the start-up, the tap tree and the top
cell. Each finger is a kit symbol of its own with a scalar name (n1_0 to n1_63), so that ngspice's `@m` reaches it.
xschem then writes the SPICE netlist of every cell in batch mode, and that netlist is the committed netlist, the
LVS reference and the schematic that our own runs simulate. The step fails when xschem cannot find a symbol or when
its netlist departs from the circuit description. To open the schematics, start xschem in views/general/xschem/,
whose xschemrc sources the kit's and adds the folder's own symbols.

`kon-gmbias gmid` (`make gmid`) sweeps the kit's devices into gm/ID tables under build/gmid/ and reuses them while
the kit's model files are unchanged. `kon-gmbias report` (`make report-general`) prints g_mn1, I1 and g_mn1*R from
the square law, from the loop solved on the tables and from ngspice on the schematic, at every corner and at -40,
27 and 125 C, and fails when a corner where the tables miss ngspice by more than 10 % is not in signoff/pending.
doc/sizing.md describes both.

`kon-gmbias mismatch` (`make mismatch`) evaluates the kit's own mismatch expressions for every finger form of the
tables, checks four forms against an ngspice Monte Carlo of 400 pairs each, and keeps the coefficients beside the
tables. From them `size` predicts the sigma/mean of I1, of every tap and of each tap against the first of its kind
at every stored condition, prints it at tt and 27 C and at the worst condition with each device's share, and stores
it in design.json. The engine sizes the core's finger form, the copies and the tree for those sigmas and prints
each tap's least margin to the band in its sigmas, with a line for each target that it misses. doc/mismatch.md
describes all of it and sets the prediction beside 1000 Monte Carlo samples.

## Benches and the record

Every bench is an ngspice deck written by `kon-gmbias benches` into views/general/benches/. Each settles the
running state of its own corner, temperature and supply by a short transient from the engine's operating point,
and voids the run when a probed net ends outside the supply or a tap is dead or still moving. The tap loads are
diode-connected kit devices sized like the receivers, fed from the bench's VDD.

| Bench | What it measures | Figures |
|---|---|---|
| dc | each tap's current over its ratio | iref_ua |
| gmr | g_mn1*R from a replica of n1 held at the voltages of vbn, vd1 and vr, with reltol 1e-6 | gmr, gmr_dev_pct against the record, i1_ua, receiver_gmr of each nbias receiver |
| line | the running state at 1.62, 1.8 and 1.98 V | tap_sens_pct_per_v of each tap, idd_ua at each supply |
| mc | the dc figures under the kit's mismatch, 40 samples with fixed seeds | itap_norm_ua, ntap_ratio, ptap_ratio, i1_ua from a replica of n1 |
| startup | the zero-current state and a 10 us supply ramp, both against the running state | zero_state_pct, t90_us |
| predict | the engine's gm of n1 against the replica (a command, not a deck) | gm_error_pct |

The replica is a kit nfet_01v8 of n1's finger form, because the extracted netlist renumbers n1's fingers. On the
schematic, where `@m` reaches n1 itself, a test holds the replica's gm*R and current within 0.5 % of n1's.
receiver_gmr is a receiver's gm times R (the drop on the string over I1) divided by its tap ratio, so a receiver
that keeps n1's constant gm reads n1's gmr.

The gmr bench measures every run against the recorded g_mn1*R in designs/general.record.toml. `make record`
(`make record-general`) extracts the built block with `signoff extract`, runs the gmr and dc decks on it at tt,
27 C and 1.8 V and writes the record with the tap currents and the commit of its inputs. Only that target writes
the record, and only after a deliberate change of the design, because a fault that moves gm*R is caught against a
value that the build did not make. `make mc RUNS=1000` runs the mc bench with more samples outside CI and writes a
histogram, sigma/mean and the engine's prediction beside it to doc/mc/. The mc bench's replica of n1 draws its own
mismatch, which the prediction adds to I1's.

## The resistor's spread

The sign-off keeps the xhigh_po string typical and, since ngspice 45 drops the temperature coefficients of the
kit's resistor body, flat in temperature. `make crossings` (outside CI) runs the dc bench on the extracted block at
every corner with res and cap high and low and at the fast corner with 1.62 V, and the dc, gmr, line and startup
benches at the signed-off corners, each on the kit's model and again on a study model. The study model swaps every
segment for the wrapper in study/xhigh_po_card_tc.spice, which adds the card's body coefficients back with `temper`
and never enters a signed-off netlist. The tables go to doc/crossings.md, and every condition that misses a row
stands in signoff/pending. `kon-gmbias size` prints I1's span over the corners, the res corners and temperature on
both models, and centres I1 on it only as far as the signed-off rows allow. `make resistor-study` runs the first
compensation attempt beside the block on their schematics. doc/resistor_study.md holds the analysis and the
attempt.

## Our own checks

`make test` runs two checks of our own after sign-off. `make finger-form-general` runs the dc bench on the
schematic and on the extracted netlist that signoff leaves under build/, at sf and fs and -40 C, and fails when a
tap's reference current differs by more than 0.5 %. `make saturation-general` runs the dc bench on the schematic at
every corner, at -40, 27 and 125 C and at 1.62 and 1.98 V, and fails when a device that must be saturated is not.

The project needs these tools, which the chip machine provides: `signoff`, xschem 3.4, ngspice 45, Magic, Netgen
and KLayout, with the sky130A PDK under `$PDK_ROOT`. Python 3.11 with klayout, numpy, sympy and pytest; .ci/run
installs those.

## Sign-off

`signoff run signoff/gmbias_general.toml` judges the block: the locked limits, DRC, LVS, RC extraction, every bench
above on the extracted netlist at every corner and temperature, and that the committed views (design.json,
schematics and symbols, netlist, benches and the schematic pictures) equal the built ones. It also plants three
faults in a copy of the project, each from a patch in tests/faults/ that acts on the sized design, and each must
fail one row:

| Fault | What the patch does | Must fail |
|---|---|---|
| pmos_ratio_one | p2 gets p1's finger count, so m = 1 while K, R and every other count stay | gmr_spread |
| no_startup | the two start-up injectors deleted from the schematic and the layout | zero_state |
| no_startup_ramp | the same patch | startup_time |

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, with its reason. That list also names every part of the plan that is not built yet.

## Results

The sign-off of commit 6569d78 measured every row of the specification on the extracted block, in a run of its
working tree that a fresh-clone .ci/run repeats. Its figures are on the kit's model with the typical resistor, and
there the xhigh_po string is flat in temperature. The resistor's high and low corners add misses on both models,
which signoff/pending lists. With the card's temperature coefficients restored, the study model of make crossings of
commit 2f4b897 moves I1, the supply current and gm*R at -40 and 125 C, as the rows below give. The limits are the
specification's, and signoff/pending gives the reason for each row that is not met.

| Row | Measured | Worst at | Status |
|---|---|---|---|
| gmr_spread | -0.82 to +1.04 %, and -2.09 to +4.28 % with the card's coefficients | ss, 125 C | met |
| gmr_reference | +0.00004 % | tt, 27 C | met |
| iref | 7.58 to 12.36 uA, and 6.227 to 17.335 uA with the card's coefficients | ff, -40 C | met on the kit's model, failing at -40 C and 125 C with the card's coefficients (signoff/pending) |
| iref_mismatch | 8.83 to 9.86 uA over 40 samples | sample 38 | met |
| startup_time | 7.36 to 11.58 us | sf, -40 C, 1.62 V | met |
| zero_state | 99.9999 to 100 % | tt, -40 C, 1.62 V | met |
| line_sensitivity | 0.27 to 0.91 %/V | sf, -40 C | met |
| supply_current | 33.9 to 55.5 uA, and up to 77.5 uA with the card's coefficients | ss, 125 C | met on the kit's model, failing at 125 C with the card's coefficients (signoff/pending) |
| gm_prediction | -0.54 to +0.07 % | ff, 125 C | met |
| area | 51434 um2 | | not met: the plain placement; the finished floorplan comes with the layout step |
| tap_mismatch_n (stretch) | sigma/mean 0.0048 | | met |
| tap_mismatch_p (stretch) | sigma/mean 0.0059 | | met |

## Documents

| Document | Subject |
|---|---|
| doc/sizing.md | the sizing engine: theory, gm/ID tables, operating point, sizing and report |
| doc/mismatch.md | the tree's references, the sizing for sigma, the kit's mismatch coefficients, the engine's sigma prediction and its check against Monte Carlo |
| doc/first_cut.md | the hand-sized first block and its calculation |
| doc/design_review.rst | the design-review findings and what covers each |
| doc/crossings.md | the reference current at the resistor's corners and the crossings, on the kit's model and on the study model |
| doc/resistor_study.md | why I1 follows the resistor, the span that leaves, and the first compensation attempt |
| doc/ci.md | time of each CI stage |
| doc/mc/general.md | the mc bench with 1000 samples, beside the prediction |
