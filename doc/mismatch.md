# Mismatch

The general block meets iref_mismatch and both stretch rows. Its taps mirror references of the tree's own, and
`kon-gmbias size` chooses the core's finger form, the copies and the tree from the kit's mismatch coefficients and
its own prediction of every sigma. This page describes the tree, the sizing rules, the re-sized block against 1000
Monte Carlo samples and what it costs against the block of commit 5164eea, the 2 uA and 20 uA spec files of
tests/cases/sizing, and then the coefficients and the prediction that all of it rests on.

## The tree's references

A copy of p1 feeds an NMOS reference that the pbias taps mirror, and an NMOS copy of that reference feeds a PMOS
reference that the nbias taps mirror. Each reference is a low-voltage cascode diode like p1 and n2: its gate is the
drain of its cascode, so that the mirror device beneath sits at the same drain voltage as the tap mirrors.

| Device | Kind | Drain | Gate | Source | Role |
|---|---|---|---|---|---|
| pbias_copy | pmos | pbias_copy_mid | vbp | VDD | a share of I1, p1's finger |
| pbias_copy_cascode | pmos | vbn_tree | vcp | pbias_copy_mid | on the core's vcp, like pc1 |
| pbias_reference | nmos | pbias_reference_mid | vbn_tree | VSS | what the pbias taps mirror |
| pbias_reference_cascode | nmos | vbn_tree | vcn_tree | pbias_reference_mid | |
| nbias_copy | nmos | nbias_copy_mid | vbn_tree | VSS | the same current again |
| nbias_copy_cascode | nmos | vbp_tree | vcn_tree | nbias_copy_mid | |
| nbias_reference | pmos | nbias_reference_mid | vbp_tree | VDD | what the nbias taps mirror |
| nbias_reference_cascode | pmos | vbp_tree | vcp_tree | nbias_reference_mid | |
| vcn_tree_source | pmos | vcn_tree | vbp | VDD | an eighth of I1 |
| vcn_tree_diode | nmos | vcn_tree | vcn_tree | VSS | |
| vcp_tree_sink | nmos | vcp_tree | vbn | VSS | one n2 finger |
| vcp_tree_diode | pmos | vcp_tree | vcp_tree | VDD | |

A pbias tap's mirror sits on vbn_tree with its cascode on vcn_tree, and an nbias tap's on vbp_tree and vcp_tree.
The tree's cascodes have a bias of their own. The core's vcn and vcp are set for n1, n2 and p1 in weak inversion,
and the third review found 32 to 43 mV left for strong-inversion tree mirrors on them. The two bias branches have
no cascode, because their diode's large gate voltage would stack too high over one at 1.62 V, and a cascode gate
needs no exact current. We built the tree of the plan and studied no other.

## Sizing for sigma

The copies carry the largest of a quarter, an eighth and a sixteenth of the spec's I1 that keeps them at or under
2.5 uA, a quarter at 10 uA. The references and the tap mirrors of one kind share a finger form and current density.
kongmbias/tree.py takes, of the tables' forms, the one of least drawn area (gate plus 1 um of width and 0.6 um of
length for each finger) whose tap against tap, sqrt(2) times gm/ID times a mirror's threshold sigma, stays under
0.9 %, and whose reference's own sigma stays under a limit that the engine sets. gm/ID must lie between 9 and 14
for the NMOS form and between 12.5 and 18 for the PMOS one. Where no form holds the limit, the form of least
reference sigma goes, and the prediction judges it.

Three scratch sizing runs of the working tree before commit 15db4d7 set these numbers. With copies at an eighth of
10 uA, no nfet_01v8 form of the tables held the NMOS reference's own sigma under 0.7 % in strong inversion, since
the tables end at L = 8 um. A 2 uA spec file with its copies at the whole of I1 left its NMOS reference 23 mV out of
saturation at ff, 125 C and 1.62 V. The PMOS reference's gate voltage stacks over the nbias copy and its cascode,
and at a gm/ID of 11.3 the nbias copy's cascode kept 30 mV at sf, 125 C and 1.62 V.

