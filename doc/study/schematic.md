# The general block on its schematic, at the crossings

Written by `python3 -m kongmbias.crossings build/general/views/design.json --spec designs/general.toml --record designs/general.record.toml --signoff signoff/gmbias_general.toml --samples 40 --jobs 6 --schematic build/general/views/spice --folder build/general/study/schematic --doc doc/study/schematic.md --title The general block on its schematic, at the crossings` (commit 164114c). Do not edit; run it again.

Each figure is the least and greatest over the taps of the schematic netlists in build/general/views/spice. The kit's model is what ngspice makes of the kit's cards, with the resistor's temperature coefficients dropped. The study model is the same deck with every xhigh_po segment on the wrapper in study/, which restores the card's coefficients. g_mn1*R is taken against its value on the kit's model at tt and 27 C in the same run. Res high and low set the kit's res and cap corners together, and ff_low_supply is the fast corner at the least supply. A figure outside its row is marked (miss).

## Reference current over the resistor's corners

| Corner | Process | Res | Supply (V) | Temp (C) | iref, kit's model (uA) | iref, study model (uA) |
|---|---|---|---|---|---|---|
| tt | tt | typical | 1.8 | -40 | 7.641 to 7.642 | 6.268 to 6.269 (miss) |
| tt | tt | typical | 1.8 | 27 | 9.373 to 9.374 | 9.433 to 9.434 |
| tt | tt | typical | 1.8 | 125 | 12.306 | 17.223 (miss) |
| tt_res_high | tt | high | 1.8 | -40 | 6.398 to 6.399 (miss) | 5.221 to 5.222 (miss) |
| tt_res_high | tt | high | 1.8 | 27 | 7.831 to 7.831 | 7.882 to 7.882 |
| tt_res_high | tt | high | 1.8 | 125 | 10.255 | 14.544 (miss) |
| tt_res_low | tt | low | 1.8 | -40 | 9.451 to 9.452 | 7.786 to 7.787 |
| tt_res_low | tt | low | 1.8 | 27 | 11.639 to 11.640 | 11.711 to 11.712 |
| tt_res_low | tt | low | 1.8 | 125 | 15.346 (miss) | 21.264 to 21.265 (miss) |
| ss | ss | typical | 1.62 | -40 | 7.686 to 7.688 | 6.297 to 6.299 (miss) |
| ss | ss | typical | 1.62 | 27 | 9.439 to 9.441 | 9.500 to 9.501 |
| ss | ss | typical | 1.62 | 125 | 12.403 to 12.404 | 17.412 to 17.414 (miss) |
| ss_res_high | ss | high | 1.62 | -40 | 6.429 to 6.430 (miss) | 5.240 to 5.241 (miss) |
| ss_res_high | ss | high | 1.62 | 27 | 7.875 to 7.877 | 7.927 to 7.929 |
| ss_res_high | ss | high | 1.62 | 125 | 10.321 to 10.322 | 14.680 to 14.681 (miss) |
| ss_res_low | ss | low | 1.62 | -40 | 9.522 to 9.525 | 7.833 to 7.835 |
| ss_res_low | ss | low | 1.62 | 27 | 11.742 to 11.744 | 11.816 to 11.818 |
| ss_res_low | ss | low | 1.62 | 125 | 15.497 to 15.498 (miss) | 21.547 to 21.550 (miss) |
| ff | ff | typical | 1.98 | -40 | 7.604 to 7.605 | 6.246 to 6.247 (miss) |
| ff | ff | typical | 1.98 | 27 | 9.316 to 9.317 | 9.375 |
| ff | ff | typical | 1.98 | 125 | 12.220 | 17.050 (miss) |
| ff_res_high | ff | high | 1.98 | -40 | 6.375 to 6.376 (miss) | 5.210 to 5.210 (miss) |
| ff_res_high | ff | high | 1.98 | 27 | 7.793 | 7.844 |
| ff_res_high | ff | high | 1.98 | 125 | 10.197 | 14.422 (miss) |
| ff_res_low | ff | low | 1.98 | -40 | 9.390 to 9.390 | 7.747 to 7.748 |
| ff_res_low | ff | low | 1.98 | 27 | 11.547 to 11.548 | 11.619 to 11.619 |
| ff_res_low | ff | low | 1.98 | 125 | 15.209 (miss) | 21.003 (miss) |
| sf | sf | typical | 1.8 | -40 | 7.644 to 7.645 | 6.272 to 6.273 (miss) |
| sf | sf | typical | 1.8 | 27 | 9.373 to 9.374 | 9.432 to 9.433 |
| sf | sf | typical | 1.8 | 125 | 12.301 | 17.205 (miss) |
| sf_res_high | sf | high | 1.8 | -40 | 6.403 to 6.404 (miss) | 5.227 to 5.228 (miss) |
| sf_res_high | sf | high | 1.8 | 27 | 7.833 to 7.833 | 7.884 to 7.885 |
| sf_res_high | sf | high | 1.8 | 125 | 10.254 | 14.534 (miss) |
| sf_res_low | sf | low | 1.8 | -40 | 9.450 to 9.452 | 7.788 to 7.789 |
| sf_res_low | sf | low | 1.8 | 27 | 11.634 to 11.635 | 11.706 to 11.707 |
| sf_res_low | sf | low | 1.8 | 125 | 15.333 (miss) | 21.232 (miss) |
| fs | fs | typical | 1.8 | -40 | 7.641 to 7.642 | 6.266 to 6.267 (miss) |
| fs | fs | typical | 1.8 | 27 | 9.376 to 9.377 | 9.436 to 9.437 |
| fs | fs | typical | 1.8 | 125 | 12.314 | 17.246 (miss) |
| fs_res_high | fs | high | 1.8 | -40 | 6.397 to 6.398 (miss) | 5.218 to 5.219 (miss) |
| fs_res_high | fs | high | 1.8 | 27 | 7.831 to 7.831 | 7.882 to 7.883 |
| fs_res_high | fs | high | 1.8 | 125 | 10.258 | 14.558 (miss) |
| fs_res_low | fs | low | 1.8 | -40 | 9.455 to 9.456 | 7.786 to 7.787 |
| fs_res_low | fs | low | 1.8 | 27 | 11.648 to 11.649 | 11.720 to 11.721 |
| fs_res_low | fs | low | 1.8 | 125 | 15.362 (miss) | 21.303 (miss) |
| ff_low_supply | ff | typical | 1.62 | -40 | 7.580 to 7.583 | 6.225 to 6.227 (miss) |
| ff_low_supply | ff | typical | 1.62 | 27 | 9.298 to 9.300 | 9.356 to 9.358 |
| ff_low_supply | ff | typical | 1.62 | 125 | 12.204 to 12.205 | 17.030 to 17.032 (miss) |
| ff_low_supply_res_high | ff | high | 1.62 | -40 | 6.354 to 6.356 (miss) | 5.190 to 5.192 (miss) |
| ff_low_supply_res_high | ff | high | 1.62 | 27 | 7.777 to 7.778 | 7.827 to 7.829 |
| ff_low_supply_res_high | ff | high | 1.62 | 125 | 10.183 to 10.184 | 14.404 to 14.405 (miss) |
| ff_low_supply_res_low | ff | low | 1.62 | -40 | 9.363 to 9.366 | 7.723 to 7.725 |
| ff_low_supply_res_low | ff | low | 1.62 | 27 | 11.527 to 11.529 | 11.598 to 11.600 |
| ff_low_supply_res_low | ff | low | 1.62 | 125 | 15.190 to 15.192 (miss) | 20.978 to 20.981 (miss) |

