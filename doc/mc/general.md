# Mismatch of gmbias_general

This report covers gmbias_general, the general configuration, under the kit's mismatch. signoff ran the mc bench 1000 times at tt, 1.8 V, 27 C, one ngspice run per sample with a fixed seed. Each run prints every tap's current divided by its ratio as itap_norm_ua, and the first tap of each kind against every other tap of that kind as a ratio figure.

## Run

| Item | Value |
|---|---|
| Command | `python3 -m kongmbias.mc build/general/mc --design build/general/views/design.json --spec designs/general.toml --limits signoff/gmbias_general.limits.toml --runs 1000 -o doc/mc/general` |
| Samples | 1000, in build/general/mc/spec/mc |
| Seeds | 1 to 1000 |
| Condition | tt, 1.8 V, 27 C |
| Commit | 5164eea |

## Verdict

signoff judged the rows of the mc bench over these samples as follows; the stretch rows gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference current delivered at each tap, divided by its ratio, under mismatch | at least 7, at most 13 | 13.509 | uA | tt sample 287 | 6.6085 | 13.509 | missed |
| tap-to-tap current sigma/mean, NBIAS0 against NBIAS1 | at most 0.015 | 0.028283 |  | tt, sigma/mean of 1000 samples | 0.028283 | 0.028283 | missed (stretch) |
| tap-to-tap current sigma/mean, PBIAS0 against PBIAS1 | at most 0.015 | 0.054929 |  | tt, sigma/mean of 1000 samples | 0.054929 | 0.054929 | missed (stretch) |

## Tap currents

Sigma is the sample standard deviation over the 1000 samples, with n - 1 in the denominator.

| Tap | Mean (uA) | Sigma (uA) | Sigma/mean | Least (uA) | Sample | Greatest (uA) | Sample |
|---|---|---|---|---|---|---|---|
| NBIAS0 | 9.247 | 0.5837 | 0.06312 | 7.68741 | 991 | 11.3774 | 67 |
| NBIAS1 | 9.268 | 0.5858 | 0.06321 | 7.79157 | 413 | 11.6167 | 67 |
| PBIAS0 | 9.326 | 0.9926 | 0.1064 | 6.60848 | 634 | 13.5087 | 287 |
| PBIAS1 | 9.315 | 1.006 | 0.108 | 6.82481 | 991 | 12.9455 | 67 |

## Tap ratios

| Figure | Taps | Mean | Sigma | Sigma/mean |
|---|---|---|---|---|
| ntap_ratio | NBIAS0 over NBIAS1 | 0.9982 | 0.02823 | 0.02828 |
| ptap_ratio | PBIAS0 over PBIAS1 | 1.003 | 0.05508 | 0.05493 |

## I1 from the replica

| Mean (uA) | Sigma (uA) | Sigma/mean | Least (uA) | Sample | Greatest (uA) | Sample |
|---|---|---|---|---|---|---|
| 9.26 | 0.5184 | 0.05598 | 7.60347 | 564 | 11.0445 | 67 |

## Against the prediction

kon-gmbias size predicts each sigma/mean from the kit's coefficients and the loop, at the samples' condition, and design.json holds it. The I1 replica's fingers draw their own mismatch; the I1 row takes that share out in quadrature. A figure agrees when its 1000 samples read within 15 % of the prediction. Every figure agrees within 15 %.

| Figure | Predicted (%) | Measured (%) | Measured over predicted | Agrees |
|---|---|---|---|---|
| I1 replica | 5.846 | 5.598 | 0.957 | yes |
| I1 | 5.487 | 5.221 | 0.952 | yes |
| NBIAS0 | 6.397 | 6.312 | 0.987 | yes |
| NBIAS1 | 6.397 | 6.321 | 0.988 | yes |
| PBIAS0 | 10.892 | 10.644 | 0.977 | yes |
| PBIAS1 | 10.892 | 10.804 | 0.992 | yes |
| NBIAS0/NBIAS1 | 2.935 | 2.828 | 0.964 | yes |
| PBIAS0/PBIAS1 | 5.731 | 5.493 | 0.958 | yes |

## Histograms

Each tap's panel shades the band of the specification and stacks the values outside it in red. The tap panels share one axis.

![Histograms of itap_norm_ua at each tap and of the tap ratios](general.svg)
