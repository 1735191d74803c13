# First-cut sizing of the general configuration

These are the sizes in the `[first_cut]` table of designs/general.toml. The sizing engine will replace them. The
ratios and the supply budget come from the square-law and weak-inversion results of "The Beta Multiplier" (first
section), the headroom from single-device runs, and the resistor length from schematic runs, each named below.

## Ratios

We take m = 1/2 and K = 8, so m*K = 4. The square-law result gives gm_n1*R = 2*(sqrt(4) - 1) = 2, and weak inversion
gives ln(4)/n, about 1.07 with n = 1.3. Our devices sit between the two, so gm*R is expected between 1.1 and 2.
The core current is I1*(1 + m) = 1.5*I1.

## PMOS side and headroom

The stack of the n1 branch needs VSG of p1, plus the drop on R, plus the saturation voltages of n1 and nc1, below
VDD. A diode-connected pfet_01v8 of 8 fingers of 4 x 1 um (W/L = 32) at 10 uA read VSG = 1.06 V at tt and 27 C,
1.17 V at tt and -40 C, and 1.18 V at ss and -40 C (ngspice 45, one device). At 1.62 V that leaves 0.44 V for the
resistor drop (about 0.06 V) and two saturation voltages, so p1 gets 8 fingers of 4 x 1 um and p2 gets 4. The
PMOS cascodes use the same finger width at L = 0.5 um for a low saturation voltage.

## NMOS side

n2 has 4 fingers of 1 x 1 um and n1 has K times as many, 32. At 10 uA that puts n1 near 0.3 uA per square, in
moderate inversion. The NMOS cascodes have the same finger counts at L = 0.5 um. Every matched array has an even
finger count, so both of its ends are sources and its end dummies sit on a source.

## Cascode bias

One p_unit finger on `vbp` sources I1/8 into a 0.5 x 8 um diode, which puts `vcn` about 0.35 V above the gate-source
voltage of nc1. One n_unit finger on `vbn` sinks I1/8 (n2 carries I1/2 in 4 fingers) out of a 1 x 2 um PMOS diode
for `vcp`. Each source has a cascode finger of its own. The two branches add I1/4.

## Start-up

A 0.42 x 20 um PMOS pulls `vst` up with a fraction of a microamp. Two 1 x 0.5 um injectors on `vst` pull `vbp` and
`vcp` down, so the PMOS mirror and its cascodes turn on together. Two 1 x 1 um kill devices in series, gated by
`vbn` and `vcn`, pull `vst` down once the core runs. The pair is needed because leakage alone can hold `vbn` up
while the NMOS cascodes are off (doc/design_review.rst, finding P3).

## Taps and receivers

An nbias tap at ratio 0.5 mirrors p1 with 4 fingers; a pbias tap at 0.5 mirrors n2, which carries m*I1, so it also
has 4 fingers. Each tap has a cascode of the same count. The nbias receivers follow n1: 16 fingers of 1 x 1 um, half
of n1's 32. The pbias receivers follow p1: 4 fingers of 4 x 1 um.

## Resistor

The resistor is 4 xhigh_po segments of 5 x 4.19 um in series, with a dummy segment at each end. The total, about
6.9 kohm with the heads, was set by schematic runs. With segments of 1 x 0.75 um the operating point at tt and 27 C
gave I1 = 10.1 uA, and over the five corners at -40, 27 and 125 C it spanned 8.2 to 13.0 uA, too near the upper
limit of 13 uA, so we raised the resistance by about 6 % to centre the span.

The width is set by the model rather than by matching. The card fits the body's voltage coefficient with a term
that makes its resistance fall with the voltage across it, and turn negative past about 9.1/(1.3*Efac) volts, where
Efac grows as the segment gets shorter. For a 1 x 0.8 um segment that is about 7.6 V. Newton steps reach such
voltages on the inner nodes of a segment, and ngspice then settled in states with tens of milliamperes circulating
through the heads and the body (doc/design_review.rst, finding P1). A 5 x 4.19 um segment of the same resistance
turns negative only past about 31 V.

The dc bench on the schematic netlist read 7.55 uA (sf, -40 C) to 11.80 uA (fs, 125 C), with 9.37 uA at tt and
27 C.

## Operating point

The schematic operating point at tt, 27 C and 1.8 V (ngspice 45, receivers as loads) gave the running state of the
spec file and these figures.

| Figure | Value |
|---|---|
| I1 | 9.37 uA |
| gm of n1 | 184 uS |
| R (4 segments) | 6.92 kohm |
| gm*R | 1.27 |
| VGS of n1, threshold of n1 | 0.614 V, 0.630 V |
| VSG of p1 | 1.06 V |
| Supply current | 35.7 uA |

The supply budget at the hottest corner follows from I1 of about 12 uA at 125 C: 3.75*I1 for core, taps and cascode
bias plus the start-up branch gives about 46 uA, against 60 uA. The line bench that judges it is not built yet.
