v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 0 120 0 {}
L 4 -120 100 120 100 {}
L 4 -120 0 -120 100 {}
L 4 120 0 120 100 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VDD dir=inout}
L 4 -60 -20 -60 0 {}
T {VDD} -70 4 0 0 0.2 0.2 {}
B 5 -62.5 117.5 -57.5 122.5 {name=VSS dir=inout}
L 4 -60 100 -60 120 {}
T {VSS} -70 84 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vbn dir=inout}
L 4 -140 20 -120 20 {}
T {vbn} -115 13 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=vbp dir=inout}
L 4 -140 40 -120 40 {}
T {vbp} -115 33 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=vcp dir=inout}
L 4 -140 60 -120 60 {}
T {vcp} -115 53 0 0 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=NBIAS0 dir=inout}
L 4 140 20 120 20 {}
T {NBIAS0} 115 13 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=NBIAS1 dir=inout}
L 4 140 40 120 40 {}
T {NBIAS1} 115 33 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=PBIAS0 dir=inout}
L 4 140 60 120 60 {}
T {PBIAS0} 115 53 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=PBIAS1 dir=inout}
L 4 140 80 120 80 {}
T {PBIAS1} 115 73 0 1 0.2 0.2 {}
T {@symname} -50 -22 0 0 0.25 0.25 {}
T {@name} -50 105 0 0 0.25 0.25 {}
T {tree and taps} 0 42 0 0 0.25 0.25 {hcenter=true}
