# Sizing engine

The engine sizes the block from its spec file. It closes the beta-multiplier loop through the resistor with gm/ID
tables, picks n1, n2, m and R so that n1 meets its target gm at a centred reference current, and then sizes the
cascodes, the cascode bias, the start-up branch, the tree and the taps. It has three layers here: the theory, the
gm/ID tables and the block's operating point solved from the tables. The fourth, the mismatch prediction and the
sizing for sigma, has a page of its own, doc/mismatch.md. `kon-gmbias size` (the first step of `make build-general`)
writes design.json, and `kon-gmbias report` sets the theory and the tables beside ngspice on the sized block.

## Theory

kongmbias/theory.py derives the loop with sympy from V_GS1 + R*I1 = V_GS2 and I2 = m*I1, with
K = (W/L)n1/(W/L)n2. tests/test_theory.py compares every result below with its closed form by symbolic
simplification, and the first row with both equations of "The Beta Multiplier" (first section).

| Model | R*I1 | g_mn1*R |
|---|---|---|
| Square law, no body effect | sqrt(2*I1/Kn1)*(sqrt(m*K) - 1) | 2*(sqrt(m*K) - 1) |
| Square law, n1's body on VSS | sqrt(2*n*I1/Kn1)*(sqrt(m*K) - 1)/n | 2*(sqrt(m*K) - 1)/n |
| Weak inversion, n1's body on VSS | U_T*ln(m*K) | ln(m*K)/n |

The body forms are the EKV laws referred to the body, with the slope factor n of n1, whose source sits on R. With
n = 1 they give back the document's results. For the zero-input-impedance stage (second and third sections) the
theory gives r_in = (1 - Gamma)/g_mp1 and, under the square law, Gamma = sqrt(((W/L)n2/(W/L)n1)/((W/L)p2/(W/L)p1)).

The general block has m = 1/2 and n1 and n2 of 38 and 6 equal fingers, so m*K = 3.17. The square law gives
g_mn1*R = 2*(sqrt(3.17) - 1) = 1.56, and weak inversion gives ln(3.17)/n = 0.93 with n = 1.236, the table's slope
factor of n1 at tt and 27 C. ngspice reads 1.058 on the schematic and the record holds 1.0606 from the extracted
block. Both lie between the two laws and nearer weak inversion, since n1 runs in moderate inversion at a gm/ID of
about 20 per volt. The slope factor and the schematic's figure come from the report run named below.

## gm/ID tables

`kon-gmbias gmid` (or `make gmid`) sweeps nfet_01v8, pfet_01v8 and res_xhigh_po in ngspice 45 with the kit's
sky130.lib.spice, one ngspice process per device and corner. Every size is its own instance with nf=1, as the
layout extracts, and all instances share the same terminals, so one gate sweep reads every size at once.

| Axis | Values |
|---|---|
| corners | tt, ss, ff, sf, fs |
| temperature | -40, 27 and 125 C |
| VGS | 0 to 2 V in 25 mV steps |
| VDS | 0.01, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.6 and 2 V |
| VSB | 0, 0.1, 0.2, 0.3, 0.4, 0.6 and 0.8 V |
| nfet finger sizes | widths 0.5, 1, 2 and 4 um, lengths 0.15, 0.5, 1, 2, 4 and 8 um |
| pfet finger sizes | the same, and a length of 20 um for the start-up pull-up |
| xhigh_po segments | widths 1, 2 and 5 um, lengths 1, 2, 4, 8 and 16 um, 0 to 0.6 V in 5 mV steps |

The gate and drain ranges reach 2 V because the start-up pull-up sits at VSG = VDD, up to 1.98 V, and the drain list
starts at 10 mV for the start-up kills, which run in deep triode. Below 10 mV the engine scales a finger's current
in proportion to VDS, as a channel in deep triode conducts.

A transistor table holds ID, gm, gds, gmbs, the threshold and the saturation voltage of one finger, and a pfet's as
magnitudes. The resistor table holds a segment's current. Each table sits in build/gmid/sky130/DEVICE_CORNER.npz
with a header that names the kit, the device, the corner, the grid and a SHA-256 of every model file that the
corner's section of the library reads. A second call reuses every table whose header still matches, and a lookup
refuses a table whose hash no longer matches the kit, or that is garbled, in one line.

