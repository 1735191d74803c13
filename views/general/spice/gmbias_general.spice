* gmbias_general of gmbias_general, written by kon-gmbias netlist from design.json; do not edit
.include gmbias_general_core.spice
.include gmbias_general_startup.spice
.include gmbias_general_tree.spice
.subckt gmbias_general VDD VSS NBIAS0 NBIAS1 PBIAS0 PBIAS1
Xcore VDD VSS vbn vbp vcn vcp vr vd1 gmbias_general_core
Xstartup VDD VSS vbn vbp vcn vcp vst gmbias_general_startup
Xtree VDD VSS vbn vbp vcn vcp NBIAS0 NBIAS1 PBIAS0 PBIAS1 gmbias_general_tree
.ends gmbias_general
