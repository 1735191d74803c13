# The resistor study

The reference current I1 of the general block rests on a string of two xhigh_po segments of 5 x 6.98 um, 5.7 kohm at
tt and 27 C. The sign-off runs keep that string typical and, because ngspice 45 drops the temperature coefficients
of the kit's resistor body, flat in temperature. Silicon will do neither. This page explains how I1 follows the
string, gives the span that leaves at the crossings on both resistor models, and records the first attempt to narrow
it.

## The two resistor models

The kit's model is what the sign-off judges. Its sheet resistance moves from 2000 to 2300 and 1700 ohm/sq at res
high and low, and the heads by x1.125 and x0.875. Its body keeps the same resistance at every temperature.

The study model is the wrapper in study/xhigh_po_card_tc.spice. It keeps the kit's device and adds in series a
behavioural source on the segment's own current that carries the part of the body that the card's coefficients move,
with tc1 = -1.47e-3 - 5e-7 * rs taken from the corner's own sheet resistance and tc2 = 2.7e-6 about 25 C.
tests/test_resistor_tc.py holds a 5 x 6.98 um segment at 125 C within 1 % of the card by hand at typical and at res
high (x0.780 and x0.765 of its 25 C value), and shows the kit's model 27 % above the card there. It also shows that
a tc1 fixed at its typical value would miss the card at res high by more than 1 %. The wrapper never enters a
signed-off netlist; `make crossings` and `make resistor-study` swap it in on copies of the sign-off tool's decks.

## Why I1 follows the resistor

The loop sets the difference of the gate voltages of n1 and n2 equal to the drop I1*R on the string. That fixes
g_mn1 times R by the geometry alone, gm*R = const, and so

    I1 = (gm*R) * (ID/gm) / R

With gm*R held, I1 follows 1/R and the ID/gm of n1. In weak inversion ID/gm is n*kT/q, which rises in proportion to
the absolute temperature. In strong inversion it grows with the square root of the current, so I1 then goes as 1/R^2
and as 1/mobility, about T^1.5. The EKV interpolation ID/gm = n*UT*(1 + sqrt(1 + 4*IC))/2 gives, for an inversion
coefficient IC and q = sqrt(1 + 4*IC), a share s = (q - 1)/(2*q) of ID/gm's change with current, and

    I1 ~ R^(-1/(1 - s)) * T^((1 - s/2)/(1 - s))

with n and the mobility's exponent of -1.5 held fixed. A series device changes the composite that the loop holds,
not this relation: the loop holds g_mn1 times the composite, so g_mn1 times the string's own resistance moves by the
share that the device takes.

n1 of the general block works at gm/ID = 185.1 uS / 9.367 uA, 19.8 V^-1. With n = 1.3 that is two thirds of its
weak-inversion value, which puts IC near 0.8. On the schematic (doc/study/schematic.md, make resistor-study of
commit 164114c) I1 at tt and 27 C reads 9.374 uA, 7.831 uA at res high and 11.640 uA at res low, so I1 goes as
R^-1.29 and R^-1.34 on the two sides, close to the exponent of -1.34 that the formula gives at IC = 0.76. Over
temperature at tt I1 goes from 7.641 uA at -40 C to 12.306 uA at 125 C, as T^0.89, below the formula's T^1.17. The
formula's fixed n and mobility exponent do not hold that well, so we take the measured exponents and use the formula
for the trend.

## The span at the crossings

The crossings are every signed-off corner with res and cap high and low, at -40, 27 and 125 C. The slow-cold
crossing is ss at 1.62 V and -40 C, and the fast-hot one ff at 1.62 V and 125 C (ff_low_supply), each with every
resistor corner. The band of +/-30 % allows a span of 1.3/0.7 = x1.857 between the least and greatest I1. On the
extracted block (doc/crossings.md, make crossings of commit 2f4b897) and on the schematic (doc/study/schematic.md,
make resistor-study of commit 164114c) the crossings read, with the engine's span from `kon-gmbias size` of the
general spec file in a scratch run of the working tree before commit 2f4b897, whose design.json equals the committed
one:

| Span of I1 | Kit's model | Study model |
|---|---|---|
| Signed-off corners, typical resistor, extracted | 7.576 to 12.364 uA, x1.632 | 6.227 to 17.335 uA, x2.784 |
| Every crossing, extracted | 6.335 to 15.435 uA, x2.436 | 5.177 to 21.429 uA, x4.139 |
| Signed-off corners, typical resistor, schematic | 7.604 to 12.404 uA, x1.631 | 6.246 to 17.414 uA, x2.788 |
| Every crossing, schematic | 6.354 to 15.498 uA, x2.439 | 5.190 to 21.550 uA, x4.152 |
| Engine's span over the corners, res corners and temperature | x0.677 to x1.651 of tt, 27 C, x2.439 | x0.553 to x2.286, x4.133 |

