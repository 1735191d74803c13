* gmbias_general_tree of gmbias_general, written by kon-gmbias netlist from design.json; do not edit
.subckt gmbias_general_tree VDD VSS vbn vbp vcn vcp NBIAS0 NBIAS1 PBIAS0 PBIAS1
XNBIAS0_mirror_0 nbias0_mid vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
XNBIAS0_mirror_1 nbias0_mid vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
XNBIAS0_mirror_2 nbias0_mid vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
XNBIAS0_mirror_3 nbias0_mid vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
XNBIAS0_mirror_dummy_left VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
XNBIAS0_mirror_dummy_right VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
XNBIAS0_cascode_0 NBIAS0 vcp nbias0_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
XNBIAS0_cascode_1 NBIAS0 vcp nbias0_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
XNBIAS0_cascode_2 NBIAS0 vcp nbias0_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
XNBIAS0_cascode_3 NBIAS0 vcp nbias0_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
XNBIAS0_cascode_dummy_left VDD VDD nbias0_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
XNBIAS0_cascode_dummy_right VDD VDD nbias0_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
XNBIAS1_mirror_0 nbias1_mid vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
XNBIAS1_mirror_1 nbias1_mid vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
XNBIAS1_mirror_2 nbias1_mid vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
XNBIAS1_mirror_3 nbias1_mid vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
XNBIAS1_mirror_dummy_left VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
XNBIAS1_mirror_dummy_right VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
XNBIAS1_cascode_0 NBIAS1 vcp nbias1_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
XNBIAS1_cascode_1 NBIAS1 vcp nbias1_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
XNBIAS1_cascode_2 NBIAS1 vcp nbias1_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
XNBIAS1_cascode_3 NBIAS1 vcp nbias1_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
XNBIAS1_cascode_dummy_left VDD VDD nbias1_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
XNBIAS1_cascode_dummy_right VDD VDD nbias1_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
XPBIAS0_mirror_0 pbias0_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_mirror_1 pbias0_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_mirror_2 pbias0_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_mirror_3 pbias0_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_mirror_4 pbias0_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_mirror_5 pbias0_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_mirror_6 pbias0_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_mirror_7 pbias0_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_mirror_dummy_left VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_mirror_dummy_right VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_cascode_0 PBIAS0 vcn pbias0_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_cascode_1 PBIAS0 vcn pbias0_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_cascode_2 PBIAS0 vcn pbias0_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_cascode_3 PBIAS0 vcn pbias0_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_cascode_4 PBIAS0 vcn pbias0_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_cascode_5 PBIAS0 vcn pbias0_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_cascode_6 PBIAS0 vcn pbias0_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_cascode_7 PBIAS0 vcn pbias0_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_cascode_dummy_left VSS VSS pbias0_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS0_cascode_dummy_right VSS VSS pbias0_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_mirror_0 pbias1_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_mirror_1 pbias1_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_mirror_2 pbias1_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_mirror_3 pbias1_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_mirror_4 pbias1_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_mirror_5 pbias1_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_mirror_6 pbias1_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_mirror_7 pbias1_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_mirror_dummy_left VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_mirror_dummy_right VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_cascode_0 PBIAS1 vcn pbias1_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_cascode_1 PBIAS1 vcn pbias1_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_cascode_2 PBIAS1 vcn pbias1_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_cascode_3 PBIAS1 vcn pbias1_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_cascode_4 PBIAS1 vcn pbias1_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_cascode_5 PBIAS1 vcn pbias1_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_cascode_6 PBIAS1 vcn pbias1_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_cascode_7 PBIAS1 vcn pbias1_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_cascode_dummy_left VSS VSS pbias1_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
XPBIAS1_cascode_dummy_right VSS VSS pbias1_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
.ends gmbias_general_tree
