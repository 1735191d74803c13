* gmbias_general_startup of gmbias_general, written by kon-gmbias netlist from design.json; do not edit
.subckt gmbias_general_startup VDD VSS vbn vbp vcn vcp vst
Xstartup_pullup_0 vst VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1
Xstartup_kill_vcn_0 vst vcn vst_kill VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
Xstartup_kill_vcn_1 vst vcn vst_kill VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
Xstartup_kill_0 vst_kill vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
Xstartup_kill_1 vst_kill vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
Xstartup_injector_vbp_0 vbp vst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
Xstartup_injector_vcp_0 vcp vst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
.ends gmbias_general_startup
