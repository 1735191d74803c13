# Crossings of the general configuration

Written by `python3 -m kongmbias.crossings build/general/views/design.json --spec designs/general.toml --record designs/general.record.toml --signoff signoff/gmbias_general.toml --folder build/general/crossings --doc doc/crossings.md --values tests/cases/crossings/general.csv --pending signoff/pending --jobs 4` (commit 2f4b897). Do not edit; run it again.

Each figure is the least and greatest over the taps of the block extracted with wire resistance. The kit's model is what ngspice makes of the kit's cards, with the resistor's temperature coefficients dropped. The study model is the same deck with every xhigh_po segment on the wrapper in study/, which restores the card's coefficients. g_mn1*R is taken against its value on the kit's model at tt and 27 C in the same run. Res high and low set the kit's res and cap corners together, and ff_low_supply is the fast corner at the least supply. A figure outside its row is marked (miss).

## Reference current over the resistor's corners

| Corner | Process | Res | Supply (V) | Temp (C) | iref, kit's model (uA) | iref, study model (uA) |
|---|---|---|---|---|---|---|
| tt | tt | typical | 1.8 | -40 | 7.613 to 7.617 | 6.249 to 6.252 (miss) |
| tt | tt | typical | 1.8 | 27 | 9.338 to 9.343 | 9.397 to 9.403 |
| tt | tt | typical | 1.8 | 125 | 12.259 to 12.268 | 17.133 to 17.147 (miss) |
| tt_res_high | tt | high | 1.8 | -40 | 6.378 to 6.381 (miss) | 5.208 to 5.210 (miss) |
| tt_res_high | tt | high | 1.8 | 27 | 7.805 to 7.809 | 7.856 to 7.861 |
| tt_res_high | tt | high | 1.8 | 125 | 10.222 to 10.228 | 14.479 to 14.490 (miss) |
| tt_res_low | tt | low | 1.8 | -40 | 9.409 to 9.415 | 7.757 to 7.761 |
| tt_res_low | tt | low | 1.8 | 27 | 11.585 to 11.593 | 11.657 to 11.665 |
| tt_res_low | tt | low | 1.8 | 125 | 15.274 to 15.285 (miss) | 21.130 to 21.149 (miss) |
| ss | ss | typical | 1.62 | -40 | 7.658 to 7.662 | 6.277 to 6.280 (miss) |
| ss | ss | typical | 1.62 | 27 | 9.404 to 9.409 | 9.464 to 9.469 |
| ss | ss | typical | 1.62 | 125 | 12.356 to 12.364 | 17.322 to 17.335 (miss) |
| ss_res_high | ss | high | 1.62 | -40 | 6.408 to 6.412 (miss) | 5.226 to 5.228 (miss) |
| ss_res_high | ss | high | 1.62 | 27 | 7.850 to 7.854 | 7.902 to 7.906 |
| ss_res_high | ss | high | 1.62 | 125 | 10.288 to 10.294 | 14.615 to 14.625 (miss) |
| ss_res_low | ss | low | 1.62 | -40 | 9.480 to 9.486 | 7.804 to 7.808 |
| ss_res_low | ss | low | 1.62 | 27 | 11.688 to 11.696 | 11.761 to 11.769 |
| ss_res_low | ss | low | 1.62 | 125 | 15.424 to 15.435 (miss) | 21.412 to 21.429 (miss) |
| ff | ff | typical | 1.98 | -40 | 7.576 to 7.581 | 6.227 to 6.230 (miss) |
| ff | ff | typical | 1.98 | 27 | 9.281 to 9.287 | 9.339 to 9.345 |
| ff | ff | typical | 1.98 | 125 | 12.174 to 12.182 | 16.962 to 16.976 (miss) |
| ff_res_high | ff | high | 1.98 | -40 | 6.355 to 6.359 (miss) | 5.196 to 5.198 (miss) |
| ff_res_high | ff | high | 1.98 | 27 | 7.768 to 7.773 | 7.819 to 7.823 |
| ff_res_high | ff | high | 1.98 | 125 | 10.165 to 10.171 | 14.358 to 14.369 (miss) |
| ff_res_low | ff | low | 1.98 | -40 | 9.347 to 9.354 | 7.718 to 7.723 |
| ff_res_low | ff | low | 1.98 | 27 | 11.494 to 11.503 | 11.565 to 11.573 |
| ff_res_low | ff | low | 1.98 | 125 | 15.138 to 15.150 (miss) | 20.871 to 20.890 (miss) |
| sf | sf | typical | 1.8 | -40 | 7.616 to 7.620 | 6.254 to 6.256 (miss) |
| sf | sf | typical | 1.8 | 27 | 9.338 to 9.343 | 9.397 to 9.403 |
| sf | sf | typical | 1.8 | 125 | 12.255 to 12.263 | 17.116 to 17.130 (miss) |
| sf_res_high | sf | high | 1.8 | -40 | 6.383 to 6.386 (miss) | 5.213 to 5.215 (miss) |
| sf_res_high | sf | high | 1.8 | 27 | 7.808 to 7.812 | 7.859 to 7.863 |
| sf_res_high | sf | high | 1.8 | 125 | 10.221 to 10.227 | 14.469 to 14.480 (miss) |
| sf_res_low | sf | low | 1.8 | -40 | 9.409 to 9.415 | 7.759 to 7.764 |
| sf_res_low | sf | low | 1.8 | 27 | 11.581 to 11.589 | 11.653 to 11.661 |
| sf_res_low | sf | low | 1.8 | 125 | 15.262 to 15.273 (miss) | 21.098 to 21.118 (miss) |
| fs | fs | typical | 1.8 | -40 | 7.613 to 7.617 | 6.247 to 6.250 (miss) |
| fs | fs | typical | 1.8 | 27 | 9.340 to 9.346 | 9.400 to 9.406 |
| fs | fs | typical | 1.8 | 125 | 12.267 to 12.275 | 17.155 to 17.169 (miss) |
| fs_res_high | fs | high | 1.8 | -40 | 6.377 to 6.380 (miss) | 5.205 to 5.207 (miss) |
| fs_res_high | fs | high | 1.8 | 27 | 7.806 to 7.810 | 7.857 to 7.861 |
| fs_res_high | fs | high | 1.8 | 125 | 10.226 to 10.232 | 14.493 to 14.504 (miss) |
| fs_res_low | fs | low | 1.8 | -40 | 9.412 to 9.419 | 7.757 to 7.761 |
| fs_res_low | fs | low | 1.8 | 27 | 11.593 to 11.602 | 11.665 to 11.674 |
| fs_res_low | fs | low | 1.8 | 125 | 15.290 to 15.301 (miss) | 21.167 to 21.187 (miss) |
| ff_low_supply | ff | typical | 1.62 | -40 | 7.553 to 7.557 | 6.207 to 6.210 (miss) |
| ff_low_supply | ff | typical | 1.62 | 27 | 9.264 to 9.269 | 9.322 to 9.327 |
| ff_low_supply | ff | typical | 1.62 | 125 | 12.159 to 12.166 | 16.944 to 16.956 (miss) |
| ff_low_supply_res_high | ff | high | 1.62 | -40 | 6.335 to 6.338 (miss) | 5.177 to 5.179 (miss) |
| ff_low_supply_res_high | ff | high | 1.62 | 27 | 7.753 to 7.756 | 7.803 to 7.807 |
| ff_low_supply_res_high | ff | high | 1.62 | 125 | 10.152 to 10.157 | 14.342 to 14.351 (miss) |
| ff_low_supply_res_low | ff | low | 1.62 | -40 | 9.322 to 9.328 | 7.695 to 7.699 |
| ff_low_supply_res_low | ff | low | 1.62 | 27 | 11.475 to 11.482 | 11.546 to 11.553 |
| ff_low_supply_res_low | ff | low | 1.62 | 125 | 15.121 to 15.132 (miss) | 20.849 to 20.866 (miss) |