The engine steps through four tiers of finger forms, the cheapest first:

| Tier | n2's gate area, at least | PMOS mirror finger | Reference's own sigma, at most |
|---|---|---|---|
| 1 | any | 4 x 1 um | 1.0 % |
| 2 | 16 um2 | 4 x 2 um | 0.7 % |
| 3 | 16 um2 | 4 x 4 um | 0.6 % |
| 4 | 16 um2 | 4 x 4 um | 0.45 % |

n2 leads, since it runs in weak inversion at m*K times n1's density and carries the largest share of I1's variance.
p1 keeps its W/L, so a longer finger means more fingers. Within a tier the candidates keep their order, the
largest m*K first.

A tier's first candidate is screened as soon as its resistor and cascode bias are drawn. The engine predicts its
sigmas at tt and 27 C and at the conditions of least and greatest I1, and judges each corner condition with the
prediction nearest in temperature. A candidate that misses a target by more than a tenth sends the search to the
next tier. A candidate that passes is solved whole at all 45 conditions and predicted at the 15 signed-off
conditions (each corner at its own supply), and then judged on the targets:

| Target | Where |
|---|---|
| tap against tap at most 1.0 % | tt, 27 C |
| each tap current over its ratio inside I1 +/-30 % by three of its sigmas | every signed-off corner and temperature |
| the same by four of its sigmas | tt, 27 C |
| VDS - VDSAT at least 50 mV on every device that must be saturated | all 45 stored conditions |
| three times the gate area, the finished floorplan's aim, at most 15000 um2 | |

Sigma grows in the cold, where I1 is least, so the engine centres I1 with its sigmas: it takes the geometric mean of
the least factor on every tap current that keeps the lower limit three (or four) sigmas away and the greatest factor
that keeps the upper one so. The centring passes size again for that current, and the found block's resistor is
then drawn to 0.1 % of it, since a few tenths of a per cent of I1 move a margin by a tenth of a sigma. Only the
sigma targets send the search to a larger tier. Where a target is missed in the last tier, or the floor or the area
anywhere, `kon-gmbias size` prints one line for each with the figure, the limit and what limited it, still writes
the design, and the miss stands in signoff/pending.

tests/test_tree.py and tests/test_size.py hold the rules: each target just past and just inside, the worse of two
conditions in both orders, two forms of unequal cost in both orders, a reference limit that no form holds, a
spec's ratio that no even finger count makes, and missing or garbled predictions, which fail.

## The re-sized general block

`make build-general` at commit 15db4d7 wrote a block of the fourth tier. In the third, with 42 n1 fingers at the
first centre, the block met every sigma target at the current that its sigmas ask for. That current needs 38 n1
fingers for the target gm, and with them m*K falls from 3.5 to 3.17, so at the second centre the third tier falls
short, and the fourth, by less. The engine wrote the fourth as its best design.

| Device | Fingers | Finger (W x L, um) |
|---|---|---|
| n1, n2 | 38, 6 | 2 x 4 |
| nc1, nc2 | 38, 6 | 2 x 0.5 |
| p1, p2 | 32, 16 | 4 x 4 |
| pc1, pc2 | 32, 16 | 4 x 0.5 |
| R | 2 segments | 5 x 6.98 xhigh_po |
| pbias_copy | 8 | 4 x 4 |
| pbias_reference, nbias_copy | 2, 2 | 4 x 8 |
| nbias_reference | 10 | 4 x 8 |
| PBIAS mirrors | 4 each | 4 x 8 |
| NBIAS mirrors, receivers | 20 each, 19 each | 4 x 8, 2 x 4 |
| tree cascodes | as their mirrors | 4 x 0.5 |

So m = 1/2 and K = 6.33, and at tt and 27 C the engine puts I1 at 9.37 uA, g_mn1 at 185.1 uS and g_mn1*R at 1.058.
Its prediction, with the largest shares of each variance:

