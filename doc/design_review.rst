Design review findings
======================

This table follows the findings of the design review of the plan and of the second review of it, with the case
that fails without the fix, its severity, the fix, and the test or run that covers it. A finding whose part is not
built yet names its row in signoff/pending. The last section holds what we found ourselves while building the
first block.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The xhigh_po card gives the body tc1 = -2.47e-3/K and tc2 = 2.7e-6/K^2, so I1 would span about x0.66 to
       x1.69 from -40 to 125 C, but ngspice 45 applies no coefficient to the body and the signed-off rows never
       see it.
     - serious
     - State both figures; a study model restores the card's coefficients and ``make crossings`` runs it.
     - tests/test_resistor_tc.py shows the dropped coefficient against the hand calculation and a plain
       resistor. The study model is not built yet (kongmbias:study:resistor_tc).
   * - 2
     - A fixed +25 % margin for the hottest corner under-counts the supply current of adc-bias.
     - serious
     - The engine budgets with its own I1 at 125 C and 1.98 V, with the start-up branch.
     - kon-gmbias size prints the budget at every corner and refuses one over 60 uA (tests/test_size.py, just
       past 60 uA and with the corners in both orders). The supply_current row waits for the line bench
       (gmbias_general:spec:supply_current).
   * - 3
     - The start-up bench referred both figures to the end of its own transient, so a dead core passed.
     - serious
     - Both figures are referred to a separate running state; the zero state starts from every bias net at its
       off value; a tap that never starts reads as the run's length, and that measure is in may_fail.
     - tests/test_benches.py (a dead running state voids the run, a tap that never starts reads 40 us, the
       latest tap sets t90). The no_startup faults are not built yet (kongmbias:fault:no_startup,
       kongmbias:fault:no_startup_ramp).
   * - 4
     - A shorted resistor removed ``vr`` and the benches could not probe unlabelled nets under a layout fault.
     - serious
     - ``vd1``, the cascode bias nets and ``vst`` are labelled in the top cell; the dc bench reads the tap ports.
     - tests/test_block.py (every inner label present); the shorted-resistor faults are not built yet
       (kongmbias:fault:shorted_resistor_lvs, kongmbias:fault:shorted_resistor_current).
   * - 5
     - A spec-file patch with m = 1 lets the engine re-solve K and R, and gm*R does not move.
     - serious
     - The patch sets m = 1 after the loop is solved.
     - Not built yet (kongmbias:fault:pmos_ratio_one).
   * - 6
     - Views built in place cannot be compared with themselves, and LEF and Verilog-A came after sign-off.
     - serious
     - Build under build/, commit under views/general/, compare with ``[[rebuilt]]``.
     - signoff's rebuilt check on design.json, the netlist and the benches. LEF and Verilog-A are not built yet
       (kongmbias:views:lef, kongmbias:views:verilog_a).
   * - 7
     - The CI budget on a 2-core machine ran to 55 to 70 minutes.
     - serious
     - Shared runs, one process per table, measured stage times.
     - doc/ci.md.
   * - 8
     - The gm*R bands compounded to 5.005 %.
     - minor
     - The spread band is 4.89 %.
     - The locked limits; the gmr bench is not built yet (kongmbias:bench:gmr).
   * - 9
     - ngspice's default reltol equals the 0.1 % reference band.
     - minor
     - The gmr bench sets reltol to 1e-6.
     - Not built yet (kongmbias:bench:gmr).
   * - 10
     - The weak-inversion result leaves out the slope factor of n1.
     - minor
     - The theory layer carries n.
     - tests/test_theory.py, which derives g_mn1*R = ln(m*K)/n and 2*(sqrt(m*K) - 1)/n with n1's body on VSS.
   * - 11
     - The tap-mismatch row read only the nbias pair.
     - minor
     - Two stretch rows, one per tap kind.
     - The locked limits; the mc bench is not built yet (kongmbias:bench:mc).
   * - 12
     - Only the core headroom was printed, while the pbias output is tighter.
     - minor
     - The engine prints every tap's headroom.
     - kon-gmbias size prints the headroom of the core, the cascode bias and every tap with its receiver at ss,
       -40 C and at ss and sf, 125 C, all at 1.62 V, and refuses a design below zero (tests/test_size.py). The
       headroom figures agree with ngspice within 20 mV (tests/test_loop.py).
   * - 13
     - The bad-input list missed several cases.
     - minor
     - Each case fails with one line naming the file, the key and the reason.
     - tests/test_spec.py for the spec file's cases, tests/test_size.py for the engine's (a ratio that no whole
       count makes, an unreachable gm or current, a budget over 60 uA, a headroom below zero).
   * - 14
     - The injector's gate node was not labelled.
     - minor
     - ``vst`` is labelled.
     - tests/test_block.py.
   * - 15
     - The sizing report's simulated column needs a netlist that came later.
     - minor
     - The report is a step after the schematic.
     - ``make report-general`` after ``make build-general``, on xschem's netlist of the schematics;
       tests/test_report.py.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An nbias receiver sized apart from n1 keeps n1's constant gm only near n1's current density and length; a
       small receiver in strong inversion drifts by several percent over temperature while every row passes.
     - serious
     - The engine gives each nbias receiver n1's length and finger width and scales its fingers by the tap ratio,
       prints that size in the datasheet, and the gmr bench reports each receiver's gm*R.
     - Held. A scratch run of the dc bench on the schematic at tt read each receiver's gm times R over the tap
       ratio. A 0.42 x 2 um receiver moved +13.2 % at -40 C and -15.2 % at 125 C against 27 C. A receiver of n1's
       finger and density moved -3.2 % and +0.9 %, with n1 itself at -2.6 % and +0.9 %. The receiver sizes of the
       spec file followed the rule. kon-gmbias size now derives each nbias receiver from n1 (32 fingers of 0.5 x
       1 um for ratio 0.5 of n1's 64, tests/test_size.py). The gmr bench prints each receiver's gm times R over
       its tap ratio as receiver_gmr. On the schematic at tt, tests/test_bench_figures.py holds it within 1 % of
       n1's gm*R at -40, 27 and 125 C (+0.58, +0.30 and -0.15 %). In the signoff run of the .ci/run of commit
       61d5fc5, on the extracted block, it lay within -0.46 to +0.76 % of n1's at every corner and temperature. The
       datasheet that prints the receiver's size is not built yet (kongmbias:sizing:receivers).
   * - 2
     - The resistor study ran only the dc and line benches, so a gm*R shift of about -1.8 to +2.6 % with the card's
       coefficients would go unseen.
     - serious
     - The study runs the gmr and startup benches too, at every corner and temperature, and each compensation
       attempt is judged on gm*R as well as I1.
     - Held. A scratch run of the dc bench on the schematic at tt, with the card's body coefficients put back into
       a copy of the model's body expression, gave I1 x0.70 at -40 C and x1.65 at 125 C, and n1's gm*R -3.6 % and
       +3.5 % against 27 C. On the kit's model as ngspice reads it the same run gave -2.6 % and +0.9 %. The study
       model is not built yet (kongmbias:study:resistor_tc).

Findings while building the first block
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - ngspice's operating point of the block is unreliable. The xhigh_po card fits the body's voltage coefficient
       with a term that turns its resistance negative past a body voltage that shrinks with the segment's length
       (about 7.6 V for 1 x 0.8 um). Newton steps reach it on a segment's inner nodes, and ngspice then reports
       converged states far outside the supply, such as ``vr`` near -1.6 V with about 49 mA circulating through a
       segment's heads and body. On the schematic a seeded operating point failed at -40 C at tt, sf and fs, a
       supply sweep from zero failed at every corner, and the transient settling of the extracted block at tt,
       27 C and 1.62 V jumped into such a state within 100 ns.
     - serious
     - The benches settle by transient from an operating point held at the seeds, and read the end. A run is
       void when a probed net ends more than 0.1 V outside the supply, when a tap carries less than a quarter of its
       nominal current, or when it moved by more than 0.1 % over the last quarter. The segments are 5 um wide,
       which pushes the negative region past about 31 V. The seeds are the engine's operating point of the run's
       own corner, temperature and supply, held on vbn, vbp, vcn, vcp and vst only: holding vr, vd1 and the tap
       outputs at zero current too sent the sized block's zero state at ss, -40 C and 1.98 V to vbp = -2.85 V.
     - tests/test_benches.py (each guard, just inside and just past its limit), tests/test_seeds.py (each stored
       point picked, the held nets); the schematic runs of all 45 bench conditions and the signoff run. A
       zero-seeded operating point with 5 um segments still landed outside the supply at ff and -40 C and at ff and
       125 C, so the benches keep the transient. With matched seeds the settle is 2 us, and the guard compares over
       its last 0.5 us, so it no longer sees a drift slower than about 10 us. In scratch runs before commit d4e4c8b,
       20 us settles of the first-cut extracted block at every corner, -40 and 125 C and 1.62 and 1.98 V, and of the
       sized block's schematic, every tap current at 1.5 us was within 2e-5 % of its value at 20 us. The benches run
       with reltol 1e-4: in the .ci/run of commit 87368b4 the extraction of the sized block jumped into such a state
       in its ramp run at ff, 27 C and 1.98 V with the default 1e-3 (vbp at -2.83 V and 485 uA in a tap from 5.6 us
       on). With 1e-4 that run, and all 30 startup runs of that extraction and of the one from the .ci/run of
       d4e4c8b, ran clean with the same t90 to six digits (scratch runs before commit 5abc696).
   * - P2
     - With trapezoidal integration the current through a sense source alternated between 4.4 and 5.0 uA while
       every node voltage held still to 1e-5 V.
     - serious
     - Both benches integrate with gear.
     - The settling guard above, and the schematic runs of all 45 bench conditions.
   * - P3
     - With leakage on every node, a kill device gated by ``vbn`` alone holds a state with ``vbn`` near 0.63 V and
       ``vcn`` near 0 V: the injectors are off and the NMOS cascodes are off.
     - serious
     - The kill is two devices in series, gated by ``vbn`` and ``vcn``.
     - tests/test_startup_leakage.py. The pair leaves that state. The single kill stayed in it on the nf form of
       the netlist, but on the per-finger netlist it leaves the state too, so that case is a listed miss (an
       expected failure in the test) until a held state of the per-finger netlist is found.

Review of the first block
-------------------------

The first block was measured on its extracted netlist by two probes and its code and layout were read. These are
its findings and the repairs that answer them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A kit device written with nf > 1 does not read the current of the same fingers written one per instance,
       except at tt. One nfet_01v8 finger of 1 x 1 um at 27 C, VGS 0.62 V and VDS 0.5 V, in an nf=32 instance
       against an nf=1 instance: ss +9.65 %, ff -7.99 %, sf -13.27 %, fs +18.80 % and tt equal
       (tests/test_finger_form.py, ngspice 45). The extracted layout holds one nf=1 device per finger, so the
       schematic put n1's gm*R at sf and -40 C at -5.9 % while the extracted block read -2.5 %.
     - serious
     - Every finger is its own kit instance with nf=1, in the netlist, the bench loads and the gm/ID tables.
     - tests/test_finger_form.py (the effect at sf, and tt equal), tests/test_netlist.py (no kit device with
       nf above 1), and ``make finger-form-general`` in ``make test``, which holds each tap's reference current
       on the extracted netlist within 0.5 % of the schematic's at sf and fs, -40 C.
   * - B2
     - Extraction was capacitance only, so a drop on the wiring was invisible. All VSS current left on one
       0.26 um met2 track, and the resistor's end and n2's sources joined it about 60 um apart. A dc run at tt
       and 27 C with the resulting 0.48 mV in n2's source moved NBIAS by 0.9 % and PBIAS by 1.8 %.
     - serious
     - Sign-off extracts with parasitics = "rc". The resistor's lower end and n2's sources meet on a track of
       their own that joins VSS at one point beside the VSS pin, n2 sits next to the resistor, and the VDD, VSS,
       ``vr`` and star tracks are 2 um wide.
     - The sign-off run with RC extraction and ``make finger-form-general``. In the
       first RC build, with the star track joined at the far end of the block and 0.26 um rails, the check read
       NBIAS1 1.21 % below the schematic at fs and PBIAS0 0.89 % above it at sf, -40 C. With the star point beside
       the VSS pin and the wide tracks, the finger-form check reads -0.26 % at worst (NBIAS0 at sf and fs).
   * - B3
     - The ``vcp`` sink cascode left saturation at 125 C and 1.62 V at ss and sf (VDS 0.105 V against a VDSAT
       of 0.125 V at ss).
     - minor
     - The ``vcn`` diode is now 0.5 x 5.5 um, which puts ``vcn`` about 80 mV lower, and the ``vcp`` diode 1.5 x 3 um
       (doc/first_cut.md, sections Cascode bias and Saturation).
     - ``make saturation-general`` in ``make test`` runs the dc bench on the schematic at the five corners, -40, 27
       and 125 C, and 1.62 and 1.98 V, and fails when a device that must be saturated has ``|VDS|`` below VDSAT. The
       least margin is 43.7 mV (``vcp`` sink, ff, -40 C, 1.62 V). tests/test_saturation.py tests its reading.
   * - B3b
     - The 0.42 x 20 um start-up pull-up falls in a model bin that reads a negative Pclm at ss, which ngspice
       rejects unless ng_nomodcheck is set.
     - minor
     - The pull-up is 0.5 x 20 um, in a clean bin at every corner. It carries 0.33 to 1.10 uA on the schematic over
       the corners, temperatures and supplies, so the kill devices have two fingers each, which hold ``vst`` at
       45 mV or less. The 1 x 2 um ``vcp`` diode also flagged a negative Eta0 at ss and became 1.5 x 3 um.
     - tests/test_model_bins.py runs one finger of every geometry of the design at the five corners without
       ng_nomodcheck and fails on any model-check message.
   * - B4
     - A tap named ``vst`` shorted the start-up node, a design.json without a key gave a traceback, a missing kit
       rule read as 0, and the figure reader passed over a ``nan`` line.
     - serious
     - Tap names are held against every net and device of the block and its bench, after case folding.
       design.json is checked key by key before any verb writes. A resistor string of an odd count, one segment
       included, is refused, since its lower end would face away from the routing channel. A missing kit rule
       fails with its name. The
       figure reader fails on a ``name = value`` line it cannot read and passes over only the measure-failed
       message of a measure that the bench lists in may_fail.
     - tests/test_design_input.py (tap names, design.json through every verb, the resistor string),
       tests/test_block.py (a missing kit rule), tests/test_ngspice.py (unreadable figures and measure
       messages).
   * - B5
     - The connections were written twice, in the netlist writer and in a table of the layout, and the layout
       fixed the tap names.
     - serious
     - One circuit description (kongmbias/circuit.py) gives each cell's ports and devices, taps and bench loads
       included. The schematic writer, the layout and the bench writer read it, and xschem's netlist of the
       schematics must equal it instance by instance.
     - tests/test_block.py (a renamed tap is drawn and labelled), LVS in the sign-off run,
       tests/test_schematic.py (a netlist that departs from the description is refused), and
       tests/test_design_input.py, which holds the sign-off configuration's benches and may_fail against the
       design.
   * - B6
     - The resistor's sheet corners crossed with temperature put I1 at 6.64 to 14.37 uA, and with the card's
       temperature coefficient restored I1 spans 6.53 to 15.94 uA and the supply reaches 60.4 uA. No signed-off
       row sees it.
     - serious
     - Stated in the risks. The study, a trim or a compensation comes with the crossing runs.
     - The resistor step below.

Review of the changed plan
--------------------------

The changed plan was read by one more reviewer. A finding gets its row here when the step that answers it is built,
and the numbers are that review's own.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P3
     - xschem netlists a vector instance XN1[3:0] as XXN1[3] to XXN1[0], and ngspice reads the bracket as an
       index, so ``@m`` cannot reach such a finger.
     - serious
     - The schematics give every finger a scalar instance of its own, named as in the circuit description
       (n1_0 to n1_63), and no vector instance.
     - tests/test_schematic.py reads each of n1's fingers through ``@m`` in xschem's netlist and sums their gm
       and current within 0.5 % of n1's figures on the netlist written before xschem's (tests/cases/n1_gm.toml),
       and refuses a bracket in any instance name.
   * - P1
     - The no_startup faults would be voided by the settle guards of the startup bench.
     - wrong
     - None needed. The guards void a run only for its running state, and the zero-state and ramp runs print
       their figures however dead they end.
     - The faults no_startup and no_startup_ramp of the sign-off. With the injectors deleted from the schematic
       and the layout, signoff read, in the .ci/run of commit 61d5fc5, zero_state_pct from 0.00013 to 0.0026 % at
       all 30 conditions and t90_us as the run's 40 us at all 30, so the supply ramp does not start the core on its
       own.
   * - P4
     - About 450 ngspice runs per configuration with the faults could take 50 to 58 minutes on 2 cores.
     - serious
     - Every bench settles for 2 us from the engine's operating point of its own condition, and each fault
       simulates only the row that it must fail.
     - doc/ci.md. With every bench and the three faults, a signoff run holds 205 ngspice runs, and the whole
       .ci/run of commit 61d5fc5 took 16 min 34 s on 2 cores.

Findings while building the benches
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Under the kit's mismatch the tap currents spread more than the iref band allows. In the mc bench of the
       sign-off (40 samples at tt, 27 C, the .ci/run of commit 61d5fc5) PBIAS0 read 6.86 uA in one sample. ``make mc
       RUNS=1000`` put 13 of 4000 tap values outside 7 to 13 uA, all on the PBIAS taps, with sigma/mean 6.3 % on
       each NBIAS tap and 10.7 and 10.8 % on the PBIAS taps (doc/mc/general.md). The four taps move together, with
       correlations of 0.85 to 0.90 between any two, so most of the spread is I1 itself. The PBIAS taps add the
       mismatch of n2 against their own mirrors, all of 8 fingers of 0.5 x 1 um.
     - serious
     - Not fixed in this step. The engine sizes for the gm and current targets and the spread over corners, but
       not for mismatch. It has to give n2 and the PBIAS mirrors more area, with n1 following through K, and
       check the sigma of I1 against the band.
     - The mc bench in every signoff run; gmbias_general:spec:iref_mismatch and the two stretch rows stand in
       signoff/pending with their figures.

Review of the engine-sized block
--------------------------------

The engine-sized block of commit 30fb653 was measured from a fresh clone, and the engine was probed with 32 spec
files. The numbers are that review's own, except where a row names a run of ours. E1 belongs to the resistor study.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E2
     - 15 uA with gm 260 uS and the four taps of the general configuration: after 15 minutes on 8 cores the
       engine had solved 13 candidates, all at 61.8 to 69.1 uA against the 60 uA budget, and printed no verdict.
     - serious
     - Each candidate's supply current at 125 C and 1.98 V is solved at every corner as soon as its resistor and
       cascode bias are drawn, before the headroom and corner solutions. The search ends after its counted
       candidates with one line that names the least supply current it found.
     - tests/test_size.py runs tests/cases/sizing/over_budget.toml through the command line with two
       candidates of each mirror ratio, and tests/cases/sizing/budget_edge.toml, which is sized with its greatest
       supply current just under 60 uA (13.2 uA and 240 uS before the tree's references, 11.3 uA and 208 uS
       with them, whose copies and bias add about an I1 at 125 C). Stand-in candidates in both orders check that
       the least is named. With the engine's own count, ``kon-gmbias size`` on over_budget.toml at commit
       5c5ebdd (4 processes) refused it in 247 s. Its first centring pass sized a block at 13.74 uA (m = 1/4, n1
       38 and n2 4 fingers of 1 x 1 um) whose own centre lay 2.3 % higher, and at 14.05 uA all 16 candidates of
       the second pass drew more than 60 uA, the least 61.1 uA. The engine thus refuses a spec for which one
       pass had found a block within the budget, and does not fall back to it.
   * - E3
     - 10 uA with gm 236 or 244 uS passed the reach check, which allows up to 239.6 uS at 10 uA, and was then
       refused for its g_mn1*R spread without a candidate tried. Centring moves I1 to about 9.2 uA, where the
       tables give at most about 221 uS.
     - serious
     - Before any candidate, the gm must be reachable somewhere in I1's band. Once the centre is known, it must
       be reachable at the centred current, and the refusal names that current and the gm reachable there. A
       search in which no candidate solves names the reason of the first.
     - tests/test_size.py runs tests/cases/sizing/gm_236.toml and gm_244.toml, refused at the centred current
       with the strongest n1 there, and gm_222.toml, which is sized. That one also showed that two kill
       fingers could not hold vst down with n1 and n2 of 4 um fingers, so the engine now gives the kills more
       fingers where needed (four there, two in the general configuration).
   * - E4
     - For 5 uA the printed least headroom was 53 mV at ss, -40 C and 1.62 V, while the 45 stored points held
       43 mV at fs, -40 C and 1.62 V. The spread line covered 15 conditions.
     - minor
     - The printed headroom, spread and supply lines take the worst over every condition that design.json
       stores and name it. The whole block is checked at all 45 conditions. doc/sizing.md says which subsets the
       candidates' screen uses and why.
     - tests/test_size.py gives the worst-case functions and the printed lines two conditions in both orders,
       with the least headroom at fs, -40 C and 1.62 V.
   * - E5
     - design.json travelled as a plain dictionary, and on the way from ``kon-gmbias report`` to its ngspice runs
       the kit was loaded six times.
     - minor
     - ``design_file.load`` returns a Design that holds the checked dictionary with its kit, its circuit
       description and its operating points, each made once. The writers, the benches, the checks and the report
       take the Design and make none of them again.
     - tests/test_design_input.py counts the calls while the general design is loaded and then goes through the
       bench, schematic and layout writers and the report's deck: one kit load, one description and one reading of
       the operating points, all at the load. The same count on commit 766fc9b found 30 kit loads on the report
       command's path. Every committed view rebuilt byte for byte in the rebuilt check of the .ci/run of commit
       5c5ebdd.

The resistor step
-----------------

E1 of the engine-sized block and the findings R1 to R5 on the resistor step are answered by the resistor study
(doc/resistor_study.md). The failing cases are the reviews' own numbers; the rows name our runs. D1 is a finding on
the documents that the step left behind.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With res and cap high and low at tt, ss and ff, the dc bench on the extracted block read I1 from 6.55 to
       14.54 uA, 16 of 108 values outside 7 to 13 uA.
     - serious
     - ``make crossings`` runs the dc bench at every corner with res high and low and at ff with 1.62 V, and the
       dc, gmr, line and startup benches at the signed-off corners, on the kit's model and on the study model.
       Every condition that misses a row stands in signoff/pending.
     - doc/crossings.md: on the extracted block of the sized general block I1 spans 6.335 to 15.435 uA on the
       kit's model, and 12 of 54 conditions miss. tests/test_crossings.py holds the corners, the configuration,
       the reading of runs, the verdicts just past and just inside the limits, and the pending rows.
   * - B6
     - Sheet corners crossed with temperature put I1 at 6.64 to 14.37 uA, and the card's coefficient made it
       6.53 to 15.94 uA with 60.4 uA of supply. No signed-off row saw it.
     - serious
     - As E1, with the study model of study/xhigh_po_card_tc.spice.
     - doc/crossings.md: 5.177 to 21.429 uA and 77.5 uA of supply on the study model, 30 of 54 conditions
       missed, each in signoff/pending under kongmbias:study:resistor_tc.
   * - R1
     - Crossings cannot become corners, since signoff would not set res there.
     - wrong
     - signoff sets res and cap on any process; our crossings configuration adds them to every corner. The
       misses are listed all the same, because of R4.
     - doc/crossings.md, whose runs are signoff sim runs at corners with res high and low.
   * - R2
     - The gmr bench reads (gm/ID)*V(vr), which with a device below the string is gm times the composite that the
       loop holds; a toy read +0.78 % on the bench and +5.25 % on gm times the string. No series fix that keeps
       gm times the string in its band brings the crossing span below about x1.98.
     - serious
     - ``benches.gmr`` takes the string's lower end where a device sits below it and measures gm times the
       string's own drop. Attempt 1, a triode below the string, labels that end vr_bottom. The analysis of why
       I1 follows 1/R and ID/gm, and which inversion level spans least, is in doc/resistor_study.md.
     - tests/test_bench_figures.py (a stand-in with the lower end held at 25 mV reads gm/ID times the string's
       own drop, and the deck without a lower end is unchanged). ``make resistor-study``: attempt 1 read -3.93 to
       +3.79 % of g_mn1 times the string, and narrowed the crossing span from x2.439 to x2.343 on the kit's
       model, with every missed crossing still missed.
   * - R3
     - Centring would push a met row out.
     - wrong premise
     - The engine centres I1 on the whole span only inside the window that keeps every tap at every signed-off
       condition its sigma target, or what it keeps now, and the supply within 60 uA.
     - tests/test_size.py (the window by hand, two conditions in both orders, the guard just past and just
       inside each edge, the supply just past its limit, a missing tap). For the general block the window is one
       point and I1 stays (``make build-general``).
   * - R4
     - Crossing corners in CI would break the budget: about 18 runs, 213 s of one core, for each corner added.
     - serious
     - The crossings run outside CI and every miss is listed. A crossing becomes a corner only when doc/ci.md
       shows the 2-core estimate of the configuration under 20 minutes with it.
     - doc/ci.md, section The resistor's spread: the general configuration's own part already takes about 30
       minutes on 2 cores (the 2-core run of commit 3f25d56), so no crossing was added as a corner.
   * - R5
     - The card's tc1 follows the res corner (x0.765 and x0.795 at 125 C against x0.780), and a fixed tc1 would
       misplace the crossings by 1.9 %.
     - minor
     - The wrapper computes tc1 from the corner's own sheet resistance, and so does the engine's resistor
       factor.
     - tests/test_resistor_tc.py: the wrapper at 125 C within 1 % of the card at typical and at res high, the
       kit's model against the same value, a fixed tc1 more than 1 % off at res high, and the engine's factor
       against the kit's model at res high and the wrapper at 125 C.
   * - D1
     - Results called iref and supply met on a string flat in temperature, doc/sizing.md showed a superseded
       block, and the supply misses at the res corners were unlisted.
     - serious
     - Both documents corrected, and one pending row lists those misses.
     - kongmbias:res_corners:general

Review of the benches step and of the mismatch step
---------------------------------------------------

The third review measured the block of commit e515b0b and read the plan's mismatch step. These rows cover the
findings that the prediction step and the sizing for sigma answer; the numbers in the failing cases are the review's
own. M3 belongs to the configurations step.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The block misses iref_mismatch: 13 of 4000 tap values outside 7 to 13 uA in 1000 samples, sigma/mean
       6.3 % (NBIAS) and 10.7 % (PBIAS), 2.83 % and 5.49 % tap against tap. The engine could not say why.
     - serious
     - The engine predicts every sigma with each device's share, the taps mirror references of the tree's own, and
       the engine sizes the core's finger form, the copies and the tree for sigma (doc/mismatch.md).
     - The prediction of commit 5164eea read 5.49 % on I1, 6.40 % and 10.89 % on the taps and 2.94 % and 5.73 % tap
       against tap, and 1000 samples agreed within 5 %. The re-sized block predicts 1.62 % on I1, 2.15 % and 2.05 % on
       the taps and 0.43 % and 0.56 % tap against tap; ``make mc RUNS=1000`` put all 4000 tap values between 8.60
       and 9.87 uA and agreed with the prediction within 2.2 % on every figure (doc/mc/general.md). iref_mismatch
       and both stretch rows pass in the sign-off (the .ci/run of commit 15db4d7 and the run of commit 6569d78
       that README names).
   * - M4
     - ``python3 -m kongmbias.mc`` given the samples folder looked for mc/spec/mc beneath it; its verdict table
       copied every row of the run; the two g_mn1*R spread lines of ``size`` did not say what each covers; the
       device list's columns were misaligned; a record made from a spec file outside the repository named a clean
       commit.
     - minor
     - The mc report takes the run's folder or its samples folder and shows only the rows of the mc bench; each
       spread line names its conditions and count; the device list is one aligned table; record and mc take
       ``--spec`` and add -dirty for a spec file outside the repository, untracked or changed.
     - tests/test_mc.py (both folders, a folder of neither kind, a full table cut to the mc rows, tables lacking
       or repeating a row), tests/test_size.py (the candidate's line, the search's refusal in both orders, the
       table's columns with a long name),
       tests/test_record.py (a committed, a changed, an untracked, an ignored and an outside spec file).
   * - V2
     - Four sigmas at every corner cannot be met, and sigma grows in the cold.
     - serious
     - The prediction covers every stored condition and prints the worst. The engine holds three sigmas at every
       signed-off corner and temperature and four at tt and 27 C, centres I1 with its sigmas, and prints each tap's
       least margin; a target that it cannot meet is printed with its figure and stands in signoff/pending.
     - tests/test_size.py (each margin just past and just inside, the worse of two conditions in both orders, the
       centring factor). The general block keeps 2.86 sigmas at ss, 125 C, 1.62 V against the three, a miss that
       stands in signoff/pending as kongmbias:sizing:mismatch, and 11.8 at tt and 27 C (doc/mismatch.md).
   * - V4
     - A Monte Carlo of every form breaks the CI budget.
     - serious
     - The coefficients come from the kit's own expressions; a Monte Carlo of four forms, 400 pairs each, checks
       them within 10 %.
     - ``make mismatch`` in the 2-core .ci/run of commit 5164eea: -1.4, -1.2, -1.2 and +2.5 % on the four forms in
       9 s of ngspice time (doc/mismatch.md).
       tests/test_mismatch.py holds three forms against a hand calculation, refuses a table just past 10 % on either
       side, and refuses a missing, garbled, stale or incomplete table.
   * - V5
     - I1's sigma cannot be compared, since the mc bench printed tap figures only.
     - minor
     - The mc bench prints I1 from a replica of n1, whose own fingers' share the prediction adds.
     - tests/test_bench_figures.py (the replica's current on a stand-in, a dead replica voids the run); 1000
       samples read 5.60 % against 5.85 % predicted, and 5.22 % against 5.49 % with the replica's share taken out.
   * - M2
     - A 2 uA spec file was sized with 7 mV of VDS - VDSAT on vcp_sink and 8 mV on its PBIAS mirrors.
     - serious
     - The engine judges a floor of 50 mV on every device that must be saturated at all 45 stored conditions, and
       prints the least with its device and condition. The cascode-bias diodes are picked on the devices that each
       biases, at six headroom conditions. A block under the floor is written with the miss printed, and the miss
       stands in signoff/pending.
     - tests/test_size.py (the floor just past and just inside). The general block keeps 49 mV on the vcp sink
       at ff, -40 C and 1.62 V, against 21 mV before; the miss stands in signoff/pending as
       kongmbias:sizing:headroom_floor. The 2 uA spec file of tests/cases/sizing is in doc/mismatch.md.
   * - V1
     - The study's tree on the core's vcn and vcp kept 32 to 43 mV on its mirrors at sf and ss, -40 C and at ff,
       1.62 V; a plain diode left its mirror device at about 1.2 V and put the NBIAS taps 4.8 % under ratio.
     - serious
     - Each tree reference is a low-voltage cascode diode, and the tree's cascodes sit on vcn_tree and vcp_tree,
       two bias branches of their own. The PMOS reference keeps a gm/ID of 12.5 or more, so that its gate voltage
       leaves the nbias copy and its cascode room at 1.62 V and 125 C.
     - tests/test_loop.py (the tree's nets, every headroom and the supply current against ngspice on the sized
       block). Over the 45 stored points of the general block the tree keeps at least 54 mV, on nbias_copy at
       ff, -40 C and 1.62 V, and 55 mV on the PBIAS mirrors there (``make build-general``, doc/mismatch.md).
   * - V3
     - The study's finger forms (8 x 2 and 4 x 5 um) are not in the tables.
     - serious
     - The engine chooses among the tables' forms: the PMOS mirror grows in finger length at the same W/L, and the
       tree takes the form of least drawn area that meets its rule. The tables' lists did not grow.
     - tests/test_tree.py (the rule on the real tables, two forms of unequal cost in both orders, a limit that no
       form holds). The general block takes 4 x 4 um PMOS fingers and 4 x 8 um tree fingers (doc/mismatch.md).