A lookup interpolates ln ID across VGS by a Hermite cubic whose slopes are the stored gm/ID, and every other figure
by cubics through the four nearest grid points in VGS, VDS and VSB. A segment's resistance is interpolated linearly
in length, since it is the body's, which grows with length, plus the two heads. Lengths and widths are never
interpolated for transistors; a size outside the lists is refused.

## Operating point

kongmbias/loop.py solves the whole block at one corner, temperature and supply. For a trial I1 the resistor table
gives the drop vr, p1 and its cascode give vbp, p2 mirrors I1 on vbp into n2 through both cascodes, and n2's table
gives vbn. n1 then sits at VGS = vbn - vr, with VSB = vr since its body is on VSS, and the loop closes where n1's
fingers carry the trial I1. Around the core the engine solves the cascode-bias branches for vcn and vcp, repeats the
core with the new cascode gates until both move less than 10 uV, and then solves the start-up branch (vst between
the pull-up and the two kills) and every tap with its receiver. A branch whose fixed point rings, as a mirror does
when its cascode is in triode, is solved by bracketing its current instead.

Each operating point holds every node, the current of every branch from VDD, the headroom VDS - VDSAT of every
device that must stay saturated, and what the start-up injectors still draw. design.json stores 45 of them, at
every corner, -40, 27 and 125 C and 1.62, 1.8 and 1.98 V, and the benches seed their settling runs from the point of
their own condition. tests/test_loop.py holds two of them against a schematic run of the sized block: nodes agree
within 15 mV, the supply current within 3 % and each device's headroom within 20 mV of ngspice's |VDS| - |VDSAT|.

## Sizing

`kon-gmbias size designs/general.toml -o build/general/views/design.json` chooses the sizes in these steps.

1. Finger counts. p1 gets the fewest fingers, at least 8 for each um of its finger length, that give p2 (m times p1)
   and the tree's copy (a quarter of p1) an even count. The tap mirrors take their counts from the tree's
   references (doc/mismatch.md). An nbias receiver gets n1's finger and the tap ratio times n1's count, so that it
   keeps n1's density and with it n1's gm*R.
2. n1. For each finger size of the tables with a length of 0.5 to 4 um, n1 gets the even count whose gm at the
   target current comes nearest the spec's gm, within 2 %. n2's count then sets m*K, which we hold between 1.5 and
   4, since n2 runs at m*K times n1's density and nears strong inversion past 4.
3. Order. Candidates come tier by tier of finger forms for sigma (doc/mismatch.md). Within a tier those with the
   largest m*K come first, and of equal m*K the least gate area of n1. A larger m*K puts a larger drop on R, which
   makes I1 less sensitive to the offset of n1 and n2, and the layout grows with n1.
4. R and the cascode bias. The string has the fewest even count of 5 um wide segments no longer than 8 um. Its
   length is fitted until the solved I1 at tt and 27 C is within 0.5 % of the target. The vcn diode is sized so
   that n1 and n2 keep 100 mV over VDSAT at tt and 27 C, and the vcp diode so that p1 and the vcp sink cascode share
   what 1.62 V leaves them; the tree's two diodes put the references' drains 100 mV over their VDSAT. Of the three
   table sizes nearest each diode's target VGS, the engine keeps, one diode after the other, the size that leaves the
   most headroom on the devices that the diode biases, the core's or the tree's, at the headroom conditions below.
5. Kills and budget. As soon as R and the nearest cascode bias are drawn, the start-up kills get the fewest
   fingers, from 2 and doubling up to 32, that hold vst below vcn at -40 C and 1.98 V and at 125 C and 1.98 V, at
   every corner. A wide n2 in weak inversion puts vbn low, and two kill fingers cannot sink the pull-up's current
   there. The supply current at 125 C and 1.98 V, where it peaks, must then stay within 60 uA at every corner.
6. Screen. A candidate must pass the sigma screen of doc/mismatch.md, keep every headroom above zero at the six
   headroom conditions (ss, fs and ff at -40 C, and ss, sf and ff at 125 C, all at 1.62 V), let the start-up kills
   hold vst low at -40 C and 1.98 V at every corner, and spread g_mn1*R within 3 % over the five corners and three
   temperatures, each corner at its own supply.
7. The whole block. The first candidate that passes the screen is solved at all 45 conditions of design.json, and
   its supply current, headroom, g_mn1*R spread and injectors are checked again at every one of them. It is then
   judged on the sigma targets, the headroom floor and the area (doc/mismatch.md).
