* gmr bench of gmbias_general: g_mn1*R from a replica of n1 on the labelled nets, and g*R of each nbias receiver

Xdut VDD 0 NBIAS0 NBIAS1 PBIAS0 PBIAS1 gmbias_general
Vdd VDD 0 {vdd}
Vsense_NBIAS0 NBIAS0 load_NBIAS0 0
Xload_NBIAS0_0 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS0_1 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS0_2 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS0_3 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS0_4 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS0_5 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS0_6 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS0_7 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS0_8 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS0_9 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS0_10 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS0_11 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS0_12 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS0_13 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS0_14 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS0_15 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS0_16 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS0_17 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS0_18 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Vsense_NBIAS1 NBIAS1 load_NBIAS1 0
Xload_NBIAS1_0 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS1_1 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS1_2 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS1_3 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS1_4 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS1_5 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS1_6 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS1_7 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS1_8 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS1_9 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS1_10 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS1_11 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS1_12 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS1_13 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS1_14 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS1_15 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS1_16 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS1_17 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xload_NBIAS1_18 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Vsense_PBIAS0 load_PBIAS0 PBIAS0 0
Xload_PBIAS0_0 load_PBIAS0 load_PBIAS0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xload_PBIAS0_1 load_PBIAS0 load_PBIAS0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xload_PBIAS0_2 load_PBIAS0 load_PBIAS0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xload_PBIAS0_3 load_PBIAS0 load_PBIAS0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Vsense_PBIAS1 load_PBIAS1 PBIAS1 0
Xload_PBIAS1_0 load_PBIAS1 load_PBIAS1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xload_PBIAS1_1 load_PBIAS1 load_PBIAS1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xload_PBIAS1_2 load_PBIAS1 load_PBIAS1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xload_PBIAS1_3 load_PBIAS1 load_PBIAS1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1

* replica of n1, finger by finger, held at the voltages of n1's gate, drain and source with its body at ground
Ereplica_drain replica_drain 0 xdut.vd1 0 1
Ereplica_gate replica_gate 0 xdut.vbn 0 1
Ereplica_source replica_source 0 xdut.vr 0 1
Xreplica_0 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_1 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_2 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_3 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_4 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_5 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_6 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_7 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_8 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_9 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_10 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_11 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_12 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_13 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_14 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_15 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_16 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_17 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_18 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_19 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_20 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_21 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_22 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_23 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_24 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_25 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_26 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_27 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_28 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_29 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_30 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_31 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_32 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_33 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_34 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_35 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_36 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
Xreplica_37 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1