On the kit's model the least I1 lies at ff with res high at -40 C, at 1.62 V on the crossing of low supply, and the
greatest at ss with res low at 125 C. The engine, which spans the signed-off supplies, finds ff with res high at -40
C and 1.98 V, and ss with res low at 125 C. On both netlists 12 of the 54 crossing conditions miss the iref row on
the kit's model, every one with res high at -40 C or res low at 125 C, and 30 on the study model, where every
signed-off corner misses at -40 C and at 125 C and the supply current reaches 77.5 uA at 125 C against 60 uA on the
extracted block.
At 125 C the same cause also fails the supply current at res low on the kit's model and at both res corners on the
study model, and puts gm*R outside its band at res low on the study model. The crossings run does not measure
either figure at the res corners yet, so these misses stand in signoff/pending as kongmbias:res_corners:general.

## The inversion level of n1

The formula gives the span at the crossings for the res corners of x1.1495 and x0.8505, -40 to 125 C, and the card's
x1.172 and x0.780 on top for the study model:

| IC of n1 | Share of weak-inversion gm/ID | R exponent | T exponent | Kit's model | Study model |
|---|---|---|---|---|---|
| 0.01 | 0.99 | -1.01 | 1.00 | x2.32 | x3.50 |
| 0.1 | 0.92 | -1.08 | 1.04 | x2.42 | x3.76 |
| 0.3 | 0.81 | -1.20 | 1.10 | x2.58 | x4.19 |
| 0.76 | 0.66 | -1.34 | 1.17 | x2.79 | x4.81 |
| 3 | 0.43 | -1.57 | 1.28 | x3.18 | x6.02 |
| 10 | 0.27 | -1.73 | 1.37 | x3.50 | x7.07 |

Deep weak inversion gives the least span on both models, and even there the span of about x2.3 on the kit's model
and x3.5 on the study model lies outside x1.857. The measured exponents put the block's own span below the formula's
(x2.44 against x2.79), but the trend holds. n1's inversion level is not free, either: the spec file asks for gm =
184 uS at I1 = 10 uA, gm/ID = 18.4 V^-1, and only a lower I1 at the same gm or a larger gm at the same I1 would move
n1 towards weak inversion. The iref row at the crossings is therefore out of reach of the inversion level alone.

## The band shared with mismatch