## Every row at the signed-off corners, on both models

Least and greatest over the runs of each row at the five signed-off corners with the typical resistor, each temperature and, for the start-up rows, each supply.

| Row | Limit | Kit's model | Study model | Study model misses at |
|---|---|---|---|---|
| iref | 7 to 13 uA | 7.604 to 12.404 | 6.246 to 17.414 (miss) | ff, 1.98 V, -40 C; ff, 1.98 V, 125 C; fs, 1.8 V, -40 C; fs, 1.8 V, 125 C; sf, 1.8 V, -40 C; sf, 1.8 V, 125 C; ss, 1.62 V, -40 C; ss, 1.62 V, 125 C; tt, 1.8 V, -40 C; tt, 1.8 V, 125 C |
| supply_current | at most 60 uA | 33.966 to 55.660 | 27.974 to 77.817 (miss) | ff, 1.98 V, 125 C; fs, 1.8 V, 125 C; sf, 1.8 V, 125 C; ss, 1.62 V, 125 C; tt, 1.8 V, 125 C |
| line_sensitivity | at most 8 %/V | 0.272 to 0.918 | 0.256 to 0.988 | none |
| zero_state | at least 90 % | 100.000 | 100.000 | none |
| startup_time | at most 20 us | 7.069 to 11.207 | 6.725 to 11.794 | none |
| gmr_spread | -4.89 to 4.89 % | -0.832 to 1.049 | -2.077 to 4.269 | none |

## Under mismatch at tt and 27 C

I1 from the mc bench's replica of n1, and each tap's current over its ratio, over the samples that signoff draws with its fixed seeds.

| Model | Figure | Samples | Mean (uA) | Sigma/mean (%) | Least (uA) | Greatest (uA) |
|---|---|---|---|---|---|---|
| kit | i1_ua | 40 | 9.375 | 1.21 | 9.177 | 9.624 |
| kit | itap_norm_ua | 160 | 9.403 | 2.02 | 8.919 | 9.907 |
| study | i1_ua | 40 | 9.438 | 1.64 | 9.104 | 9.794 |
| study | itap_norm_ua | 160 | 9.477 | 2.48 | 8.809 | 9.953 |
