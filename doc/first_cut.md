# First-cut sizing of the general configuration

These were the sizes of the first block, written in a `[first_cut]` table of designs/general.toml, from which a
first-cut module derived every finger count. The sizing engine (doc/sizing.md) has replaced both, and the spec file
no longer carries sizes. We keep the calculation for the runs that it names and as a check on the engine, which
again chose m = 1/2 and K = 8. The ratios and the supply budget come from the square-law
and weak-inversion results of "The Beta Multiplier" (first section), the headroom from single-device runs, and the
cascode bias, start-up and resistor from schematic runs, each named below.

A schematic run here means ngspice 45 on the per-finger netlist that `kon-gmbias netlist` wrote at the time (xschem
writes it from the schematics now), in which every finger is its own kit instance, with the tap receivers of the spec file as loads. The corners are tt, ss, ff, sf and fs of the
kit's sky130.lib.spice.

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

One p_unit finger on `vbp` sources I1/8 into a 0.5 x 5.5 um NMOS diode for `vcn`. One n_unit finger on `vbn` sinks
I1/8 (n2 carries I1/2 in 4 fingers) out of a 1.5 x 3 um PMOS diode for `vcp`. Each source has a cascode finger of
its own. The two branches add I1/4.

`vcn` sets the drain voltage of n1, n2, the `vcp` sink and the pbias tap mirrors, each one cascode VGS below it.
Together with `vcp` it also sets the drain-source voltage of the `vcp` sink cascode, which is the difference of
the two plus the cascode's VGS. The first cut had a 0.5 x 8 um `vcn` diode. It ran in strong inversion, so `vcn`
rose with temperature while the cascode VGS fell, and at 125 C and 1.62 V the `vcp` sink cascode left saturation
at ss and sf. The 0.5 x 5.5 um diode runs at a lower current density and puts `vcn` about 80 mV lower at tt.

| Saturation check at ss, 1.62 V | vcn at -40 C | vcn at 125 C | Sink cascode VDS / VDSAT at 125 C |
|---|---|---|---|
| first-cut sizes, 0.5 x 8 um diode | 0.978 V | 1.120 V | 0.105 V / 0.125 V |
| present sizes, 0.5 x 5.5 um diode | 0.917 V | 1.003 V | 0.168 V / 0.119 V |

The first cut's 1 x 2 um `vcp` diode sits in a model bin that ngspice flags at ss (see Model bins). The 1.5 x 3 um
diode has the same W/L in a clean bin. It puts `vcp` about 30 mV lower, which gives p1, p2, the `vcn` source and
the nbias tap mirrors about 20 mV more drain-source voltage.

## Saturation

`python3 -m kongmbias.saturation DESIGN.json SPICE_FOLDER` runs the saturation check (kongmbias/saturation.py).
Its deck is the dc bench, which settles the running state by a gear transient from the seeds, with lines added
that print |VDS| - |VDSAT| of the first finger of every device that must be saturated. It runs the five corners at
-40, 27 and 125 C and at 1.62 and 1.98 V, three runs at a time, and fails on a margin below zero or on any run that
fails. The start-up devices and the dummies are not judged, since the pull-up and the kill pair are switches in
triode and the injectors are off.

ngspice 45 gives the vds, vgs and vdsat of a pfet_01v8 as positive numbers. In the tt, 27 C and 1.8 V run of
tests/test_saturation.py, p1's margin from its vds (109.8 mV) agrees with the one from VDD minus `sp1` (109.9 mV).
We also held vdsat against the output characteristic, in a scratch run of one p1 finger and one n1 finger at the
first cut's operating point at tt, 27 C and 1.8 V. The output conductance falls to 20 % of its value at zero
drain-source voltage at 0.8 VDSAT, in the square law and in weak inversion alike. That happens at 89.5 mV for p1
and 66 mV for n1, which puts VDSAT at 112 mV and 83 mV, against the model's vdsat of 103 mV and 71 mV.

On the first-cut sizes the check failed on the `vcp` sink cascode alone, at -19.8 mV at ss, 125 C and 1.62 V. On the
present sizes every device has at least 43 mV, with these least margins over the 30 runs.

