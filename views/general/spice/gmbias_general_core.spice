* gmbias_general_core of gmbias_general, written by kon-gmbias netlist from design.json; do not edit
.subckt gmbias_general_core VDD VSS vbn vbp vcn vcp vr vd1
Xp1 sp1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8
Xp1_dummy_left VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xp1_dummy_right VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xpc1 vbp vcp sp1 VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8
Xpc1_dummy_left VDD VDD sp1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xpc1_dummy_right VDD VDD sp1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xp2 sp2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4
Xp2_dummy_left VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xp2_dummy_right VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xpc2 vbn vcp sp2 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4
Xpc2_dummy_left VDD VDD sp2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xpc2_dummy_right VDD VDD sp2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xnc1 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=32
Xnc1_dummy_left VSS VSS vd1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
Xnc1_dummy_right VSS VSS vd1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
Xn1 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=32
Xn1_dummy_left VSS VSS vr VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xn1_dummy_right VSS VSS vr VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xnc2 vbn vcn vd2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4
Xnc2_dummy_left VSS VSS vd2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
Xnc2_dummy_right VSS VSS vd2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
Xn2 vd2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4
Xn2_dummy_left VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xn2_dummy_right VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xr_0 vr r_1 VSS sky130_fd_pr__res_xhigh_po w=5 l=4.19
Xr_1 r_1 r_2 VSS sky130_fd_pr__res_xhigh_po w=5 l=4.19
Xr_2 r_2 r_3 VSS sky130_fd_pr__res_xhigh_po w=5 l=4.19
Xr_3 r_3 VSS VSS sky130_fd_pr__res_xhigh_po w=5 l=4.19
Xr_dummy_left VSS VSS VSS sky130_fd_pr__res_xhigh_po w=5 l=4.19
Xr_dummy_right VSS VSS VSS sky130_fd_pr__res_xhigh_po w=5 l=4.19
Xvcn_source vcn_mid vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xvcn_source_cascode vcn vcp vcn_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xvcn_diode vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1
Xvcp_sink vcp_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Xvcp_sink_cascode vcp vcn vcp_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
Xvcp_diode vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1
.ends gmbias_general_core