| Figure | tt, 27 C, 1.8 V | Largest shares | tt, -40 C, 1.62 V |
|---|---|---|---|
| I1 | 1.62 % | n2 43 %, R 20 %, p2 20 %, p1 10 % | 1.93 % |
| I1 from the replica | 1.67 % | n2 41 %, R 19 %, p2 18 % | 2.00 % |
| NBIAS0, NBIAS1 | 2.15 % | n2 25 %, p1 17 %, pbias_copy 12 %, R 11 % | 2.63 % |
| PBIAS0, PBIAS1 | 2.05 % | n2 27 %, p1 19 %, pbias_copy 14 %, R 13 % | 2.50 % |
| NBIAS0 over NBIAS1 | 0.43 % | each mirror 50 % | 0.54 % |
| PBIAS0 over PBIAS1 | 0.56 % | each mirror 50 % | 0.70 % |

tt, -40 C and 1.62 V is where a tap's sigma is greatest over the 45 stored conditions. Each tap current keeps these
margins to the band, in its own sigmas:

| Tap | Least over the 15 signed-off conditions | tt, 27 C |
|---|---|---|
| NBIAS0, NBIAS1 | 2.86 at ss, 125 C, 1.62 V | 11.76 |
| PBIAS0, PBIAS1 | 2.97 at ss, 125 C, 1.62 V | 12.36 |

Two targets are missed, and the engine prints a line for each: three sigmas at every corner, limited by n2 and the
resistor, and the headroom floor (49 mV on the vcp sink at ff, -40 C and 1.62 V). Its line reads 2.89 sigmas, from
the engine's own predictions, which start the loop without the stored operating points; the prediction stored in
design.json, which the table above gives, reads 2.86. The two differ by about 1 %, within what the prediction
holds against Monte Carlo. I1 spans x0.81 to x1.32 of its tt, 27 C value over the signed-off corners, a ratio of
1.63 against the band's 1.86, so about 14 % is left for three sigmas at both ends together. Both misses stand in
signoff/pending. The plain placement's area misses the specification too (below).

`make mc RUNS=1000` on this block (seeds 1 to 1000, tt, 27 C, 1.8 V, extracted with RC) put every one of the 4000
tap values between 8.60 and 9.87 uA, and doc/mc/general.md sets every sigma beside the prediction. It ran on the
working tree just before commit 15db4d7, whose design.json is the same byte for byte, so its report names
3290274-dirty.

| Figure | Predicted | 1000 samples | Measured over predicted |
|---|---|---|---|
| I1 from the replica | 1.675 % | 1.640 % | 0.979 |
| I1, the replica's own share taken out | 1.621 % | 1.585 % | 0.978 |
| NBIAS0 | 2.149 % | 2.154 % | 1.002 |
| NBIAS1 | 2.149 % | 2.157 % | 1.004 |
| PBIAS0 | 2.046 % | 2.076 % | 1.015 |
| PBIAS1 | 2.046 % | 2.045 % | 1.000 |
| NBIAS0 over NBIAS1 | 0.429 % | 0.423 % | 0.985 |
| PBIAS0 over PBIAS1 | 0.557 % | 0.563 % | 1.011 |

In the sign-off of commit 6569d78, whose strapped layout is described below, the 40 samples of the mc bench read
8.83 to 9.86 uA, and the stretch rows 0.0048 (tap_mismatch_n) and 0.0059 (tap_mismatch_p) against 0.015; the
.ci/run of commit 15db4d7, on the first placement, read 8.83 to 9.74 uA, 0.0044 and 0.0053. The 1000 samples ran
on that first placement.

### What it costs

| Figure | Block of commit 5164eea | Re-sized block |
|---|---|---|
| gate area, receivers left out | 244 um2 | 3712 um2 |
| plain placement | 11359 um2 | 51434 um2 |
| greatest supply current, sign-off | 44.5 uA | 55.5 uA |
| least headroom over the 45 stored points | 21 mV, vcp sink, fs, -40 C, 1.62 V | 49 mV, vcp sink, ff, -40 C, 1.62 V |
| start-up time, sign-off | 5.22 to 7.96 us | 7.36 to 11.58 us |
| zero state, sign-off | 99.9999 to 100 % | 99.9999 to 100 % |
| sigma of NBIAS and PBIAS, tt, 27 C | 6.40 and 10.89 % | 2.15 and 2.05 % |
| tap against tap, tt, 27 C | 2.94 and 5.73 % | 0.43 and 0.56 % |

