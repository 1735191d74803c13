# Attempt 1, a triode below the string, on its schematic, at the crossings

Written by `python3 -m kongmbias.crossings build/general/views/design.json --spec designs/general.toml --record designs/general.record.toml --signoff signoff/gmbias_general.toml --samples 40 --jobs 6 --schematic build/general/study/series_triode/spice --string-bottom vr_bottom --folder build/general/study/series_triode/runs --doc doc/study/series_triode.md --title Attempt 1, a triode below the string, on its schematic, at the crossings` (commit 164114c). Do not edit; run it again.

Each figure is the least and greatest over the taps of the schematic netlists in build/general/study/series_triode/spice. The kit's model is what ngspice makes of the kit's cards, with the resistor's temperature coefficients dropped. The study model is the same deck with every xhigh_po segment on the wrapper in study/, which restores the card's coefficients. g_mn1*R is taken against its value on the kit's model at tt and 27 C in the same run. Res high and low set the kit's res and cap corners together, and ff_low_supply is the fast corner at the least supply. A figure outside its row is marked (miss).

## Reference current over the resistor's corners

| Corner | Process | Res | Supply (V) | Temp (C) | iref, kit's model (uA) | iref, study model (uA) |
|---|---|---|---|---|---|---|
| tt | tt | typical | 1.8 | -40 | 7.818 to 7.819 | 6.480 to 6.481 (miss) |
| tt | tt | typical | 1.8 | 27 | 9.323 to 9.323 | 9.378 to 9.379 |
| tt | tt | typical | 1.8 | 125 | 11.854 | 16.084 (miss) |
| tt_res_high | tt | high | 1.8 | -40 | 6.603 to 6.604 (miss) | 5.444 to 5.444 (miss) |
| tt_res_high | tt | high | 1.8 | 27 | 7.877 to 7.878 | 7.926 to 7.926 |
| tt_res_high | tt | high | 1.8 | 125 | 10.027 | 13.787 (miss) |
| tt_res_low | tt | low | 1.8 | -40 | 9.567 to 9.568 | 7.966 to 7.967 |
| tt_res_low | tt | low | 1.8 | 27 | 11.412 to 11.413 | 11.478 to 11.479 |
| tt_res_low | tt | low | 1.8 | 125 | 14.503 (miss) | 19.479 (miss) |
| ss | ss | typical | 1.62 | -40 | 8.054 to 8.056 | 6.665 to 6.667 (miss) |
| ss | ss | typical | 1.62 | 27 | 9.598 to 9.599 | 9.655 to 9.657 |
| ss | ss | typical | 1.62 | 125 | 12.188 to 12.188 | 16.612 to 16.613 (miss) |
| ss_res_high | ss | high | 1.62 | -40 | 6.792 to 6.794 (miss) | 5.591 to 5.593 (miss) |
| ss_res_high | ss | high | 1.62 | 27 | 8.095 to 8.096 | 8.145 to 8.146 |
| ss_res_high | ss | high | 1.62 | 125 | 10.289 to 10.289 | 14.204 to 14.205 (miss) |
| ss_res_low | ss | low | 1.62 | -40 | 9.876 to 9.879 | 8.207 to 8.210 |
| ss_res_low | ss | low | 1.62 | 27 | 11.779 to 11.780 | 11.848 to 11.849 |
| ss_res_low | ss | low | 1.62 | 125 | 14.954 to 14.955 (miss) | 20.189 to 20.191 (miss) |
| ff | ff | typical | 1.98 | -40 | 7.578 to 7.578 | 6.290 to 6.291 (miss) |
| ff | ff | typical | 1.98 | 27 | 9.048 | 9.101 to 9.101 |
| ff | ff | typical | 1.98 | 125 | 11.527 | 15.575 (miss) |
| ff_res_high | ff | high | 1.98 | -40 | 6.408 to 6.409 (miss) | 5.289 to 5.290 (miss) |
| ff_res_high | ff | high | 1.98 | 27 | 7.657 | 7.704 |
| ff_res_high | ff | high | 1.98 | 125 | 9.768 | 13.380 (miss) |
| ff_res_low | ff | low | 1.98 | -40 | 9.256 to 9.257 | 7.720 to 7.720 |
| ff_res_low | ff | low | 1.98 | 27 | 11.051 to 11.052 | 11.114 to 11.115 |
| ff_res_low | ff | low | 1.98 | 125 | 14.066 (miss) | 18.803 (miss) |
| sf | sf | typical | 1.8 | -40 | 7.639 to 7.640 | 6.325 to 6.326 (miss) |
| sf | sf | typical | 1.8 | 27 | 9.148 to 9.149 | 9.202 to 9.203 |
| sf | sf | typical | 1.8 | 125 | 11.683 | 15.865 (miss) |
| sf_res_high | sf | high | 1.8 | -40 | 6.445 to 6.446 (miss) | 5.306 to 5.307 (miss) |
| sf_res_high | sf | high | 1.8 | 27 | 7.724 to 7.724 | 7.771 to 7.772 |
| sf_res_high | sf | high | 1.8 | 125 | 9.877 | 13.594 (miss) |
| sf_res_low | sf | low | 1.8 | -40 | 9.358 to 9.360 | 7.784 to 7.786 |
| sf_res_low | sf | low | 1.8 | 27 | 11.207 to 11.208 | 11.272 to 11.273 |
| sf_res_low | sf | low | 1.8 | 125 | 14.302 (miss) | 19.221 (miss) |
| fs | fs | typical | 1.8 | -40 | 7.975 to 7.976 | 6.615 to 6.616 (miss) |
| fs | fs | typical | 1.8 | 27 | 9.481 to 9.482 | 9.537 to 9.538 |
| fs | fs | typical | 1.8 | 125 | 12.013 | 16.291 (miss) |
| fs_res_high | fs | high | 1.8 | -40 | 6.740 to 6.741 (miss) | 5.561 to 5.561 (miss) |
| fs_res_high | fs | high | 1.8 | 27 | 8.015 to 8.015 | 8.064 to 8.064 |
| fs_res_high | fs | high | 1.8 | 125 | 10.165 | 13.967 (miss) |
| fs_res_low | fs | low | 1.8 | -40 | 9.753 to 9.754 | 8.125 to 8.126 |
| fs_res_low | fs | low | 1.8 | 27 | 11.601 to 11.601 | 11.667 to 11.668 |
| fs_res_low | fs | low | 1.8 | 125 | 14.691 (miss) | 19.725 (miss) |
| ff_low_supply | ff | typical | 1.62 | -40 | 7.551 to 7.553 | 6.266 to 6.268 (miss) |
| ff_low_supply | ff | typical | 1.62 | 27 | 9.027 to 9.029 | 9.080 to 9.082 |
| ff_low_supply | ff | typical | 1.62 | 125 | 11.509 to 11.510 | 15.553 to 15.555 (miss) |
| ff_low_supply_res_high | ff | high | 1.62 | -40 | 6.383 to 6.386 (miss) | 5.267 to 5.269 (miss) |
| ff_low_supply_res_high | ff | high | 1.62 | 27 | 7.638 to 7.640 | 7.685 to 7.686 |
| ff_low_supply_res_high | ff | high | 1.62 | 125 | 9.752 to 9.753 | 13.361 to 13.362 (miss) |
| ff_low_supply_res_low | ff | low | 1.62 | -40 | 9.226 to 9.229 | 7.692 to 7.695 |
| ff_low_supply_res_low | ff | low | 1.62 | 27 | 11.028 to 11.030 | 11.091 to 11.093 |
| ff_low_supply_res_low | ff | low | 1.62 | 125 | 14.045 to 14.046 (miss) | 18.776 to 18.778 (miss) |