* seeds: the engine's operating points, weighted to the run's corner, temperature and supply
.param bench_temp = 27
.param weight_temp0 = {(bench_temp - (27)) * (bench_temp - (125)) / (((-40) - (27)) * ((-40) - (125)))}
.param weight_temp1 = {(bench_temp - (-40)) * (bench_temp - (125)) / (((27) - (-40)) * ((27) - (125)))}
.param weight_temp2 = {(bench_temp - (-40)) * (bench_temp - (27)) / (((125) - (-40)) * ((125) - (27)))}
.param weight_vdd0 = {(vdd - (1.8)) * (vdd - (1.98)) / (((1.62) - (1.8)) * ((1.62) - (1.98)))}
.param weight_vdd1 = {(vdd - (1.62)) * (vdd - (1.98)) / (((1.8) - (1.62)) * ((1.8) - (1.98)))}
.param weight_vdd2 = {(vdd - (1.62)) * (vdd - (1.8)) / (((1.98) - (1.62)) * ((1.98) - (1.8)))}
.param corner_tt = {abs(sw_vth0_sky130_fd_pr__nfet_01v8 - (0)) < 1e-06 ? 1 : 0}
.param corner_ss = {abs(sw_vth0_sky130_fd_pr__nfet_01v8 - (0.015)) < 1e-06 ? 1 : 0}
.param corner_ff = {abs(sw_vth0_sky130_fd_pr__nfet_01v8 - (-0.015)) < 1e-06 ? 1 : 0}
.param corner_sf = {abs(sw_vth0_sky130_fd_pr__nfet_01v8 - (-0.027)) < 1e-06 ? 1 : 0}
.param corner_fs = {abs(sw_vth0_sky130_fd_pr__nfet_01v8 - (0.027)) < 1e-06 ? 1 : 0}
Vseed_corner seed_corner 0 {1 * corner_tt + 2 * corner_ss + 3 * corner_ff + 4 * corner_sf + 5 * corner_fs}
.param seed_vbn = {corner_tt * (weight_temp0 * (weight_vdd0 * 0.68347 + weight_vdd1 * 0.6835 + weight_vdd2 * 0.68353) + weight_temp1 * (weight_vdd0 * 0.65778 + weight_vdd1 * 0.65783 + weight_vdd2 * 0.65786) + weight_temp2 * (weight_vdd0 * 0.63256 + weight_vdd1 * 0.63259 + weight_vdd2 * 0.63261)) + corner_ss * (weight_temp0 * (weight_vdd0 * 0.70163 + weight_vdd1 * 0.70167 + weight_vdd2 * 0.70172) + weight_temp1 * (weight_vdd0 * 0.67662 + weight_vdd1 * 0.67666 + weight_vdd2 * 0.67669) + weight_temp2 * (weight_vdd0 * 0.65261 + weight_vdd1 * 0.65263 + weight_vdd2 * 0.65266)) + corner_ff * (weight_temp0 * (weight_vdd0 * 0.66491 + weight_vdd1 * 0.66495 + weight_vdd2 * 0.66499) + weight_temp1 * (weight_vdd0 * 0.63895 + weight_vdd1 * 0.639 + weight_vdd2 * 0.63903) + weight_temp2 * (weight_vdd0 * 0.61303 + weight_vdd1 * 0.61306 + weight_vdd2 * 0.61308)) + corner_sf * (weight_temp0 * (weight_vdd0 * 0.65347 + weight_vdd1 * 0.65352 + weight_vdd2 * 0.65356) + weight_temp1 * (weight_vdd0 * 0.62786 + weight_vdd1 * 0.62791 + weight_vdd2 * 0.62795) + weight_temp2 * (weight_vdd0 * 0.60258 + weight_vdd1 * 0.60261 + weight_vdd2 * 0.60264)) + corner_fs * (weight_temp0 * (weight_vdd0 * 0.71334 + weight_vdd1 * 0.71336 + weight_vdd2 * 0.71338) + weight_temp1 * (weight_vdd0 * 0.68782 + weight_vdd1 * 0.68785 + weight_vdd2 * 0.68788) + weight_temp2 * (weight_vdd0 * 0.66266 + weight_vdd1 * 0.66268 + weight_vdd2 * 0.6627))}
.param seed_vbp = {corner_tt * (weight_temp0 * (weight_vdd0 * 0.441 + weight_vdd1 * 0.62098 + weight_vdd2 * 0.80096) + weight_temp1 * (weight_vdd0 * 0.53519 + weight_vdd1 * 0.71516 + weight_vdd2 * 0.89513) + weight_temp2 * (weight_vdd0 * 0.66988 + weight_vdd1 * 0.84986 + weight_vdd2 * 1.02984)) + corner_ss * (weight_temp0 * (weight_vdd0 * 0.42974 + weight_vdd1 * 0.60971 + weight_vdd2 * 0.78967) + weight_temp1 * (weight_vdd0 * 0.52333 + weight_vdd1 * 0.7033 + weight_vdd2 * 0.88328) + weight_temp2 * (weight_vdd0 * 0.65714 + weight_vdd1 * 0.83712 + weight_vdd2 * 1.0171)) + corner_ff * (weight_temp0 * (weight_vdd0 * 0.45254 + weight_vdd1 * 0.6325 + weight_vdd2 * 0.81248) + weight_temp1 * (weight_vdd0 * 0.54709 + weight_vdd1 * 0.72705 + weight_vdd2 * 0.90702) + weight_temp2 * (weight_vdd0 * 0.68237 + weight_vdd1 * 0.86234 + weight_vdd2 * 1.04232)) + corner_sf * (weight_temp0 * (weight_vdd0 * 0.40194 + weight_vdd1 * 0.5819 + weight_vdd2 * 0.76187) + weight_temp1 * (weight_vdd0 * 0.49589 + weight_vdd1 * 0.67585 + weight_vdd2 * 0.85582) + weight_temp2 * (weight_vdd0 * 0.63021 + weight_vdd1 * 0.81018 + weight_vdd2 * 0.99016)) + corner_fs * (weight_temp0 * (weight_vdd0 * 0.48008 + weight_vdd1 * 0.66007 + weight_vdd2 * 0.84006) + weight_temp1 * (weight_vdd0 * 0.5744 + weight_vdd1 * 0.75438 + weight_vdd2 * 0.93435) + weight_temp2 * (weight_vdd0 * 0.70948 + weight_vdd1 * 0.88946 + weight_vdd2 * 1.06945))}
.param seed_vcn = {corner_tt * (weight_temp0 * (weight_vdd0 * 0.83462 + weight_vdd1 * 0.83469 + weight_vdd2 * 0.83476) + weight_temp1 * (weight_vdd0 * 0.8486 + weight_vdd1 * 0.8487 + weight_vdd2 * 0.84879) + weight_temp2 * (weight_vdd0 * 0.88888 + weight_vdd1 * 0.88895 + weight_vdd2 * 0.88901)) + corner_ss * (weight_temp0 * (weight_vdd0 * 0.86812 + weight_vdd1 * 0.86822 + weight_vdd2 * 0.86833) + weight_temp1 * (weight_vdd0 * 0.88599 + weight_vdd1 * 0.88609 + weight_vdd2 * 0.88617) + weight_temp2 * (weight_vdd0 * 0.93309 + weight_vdd1 * 0.93316 + weight_vdd2 * 0.93323)) + corner_ff * (weight_temp0 * (weight_vdd0 * 0.80178 + weight_vdd1 * 0.80188 + weight_vdd2 * 0.80195) + weight_temp1 * (weight_vdd0 * 0.81278 + weight_vdd1 * 0.81289 + weight_vdd2 * 0.81298) + weight_temp2 * (weight_vdd0 * 0.84757 + weight_vdd1 * 0.84764 + weight_vdd2 * 0.84769)) + corner_sf * (weight_temp0 * (weight_vdd0 * 0.79348 + weight_vdd1 * 0.7936 + weight_vdd2 * 0.7937) + weight_temp1 * (weight_vdd0 * 0.80722 + weight_vdd1 * 0.80732 + weight_vdd2 * 0.80743) + weight_temp2 * (weight_vdd0 * 0.84667 + weight_vdd1 * 0.84676 + weight_vdd2 * 0.84684)) + corner_fs * (weight_temp0 * (weight_vdd0 * 0.87568 + weight_vdd1 * 0.87572 + weight_vdd2 * 0.87576) + weight_temp1 * (weight_vdd0 * 0.89026 + weight_vdd1 * 0.89034 + weight_vdd2 * 0.89041) + weight_temp2 * (weight_vdd0 * 0.93133 + weight_vdd1 * 0.93138 + weight_vdd2 * 0.93142))}
.param seed_vcp = {corner_tt * (weight_temp0 * (weight_vdd0 * 0.38277 + weight_vdd1 * 0.56273 + weight_vdd2 * 0.74269) + weight_temp1 * (weight_vdd0 * 0.46118 + weight_vdd1 * 0.64111 + weight_vdd2 * 0.82105) + weight_temp2 * (weight_vdd0 * 0.57325 + weight_vdd1 * 0.7532 + weight_vdd2 * 0.93316)) + corner_ss * (weight_temp0 * (weight_vdd0 * 0.37129 + weight_vdd1 * 0.55118 + weight_vdd2 * 0.73108) + weight_temp1 * (weight_vdd0 * 0.44889 + weight_vdd1 * 0.6288 + weight_vdd2 * 0.80872) + weight_temp2 * (weight_vdd0 * 0.55974 + weight_vdd1 * 0.73971 + weight_vdd2 * 0.91969)) + corner_ff * (weight_temp0 * (weight_vdd0 * 0.39474 + weight_vdd1 * 0.57466 + weight_vdd2 * 0.75459) + weight_temp1 * (weight_vdd0 * 0.47356 + weight_vdd1 * 0.65346 + weight_vdd2 * 0.83338) + weight_temp2 * (weight_vdd0 * 0.5864 + weight_vdd1 * 0.76633 + weight_vdd2 * 0.94627)) + corner_sf * (weight_temp0 * (weight_vdd0 * 0.34377 + weight_vdd1 * 0.52369 + weight_vdd2 * 0.70362) + weight_temp1 * (weight_vdd0 * 0.42184 + weight_vdd1 * 0.60174 + weight_vdd2 * 0.78167) + weight_temp2 * (weight_vdd0 * 0.53335 + weight_vdd1 * 0.71328 + weight_vdd2 * 0.89322)) + corner_fs * (weight_temp0 * (weight_vdd0 * 0.42194 + weight_vdd1 * 0.60187 + weight_vdd2 * 0.78181) + weight_temp1 * (weight_vdd0 * 0.50043 + weight_vdd1 * 0.68038 + weight_vdd2 * 0.86031) + weight_temp2 * (weight_vdd0 * 0.61307 + weight_vdd1 * 0.79303 + weight_vdd2 * 0.97301))}
.param seed_vst = {corner_tt * (weight_temp0 * (weight_vdd0 * 0.00323 + weight_vdd1 * 0.00545 + weight_vdd2 * 0.00826) + weight_temp1 * (weight_vdd0 * 0.00297 + weight_vdd1 * 0.00465 + weight_vdd2 * 0.0067) + weight_temp2 * (weight_vdd0 * 0.00295 + weight_vdd1 * 0.00428 + weight_vdd2 * 0.00582)) + corner_ss * (weight_temp0 * (weight_vdd0 * 0.00289 + weight_vdd1 * 0.00486 + weight_vdd2 * 0.00737) + weight_temp1 * (weight_vdd0 * 0.0026 + weight_vdd1 * 0.00409 + weight_vdd2 * 0.00592) + weight_temp2 * (weight_vdd0 * 0.00252 + weight_vdd1 * 0.00369 + weight_vdd2 * 0.00506)) + corner_ff * (weight_temp0 * (weight_vdd0 * 0.00363 + weight_vdd1 * 0.00615 + weight_vdd2 * 0.00931) + weight_temp1 * (weight_vdd0 * 0.00336 + weight_vdd1 * 0.00525 + weight_vdd2 * 0.00752) + weight_temp2 * (weight_vdd0 * 0.00339 + weight_vdd1 * 0.00488 + weight_vdd2 * 0.0066)) + corner_sf * (weight_temp0 * (weight_vdd0 * 0.00267 + weight_vdd1 * 0.00468 + weight_vdd2 * 0.00726) + weight_temp1 * (weight_vdd0 * 0.00252 + weight_vdd1 * 0.00407 + weight_vdd2 * 0.00598) + weight_temp2 * (weight_vdd0 * 0.00259 + weight_vdd1 * 0.00382 + weight_vdd2 * 0.00528)) + corner_fs * (weight_temp0 * (weight_vdd0 * 0.00388 + weight_vdd1 * 0.00633 + weight_vdd2 * 0.0094) + weight_temp1 * (weight_vdd0 * 0.00345 + weight_vdd1 * 0.00528 + weight_vdd2 * 0.00749) + weight_temp2 * (weight_vdd0 * 0.00334 + weight_vdd1 * 0.00476 + weight_vdd2 * 0.00641))}
.ic v(xdut.vbn)={seed_vbn} v(xdut.vbp)={seed_vbp} v(xdut.vcn)={seed_vcn} v(xdut.vcp)={seed_vcp} v(xdut.vst)={seed_vst}