The old block's figures are those that the README and doc/sizing.md gave before this change, with the runs that
they name. The gate area is fifteen times the old and about three and a half times the review study's 1060 um2: the
tiers are coarse, and the fourth asks the PMOS reference for 0.45 %, which at a gm/ID of at least 12.5 takes 10
fingers of 4 x 8 um and so 20 on each NBIAS tap. The tree's copies and bias add about 9 uA at 125 C. The start-up
moves about eight times the gate on vbn and twelve times the gate on vbp, and stays inside 20 us.

The plain placement draws the fingers of 4 x 4 and 4 x 8 um in two long rows around one routing channel, 724 x
71 um, and misses the area row. The finished floorplan of the layout step aims at three times the gate area, 11136
um2, which the engine holds. On rows this long the wire drops matter. In the .ci/run of commit 15db4d7 the first
placement, 718 x 46 um, put the extracted taps 1.0 to 1.6 % under the schematic at sf and fs and -40 C, past the
finger-form check's 0.5 %. Scratch runs that scaled each net's wire resistance in that extracted netlist put about
1 % of it on VDD, 0.4 % on vr and the rest on the tree's diode nets. Commit 4a10110 puts met3 straps on the rails
and the resistor's path, widens the rails to 4 um and the tree's diode nets to 2 um, and gives the string's two ends
stubs of most of its width. The check then read -0.31 to -0.39 % on the extracted netlist of the sign-off of
commit 6569d78.

## The 2 uA and 20 uA spec files

tests/cases/sizing holds two spec files of our own that CI does not size: sensor_2ua.toml (2 uA, 37 uS, taps at
1) and adc_20ua.toml (20 uA, 300 uS, taps at 0.125). We sized each with `kon-gmbias size` in scratch runs of the
working tree that became commit 15db4d7, on two or three processes alongside other runs. The 2 uA run came before
the last change to the copy's finger rule, which leaves its counts as they are. Their sign-off comes with the
configurations step.

The 2 uA file has its copies at a quarter of I1, 0.5 uA. The screen refused every tier, so the engine judged the
last tier whole and wrote it with three lines of shortfall: 1.65 sigmas at ss, 125 C and 1.62 V against three, a
headroom of 8 mV on the vcp sink at fs, -40 C and 1.62 V, and 18300 um2 for three times its 6100 um2 of gate.

| Figure | 2 uA block |
|---|---|
| core | n1 and n2 of 42 and 8 fingers of 0.5 x 4 um, p1 and p2 of 32 and 16 fingers of 4 x 4 um, m*K = 2.62 |
| tree | PBIAS mirrors 16 fingers of 1 x 8 um, NBIAS mirrors 24 fingers of 4 x 20 um |
| I1 at tt, 27 C | 1.887 uA |
| sigma of I1, NBIAS, PBIAS at tt, 27 C | 3.32, 3.93 and 3.77 % |
| tap against tap at tt, 27 C | 0.26 and 0.82 % |
| greatest sigma of a tap | 4.92 %, NBIAS0 at sf, -40 C, 1.98 V |
| least margin, in sigmas | 1.65 at ss, 125 C, 1.62 V, and 6.58 at tt, 27 C |
| greatest supply current | 16.6 uA at ss, 125 C, 1.98 V |

Against the 26 to 28 % that the third review's 2 uA block read on its PBIAS taps, the taps now carry under 4 %. n2
carries half of each tap's variance: the tiers ask n2 for 16 um2 at most, which its 0.5 x 4 um fingers give, and
those take the kit's narrow factor. The 1 x 8 um form of the tables has the same W/L and four times the area, but
no tier asks for it; a tier for the smaller currents is the first thing to try when this configuration is built.

