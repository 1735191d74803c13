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
     - Not built yet (kongmbias:sizing:loop, gmbias_general:spec:supply_current).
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
     - signoff's rebuilt check on the netlist and the benches. LEF and Verilog-A are not built yet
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
     - Not built yet (kongmbias:sizing:theory).
   * - 11
     - The tap-mismatch row read only the nbias pair.
     - minor
     - Two stretch rows, one per tap kind.
     - The locked limits; the mc bench is not built yet (kongmbias:bench:mc).
   * - 12
     - Only the core headroom was printed, while the pbias output is tighter.
     - minor
     - The engine prints every tap's headroom.
     - Not built yet (kongmbias:sizing:loop).
   * - 13
     - The bad-input list missed several cases.
     - minor
     - Each case fails with one line naming the file, the key and the reason.
     - tests/test_spec.py for the spec file's cases; the engine's cases are not built yet
       (kongmbias:sizing:bad_input).
   * - 14
     - The injector's gate node was not labelled.
     - minor
     - ``vst`` is labelled.
     - tests/test_block.py.
   * - 15
     - The sizing report's simulated column needs a netlist that came later.
     - minor
     - The report is a step after the schematic.
     - Not built yet (kongmbias:sizing:report).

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
       spec file follow the rule (16 fingers of 1 x 1 um for ratio 0.5 of n1's 32). The engine and the bench are
       not built yet (kongmbias:sizing:receivers).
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
     - The benches settle by transient from an operating point held at the running seeds, and read the end. A run is
       void when a probed net ends more than 0.1 V outside the supply, when a tap carries less than a quarter of its
       nominal current, or when it moved by more than 0.1 % over the last quarter. The segments are 5 x 4.19 um,
       which pushes the negative region past about 31 V.
     - tests/test_benches.py (each guard, just inside and just past its limit); the schematic runs of all 45 bench
       conditions and the signoff run. A zero-seeded operating point with 5 um segments still landed outside the supply
       at ff and -40 C and at ff and 125 C, so the benches keep the transient.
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
     - tests/test_startup_leakage.py (the single kill stays in that state, the pair leaves it).
