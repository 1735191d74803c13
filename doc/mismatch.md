# Mismatch

The general block misses iref_mismatch and both stretch rows (doc/mc/general.md). This page gives the kit's
mismatch coefficients, the engine's prediction of every sigma from them, and that prediction against 1000 Monte
Carlo samples of today's block. The block itself is the one the engine sized in the sizing step; re-sizing it for
sigma comes next.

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

`make build-general` at commit 5164eea printed, at tt, 27 C and 1.8 V, each sigma/mean with the devices' shares
of its variance:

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

The prediction takes about 4 s of one core for each condition. In scratch runs before commit 5164eea all 45 took
29 s on 8 cores and 99 s on 2 cores.
tests/test_sigma.py holds the PBIAS mirror's share against its gm/ID times its threshold sigma, and one point
against a Monte Carlo of its own: 200 pairs of one PBIAS mirror finger at the tap's gate and drain voltage read
17.8 % on the pair, against 16.2 % from the prediction's two PBIAS mirrors scaled to one finger (+9.6 %). About
3.4 points of that come from the tap's cascode, whose source drops as the current grows; the pair has none.

## Against 1000 samples

`make mc RUNS=1000` ran the mc bench on the extracted block of commit 5164eea at tt, 27 C and 1.8 V, seeds 1 to
1000. Its report, doc/mc/general.md, sets every sigma beside the prediction. Every figure agrees within the 15 %
that we hold it to, and within 5 %:

| Figure | Predicted | 1000 samples | Measured over predicted |
|---|---|---|---|
| I1 from the replica | 5.846 % | 5.598 % | 0.957 |
| I1, the replica's own share taken out | 5.487 % | 5.221 % | 0.952 |
| NBIAS0 | 6.397 % | 6.312 % | 0.987 |
| NBIAS1 | 6.397 % | 6.321 % | 0.988 |
| PBIAS0 | 10.892 % | 10.644 % | 0.977 |
| PBIAS1 | 10.892 % | 10.804 % | 0.992 |
| NBIAS0 over NBIAS1 | 2.935 % | 2.828 % | 0.964 |
| PBIAS0 over PBIAS1 | 5.731 % | 5.493 % | 0.958 |

With 1000 samples a sigma is known to about 2.2 %, so the prediction reads 1 to 5 % high, most on I1. The
taps of one kind move together, since n2, p1 and p2 act on all of them, so most of each tap's sigma is the core's.

## What halving each sigma costs

A device's contribution is its gm/ID times its threshold sigma. Four times the gate area at the same W/L keeps its
current density and gm/ID and halves its threshold sigma, and a little more for an nfet, whose narrow and short
factor shrinks too. Halving a figure quarters its variance, so every device with a real share needs four times its
area.

| Figure | Devices to grow | Gate area today | Area for half the sigma |
|---|---|---|---|
| I1, 5.49 % | n1, n2, p1, p2 | 84 um2 | 336 um2, and four times the capacitance on vbn and vbp |
| NBIAS taps, 6.40 % | the core, and each NBIAS mirror | 84 + 2 x 16 um2 | 336 + 2 x 64 um2 |
| PBIAS taps, 10.89 % | the core, and each PBIAS mirror | 84 + 2 x 4 um2 | 336 + 2 x 16 um2 |
| NBIAS0 over NBIAS1, 2.94 % | the NBIAS mirrors | 2 x 16 um2 | 2 x 64 um2 |
| PBIAS0 over PBIAS1, 5.73 % | the PBIAS mirrors | 2 x 4 um2 | 2 x 16 um2 |

The PBIAS taps need more than one halving: 10.89 % leaves the band of +/-30 % at 2.8 sigmas. n2 dominates every
figure, because it is small (4 um2) and sits in weak inversion at m*K times n1's density, and its error reaches the
PBIAS taps twice, through I1 and through vbn, which they mirror directly. A tree reference of its own in strong
inversion removes the second path, and a larger n2 at the same W/L shrinks both. The stretch rows' 1.5 % needs the
tap mirrors halved once for the NBIAS taps and twice for the PBIAS taps, at four and sixteen times their area.
