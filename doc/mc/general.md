# Mismatch of gmbias_general

This report covers gmbias_general, the general configuration, under the kit's mismatch. signoff ran the mc bench 1000 times at tt, 1.8 V, 27 C, one ngspice run per sample with a fixed seed. Each run prints every tap's current divided by its ratio as itap_norm_ua, and the first tap of each kind against every other tap of that kind as a ratio figure.

## Run

| Item | Value |
|---|---|
| Command | `python3 -m kongmbias.mc build/general/mc --design build/general/views/design.json --spec designs/general.toml --limits signoff/gmbias_general.limits.toml --runs 1000 -o doc/mc/general` |
| Samples | 1000, in build/general/mc/spec/mc |
| Seeds | 1 to 1000 |
| Condition | tt, 1.8 V, 27 C |
| Commit | 3290274-dirty |

## Verdict

signoff judged the rows of the mc bench over these samples as follows; the stretch rows gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference current delivered at each tap, divided by its ratio, under mismatch | at least 7, at most 13 | 8.5973 | uA | tt sample 424 | 8.5973 | 9.8713 | met |
| tap-to-tap current sigma/mean, NBIAS0 against NBIAS1 | at most 0.015 | 0.0042286 |  | tt, sigma/mean of 1000 samples | 0.0042286 | 0.0042286 | met (stretch) |
| tap-to-tap current sigma/mean, PBIAS0 against PBIAS1 | at most 0.015 | 0.0056326 |  | tt, sigma/mean of 1000 samples | 0.0056326 | 0.0056326 | met (stretch) |

## Tap currents

Sigma is the sample standard deviation over the 1000 samples, with n - 1 in the denominator.

| Tap | Mean (uA) | Sigma (uA) | Sigma/mean | Least (uA) | Sample | Greatest (uA) | Sample |
|---|---|---|---|---|---|---|---|
| NBIAS0 | 9.235 | 0.1989 | 0.02154 | 8.69205 | 631 | 9.83171 | 946 |
| NBIAS1 | 9.291 | 0.2004 | 0.02157 | 8.76953 | 631 | 9.87133 | 823 |
| PBIAS0 | 9.246 | 0.1919 | 0.02076 | 8.59733 | 424 | 9.79782 | 720 |
| PBIAS1 | 9.264 | 0.1895 | 0.02045 | 8.60066 | 424 | 9.81501 | 720 |

## Tap ratios

| Figure | Taps | Mean | Sigma | Sigma/mean |
|---|---|---|---|---|
| ntap_ratio | NBIAS0 over NBIAS1 | 0.994 | 0.004203 | 0.004229 |
| ptap_ratio | PBIAS0 over PBIAS1 | 0.9981 | 0.005622 | 0.005633 |

## I1 from the replica

| Mean (uA) | Sigma (uA) | Sigma/mean | Least (uA) | Sample | Greatest (uA) | Sample |
|---|---|---|---|---|---|---|
| 9.339 | 0.1531 | 0.0164 | 8.84931 | 548 | 9.79209 | 174 |

## Against the prediction

kon-gmbias size predicts each sigma/mean from the kit's coefficients and the loop, at the samples' condition, and design.json holds it. The I1 replica's fingers draw their own mismatch; the I1 row takes that share out in quadrature. A figure agrees when its 1000 samples read within 15 % of the prediction. Every figure agrees within 15 %.

| Figure | Predicted (%) | Measured (%) | Measured over predicted | Agrees |
|---|---|---|---|---|
| I1 replica | 1.675 | 1.640 | 0.979 | yes |
| I1 | 1.621 | 1.585 | 0.978 | yes |
| NBIAS0 | 2.149 | 2.154 | 1.002 | yes |
| NBIAS1 | 2.149 | 2.157 | 1.004 | yes |
| PBIAS0 | 2.046 | 2.076 | 1.015 | yes |
| PBIAS1 | 2.046 | 2.045 | 1.000 | yes |
| NBIAS0/NBIAS1 | 0.429 | 0.423 | 0.985 | yes |
| PBIAS0/PBIAS1 | 0.557 | 0.563 | 1.011 | yes |

## Histograms

Each tap's panel shades the band of the specification and stacks the values outside it in red. The tap panels share one axis.

![Histograms of itap_norm_ua at each tap and of the tap ratios](general.svg)