The 20 uA file has its copies at an eighth of I1, 2.5 uA. Its first candidate spreads I1 from x0.794 to x1.368
over the corners, a ratio of 1.72 against the band's 1.86, which leaves about 8 % for three sigmas at both ends.
The screen refused every tier (0.08 to 0.62 sigmas against 2.7), and in the last tier, judged whole, every
candidate drew more than 60 uA at 125 C and 1.98 V. The engine refused the file in one line, and wrote nothing:

    tests/cases/sizing/adc_20ua.toml: key 'reference.current_ua': the supply budget is over 60 uA in 11 of the 19
    candidates tried; the least is 60.2 uA at ss, 125 C, 1.98 V, with n 2 x 4 um, n1 32 and n2 4 fingers,
    p 4 x 4 um, p1 32 fingers, m 1/4, mK 2

So no sigma of a 20 uA block is predicted yet. By their finger counts the two copies and the vcn_tree branch each
carry an eighth of I1 here and the vcp_tree branch one n2 finger, together about 0.44 of I1. Copies at a sixteenth,
or bias branches of less current, would bring the block under 60 uA, and the
span of I1 asks for sigmas near 1.3 %, which the configurations step will have to meet with a tier of its own or
leave listed.

## The kit's mismatch

The kit's mismatch section (tt_mm in libs.tech/combined/sky130.lib.spice, the one signoff loads for a sample) draws
each instance on its own with AGAUSS and divides by sqrt(l*w*mult).

| Device | What varies | Per instance |
|---|---|---|
| nfet_01v8 | threshold | 3.356 mV*um over sqrt(W*L), times (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W*L) + 0.999) |
| pfet_01v8 | threshold | 5.856 mV*um over sqrt(W*L), flat |
| res_xhigh_po | body and heads | body 4.64 % over sqrt(W*L), and one draw of 6.3 % over sqrt(W) shared by both heads |

The nfet factor, worked out from the expression, is 1.71 at 0.5 x 1 um and 1.03 at 4 x 8 um. The resistor varies
too, which the third review's study left out: in the table of `make mismatch` at commit 5164eea each 5 x 4.3 um
segment of the string carries about 0.97 %, so the four segments give 0.49 % on R.

`kon-gmbias mismatch` (`make mismatch`) reads these expressions from the model files and evaluates them for every
finger form of the gm/ID tables, with one draw at one sigma and every other at zero. It writes the sigma of a pair's
difference, sqrt(2) times one instance's, to build/gmid/sky130/mismatch.json, with the SHA-256 of the section's
model files, and reuses the table while they stay the same. Pair sigmas of the threshold in mV, from that table at
commit 5164eea:

| nfet_01v8, L (um) | W 0.5 | W 1 | W 2 | W 4 |
|---|---|---|---|---|
| 0.15 | 62.45 | 28.87 | 15.85 | 9.74 |
| 0.5 | 18.92 | 10.11 | 6.10 | 3.96 |
| 1 | 11.46 | 6.40 | 3.96 | 2.61 |
| 2 | 7.46 | 4.27 | 2.68 | 1.77 |
| 4 | 5.06 | 2.93 | 1.85 | 1.23 |
| 8 | 3.50 | 2.04 | 1.29 | 0.86 |

| pfet_01v8, L (um) | W 0.5 | W 1 | W 2 | W 4 |
|---|---|---|---|---|
| 0.15 | 30.24 | 21.38 | 15.12 | 10.69 |
| 0.5 | 16.56 | 11.71 | 8.28 | 5.86 |
| 1 | 11.71 | 8.28 | 5.86 | 4.14 |
| 2 | 8.28 | 5.86 | 4.14 | 2.93 |
| 4 | 5.86 | 4.14 | 2.93 | 2.07 |
| 8 | 4.14 | 2.93 | 2.07 | 1.46 |
| 20 | 2.62 | 1.85 | 1.31 | 0.93 |

A segment between two table lengths takes its variance linearly in 1/L, as the body's share goes.

### Monte Carlo check

