v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gmbias_general_startup, written by kon-gmbias schematic from design.json} 120 -220 0 0 0.6 0.6 {}
C {iopin.sym} 0 -220 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -140 0 0 {name=p3 lab=vbn}
C {iopin.sym} 0 -100 0 0 {name=p4 lab=vbp}
C {iopin.sym} 0 -60 0 0 {name=p5 lab=vcn}
C {iopin.sym} 0 -20 0 0 {name=p6 lab=vcp}
C {iopin.sym} 0 20 0 0 {name=p7 lab=vst}
T {pull-up of vst} 220 -80 0 0 0.45 0.45 {}
T {startup_pullup: 1 finger of 0.5 / 20 um} 220 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 70 0 0 {name=startup_pullup_0 model=pfet_01v8 W=0.5 L=20 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 340 40 420 40 {}
N 340 100 420 100 {}
N 380 70 380 130 {}
N 340 130 380 130 {}
C {lab_pin.sym} 340 40 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 340 100 0 0 {name=l9 lab=vst}
C {lab_pin.sym} 340 130 0 0 {name=l10 lab=VSS}
T {kill pair, on once the core runs} 721.25 -80 0 0 0.45 0.45 {}
T {startup_kill_vcn: 2 fingers of 4 / 0.5 um} 721.25 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 901.25 70 0 0 {name=startup_kill_vcn_0 model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 961.25 70 0 0 {name=startup_kill_vcn_1 model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 841.25 40 921.25 40 {}
N 921.25 40 981.25 40 {}
N 841.25 100 921.25 100 {}
N 921.25 100 981.25 100 {}
N 881.25 70 881.25 130 {}
N 941.25 70 941.25 130 {}
N 841.25 130 941.25 130 {}
C {lab_pin.sym} 841.25 40 0 0 {name=l11 lab=vst}
C {lab_pin.sym} 841.25 100 0 0 {name=l12 lab=vst_kill}
C {lab_pin.sym} 841.25 130 0 0 {name=l13 lab=vcn}
T {startup_kill: 2 fingers of 4 / 0.5 um} 721.25 220 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 901.25 290 0 0 {name=startup_kill_0 model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 961.25 290 0 0 {name=startup_kill_1 model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 841.25 260 921.25 260 {}
N 921.25 260 981.25 260 {}
N 841.25 320 921.25 320 {}
N 921.25 320 981.25 320 {}
N 881.25 290 881.25 350 {}
N 941.25 290 941.25 350 {}
N 841.25 350 941.25 350 {}
C {lab_pin.sym} 841.25 260 0 0 {name=l14 lab=vst_kill}
C {lab_pin.sym} 841.25 320 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 841.25 350 0 0 {name=l16 lab=vbn}
T {injectors into vbp and vcp} 1240 -80 0 0 0.45 0.45 {}
T {startup_injector_vbp: 1 finger of 1 / 0.5 um} 1240 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1420 70 0 0 {name=startup_injector_vbp_0 model=nfet_01v8 W=1 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 1360 40 1440 40 {}
N 1360 100 1440 100 {}
N 1400 70 1400 130 {}
N 1360 130 1400 130 {}
C {lab_pin.sym} 1360 40 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1360 100 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1360 130 0 0 {name=l19 lab=vst}
T {startup_injector_vcp: 1 finger of 1 / 0.5 um} 1240 220 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1420 290 0 0 {name=startup_injector_vcp_0 model=nfet_01v8 W=1 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 1360 260 1440 260 {}
N 1360 320 1440 320 {}
N 1400 290 1400 350 {}
N 1360 350 1400 350 {}
C {lab_pin.sym} 1360 260 0 0 {name=l20 lab=vcp}
C {lab_pin.sym} 1360 320 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1360 350 0 0 {name=l22 lab=vst}
L 4 -60 -280 1685 -280 {}
L 4 1685 -280 1685 410 {}
L 4 1685 410 -60 410 {}
L 4 -60 410 -60 -280 {}
