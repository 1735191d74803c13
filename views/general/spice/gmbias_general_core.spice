* gmbias_general_core of gmbias_general, written by kon-gmbias netlist from design.json; do not edit
.subckt gmbias_general_core VDD VSS vbn vbp vcn vcp vr vd1
Xp1_0 sp1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xp1_1 sp1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xp1_2 sp1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xp1_3 sp1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xp1_4 sp1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xp1_5 sp1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xp1_6 sp1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xp1_7 sp1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xp1_dummy_left VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xp1_dummy_right VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xpc1_0 vbp vcp sp1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xpc1_1 vbp vcp sp1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xpc1_2 vbp vcp sp1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xpc1_3 vbp vcp sp1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xpc1_4 vbp vcp sp1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xpc1_5 vbp vcp sp1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xpc1_6 vbp vcp sp1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xpc1_7 vbp vcp sp1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xpc1_dummy_left VDD VDD sp1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xpc1_dummy_right VDD VDD sp1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xp2_0 sp2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xp2_1 sp2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xp2_2 sp2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xp2_3 sp2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xp2_dummy_left VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xp2_dummy_right VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xpc2_0 vbn vcp sp2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xpc2_1 vbn vcp sp2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xpc2_2 vbn vcp sp2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xpc2_3 vbn vcp sp2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xpc2_dummy_left VDD VDD sp2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xpc2_dummy_right VDD VDD sp2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xnc1_0 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_1 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_2 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_3 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_4 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_5 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_6 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_7 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_8 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_9 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_10 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_11 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_12 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_13 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_14 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_15 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_16 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_17 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_18 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_19 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_20 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_21 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_22 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_23 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_24 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_25 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_26 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_27 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_28 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_29 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_30 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_31 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_32 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_33 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_34 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_35 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_36 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_37 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_38 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_39 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_40 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_41 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_42 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_43 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_44 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_45 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_46 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_47 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_48 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_49 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_50 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_51 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_52 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_53 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_54 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_55 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_56 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_57 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_58 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_59 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_60 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_61 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_62 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_63 vbp vcn vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_dummy_left VSS VSS vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc1_dummy_right VSS VSS vd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_0 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_1 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_2 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_3 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_4 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_5 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_6 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_7 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_8 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_9 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_10 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_11 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_12 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_13 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_14 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_15 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_16 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_17 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_18 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_19 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_20 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_21 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_22 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_23 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_24 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_25 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_26 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_27 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_28 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_29 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_30 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_31 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_32 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_33 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_34 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_35 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_36 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_37 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_38 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_39 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_40 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_41 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_42 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_43 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_44 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_45 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_46 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_47 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_48 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_49 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_50 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_51 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_52 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_53 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_54 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_55 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_56 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_57 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_58 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_59 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_60 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_61 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_62 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_63 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_dummy_left VSS VSS vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn1_dummy_right VSS VSS vr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc2_0 vbn vcn vd2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc2_1 vbn vcn vd2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc2_2 vbn vcn vd2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc2_3 vbn vcn vd2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc2_4 vbn vcn vd2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc2_5 vbn vcn vd2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc2_6 vbn vcn vd2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc2_7 vbn vcn vd2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc2_dummy_left VSS VSS vd2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xnc2_dummy_right VSS VSS vd2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn2_0 vd2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn2_1 vd2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn2_2 vd2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn2_3 vd2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn2_4 vd2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn2_5 vd2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn2_6 vd2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn2_7 vd2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn2_dummy_left VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xn2_dummy_right VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xr_0 vr r_1 VSS sky130_fd_pr__res_xhigh_po w=5 l=4.3
Xr_1 r_1 r_2 VSS sky130_fd_pr__res_xhigh_po w=5 l=4.3
Xr_2 r_2 r_3 VSS sky130_fd_pr__res_xhigh_po w=5 l=4.3
Xr_3 r_3 VSS VSS sky130_fd_pr__res_xhigh_po w=5 l=4.3
Xr_dummy_left VSS VSS VSS sky130_fd_pr__res_xhigh_po w=5 l=4.3
Xr_dummy_right VSS VSS VSS sky130_fd_pr__res_xhigh_po w=5 l=4.3
Xvcn_source_0 vcn_mid vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
Xvcn_source_cascode_0 vcn vcp vcn_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
Xvcn_diode_0 vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1
Xvcp_sink_0 vcp_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xvcp_sink_cascode_0 vcp vcn vcp_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
Xvcp_diode_0 vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1
.ends gmbias_general_core
