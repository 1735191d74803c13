* mc bench of gmbias_general: reference current at each tap under mismatch, the taps of one kind against each other, and I1 from a replica of n1

Xdut VDD 0 NBIAS0 NBIAS1 PBIAS0 PBIAS1 gmbias_general
Vdd VDD 0 {vdd}
Vsense_NBIAS0 NBIAS0 load_NBIAS0 0
Xload_NBIAS0_0 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_1 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_2 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_3 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_4 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_5 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_6 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_7 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_8 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_9 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_10 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_11 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_12 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_13 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_14 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_15 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_16 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_17 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_18 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_19 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_20 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_21 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_22 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_23 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_24 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_25 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_26 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_27 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_28 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_29 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_30 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS0_31 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Vsense_NBIAS1 NBIAS1 load_NBIAS1 0
Xload_NBIAS1_0 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_1 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_2 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_3 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_4 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_5 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_6 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_7 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_8 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_9 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_10 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_11 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_12 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_13 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_14 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_15 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_16 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_17 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_18 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_19 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_20 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_21 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_22 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_23 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_24 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_25 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_26 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_27 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_28 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_29 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_30 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xload_NBIAS1_31 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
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
Xreplica_0 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_1 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_2 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_3 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_4 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_5 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_6 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_7 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_8 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_9 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_10 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_11 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_12 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_13 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_14 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_15 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_16 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_17 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_18 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_19 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_20 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_21 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_22 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_23 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_24 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_25 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_26 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_27 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_28 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_29 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_30 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_31 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_32 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_33 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_34 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_35 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_36 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_37 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_38 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_39 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_40 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_41 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_42 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_43 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_44 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_45 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_46 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_47 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_48 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_49 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_50 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_51 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_52 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_53 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_54 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_55 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_56 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_57 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_58 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_59 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_60 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_61 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_62 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xreplica_63 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1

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
.param seed_vbn = {corner_tt * (weight_temp0 * (weight_vdd0 * 0.7085 + weight_vdd1 * 0.70865 + weight_vdd2 * 0.70877) + weight_temp1 * (weight_vdd0 * 0.6788 + weight_vdd1 * 0.6789 + weight_vdd2 * 0.67899) + weight_temp2 * (weight_vdd0 * 0.64809 + weight_vdd1 * 0.64819 + weight_vdd2 * 0.64828)) + corner_ss * (weight_temp0 * (weight_vdd0 * 0.73603 + weight_vdd1 * 0.73619 + weight_vdd2 * 0.73634) + weight_temp1 * (weight_vdd0 * 0.70857 + weight_vdd1 * 0.70868 + weight_vdd2 * 0.70878) + weight_temp2 * (weight_vdd0 * 0.67922 + weight_vdd1 * 0.67934 + weight_vdd2 * 0.67945)) + corner_ff * (weight_temp0 * (weight_vdd0 * 0.68069 + weight_vdd1 * 0.68082 + weight_vdd2 * 0.68093) + weight_temp1 * (weight_vdd0 * 0.64918 + weight_vdd1 * 0.64928 + weight_vdd2 * 0.64936) + weight_temp2 * (weight_vdd0 * 0.61702 + weight_vdd1 * 0.61711 + weight_vdd2 * 0.6172)) + corner_sf * (weight_temp0 * (weight_vdd0 * 0.66237 + weight_vdd1 * 0.66256 + weight_vdd2 * 0.66272) + weight_temp1 * (weight_vdd0 * 0.63276 + weight_vdd1 * 0.63283 + weight_vdd2 * 0.63294) + weight_temp2 * (weight_vdd0 * 0.60146 + weight_vdd1 * 0.60151 + weight_vdd2 * 0.60156)) + corner_fs * (weight_temp0 * (weight_vdd0 * 0.7549 + weight_vdd1 * 0.75501 + weight_vdd2 * 0.75511) + weight_temp1 * (weight_vdd0 * 0.72513 + weight_vdd1 * 0.72522 + weight_vdd2 * 0.7253) + weight_temp2 * (weight_vdd0 * 0.69489 + weight_vdd1 * 0.69498 + weight_vdd2 * 0.69507))}
.param seed_vbp = {corner_tt * (weight_temp0 * (weight_vdd0 * 0.46403 + weight_vdd1 * 0.64393 + weight_vdd2 * 0.82384) + weight_temp1 * (weight_vdd0 * 0.56117 + weight_vdd1 * 0.74111 + weight_vdd2 * 0.92106) + weight_temp2 * (weight_vdd0 * 0.69878 + weight_vdd1 * 0.87871 + weight_vdd2 * 1.05865)) + corner_ss * (weight_temp0 * (weight_vdd0 * 0.45048 + weight_vdd1 * 0.63037 + weight_vdd2 * 0.81028) + weight_temp1 * (weight_vdd0 * 0.54657 + weight_vdd1 * 0.72651 + weight_vdd2 * 0.90646) + weight_temp2 * (weight_vdd0 * 0.68298 + weight_vdd1 * 0.8629 + weight_vdd2 * 1.04283)) + corner_ff * (weight_temp0 * (weight_vdd0 * 0.47759 + weight_vdd1 * 0.65749 + weight_vdd2 * 0.83741) + weight_temp1 * (weight_vdd0 * 0.57564 + weight_vdd1 * 0.75558 + weight_vdd2 * 0.93553) + weight_temp2 * (weight_vdd0 * 0.71444 + weight_vdd1 * 0.89438 + weight_vdd2 * 1.07432)) + corner_sf * (weight_temp0 * (weight_vdd0 * 0.41943 + weight_vdd1 * 0.59932 + weight_vdd2 * 0.77922) + weight_temp1 * (weight_vdd0 * 0.51653 + weight_vdd1 * 0.69649 + weight_vdd2 * 0.87643) + weight_temp2 * (weight_vdd0 * 0.65428 + weight_vdd1 * 0.83423 + weight_vdd2 * 1.0142)) + corner_fs * (weight_temp0 * (weight_vdd0 * 0.50826 + weight_vdd1 * 0.68817 + weight_vdd2 * 0.86809) + weight_temp1 * (weight_vdd0 * 0.60553 + weight_vdd1 * 0.78548 + weight_vdd2 * 0.96543) + weight_temp2 * (weight_vdd0 * 0.74321 + weight_vdd1 * 0.92314 + weight_vdd2 * 1.10309))}
.param seed_vcn = {corner_tt * (weight_temp0 * (weight_vdd0 * 0.83561 + weight_vdd1 * 0.83597 + weight_vdd2 * 0.83627) + weight_temp1 * (weight_vdd0 * 0.8452 + weight_vdd1 * 0.84546 + weight_vdd2 * 0.84569) + weight_temp2 * (weight_vdd0 * 0.87689 + weight_vdd1 * 0.87719 + weight_vdd2 * 0.87745)) + corner_ss * (weight_temp0 * (weight_vdd0 * 0.86874 + weight_vdd1 * 0.86917 + weight_vdd2 * 0.86954) + weight_temp1 * (weight_vdd0 * 0.88291 + weight_vdd1 * 0.8832 + weight_vdd2 * 0.88346) + weight_temp2 * (weight_vdd0 * 0.92175 + weight_vdd1 * 0.92209 + weight_vdd2 * 0.92241)) + corner_ff * (weight_temp0 * (weight_vdd0 * 0.8036 + weight_vdd1 * 0.8039 + weight_vdd2 * 0.80415) + weight_temp1 * (weight_vdd0 * 0.80941 + weight_vdd1 * 0.80965 + weight_vdd2 * 0.80985) + weight_temp2 * (weight_vdd0 * 0.83478 + weight_vdd1 * 0.83504 + weight_vdd2 * 0.83527)) + corner_sf * (weight_temp0 * (weight_vdd0 * 0.79433 + weight_vdd1 * 0.79479 + weight_vdd2 * 0.79518) + weight_temp1 * (weight_vdd0 * 0.80399 + weight_vdd1 * 0.80412 + weight_vdd2 * 0.80433) + weight_temp2 * (weight_vdd0 * 0.83459 + weight_vdd1 * 0.83475 + weight_vdd2 * 0.83488)) + corner_fs * (weight_temp0 * (weight_vdd0 * 0.87716 + weight_vdd1 * 0.87744 + weight_vdd2 * 0.87768) + weight_temp1 * (weight_vdd0 * 0.88694 + weight_vdd1 * 0.88717 + weight_vdd2 * 0.88737) + weight_temp2 * (weight_vdd0 * 0.91952 + weight_vdd1 * 0.9198 + weight_vdd2 * 0.92005))}
.param seed_vcp = {corner_tt * (weight_temp0 * (weight_vdd0 * 0.37457 + weight_vdd1 * 0.55407 + weight_vdd2 * 0.73367) + weight_temp1 * (weight_vdd0 * 0.44773 + weight_vdd1 * 0.62744 + weight_vdd2 * 0.8072) + weight_temp2 * (weight_vdd0 * 0.55311 + weight_vdd1 * 0.73282 + weight_vdd2 * 0.91259)) + corner_ss * (weight_temp0 * (weight_vdd0 * 0.36214 + weight_vdd1 * 0.54159 + weight_vdd2 * 0.72116) + weight_temp1 * (weight_vdd0 * 0.43366 + weight_vdd1 * 0.61336 + weight_vdd2 * 0.79307) + weight_temp2 * (weight_vdd0 * 0.53709 + weight_vdd1 * 0.71667 + weight_vdd2 * 0.89633)) + corner_ff * (weight_temp0 * (weight_vdd0 * 0.38708 + weight_vdd1 * 0.56661 + weight_vdd2 * 0.74624) + weight_temp1 * (weight_vdd0 * 0.46159 + weight_vdd1 * 0.64131 + weight_vdd2 * 0.82108) + weight_temp2 * (weight_vdd0 * 0.56893 + weight_vdd1 * 0.74863 + weight_vdd2 * 0.92839)) + corner_sf * (weight_temp0 * (weight_vdd0 * 0.33366 + weight_vdd1 * 0.51308 + weight_vdd2 * 0.69264) + weight_temp1 * (weight_vdd0 * 0.4063 + weight_vdd1 * 0.58608 + weight_vdd2 * 0.76583) + weight_temp2 * (weight_vdd0 * 0.51134 + weight_vdd1 * 0.69113 + weight_vdd2 * 0.87098)) + corner_fs * (weight_temp0 * (weight_vdd0 * 0.41536 + weight_vdd1 * 0.59489 + weight_vdd2 * 0.77452) + weight_temp1 * (weight_vdd0 * 0.48892 + weight_vdd1 * 0.66864 + weight_vdd2 * 0.84841) + weight_temp2 * (weight_vdd0 * 0.59483 + weight_vdd1 * 0.77455 + weight_vdd2 * 0.95431))}
.param seed_vst = {corner_tt * (weight_temp0 * (weight_vdd0 * 0.00226 + weight_vdd1 * 0.00381 + weight_vdd2 * 0.00577) + weight_temp1 * (weight_vdd0 * 0.00237 + weight_vdd1 * 0.00372 + weight_vdd2 * 0.00535) + weight_temp2 * (weight_vdd0 * 0.00264 + weight_vdd1 * 0.00382 + weight_vdd2 * 0.0052)) + corner_ss * (weight_temp0 * (weight_vdd0 * 0.00181 + weight_vdd1 * 0.00303 + weight_vdd2 * 0.00459) + weight_temp1 * (weight_vdd0 * 0.00187 + weight_vdd1 * 0.00294 + weight_vdd2 * 0.00426) + weight_temp2 * (weight_vdd0 * 0.00208 + weight_vdd1 * 0.00304 + weight_vdd2 * 0.00417)) + corner_ff * (weight_temp0 * (weight_vdd0 * 0.00287 + weight_vdd1 * 0.00485 + weight_vdd2 * 0.00734) + weight_temp1 * (weight_vdd0 * 0.003 + weight_vdd1 * 0.00469 + weight_vdd2 * 0.00671) + weight_temp2 * (weight_vdd0 * 0.00332 + weight_vdd1 * 0.00476 + weight_vdd2 * 0.00644)) + corner_sf * (weight_temp0 * (weight_vdd0 * 0.00234 + weight_vdd1 * 0.00409 + weight_vdd2 * 0.00633) + weight_temp1 * (weight_vdd0 * 0.0024 + weight_vdd1 * 0.00387 + weight_vdd2 * 0.00567) + weight_temp2 * (weight_vdd0 * 0.00263 + weight_vdd1 * 0.00389 + weight_vdd2 * 0.00537)) + corner_fs * (weight_temp0 * (weight_vdd0 * 0.0022 + weight_vdd1 * 0.0036 + weight_vdd2 * 0.00533) + weight_temp1 * (weight_vdd0 * 0.00235 + weight_vdd1 * 0.0036 + weight_vdd2 * 0.00509) + weight_temp2 * (weight_vdd0 * 0.00265 + weight_vdd1 * 0.00377 + weight_vdd2 * 0.00507))}
.ic v(xdut.vbn)={seed_vbn} v(xdut.vbp)={seed_vbp} v(xdut.vcn)={seed_vcn} v(xdut.vcp)={seed_vcp} v(xdut.vst)={seed_vst}