| Device | Least margin | Run |
|---|---|---|
| n1 | 69.5 mV | ff, -40 C, 1.62 V |
| n2 | 47.3 mV | ff, -40 C, 1.62 V |
| nc1 | 188.5 mV | sf, -40 C, 1.62 V |
| nc2 | 231.9 mV | sf, 125 C, 1.98 V |
| p1 | 77.0 mV | sf, -40 C, 1.62 V |
| p2 | 75.6 mV | sf, -40 C, 1.62 V |
| pc1 | 486.8 mV | fs, 125 C, 1.98 V |
| pc2 | 555.3 mV | fs, 125 C, 1.62 V |
| vcn_source | 74.7 mV | sf, -40 C, 1.62 V |
| vcn_source_cascode | 235.2 mV | ss, 125 C, 1.62 V |
| vcn_diode | 487.0 mV | sf, 125 C, 1.62 V |
| vcp_sink | 43.7 mV | ff, -40 C, 1.62 V |
| vcp_sink_cascode | 49.2 mV | ss, 125 C, 1.62 V |
| vcp_diode | 812.3 mV | fs, 125 C, 1.62 V |
| NBIAS0_mirror, NBIAS1_mirror | 76.0 mV | sf, -40 C, 1.62 V |
| NBIAS0_cascode, NBIAS1_cascode | 656.2 mV | fs, 125 C, 1.62 V |
| PBIAS0_mirror, PBIAS1_mirror | 45.4 mV | ff, -40 C, 1.62 V |
| PBIAS0_cascode, PBIAS1_cascode | 222.6 mV | sf, -40 C, 1.62 V |

The least margins sit on the NMOS side at ff and -40 C, where `vcn` is lowest, and on the `vcp` sink cascode at ss
and 125 C. Moving `vcn` trades the one against the other, so the diode was chosen to balance them.

## Start-up

A 0.5 x 20 um PMOS pulls `vst` up with about a microamp at most. Two 1 x 0.5 um injectors on `vst` pull `vbp` and
`vcp` down, so the PMOS mirror and its cascodes turn on together. Two kill devices in series, each of 2 fingers of
1 x 1 um and gated by `vbn` and `vcn`, pull `vst` down once the core runs. The pair is needed because leakage alone
can hold `vbn` up while the NMOS cascodes are off (doc/design_review.rst, finding P3).

The first cut's 0.42 x 20 um pull-up sits in a model bin that reads a negative Pclm at ss. We kept the longest
length of that bin and widened the device to 0.5 um, clear of the widths where the bin's messages start (see Model
bins). It carries up to 14 % more current. With one kill finger each, the kill pair then let `vst` rise to 0.71 V at
fs, -40 C and 1.98 V, where the injectors added 10 % to the reference current (saturation check with the pull-up's
current printed, on the present diodes). With two fingers each the kill pair holds `vst` at 45 mV or less in every
run.

The pull-up current and `vst` in the running state come from the 30 runs of the saturation check on the present
sizes, with the pull-up's drain current and `vst` printed as well.

| Temperature | Least pull-up current | Greatest pull-up current | Highest vst |
|---|---|---|---|
| -40 C | 0.325 uA (sf, 1.62 V) | 1.099 uA (fs, 1.98 V) | 45 mV (fs, 1.98 V) |
| 27 C | 0.351 uA (sf, 1.62 V) | 1.015 uA (ff, 1.98 V) | 41 mV (fs, 1.98 V) |
| 125 C | 0.386 uA (ss, 1.62 V) | 0.984 uA (ff, 1.98 V) | 41 mV (ff, 1.98 V) |

The same runs on the first-cut sizes gave 0.299 to 0.963 uA and a highest `vst` of 202 mV (ff, -40 C, 1.98 V).
On the extracted block, the netlist of the sign-off run with RC extraction, the dc bench at the same 30 conditions
with the pull-up's drain current printed gave 0.325 uA (sf, -40 C, 1.62 V) to 1.097 uA (fs, -40 C, 1.98 V), and
`vst` at most 45 mV.

We ran the startup bench on the schematic netlist at the five corners, at -40, 27 and 125 C, and at 1.62 and
1.98 V, as the bench is now written (gear with KLU, 50 ns step). In all 30 runs the last tap reached 90 % between
5.40 us (fs, 125 C, 1.98 V) and 8.19 us (sf, -40 C, 1.62 V) of the 10 us ramp, and every tap reached 100 % from the
zero-current state. A first try with a 100 ns step voided the ramp run at ff, -40 C and 1.98 V. There, 5.9 us into
the ramp, `vr` fell to -0.69 V with 2.3 mA from the supply, the resistor-body state of finding P1. With a 50 ns or
20 ns step, or with the default solver in place of KLU, that run went through with the last tap at 90 % after 6.04
to 6.06 us, so the benches step at 50 ns.

## Taps and receivers

An nbias tap at ratio 0.5 mirrors p1 with 4 fingers; a pbias tap at 0.5 mirrors n2, which carries m*I1, so it also
has 4 fingers. Each tap has a cascode of the same count. The nbias receivers follow n1: 16 fingers of 1 x 1 um, half
of n1's 32. The pbias receivers follow p1: 4 fingers of 4 x 1 um.

