* dc bench of gmbias_general: reference current delivered at each tap, divided by its ratio
Xdut VDD 0 NBIAS0 NBIAS1 PBIAS0 PBIAS1 gmbias_general
Vdd VDD 0 {vdd}
Vsense_NBIAS0 NBIAS0 load_NBIAS0 0
Xload_NBIAS0_0 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS0_1 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS0_2 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS0_3 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS0_4 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS0_5 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS0_6 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS0_7 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS0_8 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS0_9 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS0_10 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS0_11 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS0_12 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS0_13 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS0_14 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS0_15 load_NBIAS0 load_NBIAS0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Vsense_NBIAS1 NBIAS1 load_NBIAS1 0
Xload_NBIAS1_0 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS1_1 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS1_2 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS1_3 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS1_4 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS1_5 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS1_6 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS1_7 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS1_8 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS1_9 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS1_10 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS1_11 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS1_12 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS1_13 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS1_14 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xload_NBIAS1_15 load_NBIAS1 load_NBIAS1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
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
.ic v(xdut.vbn)=0.681 v(xdut.vbp)=0.74 v(xdut.vcn)=0.904 v(xdut.vcp)=0.557 v(xdut.vst)=0.024

* KLU is several times faster than the default solver on the extracted block's RC pieces
.option method=gear klu

.control
* running state: held at the seeds for the operating point, then settled with the supply held
tran 50n 20u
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
meas tran early_nbias0 find i(vsense_nbias0) at=15u
if run_nbias0 < 1.25e-06
  echo "void: running state dead at NBIAS0"
  quit 1
end
if abs(run_nbias0 - early_nbias0) > 0.001 * run_nbias0
  echo "void: running state not settled at NBIAS0"
  quit 1
end
set run_nbias0 = "$&run_nbias0"
let run_nbias1 = i(vsense_nbias1)[length(i(vsense_nbias1)) - 1]
meas tran early_nbias1 find i(vsense_nbias1) at=15u
if run_nbias1 < 1.25e-06
  echo "void: running state dead at NBIAS1"
  quit 1
end
if abs(run_nbias1 - early_nbias1) > 0.001 * run_nbias1
  echo "void: running state not settled at NBIAS1"
  quit 1
end
set run_nbias1 = "$&run_nbias1"
let run_pbias0 = i(vsense_pbias0)[length(i(vsense_pbias0)) - 1]
meas tran early_pbias0 find i(vsense_pbias0) at=15u
if run_pbias0 < 1.25e-06
  echo "void: running state dead at PBIAS0"
  quit 1
end
if abs(run_pbias0 - early_pbias0) > 0.001 * run_pbias0
  echo "void: running state not settled at PBIAS0"
  quit 1
end
set run_pbias0 = "$&run_pbias0"
let run_pbias1 = i(vsense_pbias1)[length(i(vsense_pbias1)) - 1]
meas tran early_pbias1 find i(vsense_pbias1) at=15u
if run_pbias1 < 1.25e-06
  echo "void: running state dead at PBIAS1"
  quit 1
end
if abs(run_pbias1 - early_pbias1) > 0.001 * run_pbias1
  echo "void: running state not settled at PBIAS1"
  quit 1
end
set run_pbias1 = "$&run_pbias1"
let iref_nbias0 = run_nbias0 / 0.5 * 1e6
echo "iref_ua = $&iref_nbias0"
let iref_nbias1 = run_nbias1 / 0.5 * 1e6
echo "iref_ua = $&iref_nbias1"
let iref_pbias0 = run_pbias0 / 0.5 * 1e6
echo "iref_ua = $&iref_pbias0"
let iref_pbias1 = run_pbias1 / 0.5 * 1e6
echo "iref_ua = $&iref_pbias1"
.endc
.end
