v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gmbias_general, written by kon-gmbias schematic from design.json} -200 -220 0 0 0.6 0.6 {}
C {code_shown.sym} -200 300 0 0 {name=includes only_toplevel=true place=header value=".include gmbias_general_core.spice
.include gmbias_general_startup.spice
.include gmbias_general_tree.spice"}
C {iopin.sym} -200 -80 0 1 {name=p1 lab=VDD}
N -200 -80 1040 -80 {}
C {iopin.sym} -200 220 0 1 {name=p2 lab=VSS}
N -200 220 1040 220 {}
C {gmbias_general_core.sym} 500 0 0 0 {name=xcore}
N 440 -20 440 -80 {}
N 440 160 440 220 {}
C {gmbias_general_startup.sym} 0 0 0 0 {name=xstartup}
N -60 -20 -60 -80 {}
N -60 140 -60 220 {}
C {gmbias_general_tree.sym} 1100 0 0 0 {name=xtree}
N 1040 -20 1040 -80 {}
N 1040 120 1040 220 {}
N 640 20 700 20 {}
C {lab_pin.sym} 700 20 0 1 {name=l3 lab=vbn}
N 640 40 700 40 {}
C {lab_pin.sym} 700 40 0 1 {name=l4 lab=vbp}
N 640 60 700 60 {}
C {lab_pin.sym} 700 60 0 1 {name=l5 lab=vcn}
N 640 80 700 80 {}
C {lab_pin.sym} 700 80 0 1 {name=l6 lab=vcp}
N 640 100 700 100 {}
C {lab_pin.sym} 700 100 0 1 {name=l7 lab=vr}
N 640 120 700 120 {}
C {lab_pin.sym} 700 120 0 1 {name=l8 lab=vd1}
N 140 20 200 20 {}
C {lab_pin.sym} 200 20 0 1 {name=l9 lab=vbn}
N 140 40 200 40 {}
C {lab_pin.sym} 200 40 0 1 {name=l10 lab=vbp}
N 140 60 200 60 {}
C {lab_pin.sym} 200 60 0 1 {name=l11 lab=vcn}
N 140 80 200 80 {}
C {lab_pin.sym} 200 80 0 1 {name=l12 lab=vcp}
N 140 100 200 100 {}
C {lab_pin.sym} 200 100 0 1 {name=l13 lab=vst}
N 900 20 960 20 {}
C {lab_pin.sym} 900 20 0 0 {name=l14 lab=vbn}
N 900 40 960 40 {}
C {lab_pin.sym} 900 40 0 0 {name=l15 lab=vbp}
N 900 60 960 60 {}
C {lab_pin.sym} 900 60 0 0 {name=l16 lab=vcp}
N 1240 20 1360 20 {}
C {iopin.sym} 1360 20 0 0 {name=p17 lab=NBIAS0}
N 1240 40 1360 40 {}
C {iopin.sym} 1360 40 0 0 {name=p18 lab=NBIAS1}
N 1240 60 1360 60 {}
C {iopin.sym} 1360 60 0 0 {name=p19 lab=PBIAS0}
N 1240 80 1360 80 {}
C {iopin.sym} 1360 80 0 0 {name=p20 lab=PBIAS1}
L 4 -304.75 -280 1489.5 -280 {}
L 4 1489.5 -280 1489.5 440 {}
L 4 1489.5 440 -304.75 440 {}
L 4 -304.75 440 -304.75 -280 {}
