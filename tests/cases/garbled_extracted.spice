* gmbias_general, extracted by Magic; the file ends in the middle of a device line, with no .ends
.subckt gmbias_general VDD VSS NBIAS0 NBIAS1 PBIAS0 PBIAS1
X0 xtree_nbias0_mid vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=1
X1 vst VSS VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=20
X2 vd1 vcn vbp VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.