* solver as in the dc bench, with a reltol that keeps the solver's error far inside the 0.1 % band of the record
.option method=gear klu reltol=1e-6

.control
let corner_place = @vseed_corner[dc]
if corner_place < 0.5
  echo "void: sw_vth0_sky130_fd_pr__nfet_01v8 of the models matches no corner of sky130 (tt, ss, ff, sf, fs), so the run has no seeds"
  quit 1
end

* running state: held at the seeds of the run's condition, then settled with the supply held
if $?temp
  alterparam bench_temp = $temp
end
reset
* ngspice keeps an @m vector only when it is saved before the run
save all @m.xreplica_0.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_1.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_2.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_3.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_4.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_5.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_6.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_7.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_8.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_9.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_10.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_11.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_12.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_13.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_14.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_15.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_16.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_17.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_18.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_19.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_20.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_21.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_22.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_23.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_24.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_25.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_26.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_27.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_28.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_29.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_30.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_31.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_32.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_33.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_34.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_35.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_36.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_37.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_0.msky130_fd_pr__nfet_01v8[id] @m.xreplica_1.msky130_fd_pr__nfet_01v8[id] @m.xreplica_2.msky130_fd_pr__nfet_01v8[id] @m.xreplica_3.msky130_fd_pr__nfet_01v8[id] @m.xreplica_4.msky130_fd_pr__nfet_01v8[id] @m.xreplica_5.msky130_fd_pr__nfet_01v8[id] @m.xreplica_6.msky130_fd_pr__nfet_01v8[id] @m.xreplica_7.msky130_fd_pr__nfet_01v8[id] @m.xreplica_8.msky130_fd_pr__nfet_01v8[id] @m.xreplica_9.msky130_fd_pr__nfet_01v8[id] @m.xreplica_10.msky130_fd_pr__nfet_01v8[id] @m.xreplica_11.msky130_fd_pr__nfet_01v8[id] @m.xreplica_12.msky130_fd_pr__nfet_01v8[id] @m.xreplica_13.msky130_fd_pr__nfet_01v8[id] @m.xreplica_14.msky130_fd_pr__nfet_01v8[id] @m.xreplica_15.msky130_fd_pr__nfet_01v8[id] @m.xreplica_16.msky130_fd_pr__nfet_01v8[id] @m.xreplica_17.msky130_fd_pr__nfet_01v8[id] @m.xreplica_18.msky130_fd_pr__nfet_01v8[id] @m.xreplica_19.msky130_fd_pr__nfet_01v8[id] @m.xreplica_20.msky130_fd_pr__nfet_01v8[id] @m.xreplica_21.msky130_fd_pr__nfet_01v8[id] @m.xreplica_22.msky130_fd_pr__nfet_01v8[id] @m.xreplica_23.msky130_fd_pr__nfet_01v8[id] @m.xreplica_24.msky130_fd_pr__nfet_01v8[id] @m.xreplica_25.msky130_fd_pr__nfet_01v8[id] @m.xreplica_26.msky130_fd_pr__nfet_01v8[id] @m.xreplica_27.msky130_fd_pr__nfet_01v8[id] @m.xreplica_28.msky130_fd_pr__nfet_01v8[id] @m.xreplica_29.msky130_fd_pr__nfet_01v8[id] @m.xreplica_30.msky130_fd_pr__nfet_01v8[id] @m.xreplica_31.msky130_fd_pr__nfet_01v8[id] @m.xreplica_32.msky130_fd_pr__nfet_01v8[id] @m.xreplica_33.msky130_fd_pr__nfet_01v8[id] @m.xreplica_34.msky130_fd_pr__nfet_01v8[id] @m.xreplica_35.msky130_fd_pr__nfet_01v8[id] @m.xreplica_36.msky130_fd_pr__nfet_01v8[id] @m.xreplica_37.msky130_fd_pr__nfet_01v8[id] @m.xload_nbias0_0.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias0_1.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias0_2.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias0_3.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias0_4.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias0_5.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias0_6.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias0_7.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias0_8.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias0_9.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias0_10.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias0_11.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias0_12.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias0_13.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias0_14.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias0_15.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias0_16.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias0_17.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias0_18.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_0.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_1.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_2.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_3.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_4.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_5.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_6.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_7.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_8.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_9.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_10.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_11.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_12.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_13.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_14.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_15.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_16.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_17.msky130_fd_pr__nfet_01v8[gm] @m.xload_nbias1_18.msky130_fd_pr__nfet_01v8[gm]
tran 50n 2u
if v(xdut.vbn)[length(v(xdut.vbn)) - 1] < -0.1 | v(xdut.vbn)[length(v(xdut.vbn)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vbn outside the supply at the end of the running run"
  quit 1
end
if v(xdut.vbp)[length(v(xdut.vbp)) - 1] < -0.1 | v(xdut.vbp)[length(v(xdut.vbp)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vbp outside the supply at the end of the running run"
  quit 1
end
if v(xdut.vcn)[length(v(xdut.vcn)) - 1] < -0.1 | v(xdut.vcn)[length(v(xdut.vcn)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vcn outside the supply at the end of the running run"
  quit 1
end
if v(xdut.vcp)[length(v(xdut.vcp)) - 1] < -0.1 | v(xdut.vcp)[length(v(xdut.vcp)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vcp outside the supply at the end of the running run"
  quit 1
end
if v(xdut.vr)[length(v(xdut.vr)) - 1] < -0.1 | v(xdut.vr)[length(v(xdut.vr)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vr outside the supply at the end of the running run"
  quit 1
end
if v(xdut.vd1)[length(v(xdut.vd1)) - 1] < -0.1 | v(xdut.vd1)[length(v(xdut.vd1)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vd1 outside the supply at the end of the running run"
  quit 1
end
if v(xdut.vst)[length(v(xdut.vst)) - 1] < -0.1 | v(xdut.vst)[length(v(xdut.vst)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vst outside the supply at the end of the running run"
  quit 1
end
let run_nbias0 = i(vsense_nbias0)[length(i(vsense_nbias0)) - 1]
meas tran early_nbias0 find i(vsense_nbias0) at=1.5u
if run_nbias0 < 1.16721e-06
  echo "void: running state dead at NBIAS0"
  quit 1
end
if abs(run_nbias0 - early_nbias0) > 0.001 * run_nbias0
  echo "void: running state not settled at NBIAS0"
  quit 1
end
set run_nbias0 = "$&run_nbias0"
let run_nbias1 = i(vsense_nbias1)[length(i(vsense_nbias1)) - 1]
meas tran early_nbias1 find i(vsense_nbias1) at=1.5u
if run_nbias1 < 1.16721e-06
  echo "void: running state dead at NBIAS1"
  quit 1
end
if abs(run_nbias1 - early_nbias1) > 0.001 * run_nbias1
  echo "void: running state not settled at NBIAS1"
  quit 1
end
set run_nbias1 = "$&run_nbias1"
let run_pbias0 = i(vsense_pbias0)[length(i(vsense_pbias0)) - 1]
meas tran early_pbias0 find i(vsense_pbias0) at=1.5u
if run_pbias0 < 1.16721e-06
  echo "void: running state dead at PBIAS0"
  quit 1
end
if abs(run_pbias0 - early_pbias0) > 0.001 * run_pbias0
  echo "void: running state not settled at PBIAS0"
  quit 1
end
set run_pbias0 = "$&run_pbias0"
let run_pbias1 = i(vsense_pbias1)[length(i(vsense_pbias1)) - 1]
meas tran early_pbias1 find i(vsense_pbias1) at=1.5u
if run_pbias1 < 1.16721e-06
  echo "void: running state dead at PBIAS1"
  quit 1
end
if abs(run_pbias1 - early_pbias1) > 0.001 * run_pbias1
  echo "void: running state not settled at PBIAS1"
  quit 1
end
set run_pbias1 = "$&run_pbias1"
let replica_gm_all = @m.xreplica_0.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_1.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_2.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_3.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_4.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_5.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_6.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_7.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_8.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_9.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_10.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_11.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_12.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_13.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_14.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_15.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_16.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_17.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_18.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_19.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_20.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_21.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_22.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_23.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_24.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_25.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_26.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_27.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_28.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_29.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_30.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_31.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_32.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_33.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_34.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_35.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_36.msky130_fd_pr__nfet_01v8[gm] + @m.xreplica_37.msky130_fd_pr__nfet_01v8[gm]
let replica_gm = replica_gm_all[length(replica_gm_all) - 1]
let replica_id_all = @m.xreplica_0.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_1.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_2.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_3.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_4.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_5.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_6.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_7.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_8.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_9.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_10.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_11.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_12.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_13.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_14.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_15.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_16.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_17.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_18.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_19.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_20.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_21.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_22.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_23.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_24.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_25.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_26.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_27.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_28.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_29.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_30.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_31.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_32.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_33.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_34.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_35.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_36.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_37.msky130_fd_pr__nfet_01v8[id]
let replica_id = replica_id_all[length(replica_id_all) - 1]
if replica_id < 2.33442e-06
  echo "void: replica_id below 2.33442e-06 A, so the core is dead or the replica off its nets"
  quit 1
end
let vr_end = v(xdut.vr)[length(v(xdut.vr)) - 1]
let gmr = replica_gm / replica_id * vr_end
let i1_ua = replica_id * 1e6
echo "gmr = $&gmr"
echo "i1_ua = $&i1_ua"
let gmr_dev_pct = 100 * (gmr / 1.0606 - 1)
echo "gmr_dev_pct = $&gmr_dev_pct"
let receiver_gm_nbias0_all = @m.xload_nbias0_0.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias0_1.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias0_2.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias0_3.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias0_4.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias0_5.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias0_6.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias0_7.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias0_8.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias0_9.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias0_10.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias0_11.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias0_12.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias0_13.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias0_14.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias0_15.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias0_16.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias0_17.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias0_18.msky130_fd_pr__nfet_01v8[gm]
let receiver_gm_nbias0 = receiver_gm_nbias0_all[length(receiver_gm_nbias0_all) - 1]
let receiver_gmr_nbias0 = receiver_gm_nbias0 * vr_end / replica_id / 0.5
echo "receiver_gmr = $&receiver_gmr_nbias0"
let receiver_gm_nbias1_all = @m.xload_nbias1_0.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias1_1.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias1_2.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias1_3.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias1_4.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias1_5.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias1_6.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias1_7.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias1_8.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias1_9.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias1_10.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias1_11.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias1_12.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias1_13.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias1_14.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias1_15.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias1_16.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias1_17.msky130_fd_pr__nfet_01v8[gm] + @m.xload_nbias1_18.msky130_fd_pr__nfet_01v8[gm]
let receiver_gm_nbias1 = receiver_gm_nbias1_all[length(receiver_gm_nbias1_all) - 1]
let receiver_gmr_nbias1 = receiver_gm_nbias1 * vr_end / replica_id / 0.5
echo "receiver_gmr = $&receiver_gmr_nbias1"
.endc
.end