* solver and tolerance as in the dc bench
.option method=gear klu reltol=1e-4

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
save all @m.xreplica_0.msky130_fd_pr__nfet_01v8[id] @m.xreplica_1.msky130_fd_pr__nfet_01v8[id] @m.xreplica_2.msky130_fd_pr__nfet_01v8[id] @m.xreplica_3.msky130_fd_pr__nfet_01v8[id] @m.xreplica_4.msky130_fd_pr__nfet_01v8[id] @m.xreplica_5.msky130_fd_pr__nfet_01v8[id] @m.xreplica_6.msky130_fd_pr__nfet_01v8[id] @m.xreplica_7.msky130_fd_pr__nfet_01v8[id] @m.xreplica_8.msky130_fd_pr__nfet_01v8[id] @m.xreplica_9.msky130_fd_pr__nfet_01v8[id] @m.xreplica_10.msky130_fd_pr__nfet_01v8[id] @m.xreplica_11.msky130_fd_pr__nfet_01v8[id] @m.xreplica_12.msky130_fd_pr__nfet_01v8[id] @m.xreplica_13.msky130_fd_pr__nfet_01v8[id] @m.xreplica_14.msky130_fd_pr__nfet_01v8[id] @m.xreplica_15.msky130_fd_pr__nfet_01v8[id] @m.xreplica_16.msky130_fd_pr__nfet_01v8[id] @m.xreplica_17.msky130_fd_pr__nfet_01v8[id] @m.xreplica_18.msky130_fd_pr__nfet_01v8[id] @m.xreplica_19.msky130_fd_pr__nfet_01v8[id] @m.xreplica_20.msky130_fd_pr__nfet_01v8[id] @m.xreplica_21.msky130_fd_pr__nfet_01v8[id] @m.xreplica_22.msky130_fd_pr__nfet_01v8[id] @m.xreplica_23.msky130_fd_pr__nfet_01v8[id] @m.xreplica_24.msky130_fd_pr__nfet_01v8[id] @m.xreplica_25.msky130_fd_pr__nfet_01v8[id] @m.xreplica_26.msky130_fd_pr__nfet_01v8[id] @m.xreplica_27.msky130_fd_pr__nfet_01v8[id] @m.xreplica_28.msky130_fd_pr__nfet_01v8[id] @m.xreplica_29.msky130_fd_pr__nfet_01v8[id] @m.xreplica_30.msky130_fd_pr__nfet_01v8[id] @m.xreplica_31.msky130_fd_pr__nfet_01v8[id] @m.xreplica_32.msky130_fd_pr__nfet_01v8[id] @m.xreplica_33.msky130_fd_pr__nfet_01v8[id] @m.xreplica_34.msky130_fd_pr__nfet_01v8[id] @m.xreplica_35.msky130_fd_pr__nfet_01v8[id] @m.xreplica_36.msky130_fd_pr__nfet_01v8[id] @m.xreplica_37.msky130_fd_pr__nfet_01v8[id] @m.xreplica_38.msky130_fd_pr__nfet_01v8[id] @m.xreplica_39.msky130_fd_pr__nfet_01v8[id] @m.xreplica_40.msky130_fd_pr__nfet_01v8[id] @m.xreplica_41.msky130_fd_pr__nfet_01v8[id] @m.xreplica_42.msky130_fd_pr__nfet_01v8[id] @m.xreplica_43.msky130_fd_pr__nfet_01v8[id] @m.xreplica_44.msky130_fd_pr__nfet_01v8[id] @m.xreplica_45.msky130_fd_pr__nfet_01v8[id] @m.xreplica_46.msky130_fd_pr__nfet_01v8[id] @m.xreplica_47.msky130_fd_pr__nfet_01v8[id] @m.xreplica_48.msky130_fd_pr__nfet_01v8[id] @m.xreplica_49.msky130_fd_pr__nfet_01v8[id] @m.xreplica_50.msky130_fd_pr__nfet_01v8[id] @m.xreplica_51.msky130_fd_pr__nfet_01v8[id] @m.xreplica_52.msky130_fd_pr__nfet_01v8[id] @m.xreplica_53.msky130_fd_pr__nfet_01v8[id] @m.xreplica_54.msky130_fd_pr__nfet_01v8[id] @m.xreplica_55.msky130_fd_pr__nfet_01v8[id] @m.xreplica_56.msky130_fd_pr__nfet_01v8[id] @m.xreplica_57.msky130_fd_pr__nfet_01v8[id] @m.xreplica_58.msky130_fd_pr__nfet_01v8[id] @m.xreplica_59.msky130_fd_pr__nfet_01v8[id] @m.xreplica_60.msky130_fd_pr__nfet_01v8[id] @m.xreplica_61.msky130_fd_pr__nfet_01v8[id] @m.xreplica_62.msky130_fd_pr__nfet_01v8[id] @m.xreplica_63.msky130_fd_pr__nfet_01v8[id]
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
if run_nbias0 < 1.1443e-06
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
if run_nbias1 < 1.1443e-06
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
if run_pbias0 < 1.1443e-06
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
if run_pbias1 < 1.1443e-06
  echo "void: running state dead at PBIAS1"
  quit 1
