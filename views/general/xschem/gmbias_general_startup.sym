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
L 4 -120 120 120 120 {}
L 4 -120 0 -120 120 {}
L 4 120 0 120 120 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VDD dir=inout}
L 4 -60 -20 -60 0 {}
T {VDD} -70 4 0 0 0.2 0.2 {}
B 5 -62.5 137.5 -57.5 142.5 {name=VSS dir=inout}
L 4 -60 120 -60 140 {}
T {VSS} -70 104 0 0 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=vbn dir=inout}
L 4 140 20 120 20 {}
T {vbn} 115 13 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=vbp dir=inout}
L 4 140 40 120 40 {}
T {vbp} 115 33 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=vcn dir=inout}
L 4 140 60 120 60 {}
T {vcn} 115 53 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=vcp dir=inout}
L 4 140 80 120 80 {}
T {vcp} 115 73 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=vst dir=inout}
L 4 140 100 120 100 {}
T {vst} 115 93 0 1 0.2 0.2 {}
T {@symname} -50 -22 0 0 0.25 0.25 {}
T {@name} -50 125 0 0 0.25 0.25 {}
T {start-up} 0 52 0 0 0.25 0.25 {hcenter=true}