With the mismatch sizing of step 5, each tap current over its ratio carries about 2.1 % of sigma at tt and 27 C (the
engine's prediction, 2.15 % on NBIAS), and the engine keeps it three sigmas inside the band at every corner and four
at tt and 27 C. On a logarithmic scale the band is ln(1.857) = 0.619 wide. Three sigmas at each end take 2 *
ln(1.065) = 0.126 of it, a fifth, which leaves x1.64 for the span over the corners. The signed-off corners use
x1.631 of that on the schematic, which is why the block keeps only 2.86 sigmas at ss, 125 C and 1.62 V.

At the crossings the corner span alone needs ln(2.439) = 0.892 on the kit's model, 144 % of the band, and ln(4.152)
= 1.42 on the study model, 230 %. With the three sigmas at the ends the crossings would need 165 % and 250 % of the
band.

## Centring in the engine

`kon-gmbias size` reads the res corners' sheet resistance, the heads' factor and the card's coefficients from the
kit module, turns them into a factor on the string's resistance (kongmbias/resistor.py) and solves I1 at each
corner's two ends of the span, res high at -40 C and res low at 125 C, on both models. It prints both spans and the
factor on I1 that would put their union in the middle of the band, here x0.906. It moves I1 only inside a window in
which every tap at every signed-off condition keeps the sigmas of its target, or those it keeps now where it falls
short, the supply current stays within 60 uA and n1's gm stays within 2 % of its target, since n1 is not chosen
again. For the general block that window is a single point, because the sigma centring has already put I1 where the
top and the bottom of the band fall equally short of three sigmas (2.86 sigmas at the top, at ss, 125 C and 1.62 V).
I1 stays where it is, and the engine prints one line with the span's shortfall, x4.133 against x1.857.
tests/test_size.py holds the window and the centring just past and just inside each limit, and
tests/test_crossings.py holds the engine's I1 at ff with res high and -40 C within 1 % of the crossings run.

## Attempt 1: a triode below the string

The first attempt puts a triode nfet_01v8 of 4 fingers of 4 x 1.5 um between the string's lower end, now the
labelled net vr_bottom, and VSS, with its gate on vcn. vcn is the core's cascode bias, made by a diode from a
cascoded copy of p1's current, so it follows the threshold and not the supply. In a scratch run of the triode alone
at vcn's stored operating points it reads 1344 ohm at tt and 27 C with 6 mV across, and over the signed-off corners
and temperatures it moves from x0.87 to x1.13, a coefficient of about +0.75e-3/K. The string's segments are
shortened to 5.32 um so that the composite keeps 5.7 kohm. study/series_triode.py writes the attempt's netlists from
the built block's, and `make resistor-study` runs it and the unchanged block on their schematics, with the gmr bench
taking g_mn1 times the string's own drop between vr and vr_bottom.

The attempt is tuned to the kit's model. On the kit's model the string is flat in temperature, so the triode's
positive coefficient slows I1's rise with heat. The triode does not follow the res corners either, so the composite
moves by only 0.765 of the string's +/-15 %. We chose the share of 0.235 from the triode's spread alone: by estimate
it moves g_mn1 times the string by about +3.2 and -3.0 %, on top of the block's own -0.8 to +1.0 %, which leaves
room inside the band of 4.89 %. We did not try larger shares. Cancelling the card's -2.47e-3/K would need the triode
to carry about three quarters of the composite at this coefficient, which would move g_mn1 times the string by about
-10 to +11 % over the signed-off conditions on the kit's model.

| Figure (schematic, make resistor-study of commit 164114c) | Block, kit's model | Attempt 1, kit's model | Block, study model | Attempt 1, study model |
|---|---|---|---|---|
| iref at the signed-off corners | 7.604 to 12.404 uA | 7.578 to 12.188 uA | 6.246 to 17.414 uA | 6.290 to 16.613 uA |
| iref at every crossing | 6.354 to 15.498 uA, x2.439 | 6.383 to 14.955 uA, x2.343 | 5.190 to 21.550 uA, x4.152 | 5.267 to 20.191 uA, x3.833 |
| crossing conditions that miss iref | 12 of 54 | 12 of 54 | 30 of 54 | 30 of 54 |
| gmr_spread, g_mn1 times the string | -0.83 to +1.05 % | -3.93 to +3.79 % | -2.08 to +4.27 % | -3.18 to +3.30 % |
| line_sensitivity | 0.27 to 0.92 %/V | 0.32 to 1.06 %/V | 0.26 to 0.99 %/V | 0.31 to 1.13 %/V |
| supply_current | 34.0 to 55.7 uA | 33.8 to 54.7 uA | 28.0 to 77.8 uA | 28.2 to 74.3 uA |
| startup_time | 7.07 to 11.21 us | 7.47 to 11.55 us | 6.73 to 11.79 us | 7.12 to 12.13 us |
| zero_state | 100 % | 100 % | 100 % | 100 % |
| sigma/mean of I1, predicted at tt and 27 C | 1.67 % | 1.67 % | | |
| sigma/mean of I1, 40 samples at tt and 27 C | 1.21 % | 1.84 % | 1.64 % | 1.85 % |

The prediction is the engine's for the replica of n1 in design.json. For the attempt we add the triode by hand: its
four fingers of 6 um2 hold a threshold sigma of about 0.7 mV against an overdrive of 0.3 to 0.4 V, about 0.2 % of
its resistance, which moves the composite by 0.05 % and I1 by about 0.06 %, and that leaves 1.67 % in quadrature.
The 40-sample figures are not the same samples: sample 1 reads 9.470 uA on the block and 9.601 uA on the attempt,
far more than the triode's share explains, while sample 2 reads 9.390 and 9.400 uA. We take it that ngspice draws
the mismatch in netlist order, so that the four new instances, and the wrapper's subcircuits on the study model,
give the devices after them, the replica included, other values from the same seed. The block's 1.21 % lies at x0.72
of the prediction, which 1000 samples of the same block matched within 2.2 % (doc/mc/general.md), and the attempt's
1.84 % at x1.10. We have not run more samples of the attempt, so the 40-sample column does not settle whether the
triode adds to I1's sigma; the hand estimate says it adds nothing that matters.

Attempt 1 narrows the crossing span by 4 % on the kit's model and by 8 % on the study model, and it loses no row at
the signed-off corners on the schematic. We do not adopt it. It turns none of the 12 missed crossings into a met
one, since the least I1 rises by 0.5 % and the greatest falls by 3.5 %, where they would need +10 % and -16 %. It
takes about three of the 3.8 points of margin that g_mn1*R had on the kit's model, which the finished layout's
wiring would then have to live without. And the engine does not model a device below the string: the loop, the sigma
prediction, the seeds and the layout would all have to learn it before a signed-off block could carry it. It stands
as attempt 1 of the three that an out-of-reach row needs.

## What is left

Every crossing that misses a row stands in signoff/pending, under kongmbias:crossings:general on the kit's model
and kongmbias:study:resistor_tc on the study model. Attempts 2 and 3 are not made yet. The analysis above points
them at what can move the span: a reference whose own coefficient follows the res corner (a trim of the string
against the corner), and a resistor model decision for silicon, since any compensation tuned to the card's
coefficients moves g_mn1 times the kit's string far out of its band.