## Model bins

ngspice checks each BSIM4 bin's parameters unless ng_nomodcheck is set, as our runner and the sign-off tool set it.
tests/test_model_bins.py sets up one nf=1 finger of every geometry of the design, its dummies and the tap receivers
without ng_nomodcheck at the five corners and -40, 27 and 125 C, and fails on any message of the check. Two
geometries of the first cut failed it at ss.

| First-cut geometry | Bin | Message at ss | Now |
|---|---|---|---|
| pfet 0.42 x 20 um, start-up pull-up | pshort_model.41 | Pclm = -0.00102 is not positive, A2 = 1.10 is larger than 1 | 0.5 x 20 um |
| pfet 1 x 2 um, `vcp` diode | pshort_model.27 | Eta0 = -0.00425 is negative | 1.5 x 3 um |

In bin 41 the messages reach widths up to 0.46 um at lengths of 14 to 20 um at ss. The present geometries pass at
every corner and temperature.

## Resistor

The resistor is 4 xhigh_po segments of 5 x 4.19 um in series, with a dummy segment at each end. The total, about
6.9 kohm with the heads, was set by schematic runs of the nf form of the netlist. With segments of 1 x 0.75 um the
operating point at tt and 27 C gave I1 = 10.1 uA, and over the five corners at -40, 27 and 125 C it spanned 8.2 to
13.0 uA, too near the upper limit of 13 uA, so we raised the resistance by about 6 % to centre the span.

The width is set by the model rather than by matching. The card fits the body's voltage coefficient with a term
that makes its resistance fall with the voltage across it, and turn negative past about 9.1/(1.3*Efac) volts, where
Efac grows as the segment gets shorter. For a 1 x 0.8 um segment that is about 7.6 V. Newton steps reach such
voltages on the inner nodes of a segment, and ngspice then settled in states with tens of milliamperes circulating
through the heads and the body (doc/design_review.rst, finding P1). A 5 x 4.19 um segment of the same resistance
turns negative only past about 31 V.

The re-sizing left the resistor as it was. The dc bench on the schematic netlist, at each corner's supply (1.8 V at
tt, sf and fs, 1.62 V at ss, 1.98 V at ff) and at -40, 27 and 125 C, read 7.89 uA (ff, -40 C) to 11.70 uA (ss,
125 C), with 9.44 uA at tt and 27 C.

ngspice applies no temperature coefficient to the body of the resistor (tests/test_resistor_tc.py). To see what the
card asks for, we made a scratch run in which a copy of the xhigh_po subcircuit multiplies the body expression by
1 + tc1*(T - 25) + tc2*(T - 25)^2, with the card's tc1 = -2.47e-3/K and tc2 = 2.7e-6/K^2, and the netlist's
segments use that copy. It covered the same 15 cases of the dc bench. With a factor of 1 the copy gave the kit's
figures at tt, 27 C and at ss, 125 C.

| Temperature | I1 on the kit's model | I1 with the card's coefficients | Supply current with the card's coefficients |
|---|---|---|---|
| -40 C | 7.89 uA (ff) to 8.02 uA (ss) | 6.61 uA (ff) to 6.70 uA (ss) | up to 25.9 uA (ff) |
| 27 C | 9.32 uA (ff) to 9.58 uA (ss) | 9.38 uA (ff) to 9.64 uA (ss) | up to 36.5 uA (ss) |
| 125 C | 11.35 uA (ff) to 11.70 uA (ss) | 15.43 uA (ff) to 16.03 uA (ss) | up to 60.5 uA (ss) |

I1 here is the dc bench's reference current, the tap current divided by its ratio. With the card's coefficients
I1 leaves the 7 to 13 uA band at both ends and the supply current passes 60 uA at ss and 125 C. The study of that
risk is not built yet.

## Operating point

Scratch runs of the dc bench at tt, 27 C and 1.8 V on the schematic netlist, with the probed nets and n1's and p1's
operating point printed, gave the running state of the spec file and these figures.

| Figure | Value |
|---|---|
| I1, drain current of n1 | 9.44 uA |
| gm of n1 | 185 uS |
| R (4 segments) | 6.92 kohm |
| gm*R | 1.28 |
| VGS of n1, threshold of n1 | 0.615 V, 0.630 V |
| VSG of p1 | 1.06 V |
| Supply current | 36.0 uA |

The supply current of the 30 runs of the saturation check, with the supply current printed, peaks at 44.7 uA (ss,
125 C, 1.98 V) and reads 43.6 uA at ff, 125 C and 1.98 V, against 60 uA. The line bench that judges it is not built
yet.