8. Centring. I1 moves with temperature, so a block whose I1 sits on the target at tt and 27 C can leave the band of
   +/-30 % at 125 C. The engine first reads the first candidate's I1 over the corners and temperatures and moves
   the target at tt and 27 C to the middle of the band on a logarithmic scale. Once a whole block has its sigmas,
   it moves the target to where the taps have equal room, in their sigmas, to both limits, and sizes again for that
   target. design.json's current_ua is that centred I1, and the gm target must be reached at that current.
9. The resistor's span. The found block is solved once more at each corner's two ends of its span, res high at
   -40 C and res low at 125 C, on the kit's model and with the card's temperature coefficients. The engine prints
   both spans, moves I1 towards the middle of their union only as far as every tap keeps its sigma target (or
   what it keeps now) at every signed-off condition and the supply stays within 60 uA, and prints one line with
   the shortfall where the span is wider than the band. doc/resistor_study.md gives the figures.

The cascodes use the finger width of the device below them at 0.5 um, or at the next table length where that
finger's model bin fails ngspice's parameter check at some corner (the kit module lists those bins, and the engine
never picks one). The PMOS mirror has 4 um fingers of its tier's length, the start-up pull-up is 0.5 x 20 um, and
each kill is made of 4 x 0.5 um fingers.

