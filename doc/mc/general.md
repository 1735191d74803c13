# Mismatch of gmbias_general

This report covers gmbias_general, the general configuration, under the kit's mismatch. signoff ran the mc bench 1000 times at tt, 1.8 V, 27 C, one ngspice run per sample with a fixed seed. Each run prints every tap's current divided by its ratio as itap_norm_ua, and the first tap of each kind against every other tap of that kind as a ratio figure.

## Run

| Item | Value |
|---|---|
| Command | `python3 -m kongmbias.mc build/general/mc --design build/general/views/design.json --limits signoff/gmbias_general.limits.toml --runs 1000 -o doc/mc/general` |
| Samples | 1000, in build/general/mc |
| Seeds | 1 to 1000 |
| Condition | tt, 1.8 V, 27 C |
| Commit | 61d5fc5 |

## Verdict

signoff judged the rows of the mc bench over these samples as follows; the stretch rows gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference current delivered at each tap, divided by its ratio, under mismatch | at least 7, at most 13 | 13.487 | uA | tt sample 287 | 6.5787 | 13.487 | missed |
| tap-to-tap current sigma/mean, NBIAS0 against NBIAS1 | at most 0.015 | 0.028283 |  | tt, sigma/mean of 1000 samples | 0.028283 | 0.028283 | missed (stretch) |
| tap-to-tap current sigma/mean, PBIAS0 against PBIAS1 | at most 0.015 | 0.054926 |  | tt, sigma/mean of 1000 samples | 0.054926 | 0.054926 | missed (stretch) |

## Tap currents

Sigma is the sample standard deviation over the 1000 samples, with n - 1 in the denominator.

| Tap | Mean (uA) | Sigma (uA) | Sigma/mean | Least (uA) | Sample | Greatest (uA) | Sample |
|---|---|---|---|---|---|---|---|
| NBIAS0 | 9.246 | 0.584 | 0.06316 | 7.76959 | 923 | 11.5203 | 67 |
| NBIAS1 | 9.266 | 0.5857 | 0.06321 | 7.75666 | 413 | 11.7623 | 67 |
| PBIAS0 | 9.324 | 0.9939 | 0.1066 | 6.57871 | 634 | 13.4873 | 287 |
| PBIAS1 | 9.314 | 1.007 | 0.1081 | 6.85521 | 255 | 13.1032 | 67 |

## Tap ratios

| Figure | Taps | Mean | Sigma | Sigma/mean |
|---|---|---|---|---|
| ntap_ratio | NBIAS0 over NBIAS1 | 0.9982 | 0.02823 | 0.02828 |
| ptap_ratio | PBIAS0 over PBIAS1 | 1.003 | 0.05508 | 0.05493 |

## Histograms

Each tap's panel shades the band of the specification and stacks the values outside it in red. The tap panels share one axis.

![Histograms of itap_norm_ua at each tap and of the tap ratios](general.svg)