## Every row at the signed-off corners, on both models

Least and greatest over the runs of each row at the five signed-off corners with the typical resistor, each temperature and, for the start-up rows, each supply.

| Row | Limit | Kit's model | Study model | Study model misses at |
|---|---|---|---|---|
| iref | 7 to 13 uA | 7.578 to 12.188 | 6.290 to 16.613 (miss) | ff, 1.98 V, -40 C; ff, 1.98 V, 125 C; fs, 1.8 V, -40 C; fs, 1.8 V, 125 C; sf, 1.8 V, -40 C; sf, 1.8 V, 125 C; ss, 1.62 V, -40 C; ss, 1.62 V, 125 C; tt, 1.8 V, -40 C; tt, 1.8 V, 125 C |
| supply_current | at most 60 uA | 33.835 to 54.717 | 28.154 to 74.292 (miss) | ff, 1.98 V, 125 C; fs, 1.8 V, 125 C; sf, 1.8 V, 125 C; ss, 1.62 V, 125 C; tt, 1.8 V, 125 C |
| line_sensitivity | at most 8 %/V | 0.318 to 1.060 | 0.309 to 1.129 | none |
| zero_state | at least 90 % | 100.000 | 100.000 | none |
| startup_time | at most 20 us | 7.473 to 11.552 | 7.116 to 12.126 | none |
| gmr_spread | -4.89 to 4.89 % | -3.926 to 3.791 | -3.176 to 3.300 | none |

## Under mismatch at tt and 27 C

I1 from the mc bench's replica of n1, and each tap's current over its ratio, over the samples that signoff draws with its fixed seeds.

| Model | Figure | Samples | Mean (uA) | Sigma/mean (%) | Least (uA) | Greatest (uA) |
|---|---|---|---|---|---|---|
| kit | i1_ua | 40 | 9.343 | 1.84 | 9.026 | 9.742 |
| kit | itap_norm_ua | 160 | 9.379 | 2.68 | 8.824 | 9.857 |
| study | i1_ua | 40 | 9.373 | 1.85 | 8.763 | 9.735 |
| study | itap_norm_ua | 160 | 9.421 | 2.47 | 8.696 | 10.027 |
