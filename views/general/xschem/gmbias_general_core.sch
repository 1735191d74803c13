v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gmbias_general_core, written by kon-gmbias schematic from design.json} 120 -220 0 0 0.6 0.6 {}
C {iopin.sym} 0 -220 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -140 0 0 {name=p3 lab=vbn}
C {iopin.sym} 0 -100 0 0 {name=p4 lab=vbp}
C {iopin.sym} 0 -60 0 0 {name=p5 lab=vcn}
C {iopin.sym} 0 -20 0 0 {name=p6 lab=vcp}
C {iopin.sym} 0 20 0 0 {name=p7 lab=vr}
C {iopin.sym} 0 60 0 0 {name=p8 lab=vd1}
T {branch of n1: mirror diode, cascodes, n1 and R} 220 -80 0 0 0.45 0.45 {}
T {p1, PMOS mirror, diode: 8 fingers of 4 / 1 um} 220 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 70 0 0 {name=p1_0 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 460 70 0 0 {name=p1_1 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 520 70 0 0 {name=p1_2 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 580 70 0 0 {name=p1_3 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 640 70 0 0 {name=p1_4 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 700 70 0 0 {name=p1_5 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 760 70 0 0 {name=p1_6 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 820 70 0 0 {name=p1_7 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 340 40 420 40 {}
N 420 40 480 40 {}
N 480 40 540 40 {}
N 540 40 600 40 {}
N 600 40 660 40 {}
N 660 40 720 40 {}
N 720 40 780 40 {}
N 780 40 840 40 {}
N 340 100 420 100 {}
N 420 100 480 100 {}
N 480 100 540 100 {}
N 540 100 600 100 {}
N 600 100 660 100 {}
N 660 100 720 100 {}
N 720 100 780 100 {}
N 780 100 840 100 {}
N 380 70 380 130 {}
N 440 70 440 130 {}
N 500 70 500 130 {}
N 560 70 560 130 {}
N 620 70 620 130 {}
N 680 70 680 130 {}
N 740 70 740 130 {}
N 800 70 800 130 {}
N 340 130 800 130 {}
C {lab_pin.sym} 340 40 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 340 100 0 0 {name=l10 lab=sp1}
C {lab_pin.sym} 340 130 0 0 {name=l11 lab=vbp}
T {p1 end dummies, 2 x 4 / 1 um} 220 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 250 0 0 {name=p1_dummy_left model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 460 250 0 0 {name=p1_dummy_right model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 340 220 420 220 {}
N 420 220 480 220 {}
N 340 280 420 280 {}
N 420 280 480 280 {}
N 380 250 380 310 {}
N 440 250 440 310 {}
N 340 310 440 310 {}
C {lab_pin.sym} 340 220 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 340 280 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 340 310 0 0 {name=l14 lab=VDD}
T {pc1, PMOS cascode: 8 fingers of 4 / 0.5 um} 220 400 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 470 0 0 {name=pc1_0 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 460 470 0 0 {name=pc1_1 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 520 470 0 0 {name=pc1_2 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 580 470 0 0 {name=pc1_3 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 640 470 0 0 {name=pc1_4 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 700 470 0 0 {name=pc1_5 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 760 470 0 0 {name=pc1_6 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 820 470 0 0 {name=pc1_7 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 340 440 420 440 {}
N 420 440 480 440 {}
N 480 440 540 440 {}
N 540 440 600 440 {}
N 600 440 660 440 {}
N 660 440 720 440 {}
N 720 440 780 440 {}
N 780 440 840 440 {}
N 340 500 420 500 {}
N 420 500 480 500 {}
N 480 500 540 500 {}
N 540 500 600 500 {}
N 600 500 660 500 {}
N 660 500 720 500 {}
N 720 500 780 500 {}
N 780 500 840 500 {}
N 380 470 380 530 {}
N 440 470 440 530 {}
N 500 470 500 530 {}
N 560 470 560 530 {}
N 620 470 620 530 {}
N 680 470 680 530 {}
N 740 470 740 530 {}
N 800 470 800 530 {}
N 340 530 800 530 {}
C {lab_pin.sym} 340 440 0 0 {name=l15 lab=sp1}
C {lab_pin.sym} 340 500 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 340 530 0 0 {name=l17 lab=vcp}
T {pc1 end dummies, 2 x 4 / 0.5 um} 220 580 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 650 0 0 {name=pc1_dummy_left model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 460 650 0 0 {name=pc1_dummy_right model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 340 620 420 620 {}
N 420 620 480 620 {}
N 340 680 420 680 {}
N 420 680 480 680 {}
N 380 650 380 710 {}
N 440 650 440 710 {}
N 340 710 440 710 {}
C {lab_pin.sym} 340 620 0 0 {name=l18 lab=sp1}
C {lab_pin.sym} 340 680 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 340 710 0 0 {name=l20 lab=VDD}
T {nc1, NMOS cascode: 64 fingers of 0.5 / 1 um} 220 800 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 870 0 0 {name=nc1_0 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 460 870 0 0 {name=nc1_1 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 520 870 0 0 {name=nc1_2 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 580 870 0 0 {name=nc1_3 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 640 870 0 0 {name=nc1_4 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 700 870 0 0 {name=nc1_5 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 760 870 0 0 {name=nc1_6 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 820 870 0 0 {name=nc1_7 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 880 870 0 0 {name=nc1_8 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 940 870 0 0 {name=nc1_9 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 870 0 0 {name=nc1_10 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1060 870 0 0 {name=nc1_11 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 870 0 0 {name=nc1_12 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 870 0 0 {name=nc1_13 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 870 0 0 {name=nc1_14 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 870 0 0 {name=nc1_15 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 340 840 420 840 {}
N 420 840 480 840 {}
N 480 840 540 840 {}
N 540 840 600 840 {}
N 600 840 660 840 {}
N 660 840 720 840 {}
N 720 840 780 840 {}
N 780 840 840 840 {}
N 840 840 900 840 {}
N 900 840 960 840 {}
N 960 840 1020 840 {}
N 1020 840 1080 840 {}
N 1080 840 1140 840 {}
N 1140 840 1200 840 {}
N 1200 840 1260 840 {}
N 1260 840 1320 840 {}
N 340 900 420 900 {}
N 420 900 480 900 {}
N 480 900 540 900 {}
N 540 900 600 900 {}
N 600 900 660 900 {}
N 660 900 720 900 {}
N 720 900 780 900 {}
N 780 900 840 900 {}
N 840 900 900 900 {}
N 900 900 960 900 {}
N 960 900 1020 900 {}
N 1020 900 1080 900 {}
N 1080 900 1140 900 {}
N 1140 900 1200 900 {}
N 1200 900 1260 900 {}
N 1260 900 1320 900 {}
N 380 870 380 930 {}
N 440 870 440 930 {}
N 500 870 500 930 {}
N 560 870 560 930 {}
N 620 870 620 930 {}
N 680 870 680 930 {}
N 740 870 740 930 {}
N 800 870 800 930 {}
N 860 870 860 930 {}
N 920 870 920 930 {}
N 980 870 980 930 {}
N 1040 870 1040 930 {}
N 1100 870 1100 930 {}
N 1160 870 1160 930 {}
N 1220 870 1220 930 {}
N 1280 870 1280 930 {}
N 340 930 1280 930 {}
C {lab_pin.sym} 340 840 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 340 900 0 0 {name=l22 lab=vd1}
C {lab_pin.sym} 340 930 0 0 {name=l23 lab=vcn}
C {sky130_fd_pr/nfet3_01v8.sym} 400 1010 0 0 {name=nc1_16 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 460 1010 0 0 {name=nc1_17 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 520 1010 0 0 {name=nc1_18 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 580 1010 0 0 {name=nc1_19 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 640 1010 0 0 {name=nc1_20 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 700 1010 0 0 {name=nc1_21 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 760 1010 0 0 {name=nc1_22 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 820 1010 0 0 {name=nc1_23 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 880 1010 0 0 {name=nc1_24 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 940 1010 0 0 {name=nc1_25 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 1010 0 0 {name=nc1_26 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1060 1010 0 0 {name=nc1_27 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 1010 0 0 {name=nc1_28 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 1010 0 0 {name=nc1_29 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 1010 0 0 {name=nc1_30 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 1010 0 0 {name=nc1_31 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 340 980 420 980 {}
N 420 980 480 980 {}
N 480 980 540 980 {}
N 540 980 600 980 {}
N 600 980 660 980 {}
N 660 980 720 980 {}
N 720 980 780 980 {}
N 780 980 840 980 {}
N 840 980 900 980 {}
N 900 980 960 980 {}
N 960 980 1020 980 {}
N 1020 980 1080 980 {}
N 1080 980 1140 980 {}
N 1140 980 1200 980 {}
N 1200 980 1260 980 {}
N 1260 980 1320 980 {}
N 340 1040 420 1040 {}
N 420 1040 480 1040 {}
N 480 1040 540 1040 {}
N 540 1040 600 1040 {}
N 600 1040 660 1040 {}
N 660 1040 720 1040 {}
N 720 1040 780 1040 {}
N 780 1040 840 1040 {}
N 840 1040 900 1040 {}
N 900 1040 960 1040 {}
N 960 1040 1020 1040 {}
N 1020 1040 1080 1040 {}
N 1080 1040 1140 1040 {}
N 1140 1040 1200 1040 {}
N 1200 1040 1260 1040 {}
N 1260 1040 1320 1040 {}
N 380 1010 380 1070 {}
N 440 1010 440 1070 {}
N 500 1010 500 1070 {}
N 560 1010 560 1070 {}
N 620 1010 620 1070 {}
N 680 1010 680 1070 {}
N 740 1010 740 1070 {}
N 800 1010 800 1070 {}
N 860 1010 860 1070 {}
N 920 1010 920 1070 {}
N 980 1010 980 1070 {}
N 1040 1010 1040 1070 {}
N 1100 1010 1100 1070 {}
N 1160 1010 1160 1070 {}
N 1220 1010 1220 1070 {}
N 1280 1010 1280 1070 {}
N 340 1070 1280 1070 {}
C {lab_pin.sym} 340 980 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 340 1040 0 0 {name=l25 lab=vd1}
C {lab_pin.sym} 340 1070 0 0 {name=l26 lab=vcn}
C {sky130_fd_pr/nfet3_01v8.sym} 400 1150 0 0 {name=nc1_32 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 460 1150 0 0 {name=nc1_33 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 520 1150 0 0 {name=nc1_34 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 580 1150 0 0 {name=nc1_35 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 640 1150 0 0 {name=nc1_36 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 700 1150 0 0 {name=nc1_37 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 760 1150 0 0 {name=nc1_38 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 820 1150 0 0 {name=nc1_39 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 880 1150 0 0 {name=nc1_40 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 940 1150 0 0 {name=nc1_41 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 1150 0 0 {name=nc1_42 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1060 1150 0 0 {name=nc1_43 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 1150 0 0 {name=nc1_44 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 1150 0 0 {name=nc1_45 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 1150 0 0 {name=nc1_46 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 1150 0 0 {name=nc1_47 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 340 1120 420 1120 {}
N 420 1120 480 1120 {}
N 480 1120 540 1120 {}
N 540 1120 600 1120 {}
N 600 1120 660 1120 {}
N 660 1120 720 1120 {}
N 720 1120 780 1120 {}
N 780 1120 840 1120 {}
N 840 1120 900 1120 {}
N 900 1120 960 1120 {}
N 960 1120 1020 1120 {}
N 1020 1120 1080 1120 {}
N 1080 1120 1140 1120 {}
N 1140 1120 1200 1120 {}
N 1200 1120 1260 1120 {}
N 1260 1120 1320 1120 {}
N 340 1180 420 1180 {}
N 420 1180 480 1180 {}
N 480 1180 540 1180 {}
N 540 1180 600 1180 {}
N 600 1180 660 1180 {}
N 660 1180 720 1180 {}
N 720 1180 780 1180 {}
N 780 1180 840 1180 {}
N 840 1180 900 1180 {}
N 900 1180 960 1180 {}
N 960 1180 1020 1180 {}
N 1020 1180 1080 1180 {}
N 1080 1180 1140 1180 {}
N 1140 1180 1200 1180 {}
N 1200 1180 1260 1180 {}
N 1260 1180 1320 1180 {}
N 380 1150 380 1210 {}
N 440 1150 440 1210 {}
N 500 1150 500 1210 {}
N 560 1150 560 1210 {}
N 620 1150 620 1210 {}
N 680 1150 680 1210 {}
N 740 1150 740 1210 {}
N 800 1150 800 1210 {}
N 860 1150 860 1210 {}
N 920 1150 920 1210 {}
N 980 1150 980 1210 {}
N 1040 1150 1040 1210 {}
N 1100 1150 1100 1210 {}
N 1160 1150 1160 1210 {}
N 1220 1150 1220 1210 {}
N 1280 1150 1280 1210 {}
N 340 1210 1280 1210 {}
C {lab_pin.sym} 340 1120 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 340 1180 0 0 {name=l28 lab=vd1}
C {lab_pin.sym} 340 1210 0 0 {name=l29 lab=vcn}
C {sky130_fd_pr/nfet3_01v8.sym} 400 1290 0 0 {name=nc1_48 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 460 1290 0 0 {name=nc1_49 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 520 1290 0 0 {name=nc1_50 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 580 1290 0 0 {name=nc1_51 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 640 1290 0 0 {name=nc1_52 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 700 1290 0 0 {name=nc1_53 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 760 1290 0 0 {name=nc1_54 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 820 1290 0 0 {name=nc1_55 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 880 1290 0 0 {name=nc1_56 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 940 1290 0 0 {name=nc1_57 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 1290 0 0 {name=nc1_58 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1060 1290 0 0 {name=nc1_59 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 1290 0 0 {name=nc1_60 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 1290 0 0 {name=nc1_61 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 1290 0 0 {name=nc1_62 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 1290 0 0 {name=nc1_63 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 340 1260 420 1260 {}
N 420 1260 480 1260 {}
N 480 1260 540 1260 {}
N 540 1260 600 1260 {}
N 600 1260 660 1260 {}
N 660 1260 720 1260 {}
N 720 1260 780 1260 {}
N 780 1260 840 1260 {}
N 840 1260 900 1260 {}
N 900 1260 960 1260 {}
N 960 1260 1020 1260 {}
N 1020 1260 1080 1260 {}
N 1080 1260 1140 1260 {}
N 1140 1260 1200 1260 {}
N 1200 1260 1260 1260 {}
N 1260 1260 1320 1260 {}
N 340 1320 420 1320 {}
N 420 1320 480 1320 {}
N 480 1320 540 1320 {}
N 540 1320 600 1320 {}
N 600 1320 660 1320 {}
N 660 1320 720 1320 {}
N 720 1320 780 1320 {}
N 780 1320 840 1320 {}
N 840 1320 900 1320 {}
N 900 1320 960 1320 {}
N 960 1320 1020 1320 {}
N 1020 1320 1080 1320 {}
N 1080 1320 1140 1320 {}
N 1140 1320 1200 1320 {}
N 1200 1320 1260 1320 {}
N 1260 1320 1320 1320 {}
N 380 1290 380 1350 {}
N 440 1290 440 1350 {}
N 500 1290 500 1350 {}
N 560 1290 560 1350 {}
N 620 1290 620 1350 {}
N 680 1290 680 1350 {}
N 740 1290 740 1350 {}
N 800 1290 800 1350 {}
N 860 1290 860 1350 {}
N 920 1290 920 1350 {}
N 980 1290 980 1350 {}
N 1040 1290 1040 1350 {}
N 1100 1290 1100 1350 {}
N 1160 1290 1160 1350 {}
N 1220 1290 1220 1350 {}
N 1280 1290 1280 1350 {}
N 340 1350 1280 1350 {}
C {lab_pin.sym} 340 1260 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 340 1320 0 0 {name=l31 lab=vd1}
C {lab_pin.sym} 340 1350 0 0 {name=l32 lab=vcn}
T {nc1 end dummies, 2 x 0.5 / 1 um} 220 1400 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 1470 0 0 {name=nc1_dummy_left model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 460 1470 0 0 {name=nc1_dummy_right model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 340 1440 420 1440 {}
N 420 1440 480 1440 {}
N 340 1500 420 1500 {}
N 420 1500 480 1500 {}
N 380 1470 380 1530 {}
N 440 1470 440 1530 {}
N 340 1530 440 1530 {}
C {lab_pin.sym} 340 1440 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 340 1500 0 0 {name=l34 lab=vd1}
C {lab_pin.sym} 340 1530 0 0 {name=l35 lab=VSS}
T {n1, reference NMOS: 64 fingers of 0.5 / 1 um} 220 1620 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 1690 0 0 {name=n1_0 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 460 1690 0 0 {name=n1_1 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 520 1690 0 0 {name=n1_2 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 580 1690 0 0 {name=n1_3 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 640 1690 0 0 {name=n1_4 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 700 1690 0 0 {name=n1_5 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 760 1690 0 0 {name=n1_6 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 820 1690 0 0 {name=n1_7 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 880 1690 0 0 {name=n1_8 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 940 1690 0 0 {name=n1_9 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 1690 0 0 {name=n1_10 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1060 1690 0 0 {name=n1_11 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 1690 0 0 {name=n1_12 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 1690 0 0 {name=n1_13 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 1690 0 0 {name=n1_14 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 1690 0 0 {name=n1_15 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 340 1660 420 1660 {}
N 420 1660 480 1660 {}
N 480 1660 540 1660 {}
N 540 1660 600 1660 {}
N 600 1660 660 1660 {}
N 660 1660 720 1660 {}
N 720 1660 780 1660 {}
N 780 1660 840 1660 {}
N 840 1660 900 1660 {}
N 900 1660 960 1660 {}
N 960 1660 1020 1660 {}
N 1020 1660 1080 1660 {}
N 1080 1660 1140 1660 {}
N 1140 1660 1200 1660 {}
N 1200 1660 1260 1660 {}
N 1260 1660 1320 1660 {}
N 340 1720 420 1720 {}
N 420 1720 480 1720 {}
N 480 1720 540 1720 {}
N 540 1720 600 1720 {}
N 600 1720 660 1720 {}
N 660 1720 720 1720 {}
N 720 1720 780 1720 {}
N 780 1720 840 1720 {}
N 840 1720 900 1720 {}
N 900 1720 960 1720 {}
N 960 1720 1020 1720 {}
N 1020 1720 1080 1720 {}
N 1080 1720 1140 1720 {}
N 1140 1720 1200 1720 {}
N 1200 1720 1260 1720 {}
N 1260 1720 1320 1720 {}
N 380 1690 380 1750 {}
N 440 1690 440 1750 {}
N 500 1690 500 1750 {}
N 560 1690 560 1750 {}
N 620 1690 620 1750 {}
N 680 1690 680 1750 {}
N 740 1690 740 1750 {}
N 800 1690 800 1750 {}
N 860 1690 860 1750 {}
N 920 1690 920 1750 {}
N 980 1690 980 1750 {}
N 1040 1690 1040 1750 {}
N 1100 1690 1100 1750 {}
N 1160 1690 1160 1750 {}
N 1220 1690 1220 1750 {}
N 1280 1690 1280 1750 {}
N 340 1750 1280 1750 {}
C {lab_pin.sym} 340 1660 0 0 {name=l36 lab=vd1}
C {lab_pin.sym} 340 1720 0 0 {name=l37 lab=vr}
C {lab_pin.sym} 340 1750 0 0 {name=l38 lab=vbn}
C {sky130_fd_pr/nfet3_01v8.sym} 400 1830 0 0 {name=n1_16 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 460 1830 0 0 {name=n1_17 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 520 1830 0 0 {name=n1_18 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 580 1830 0 0 {name=n1_19 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 640 1830 0 0 {name=n1_20 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 700 1830 0 0 {name=n1_21 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 760 1830 0 0 {name=n1_22 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 820 1830 0 0 {name=n1_23 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 880 1830 0 0 {name=n1_24 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 940 1830 0 0 {name=n1_25 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 1830 0 0 {name=n1_26 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1060 1830 0 0 {name=n1_27 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 1830 0 0 {name=n1_28 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 1830 0 0 {name=n1_29 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 1830 0 0 {name=n1_30 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 1830 0 0 {name=n1_31 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 340 1800 420 1800 {}
N 420 1800 480 1800 {}
N 480 1800 540 1800 {}
N 540 1800 600 1800 {}
N 600 1800 660 1800 {}
N 660 1800 720 1800 {}
N 720 1800 780 1800 {}
N 780 1800 840 1800 {}
N 840 1800 900 1800 {}
N 900 1800 960 1800 {}
N 960 1800 1020 1800 {}
N 1020 1800 1080 1800 {}
N 1080 1800 1140 1800 {}
N 1140 1800 1200 1800 {}
N 1200 1800 1260 1800 {}
N 1260 1800 1320 1800 {}
N 340 1860 420 1860 {}
N 420 1860 480 1860 {}
N 480 1860 540 1860 {}
N 540 1860 600 1860 {}
N 600 1860 660 1860 {}
N 660 1860 720 1860 {}
N 720 1860 780 1860 {}
N 780 1860 840 1860 {}
N 840 1860 900 1860 {}
N 900 1860 960 1860 {}
N 960 1860 1020 1860 {}
N 1020 1860 1080 1860 {}
N 1080 1860 1140 1860 {}
N 1140 1860 1200 1860 {}
N 1200 1860 1260 1860 {}
N 1260 1860 1320 1860 {}
N 380 1830 380 1890 {}
N 440 1830 440 1890 {}
N 500 1830 500 1890 {}
N 560 1830 560 1890 {}
N 620 1830 620 1890 {}
N 680 1830 680 1890 {}
N 740 1830 740 1890 {}
N 800 1830 800 1890 {}
N 860 1830 860 1890 {}
N 920 1830 920 1890 {}
N 980 1830 980 1890 {}
N 1040 1830 1040 1890 {}
N 1100 1830 1100 1890 {}
N 1160 1830 1160 1890 {}
N 1220 1830 1220 1890 {}
N 1280 1830 1280 1890 {}
N 340 1890 1280 1890 {}
C {lab_pin.sym} 340 1800 0 0 {name=l39 lab=vd1}
C {lab_pin.sym} 340 1860 0 0 {name=l40 lab=vr}
C {lab_pin.sym} 340 1890 0 0 {name=l41 lab=vbn}
C {sky130_fd_pr/nfet3_01v8.sym} 400 1970 0 0 {name=n1_32 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 460 1970 0 0 {name=n1_33 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 520 1970 0 0 {name=n1_34 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 580 1970 0 0 {name=n1_35 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 640 1970 0 0 {name=n1_36 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 700 1970 0 0 {name=n1_37 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 760 1970 0 0 {name=n1_38 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 820 1970 0 0 {name=n1_39 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 880 1970 0 0 {name=n1_40 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 940 1970 0 0 {name=n1_41 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 1970 0 0 {name=n1_42 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1060 1970 0 0 {name=n1_43 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 1970 0 0 {name=n1_44 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 1970 0 0 {name=n1_45 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 1970 0 0 {name=n1_46 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 1970 0 0 {name=n1_47 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 340 1940 420 1940 {}
N 420 1940 480 1940 {}
N 480 1940 540 1940 {}
N 540 1940 600 1940 {}
N 600 1940 660 1940 {}
N 660 1940 720 1940 {}
N 720 1940 780 1940 {}
N 780 1940 840 1940 {}
N 840 1940 900 1940 {}
N 900 1940 960 1940 {}
N 960 1940 1020 1940 {}
N 1020 1940 1080 1940 {}
N 1080 1940 1140 1940 {}
N 1140 1940 1200 1940 {}
N 1200 1940 1260 1940 {}
N 1260 1940 1320 1940 {}
N 340 2000 420 2000 {}
N 420 2000 480 2000 {}
N 480 2000 540 2000 {}
N 540 2000 600 2000 {}
N 600 2000 660 2000 {}
N 660 2000 720 2000 {}
N 720 2000 780 2000 {}
N 780 2000 840 2000 {}
N 840 2000 900 2000 {}
N 900 2000 960 2000 {}
N 960 2000 1020 2000 {}
N 1020 2000 1080 2000 {}
N 1080 2000 1140 2000 {}
N 1140 2000 1200 2000 {}
N 1200 2000 1260 2000 {}
N 1260 2000 1320 2000 {}
N 380 1970 380 2030 {}
N 440 1970 440 2030 {}
N 500 1970 500 2030 {}
N 560 1970 560 2030 {}
N 620 1970 620 2030 {}
N 680 1970 680 2030 {}
N 740 1970 740 2030 {}
N 800 1970 800 2030 {}
N 860 1970 860 2030 {}
N 920 1970 920 2030 {}
N 980 1970 980 2030 {}
N 1040 1970 1040 2030 {}
N 1100 1970 1100 2030 {}
N 1160 1970 1160 2030 {}
N 1220 1970 1220 2030 {}
N 1280 1970 1280 2030 {}
N 340 2030 1280 2030 {}
C {lab_pin.sym} 340 1940 0 0 {name=l42 lab=vd1}
C {lab_pin.sym} 340 2000 0 0 {name=l43 lab=vr}
C {lab_pin.sym} 340 2030 0 0 {name=l44 lab=vbn}
C {sky130_fd_pr/nfet3_01v8.sym} 400 2110 0 0 {name=n1_48 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 460 2110 0 0 {name=n1_49 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 520 2110 0 0 {name=n1_50 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 580 2110 0 0 {name=n1_51 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 640 2110 0 0 {name=n1_52 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 700 2110 0 0 {name=n1_53 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 760 2110 0 0 {name=n1_54 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 820 2110 0 0 {name=n1_55 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 880 2110 0 0 {name=n1_56 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 940 2110 0 0 {name=n1_57 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 2110 0 0 {name=n1_58 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1060 2110 0 0 {name=n1_59 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 2110 0 0 {name=n1_60 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 2110 0 0 {name=n1_61 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 2110 0 0 {name=n1_62 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 2110 0 0 {name=n1_63 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 340 2080 420 2080 {}
N 420 2080 480 2080 {}
N 480 2080 540 2080 {}
N 540 2080 600 2080 {}
N 600 2080 660 2080 {}
N 660 2080 720 2080 {}
N 720 2080 780 2080 {}
N 780 2080 840 2080 {}
N 840 2080 900 2080 {}
N 900 2080 960 2080 {}
N 960 2080 1020 2080 {}
N 1020 2080 1080 2080 {}
N 1080 2080 1140 2080 {}
N 1140 2080 1200 2080 {}
N 1200 2080 1260 2080 {}
N 1260 2080 1320 2080 {}
N 340 2140 420 2140 {}
N 420 2140 480 2140 {}
N 480 2140 540 2140 {}
N 540 2140 600 2140 {}
N 600 2140 660 2140 {}
N 660 2140 720 2140 {}
N 720 2140 780 2140 {}
N 780 2140 840 2140 {}
N 840 2140 900 2140 {}
N 900 2140 960 2140 {}
N 960 2140 1020 2140 {}
N 1020 2140 1080 2140 {}
N 1080 2140 1140 2140 {}
N 1140 2140 1200 2140 {}
N 1200 2140 1260 2140 {}
N 1260 2140 1320 2140 {}
N 380 2110 380 2170 {}
N 440 2110 440 2170 {}
N 500 2110 500 2170 {}
N 560 2110 560 2170 {}
N 620 2110 620 2170 {}
N 680 2110 680 2170 {}
N 740 2110 740 2170 {}
N 800 2110 800 2170 {}
N 860 2110 860 2170 {}
N 920 2110 920 2170 {}
N 980 2110 980 2170 {}
N 1040 2110 1040 2170 {}
N 1100 2110 1100 2170 {}
N 1160 2110 1160 2170 {}
N 1220 2110 1220 2170 {}
N 1280 2110 1280 2170 {}
N 340 2170 1280 2170 {}
C {lab_pin.sym} 340 2080 0 0 {name=l45 lab=vd1}
C {lab_pin.sym} 340 2140 0 0 {name=l46 lab=vr}
C {lab_pin.sym} 340 2170 0 0 {name=l47 lab=vbn}
T {n1 end dummies, 2 x 0.5 / 1 um} 220 2220 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 2290 0 0 {name=n1_dummy_left model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 460 2290 0 0 {name=n1_dummy_right model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 340 2260 420 2260 {}
N 420 2260 480 2260 {}
N 340 2320 420 2320 {}
N 420 2320 480 2320 {}
N 380 2290 380 2350 {}
N 440 2290 440 2350 {}
N 340 2350 440 2350 {}
C {lab_pin.sym} 340 2260 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 340 2320 0 0 {name=l49 lab=vr}
C {lab_pin.sym} 340 2350 0 0 {name=l50 lab=VSS}
T {r, resistor R: 4 segments of 5 / 4.3 um} 220 2440 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 2510 2 1 {name=r_0 model=res_xhigh_po W=5 L=4.3 mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/res_xhigh_po.sym} 460 2510 2 1 {name=r_1 model=res_xhigh_po W=5 L=4.3 mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/res_xhigh_po.sym} 520 2510 2 1 {name=r_2 model=res_xhigh_po W=5 L=4.3 mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/res_xhigh_po.sym} 580 2510 2 1 {name=r_3 model=res_xhigh_po W=5 L=4.3 mult=1 spiceprefix=X hide_texts=true}
N 340 2480 400 2480 {}
C {lab_pin.sym} 340 2480 0 0 {name=l51 lab=vr}
N 400 2540 430 2540 {}
N 430 2540 430 2480 {}
N 430 2480 460 2480 {}
C {lab_pin.sym} 430 2480 0 1 {name=l52 lab=r_1}
N 460 2540 490 2540 {}
N 490 2540 490 2480 {}
N 490 2480 520 2480 {}
C {lab_pin.sym} 490 2480 0 1 {name=l53 lab=r_2}
N 520 2540 550 2540 {}
N 550 2540 550 2480 {}
N 550 2480 580 2480 {}
C {lab_pin.sym} 550 2480 0 1 {name=l54 lab=r_3}
N 580 2540 610 2540 {}
C {lab_pin.sym} 610 2540 0 1 {name=l55 lab=VSS}
N 380 2510 380 2570 {}
N 440 2510 440 2570 {}
N 500 2510 500 2570 {}
N 560 2510 560 2570 {}
N 340 2570 560 2570 {}
C {lab_pin.sym} 340 2570 0 0 {name=l56 lab=VSS}
T {r end dummies, 2 x 5 / 4.3 um} 220 2620 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 2690 2 1 {name=r_dummy_left model=res_xhigh_po W=5 L=4.3 mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/res_xhigh_po.sym} 460 2690 2 1 {name=r_dummy_right model=res_xhigh_po W=5 L=4.3 mult=1 spiceprefix=X hide_texts=true}
N 340 2660 400 2660 {}
N 400 2660 460 2660 {}
N 340 2720 400 2720 {}
N 400 2720 460 2720 {}
N 380 2690 380 2750 {}
N 440 2690 440 2750 {}
N 340 2750 440 2750 {}
C {lab_pin.sym} 340 2660 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 340 2720 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 340 2750 0 0 {name=l59 lab=VSS}
T {branch of n2: mirror output, cascodes and the diode n2} 1560 -80 0 0 0.45 0.45 {}
T {p2, PMOS mirror, output: 4 fingers of 4 / 1 um} 1560 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 70 0 0 {name=p2_0 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 70 0 0 {name=p2_1 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1860 70 0 0 {name=p2_2 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 70 0 0 {name=p2_3 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 1680 40 1760 40 {}
N 1760 40 1820 40 {}
N 1820 40 1880 40 {}
N 1880 40 1940 40 {}
N 1680 100 1760 100 {}
N 1760 100 1820 100 {}
N 1820 100 1880 100 {}
N 1880 100 1940 100 {}
N 1720 70 1720 130 {}
N 1780 70 1780 130 {}
N 1840 70 1840 130 {}
N 1900 70 1900 130 {}
N 1680 130 1900 130 {}
C {lab_pin.sym} 1680 40 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1680 100 0 0 {name=l61 lab=sp2}
C {lab_pin.sym} 1680 130 0 0 {name=l62 lab=vbp}
T {p2 end dummies, 2 x 4 / 1 um} 1560 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 250 0 0 {name=p2_dummy_left model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 250 0 0 {name=p2_dummy_right model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 1680 220 1760 220 {}
N 1760 220 1820 220 {}
N 1680 280 1760 280 {}
N 1760 280 1820 280 {}
N 1720 250 1720 310 {}
N 1780 250 1780 310 {}
N 1680 310 1780 310 {}
C {lab_pin.sym} 1680 220 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1680 280 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1680 310 0 0 {name=l65 lab=VDD}
T {pc2, PMOS cascode: 4 fingers of 4 / 0.5 um} 1560 400 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 470 0 0 {name=pc2_0 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 470 0 0 {name=pc2_1 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1860 470 0 0 {name=pc2_2 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 470 0 0 {name=pc2_3 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 1680 440 1760 440 {}
N 1760 440 1820 440 {}
N 1820 440 1880 440 {}
N 1880 440 1940 440 {}
N 1680 500 1760 500 {}
N 1760 500 1820 500 {}
N 1820 500 1880 500 {}
N 1880 500 1940 500 {}
N 1720 470 1720 530 {}
N 1780 470 1780 530 {}
N 1840 470 1840 530 {}
N 1900 470 1900 530 {}
N 1680 530 1900 530 {}
C {lab_pin.sym} 1680 440 0 0 {name=l66 lab=sp2}
C {lab_pin.sym} 1680 500 0 0 {name=l67 lab=vbn}
C {lab_pin.sym} 1680 530 0 0 {name=l68 lab=vcp}
T {pc2 end dummies, 2 x 4 / 0.5 um} 1560 580 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 650 0 0 {name=pc2_dummy_left model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 650 0 0 {name=pc2_dummy_right model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 1680 620 1760 620 {}
N 1760 620 1820 620 {}
N 1680 680 1760 680 {}
N 1760 680 1820 680 {}
N 1720 650 1720 710 {}
N 1780 650 1780 710 {}
N 1680 710 1780 710 {}
C {lab_pin.sym} 1680 620 0 0 {name=l69 lab=sp2}
C {lab_pin.sym} 1680 680 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1680 710 0 0 {name=l71 lab=VDD}
T {nc2, NMOS cascode: 8 fingers of 0.5 / 1 um} 1560 800 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 870 0 0 {name=nc2_0 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 870 0 0 {name=nc2_1 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1860 870 0 0 {name=nc2_2 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1920 870 0 0 {name=nc2_3 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1980 870 0 0 {name=nc2_4 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2040 870 0 0 {name=nc2_5 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 870 0 0 {name=nc2_6 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2160 870 0 0 {name=nc2_7 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 1680 840 1760 840 {}
N 1760 840 1820 840 {}
N 1820 840 1880 840 {}
N 1880 840 1940 840 {}
N 1940 840 2000 840 {}
N 2000 840 2060 840 {}
N 2060 840 2120 840 {}
N 2120 840 2180 840 {}
N 1680 900 1760 900 {}
N 1760 900 1820 900 {}
N 1820 900 1880 900 {}
N 1880 900 1940 900 {}
N 1940 900 2000 900 {}
N 2000 900 2060 900 {}
N 2060 900 2120 900 {}
N 2120 900 2180 900 {}
N 1720 870 1720 930 {}
N 1780 870 1780 930 {}
N 1840 870 1840 930 {}
N 1900 870 1900 930 {}
N 1960 870 1960 930 {}
N 2020 870 2020 930 {}
N 2080 870 2080 930 {}
N 2140 870 2140 930 {}
N 1680 930 2140 930 {}
C {lab_pin.sym} 1680 840 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 1680 900 0 0 {name=l73 lab=vd2}
C {lab_pin.sym} 1680 930 0 0 {name=l74 lab=vcn}
T {nc2 end dummies, 2 x 0.5 / 1 um} 1560 980 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 1050 0 0 {name=nc2_dummy_left model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1050 0 0 {name=nc2_dummy_right model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 1680 1020 1760 1020 {}
N 1760 1020 1820 1020 {}
N 1680 1080 1760 1080 {}
N 1760 1080 1820 1080 {}
N 1720 1050 1720 1110 {}
N 1780 1050 1780 1110 {}
N 1680 1110 1780 1110 {}
C {lab_pin.sym} 1680 1020 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1680 1080 0 0 {name=l76 lab=vd2}
C {lab_pin.sym} 1680 1110 0 0 {name=l77 lab=VSS}
T {n2, NMOS diode: 8 fingers of 0.5 / 1 um} 1560 1200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 1270 0 0 {name=n2_0 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1270 0 0 {name=n2_1 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1860 1270 0 0 {name=n2_2 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1920 1270 0 0 {name=n2_3 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1980 1270 0 0 {name=n2_4 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2040 1270 0 0 {name=n2_5 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 1270 0 0 {name=n2_6 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2160 1270 0 0 {name=n2_7 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 1680 1240 1760 1240 {}
N 1760 1240 1820 1240 {}
N 1820 1240 1880 1240 {}
N 1880 1240 1940 1240 {}
N 1940 1240 2000 1240 {}
N 2000 1240 2060 1240 {}
N 2060 1240 2120 1240 {}
N 2120 1240 2180 1240 {}
N 1680 1300 1760 1300 {}
N 1760 1300 1820 1300 {}
N 1820 1300 1880 1300 {}
N 1880 1300 1940 1300 {}
N 1940 1300 2000 1300 {}
N 2000 1300 2060 1300 {}
N 2060 1300 2120 1300 {}
N 2120 1300 2180 1300 {}
N 1720 1270 1720 1330 {}
N 1780 1270 1780 1330 {}
N 1840 1270 1840 1330 {}
N 1900 1270 1900 1330 {}
N 1960 1270 1960 1330 {}
N 2020 1270 2020 1330 {}
N 2080 1270 2080 1330 {}
N 2140 1270 2140 1330 {}
N 1680 1330 2140 1330 {}
C {lab_pin.sym} 1680 1240 0 0 {name=l78 lab=vd2}
C {lab_pin.sym} 1680 1300 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1680 1330 0 0 {name=l80 lab=vbn}
T {n2 end dummies, 2 x 0.5 / 1 um} 1560 1380 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 1450 0 0 {name=n2_dummy_left model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1450 0 0 {name=n2_dummy_right model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 1680 1420 1760 1420 {}
N 1760 1420 1820 1420 {}
N 1680 1480 1760 1480 {}
N 1760 1480 1820 1480 {}
N 1720 1450 1720 1510 {}
N 1780 1450 1780 1510 {}
N 1680 1510 1780 1510 {}
C {lab_pin.sym} 1680 1420 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1680 1480 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1680 1510 0 0 {name=l83 lab=VSS}
T {NMOS cascode bias vcn} 2420 -80 0 0 0.45 0.45 {}
T {vcn_source: 1 finger of 4 / 1 um} 2420 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2600 70 0 0 {name=vcn_source_0 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 2540 40 2620 40 {}
N 2540 100 2620 100 {}
N 2580 70 2580 130 {}
N 2540 130 2580 130 {}
C {lab_pin.sym} 2540 40 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 2540 100 0 0 {name=l85 lab=vcn_mid}
C {lab_pin.sym} 2540 130 0 0 {name=l86 lab=vbp}
T {vcn_source_cascode: 1 finger of 4 / 0.5 um} 2420 220 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2600 290 0 0 {name=vcn_source_cascode_0 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 2540 260 2620 260 {}
N 2540 320 2620 320 {}
N 2580 290 2580 350 {}
N 2540 350 2580 350 {}
C {lab_pin.sym} 2540 260 0 0 {name=l87 lab=vcn_mid}
C {lab_pin.sym} 2540 320 0 0 {name=l88 lab=vcn}
C {lab_pin.sym} 2540 350 0 0 {name=l89 lab=vcp}
T {vcn_diode: 1 finger of 0.5 / 4 um} 2420 440 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 510 0 0 {name=vcn_diode_0 model=nfet_01v8 W=0.5 L=4 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 2540 480 2620 480 {}
N 2540 540 2620 540 {}
N 2580 510 2580 570 {}
N 2540 570 2580 570 {}
C {lab_pin.sym} 2540 480 0 0 {name=l90 lab=vcn}
C {lab_pin.sym} 2540 540 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2540 570 0 0 {name=l92 lab=vcn}
T {PMOS cascode bias vcp} 2947.5 -80 0 0 0.45 0.45 {}
T {vcp_diode: 1 finger of 2 / 4 um} 2947.5 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3127.5 70 0 0 {name=vcp_diode_0 model=pfet_01v8 W=2 L=4 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 3067.5 40 3147.5 40 {}
N 3067.5 100 3147.5 100 {}
N 3107.5 70 3107.5 130 {}
N 3067.5 130 3107.5 130 {}
C {lab_pin.sym} 3067.5 40 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 3067.5 100 0 0 {name=l94 lab=vcp}
C {lab_pin.sym} 3067.5 130 0 0 {name=l95 lab=vcp}
T {vcp_sink_cascode: 1 finger of 0.5 / 1 um} 2947.5 220 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3127.5 290 0 0 {name=vcp_sink_cascode_0 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 3067.5 260 3147.5 260 {}
N 3067.5 320 3147.5 320 {}
N 3107.5 290 3107.5 350 {}
N 3067.5 350 3107.5 350 {}
C {lab_pin.sym} 3067.5 260 0 0 {name=l96 lab=vcp}
C {lab_pin.sym} 3067.5 320 0 0 {name=l97 lab=vcp_mid}
C {lab_pin.sym} 3067.5 350 0 0 {name=l98 lab=vcn}
T {vcp_sink: 1 finger of 0.5 / 1 um} 2947.5 440 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3127.5 510 0 0 {name=vcp_sink_0 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 3067.5 480 3147.5 480 {}
N 3067.5 540 3147.5 540 {}
N 3107.5 510 3107.5 570 {}
N 3067.5 570 3107.5 570 {}
C {lab_pin.sym} 3067.5 480 0 0 {name=l99 lab=vcp_mid}
C {lab_pin.sym} 3067.5 540 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 3067.5 570 0 0 {name=l101 lab=vbn}
L 4 -60 -280 3357.5 -280 {}
L 4 3357.5 -280 3357.5 2810 {}
L 4 3357.5 2810 -60 2810 {}
L 4 -60 2810 -60 -280 {}