The same command runs four forms through ngspice, 400 pairs of one form in one deck, with the tt_mm section and a
fixed seed as signoff loads them, at 27 C. It reads each transistor's threshold at VGS = VDS = 0.9 V and each
segment's resistance at 1 uA, and stops when a pair sigma lies more than 10 % from the expression's. In
`make mismatch` at commit 5164eea:

| Form | Expression | 400 pairs | Error |
|---|---|---|---|
| nfet_01v8 0.5 x 1 um | 11.458 mV | 11.303 mV | -1.4 % |
| nfet_01v8 4 x 8 um | 0.862 mV | 0.851 mV | -1.2 % |
| pfet_01v8 4 x 1 um | 4.141 mV | 4.091 mV | -1.2 % |
| xhigh_po 5 x 4 um | 1.422 % | 1.457 % | +2.5 % |

In the 2-core `.ci/run` of the same commit the four decks took 9 s of ngspice time on two processes.
tests/test_mismatch.py holds three of the forms against a hand calculation from the kit's numbers.

## Prediction

`kon-gmbias size` predicts the sigma/mean of I1, of every tap current over its ratio and of each tap against the
first tap of its kind, at every corner, temperature and supply that design.json stores, and writes them into each
operating point as sigma_pct. For each device we shift its threshold, or the string's resistance, by a tenth of its
own sigma and solve the loop on the tables again. A device of N fingers carries the finger's sigma over sqrt(N), and
the devices' contributions add as variances, since the kit draws every finger on its own. The cascode gates follow
the core through the bias branches. Scratch runs before commit 5164eea set whole solutions beside solutions with the
gates held, and the gates' movement took back 6 % of n2's direct effect on I1 and 12 % of p1's. So the gates' fixed
point is solved too, to first order from passes of the loop at held gates. The start-up devices are left out, because the running loop does not feed back what the
injectors still draw. The mc bench's replica of n1 draws its own mismatch, so the prediction gives the replica's I1
too, with n1's gm/ID times n1's threshold sigma added.

For the block of commit 5164eea, whose taps mirrored n2 and p1, `make build-general` printed at tt, 27 C and
1.8 V:

| Figure | sigma/mean | Shares |
|---|---|---|
| I1 | 5.49 % | n2 65 %, p2 17 %, n1 8 %, p1 8 %, R 1 % |
| I1 from the replica | 5.85 % | n2 58 %, p2 15 %, the replica 12 %, n1 7 %, p1 7 % |
| NBIAS0, NBIAS1 | 6.40 % | n2 48 %, p1 22 %, p2 13 %, own mirror 11 %, n1 6 % |
| PBIAS0, PBIAS1 | 10.89 % | n2 60 %, p2 16 %, own mirror 14 %, p1 8 %, n1 2 % |
| NBIAS0 over NBIAS1 | 2.94 % | each mirror 50 % |
| PBIAS0 over PBIAS1 | 5.73 % | each mirror 50 % |

Over all 45 stored conditions the tap currents spread most at sf, -40 C and 1.62 V (PBIAS 12.65 %, NBIAS 7.50 %,
I1 6.32 %), and least at ss and 125 C (PBIAS 8.35 %, I1 4.18 %). Sigma grows in the cold, as the loop's divisor
falls. In the same run the shares at the worst condition stay within three points of those above.

The prediction took about 4 s of one core for each condition on that block. On the re-sized one, whose tree adds
twelve devices, a scratch run took 3.0 s at tt, 27 C. The tree's devices reach the taps but not the core, so the tree alone is solved
again for them.
tests/test_sigma.py holds the PBIAS mirror's share against its gm/ID times its threshold sigma, and one point
against a Monte Carlo of its own: 200 pairs of one PBIAS mirror finger at the tap's gate and drain voltage. On the
block of commit 5164eea the pair read 17.8 % against 16.2 % from the prediction's two PBIAS mirrors scaled to one
finger (+9.6 %), about 3.4 points of it from the tap's cascode, whose source drops as the current grows; the pair
has none. On the re-sized block, whose PBIAS mirrors are 4 x 8 um fingers on vbn_tree, a scratch run of the same
deck read 1.20 % against 1.11 % (+8.1 %).

