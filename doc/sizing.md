# Sizing engine

The engine closes the beta-multiplier loop through the resistor. Three layers are built so far: the theory, the
gm/ID tables and the loop solved from the tables for the design's present sizes. `kon-gmbias report` sets the
theory and the tables beside ngspice. The engine does not choose sizes yet, so the general configuration still runs
on the first cut of doc/first_cut.md.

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

For the general configuration, m*K = 4, so the square law gives g_mn1*R = 2 and weak inversion gives ln(4)/n = 1.13
with n = 1.224, the table's slope factor of n1 at tt and 27 C. ngspice reads 1.278, between the two, since n1 runs
in moderate inversion. Both figures come from the report run named below.

## gm/ID tables

`kon-gmbias gmid` (or `make gmid`) sweeps nfet_01v8, pfet_01v8 and res_xhigh_po in ngspice 45 with the kit's
sky130.lib.spice, one ngspice process per device and corner. Every size is its own instance with nf=1, as the
layout extracts, and all instances share the same terminals, so one gate sweep reads every size at once.

| Axis | Values |
|---|---|
| corners | tt, ss, ff, sf, fs |
| temperature | -40, 27 and 125 C |
| VGS | 0 to 1.8 V in 25 mV steps |
| VDS | 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2 and 1.8 V |
| VSB | 0, 0.1, 0.2, 0.3, 0.4, 0.6 and 0.8 V |
| nfet and pfet finger sizes | widths 0.5, 1, 2 and 4 um, lengths 0.15, 0.5, 1, 2, 4 and 8 um |
| xhigh_po segments | widths 1, 2 and 5 um, lengths 1, 2, 4, 8 and 16 um, 0 to 0.6 V in 5 mV steps |

A transistor table holds ID, gm, gds, gmbs, the threshold and the saturation voltage of one finger, and a pfet's as
magnitudes. The resistor table holds a segment's current. Each table sits in build/gmid/sky130/DEVICE_CORNER.npz
with a header that names the kit, the device, the corner, the grid and a SHA-256 of every model file that the
corner's section of the library reads. A second call reuses every table whose header still matches, and a lookup
refuses a table whose hash no longer matches the kit, or that is garbled, in one line.

A lookup interpolates ln ID across VGS by a Hermite cubic whose slopes are the stored gm/ID, and every other figure
by cubics through the four nearest grid points in VGS, VDS and VSB. A segment's resistance is interpolated linearly
in length, since it is the body's, which grows with length, plus the two heads. Lengths and widths are never
interpolated for transistors; a size outside the lists is refused.

## Loop solution

kongmbias/loop.py solves the loop for the design's present sizes at one corner and temperature. For a trial I1
the resistor table gives the drop vr on the string, n2's table the gate voltage vbn that carries m*I1, and the
cascodes' tables the drains of n1 and n2 one cascode VGS below vcn. n1 then sits at VGS = vbn - vr, with VSB = vr
since its body is on VSS, and the loop closes where n1's 32 fingers carry the trial I1. The cascode bias is not
solved yet, so the loop takes vcn and the drain of nc1, vbp, from the design's running state at tt and 27 C. The
vbn that the loop finds at tt and 27 C, 0.681 V, is the running state's own.

## The report

`make report-general` runs `kon-gmbias report` on the general configuration and writes
build/general/report/report.md and report.json. For every corner and -40, 27 and 125 C it gives g_mn1, I1 and
g_mn1*R from the square law, from the loop on the tables and from ngspice on the schematic netlist. The ngspice
column settles the running state as the dc bench does, one process per corner with the three temperatures looped
inside. The square law takes R from the resistor table and Kn1 as 2*ID/Vov^2 of n1 at an overdrive of 0.3 V, also
from the table.

A table prediction more than 10 % from ngspice is a miss. Every corner with a miss must stand in signoff/pending as
kongmbias:report:general:CORNER, and no corner without one may, or the report fails.

On the first-cut sizes, the `make report-general` stage of `bash .ci/run` in a fresh clone of commit c158a3a gave
these figures, the same to the last digit as a run in the working tree before that commit. The table column misses
nowhere; its largest error is +2.07 %, on I1 at ss and 125 C.

| Corner | T (C) | g_mn1 table (uS) | g_mn1 ngspice (uS) | I1 table (uA) | I1 ngspice (uA) | gm*R table | gm*R ngspice | largest error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 179.70 | 180.15 | 7.911 | 7.951 | 1.2426 | 1.2457 | -0.50 |
| tt | 27 | 184.57 | 184.66 | 9.430 | 9.441 | 1.2774 | 1.2780 | -0.12 |
| tt | 125 | 187.91 | 187.52 | 11.569 | 11.511 | 1.2928 | 1.2902 | +0.51 |
| ss | -40 | 181.32 | 180.71 | 8.059 | 8.036 | 1.2538 | 1.2496 | +0.34 |
| ss | 27 | 185.89 | 185.34 | 9.654 | 9.586 | 1.2865 | 1.2827 | +0.70 |
| ss | 125 | 190.75 | 188.53 | 11.946 | 11.703 | 1.3124 | 1.2971 | +2.07 |
| ff | -40 | 178.78 | 179.67 | 7.798 | 7.877 | 1.2362 | 1.2424 | -1.01 |
| ff | 27 | 183.42 | 184.05 | 9.253 | 9.314 | 1.2694 | 1.2738 | -0.66 |
| ff | 125 | 186.18 | 186.63 | 11.305 | 11.344 | 1.2810 | 1.2840 | -0.34 |
| sf | -40 | 179.49 | 180.24 | 7.889 | 7.956 | 1.2411 | 1.2463 | -0.84 |
| sf | 27 | 184.17 | 184.73 | 9.389 | 9.444 | 1.2746 | 1.2785 | -0.59 |
| sf | 125 | 187.16 | 187.55 | 11.471 | 11.507 | 1.2877 | 1.2904 | -0.31 |
| fs | -40 | 180.45 | 180.09 | 7.962 | 7.949 | 1.2477 | 1.2453 | +0.20 |
| fs | 27 | 185.53 | 184.62 | 9.539 | 9.441 | 1.2840 | 1.2777 | +1.04 |
| fs | 125 | 189.66 | 187.52 | 11.755 | 11.519 | 1.3049 | 1.2901 | +2.05 |

The square law puts g_mn1 at 289 to 291 uS and I1 at 3.3 to 7.8 uA, far from ngspice, as expected of a model
without the slope factor in moderate inversion. Against tt and 27 C, g_mn1*R spreads -3.22 % to +2.74 % in the
table column and -2.79 % to +1.50 % on the schematic, inside the specification's 4.89 %.
