* startup bench of gmbias_general: zero state and start-up time, both against the running state
Xdut VDD 0 NBIAS0 NBIAS1 PBIAS0 PBIAS1 gmbias_general
.param start = 0
Vdd VDD 0 dc {vdd} pwl(0 {start == 2 ? 0 : vdd} 10u {vdd})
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
.ic v(xdut.vbn)={start == 0 ? seed_vbn : start == 1 ? 0 : 0} v(xdut.vbp)={start == 0 ? seed_vbp : start == 1 ? vdd : 0} v(xdut.vcn)={start == 0 ? seed_vcn : start == 1 ? 0 : 0} v(xdut.vcp)={start == 0 ? seed_vcp : start == 1 ? vdd : 0} v(xdut.vst)={start == 0 ? seed_vst : start == 1 ? 0 : 0}

* KLU is several times faster than the default solver on the extracted block's RC pieces. A tighter reltol keeps
* the ramp's Newton steps from landing in the spurious state that the xhigh_po card's voltage term allows.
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

* zero-current state: held off for the operating point, then released with the supply held
alterparam start = 1
reset
tran 50n 40u
if v(xdut.vbn)[length(v(xdut.vbn)) - 1] < -0.1 | v(xdut.vbn)[length(v(xdut.vbn)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vbn outside the supply at the end of the zero-state run"
  quit 1
end
if v(xdut.vbp)[length(v(xdut.vbp)) - 1] < -0.1 | v(xdut.vbp)[length(v(xdut.vbp)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vbp outside the supply at the end of the zero-state run"
  quit 1
end
if v(xdut.vcn)[length(v(xdut.vcn)) - 1] < -0.1 | v(xdut.vcn)[length(v(xdut.vcn)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vcn outside the supply at the end of the zero-state run"
  quit 1
end
if v(xdut.vcp)[length(v(xdut.vcp)) - 1] < -0.1 | v(xdut.vcp)[length(v(xdut.vcp)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vcp outside the supply at the end of the zero-state run"
  quit 1
end
if v(xdut.vr)[length(v(xdut.vr)) - 1] < -0.1 | v(xdut.vr)[length(v(xdut.vr)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vr outside the supply at the end of the zero-state run"
  quit 1
end
if v(xdut.vd1)[length(v(xdut.vd1)) - 1] < -0.1 | v(xdut.vd1)[length(v(xdut.vd1)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vd1 outside the supply at the end of the zero-state run"
  quit 1
end
if v(xdut.vst)[length(v(xdut.vst)) - 1] < -0.1 | v(xdut.vst)[length(v(xdut.vst)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vst outside the supply at the end of the zero-state run"
  quit 1
end
let zero_nbias0 = 100 * i(vsense_nbias0)[length(i(vsense_nbias0)) - 1] / $run_nbias0
echo "zero_state_pct = $&zero_nbias0"
let zero_nbias1 = 100 * i(vsense_nbias1)[length(i(vsense_nbias1)) - 1] / $run_nbias1
echo "zero_state_pct = $&zero_nbias1"
let zero_pbias0 = 100 * i(vsense_pbias0)[length(i(vsense_pbias0)) - 1] / $run_pbias0
echo "zero_state_pct = $&zero_pbias0"
let zero_pbias1 = 100 * i(vsense_pbias1)[length(i(vsense_pbias1)) - 1] / $run_pbias1
echo "zero_state_pct = $&zero_pbias1"

* supply ramp with every node at zero
alterparam start = 2
reset
tran 50n 40u uic
let t90_nbias0 = 40e-6
meas tran t90_nbias0 when i(vsense_nbias0)={0.9 * $run_nbias0} rise=1
let t90_nbias1 = 40e-6
meas tran t90_nbias1 when i(vsense_nbias1)={0.9 * $run_nbias1} rise=1
let t90_pbias0 = 40e-6
meas tran t90_pbias0 when i(vsense_pbias0)={0.9 * $run_pbias0} rise=1
let t90_pbias1 = 40e-6
meas tran t90_pbias1 when i(vsense_pbias1)={0.9 * $run_pbias1} rise=1
if v(xdut.vbn)[length(v(xdut.vbn)) - 1] < -0.1 | v(xdut.vbn)[length(v(xdut.vbn)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vbn outside the supply at the end of the ramp run"
  quit 1
end
if v(xdut.vbp)[length(v(xdut.vbp)) - 1] < -0.1 | v(xdut.vbp)[length(v(xdut.vbp)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vbp outside the supply at the end of the ramp run"
  quit 1
end
if v(xdut.vcn)[length(v(xdut.vcn)) - 1] < -0.1 | v(xdut.vcn)[length(v(xdut.vcn)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vcn outside the supply at the end of the ramp run"
  quit 1
end
if v(xdut.vcp)[length(v(xdut.vcp)) - 1] < -0.1 | v(xdut.vcp)[length(v(xdut.vcp)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vcp outside the supply at the end of the ramp run"
  quit 1
end
if v(xdut.vr)[length(v(xdut.vr)) - 1] < -0.1 | v(xdut.vr)[length(v(xdut.vr)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vr outside the supply at the end of the ramp run"
  quit 1
end
if v(xdut.vd1)[length(v(xdut.vd1)) - 1] < -0.1 | v(xdut.vd1)[length(v(xdut.vd1)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vd1 outside the supply at the end of the ramp run"
  quit 1
end
if v(xdut.vst)[length(v(xdut.vst)) - 1] < -0.1 | v(xdut.vst)[length(v(xdut.vst)) - 1] > v(vdd)[length(v(vdd)) - 1] + 0.1
  echo "void: vst outside the supply at the end of the ramp run"
  quit 1
end
let t90 = 0
if t90_nbias0 > t90
  let t90 = t90_nbias0
end
if t90_nbias1 > t90
  let t90 = t90_nbias1
end
if t90_pbias0 > t90
  let t90 = t90_pbias0
end
if t90_pbias1 > t90
  let t90 = t90_pbias1
end
let t90_us = t90 * 1e6
echo "t90_us = $&t90_us"
.endc
.end