## Every row at the signed-off corners, on both models

Least and greatest over the runs of each row at the five signed-off corners with the typical resistor, each temperature and, for the start-up rows, each supply.

| Row | Limit | Kit's model | Study model | Study model misses at |
|---|---|---|---|---|
| iref | 7 to 13 uA | 7.576 to 12.364 | 6.227 to 17.335 (miss) | ff, 1.98 V, -40 C; ff, 1.98 V, 125 C; fs, 1.8 V, -40 C; fs, 1.8 V, 125 C; sf, 1.8 V, -40 C; sf, 1.8 V, 125 C; ss, 1.62 V, -40 C; ss, 1.62 V, 125 C; tt, 1.8 V, -40 C; tt, 1.8 V, 125 C |
| supply_current | at most 60 uA | 33.870 to 55.494 | 27.909 to 77.488 (miss) | ff, 1.98 V, 125 C; fs, 1.8 V, 125 C; sf, 1.8 V, 125 C; ss, 1.62 V, 125 C; tt, 1.8 V, 125 C |
| line_sensitivity | at most 8 %/V | 0.265 to 0.907 | 0.249 to 0.977 | none |
| zero_state | at least 90 % | 100.000 | 100.000 | none |
| startup_time | at most 20 us | 7.364 to 11.577 | 6.984 to 12.200 | none |
| gmr_spread | -4.89 to 4.89 % | -0.821 to 1.043 | -2.091 to 4.282 | none |