The screen uses subsets of the 45 conditions because each candidate is solved many times over: the diode choice
alone solves twelve trial sizes at the six headroom conditions. The engine solves all 45 only for the candidate that it is
about to take. A subset need not hold the worst case. In the review of the engine-sized block ("Findings on the
block and the engine", E4 of the design review), a 5 uA block had its least headroom at fs, -40 C and 1.62 V, 10 mV
below the least at the headroom conditions, and its g_mn1*R spread was wider over all 45 points than over the 15 of
the screen. The checks of step 7 catch such a block, and the search then goes on to the next candidate.

The search is bounded by a count: at most 8 candidates of each mirror ratio in each centring pass. Where every
candidate that reaches the budget check draws more than 60 uA, the engine refuses the spec with the least supply
current it found. The reach of n1 is checked twice. Before any candidate is solved, the gm must be reachable at some
current of the band, 0.7 to 1.3 times the spec's current, since centring keeps I1 at tt and 27 C inside it. Once the
centre is known, the gm must be reachable at the centred current.

A spec that cannot be sized is refused with one line naming the file and the key, and nothing is written:

| Refusal | Key |
|---|---|
| a tap ratio that no whole, even finger count makes | tap[N].ratio |
| a gm that no finger size and count reaches anywhere in the band, more than 2 % off | reference.gm_us |
| a gm that no finger size and count reaches at the centred current, with the gm reachable there | reference.gm_us |
| a current outside every finger's gate range, or a drop that no string makes | reference.current_ua |
| a supply current over 60 uA in the candidates tried, with the least of them | reference.current_ua |
| a headroom below zero at the worst condition, in every candidate | supply.vdd_v |
| a tap ratio that no tree reference of 2 to 16 fingers gives an even tap count | tap[N].ratio |
| no candidate that solves, with the reason of the first | reference.gm_us |
| an I1 span over the corners wider than the band holds | reference.current_ua |

The spec files in tests/cases/sizing each run the whole engine in tests/test_size.py: one over the budget, one just
inside it, two gm targets that 10 uA reaches but the centred current does not, and one just inside what the centred
current reaches.

## The sized general configuration

`make build-general` of commit 15db4d7 sized the block for sigma, in the fourth tier of doc/mismatch.md, where the
device table and the tree's sizes are. The core has m = 1/2 and K = 6.33: n1 and n2 of 38 and 6 fingers of 2 x 4 um,
p1 and p2 of 32 and 16 fingers of 4 x 4 um, and R of two 5 x 6.98 um segments. At tt and 27 C the engine puts I1 at
9.37 uA, g_mn1 at 185.1 uS and g_mn1*R at 1.058. Over the 45 operating points g_mn1*R spreads -0.91 % (ff, -40 C,
1.62 V) to +1.03 % (ss, 125 C, 1.98 V), the least headroom is 49 mV, on the vcp sink at ff, -40 C and 1.62 V, and
the greatest supply current is 55.6 uA at ss, 125 C and 1.98 V: 18.6 uA in the core, 2.6 uA in the cascode bias,
0.8 uA in the start-up branch, 8.8 uA in the tree's copies and bias and 24.8 uA in the taps and their receivers.

The block of commit 5c5ebdd, before the tree's references, had n1 and n2 of 64 and 8 fingers of 0.5 x 1 um, p1 and
p2 of 8 and 4 fingers of 4 x 1 um, and the taps mirroring n2 and p1; its least headroom was 21 mV and its greatest
supply current 44.4 uA.

## The report

`make report-general` runs `kon-gmbias report` on the general configuration and writes
build/general/report/report.md and report.json. For every corner and -40, 27 and 125 C it gives g_mn1, I1 and
g_mn1*R from the square law, from the loop on the tables and from ngspice on the schematic netlist. The ngspice
column settles the running state as the dc bench does, one process per corner with the three temperatures looped
inside. The square law takes R from the resistor table and Kn1 as 2*ID/Vov^2 of n1 at an overdrive of 0.3 V, also
from the table.

A table prediction more than 10 % from ngspice is a miss. Every corner with a miss must stand in signoff/pending as
kongmbias:report:general:CORNER, and no corner without one may, or the report fails.

`make report-general` in a fresh clone of commit 536b175 gave these figures for the block described above. The
table column misses nowhere, and its largest error is -0.55 %, on I1 at ff and 125 C.

| Corner | T (C) | g_mn1 table (uS) | g_mn1 ngspice (uS) | I1 table (uA) | I1 ngspice (uA) | gm*R table | gm*R ngspice | largest error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 184.28 | 183.75 | 7.652 | 7.643 | 1.0531 | 1.0500 | +0.29 |
| tt | 27 | 185.10 | 185.02 | 9.367 | 9.372 | 1.0583 | 1.0579 | -0.06 |
| tt | 125 | 186.76 | 187.18 | 12.245 | 12.302 | 1.0640 | 1.0664 | -0.46 |
| ss | -40 | 183.91 | 184.11 | 7.690 | 7.699 | 1.0510 | 1.0521 | -0.13 |
| ss | 27 | 185.42 | 185.46 | 9.442 | 9.448 | 1.0602 | 1.0604 | -0.06 |
| ss | 125 | 187.65 | 187.69 | 12.385 | 12.408 | 1.0691 | 1.0693 | -0.19 |
| ff | -40 | 183.65 | 183.44 | 7.576 | 7.595 | 1.0495 | 1.0483 | -0.26 |
| ff | 27 | 184.46 | 184.63 | 9.285 | 9.306 | 1.0547 | 1.0557 | -0.22 |
| ff | 125 | 186.14 | 186.72 | 12.140 | 12.208 | 1.0605 | 1.0638 | -0.55 |
| sf | -40 | 184.17 | 183.79 | 7.640 | 7.647 | 1.0524 | 1.0503 | +0.20 |
| sf | 27 | 185.02 | 185.06 | 9.358 | 9.372 | 1.0579 | 1.0581 | -0.15 |
| sf | 125 | 186.70 | 187.19 | 12.233 | 12.297 | 1.0637 | 1.0665 | -0.52 |
| fs | -40 | 184.04 | 183.72 | 7.650 | 7.643 | 1.0517 | 1.0499 | +0.18 |
| fs | 27 | 185.21 | 185.00 | 9.381 | 9.376 | 1.0590 | 1.0578 | +0.11 |
| fs | 125 | 186.87 | 187.18 | 12.263 | 12.311 | 1.0647 | 1.0664 | -0.38 |

Against tt and 27 C, g_mn1*R spreads -0.84 % (ff, -40 C) to +1.02 % (ss, 125 C) in the table column and -0.91 % to
+1.08 % on the schematic, inside the engine's 3 % and the specification's 4.89 %. The first cut had spread -2.79 %
to +1.50 % on the schematic. The square law puts g_mn1 at 273 to 274 uS and I1 at 5.5 to 15.8 uA, far from ngspice,
as expected of a model without the slope factor in moderate inversion.

The gm_prediction row measures the same comparison on the extracted block. The predict bench, a command bench of
the sign-off configuration (kongmbias/predict.py), runs the extracted netlist at each corner and temperature,
settles it as the dc bench does, and reads n1's gm from a replica: 38 kit nfet_01v8 fingers of n1's size whose
gate, drain and source are driven to vbn, vd1 and vr. On the schematic the replica's gm equals the sum of n1's own
fingers' gm to every printed digit (tests/test_predict.py). The sign-off of commit 6569d78 put the table's g_mn1 at
-0.54 % (ff, 125 C) to +0.07 % of the extracted block's.