end
if abs(run_pbias1 - early_pbias1) > 0.001 * run_pbias1
  echo "void: running state not settled at PBIAS1"
  quit 1
end
set run_pbias1 = "$&run_pbias1"
let itap_nbias0 = run_nbias0 / 0.5 * 1e6
echo "itap_norm_ua = $&itap_nbias0"
let itap_nbias1 = run_nbias1 / 0.5 * 1e6
echo "itap_norm_ua = $&itap_nbias1"
let itap_pbias0 = run_pbias0 / 0.5 * 1e6
echo "itap_norm_ua = $&itap_pbias0"
let itap_pbias1 = run_pbias1 / 0.5 * 1e6
echo "itap_norm_ua = $&itap_pbias1"
let ntap_ratio_nbias1 = itap_nbias0 / itap_nbias1
echo "ntap_ratio = $&ntap_ratio_nbias1"
let ptap_ratio_pbias1 = itap_pbias0 / itap_pbias1
echo "ptap_ratio = $&ptap_ratio_pbias1"
let replica_id_all = @m.xreplica_0.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_1.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_2.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_3.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_4.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_5.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_6.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_7.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_8.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_9.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_10.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_11.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_12.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_13.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_14.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_15.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_16.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_17.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_18.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_19.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_20.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_21.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_22.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_23.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_24.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_25.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_26.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_27.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_28.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_29.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_30.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_31.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_32.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_33.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_34.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_35.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_36.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_37.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_38.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_39.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_40.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_41.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_42.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_43.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_44.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_45.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_46.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_47.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_48.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_49.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_50.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_51.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_52.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_53.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_54.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_55.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_56.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_57.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_58.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_59.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_60.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_61.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_62.msky130_fd_pr__nfet_01v8[id] + @m.xreplica_63.msky130_fd_pr__nfet_01v8[id]
let replica_id = replica_id_all[length(replica_id_all) - 1]
if replica_id < 2.2886e-06
  echo "void: replica_id below 2.2886e-06 A, so the core is dead or the replica off its nets"
  quit 1
end
let i1_ua = replica_id * 1e6
echo "i1_ua = $&i1_ua"
.endc
.end
