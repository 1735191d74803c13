v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gmbias_general_tree, written by kon-gmbias schematic from design.json} 120 -220 0 0 0.6 0.6 {}
C {iopin.sym} 0 -220 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -140 0 0 {name=p3 lab=vbn}
C {iopin.sym} 0 -100 0 0 {name=p4 lab=vbp}
C {iopin.sym} 0 -60 0 0 {name=p5 lab=vcp}
C {iopin.sym} 0 -20 0 0 {name=p6 lab=NBIAS0}
C {iopin.sym} 0 20 0 0 {name=p7 lab=NBIAS1}
C {iopin.sym} 0 60 0 0 {name=p8 lab=PBIAS0}
C {iopin.sym} 0 100 0 0 {name=p9 lab=PBIAS1}
T {copy of p1 into the pbias reference} 220 -80 0 0 0.45 0.45 {}
T {pbias_copy: 8 fingers of 4 / 4 um} 220 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 70 0 0 {name=pbias_copy_0 model=pfet_01v8 W=4 L=4 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 460 70 0 0 {name=pbias_copy_1 model=pfet_01v8 W=4 L=4 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 520 70 0 0 {name=pbias_copy_2 model=pfet_01v8 W=4 L=4 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 580 70 0 0 {name=pbias_copy_3 model=pfet_01v8 W=4 L=4 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 640 70 0 0 {name=pbias_copy_4 model=pfet_01v8 W=4 L=4 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 700 70 0 0 {name=pbias_copy_5 model=pfet_01v8 W=4 L=4 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 760 70 0 0 {name=pbias_copy_6 model=pfet_01v8 W=4 L=4 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 820 70 0 0 {name=pbias_copy_7 model=pfet_01v8 W=4 L=4 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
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
C {lab_pin.sym} 340 40 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 340 100 0 0 {name=l11 lab=pbias_copy_mid}
C {lab_pin.sym} 340 130 0 0 {name=l12 lab=vbp}
T {pbias_copy end dummies, 2 x 4 / 4 um} 220 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 250 0 0 {name=pbias_copy_dummy_left model=pfet_01v8 W=4 L=4 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 460 250 0 0 {name=pbias_copy_dummy_right model=pfet_01v8 W=4 L=4 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 340 220 420 220 {}
N 420 220 480 220 {}
N 340 280 420 280 {}
N 420 280 480 280 {}
N 380 250 380 310 {}
N 440 250 440 310 {}
N 340 310 440 310 {}
C {lab_pin.sym} 340 220 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 340 280 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 340 310 0 0 {name=l15 lab=VDD}
T {pbias_copy_cascode: 8 fingers of 4 / 0.5 um} 220 400 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 470 0 0 {name=pbias_copy_cascode_0 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 460 470 0 0 {name=pbias_copy_cascode_1 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 520 470 0 0 {name=pbias_copy_cascode_2 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 580 470 0 0 {name=pbias_copy_cascode_3 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 640 470 0 0 {name=pbias_copy_cascode_4 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 700 470 0 0 {name=pbias_copy_cascode_5 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 760 470 0 0 {name=pbias_copy_cascode_6 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 820 470 0 0 {name=pbias_copy_cascode_7 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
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
C {lab_pin.sym} 340 440 0 0 {name=l16 lab=pbias_copy_mid}
C {lab_pin.sym} 340 500 0 0 {name=l17 lab=vbn_tree}
C {lab_pin.sym} 340 530 0 0 {name=l18 lab=vcp}
T {pbias_copy_cascode end dummies, 2 x 4 / 0.5 um} 220 580 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 650 0 0 {name=pbias_copy_cascode_dummy_left model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 460 650 0 0 {name=pbias_copy_cascode_dummy_right model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 340 620 420 620 {}
N 420 620 480 620 {}
N 340 680 420 680 {}
N 420 680 480 680 {}
N 380 650 380 710 {}
N 440 650 440 710 {}
N 340 710 440 710 {}
C {lab_pin.sym} 340 620 0 0 {name=l19 lab=pbias_copy_mid}
C {lab_pin.sym} 340 680 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 340 710 0 0 {name=l21 lab=VDD}
T {pbias_reference_cascode: 2 fingers of 4 / 0.5 um} 220 800 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 870 0 0 {name=pbias_reference_cascode_0 model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 460 870 0 0 {name=pbias_reference_cascode_1 model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 340 840 420 840 {}
N 420 840 480 840 {}
N 340 900 420 900 {}
N 420 900 480 900 {}
N 380 870 380 930 {}
N 440 870 440 930 {}
N 340 930 440 930 {}
C {lab_pin.sym} 340 840 0 0 {name=l22 lab=vbn_tree}
C {lab_pin.sym} 340 900 0 0 {name=l23 lab=pbias_reference_mid}
C {lab_pin.sym} 340 930 0 0 {name=l24 lab=vcn_tree}
T {pbias_reference_cascode end dummies, 2 x 4 / 0.5 um} 220 980 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 1050 0 0 {name=pbias_reference_cascode_dummy_left model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 460 1050 0 0 {name=pbias_reference_cascode_dummy_right model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 340 1020 420 1020 {}
N 420 1020 480 1020 {}
N 340 1080 420 1080 {}
N 420 1080 480 1080 {}
N 380 1050 380 1110 {}
N 440 1050 440 1110 {}
N 340 1110 440 1110 {}
C {lab_pin.sym} 340 1020 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 340 1080 0 0 {name=l26 lab=pbias_reference_mid}
C {lab_pin.sym} 340 1110 0 0 {name=l27 lab=VSS}
T {pbias_reference: 2 fingers of 4 / 8 um} 220 1200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 1270 0 0 {name=pbias_reference_0 model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 460 1270 0 0 {name=pbias_reference_1 model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 340 1240 420 1240 {}
N 420 1240 480 1240 {}
N 340 1300 420 1300 {}
N 420 1300 480 1300 {}
N 380 1270 380 1330 {}
N 440 1270 440 1330 {}
N 340 1330 440 1330 {}
C {lab_pin.sym} 340 1240 0 0 {name=l28 lab=pbias_reference_mid}
C {lab_pin.sym} 340 1300 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 340 1330 0 0 {name=l30 lab=vbn_tree}
T {pbias_reference end dummies, 2 x 4 / 8 um} 220 1380 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 1450 0 0 {name=pbias_reference_dummy_left model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 460 1450 0 0 {name=pbias_reference_dummy_right model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 340 1420 420 1420 {}
N 420 1420 480 1420 {}
N 340 1480 420 1480 {}
N 420 1480 480 1480 {}
N 380 1450 380 1510 {}
N 440 1450 440 1510 {}
N 340 1510 440 1510 {}
C {lab_pin.sym} 340 1420 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 340 1480 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 340 1510 0 0 {name=l33 lab=VSS}
T {copy of it into the nbias reference} 1080 -80 0 0 0.45 0.45 {}
T {nbias_reference: 10 fingers of 4 / 8 um} 1080 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 70 0 0 {name=nbias_reference_0 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1320 70 0 0 {name=nbias_reference_1 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 70 0 0 {name=nbias_reference_2 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1440 70 0 0 {name=nbias_reference_3 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 70 0 0 {name=nbias_reference_4 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 70 0 0 {name=nbias_reference_5 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1620 70 0 0 {name=nbias_reference_6 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 70 0 0 {name=nbias_reference_7 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 70 0 0 {name=nbias_reference_8 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 70 0 0 {name=nbias_reference_9 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 1200 40 1280 40 {}
N 1280 40 1340 40 {}
N 1340 40 1400 40 {}
N 1400 40 1460 40 {}
N 1460 40 1520 40 {}
N 1520 40 1580 40 {}
N 1580 40 1640 40 {}
N 1640 40 1700 40 {}
N 1700 40 1760 40 {}
N 1760 40 1820 40 {}
N 1200 100 1280 100 {}
N 1280 100 1340 100 {}
N 1340 100 1400 100 {}
N 1400 100 1460 100 {}
N 1460 100 1520 100 {}
N 1520 100 1580 100 {}
N 1580 100 1640 100 {}
N 1640 100 1700 100 {}
N 1700 100 1760 100 {}
N 1760 100 1820 100 {}
N 1240 70 1240 130 {}
N 1300 70 1300 130 {}
N 1360 70 1360 130 {}
N 1420 70 1420 130 {}
N 1480 70 1480 130 {}
N 1540 70 1540 130 {}
N 1600 70 1600 130 {}
N 1660 70 1660 130 {}
N 1720 70 1720 130 {}
N 1780 70 1780 130 {}
N 1200 130 1780 130 {}
C {lab_pin.sym} 1200 40 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1200 100 0 0 {name=l35 lab=nbias_reference_mid}
C {lab_pin.sym} 1200 130 0 0 {name=l36 lab=vbp_tree}
T {nbias_reference end dummies, 2 x 4 / 8 um} 1080 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 250 0 0 {name=nbias_reference_dummy_left model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1320 250 0 0 {name=nbias_reference_dummy_right model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 1200 220 1280 220 {}
N 1280 220 1340 220 {}
N 1200 280 1280 280 {}
N 1280 280 1340 280 {}
N 1240 250 1240 310 {}
N 1300 250 1300 310 {}
N 1200 310 1300 310 {}
C {lab_pin.sym} 1200 220 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1200 280 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1200 310 0 0 {name=l39 lab=VDD}
T {nbias_reference_cascode: 10 fingers of 4 / 0.5 um} 1080 400 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 470 0 0 {name=nbias_reference_cascode_0 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1320 470 0 0 {name=nbias_reference_cascode_1 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 470 0 0 {name=nbias_reference_cascode_2 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1440 470 0 0 {name=nbias_reference_cascode_3 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 470 0 0 {name=nbias_reference_cascode_4 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 470 0 0 {name=nbias_reference_cascode_5 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1620 470 0 0 {name=nbias_reference_cascode_6 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 470 0 0 {name=nbias_reference_cascode_7 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 470 0 0 {name=nbias_reference_cascode_8 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 470 0 0 {name=nbias_reference_cascode_9 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 1200 440 1280 440 {}
N 1280 440 1340 440 {}
N 1340 440 1400 440 {}
N 1400 440 1460 440 {}
N 1460 440 1520 440 {}
N 1520 440 1580 440 {}
N 1580 440 1640 440 {}
N 1640 440 1700 440 {}
N 1700 440 1760 440 {}
N 1760 440 1820 440 {}
N 1200 500 1280 500 {}
N 1280 500 1340 500 {}
N 1340 500 1400 500 {}
N 1400 500 1460 500 {}
N 1460 500 1520 500 {}
N 1520 500 1580 500 {}
N 1580 500 1640 500 {}
N 1640 500 1700 500 {}
N 1700 500 1760 500 {}
N 1760 500 1820 500 {}
N 1240 470 1240 530 {}
N 1300 470 1300 530 {}
N 1360 470 1360 530 {}
N 1420 470 1420 530 {}
N 1480 470 1480 530 {}
N 1540 470 1540 530 {}
N 1600 470 1600 530 {}
N 1660 470 1660 530 {}
N 1720 470 1720 530 {}
N 1780 470 1780 530 {}
N 1200 530 1780 530 {}
C {lab_pin.sym} 1200 440 0 0 {name=l40 lab=nbias_reference_mid}
C {lab_pin.sym} 1200 500 0 0 {name=l41 lab=vbp_tree}
C {lab_pin.sym} 1200 530 0 0 {name=l42 lab=vcp_tree}
T {nbias_reference_cascode end dummies, 2 x 4 / 0.5 um} 1080 580 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 650 0 0 {name=nbias_reference_cascode_dummy_left model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1320 650 0 0 {name=nbias_reference_cascode_dummy_right model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 1200 620 1280 620 {}
N 1280 620 1340 620 {}
N 1200 680 1280 680 {}
N 1280 680 1340 680 {}
N 1240 650 1240 710 {}
N 1300 650 1300 710 {}
N 1200 710 1300 710 {}
C {lab_pin.sym} 1200 620 0 0 {name=l43 lab=nbias_reference_mid}
C {lab_pin.sym} 1200 680 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1200 710 0 0 {name=l45 lab=VDD}
T {nbias_copy_cascode: 2 fingers of 4 / 0.5 um} 1080 800 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 870 0 0 {name=nbias_copy_cascode_0 model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1320 870 0 0 {name=nbias_copy_cascode_1 model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 1200 840 1280 840 {}
N 1280 840 1340 840 {}
N 1200 900 1280 900 {}
N 1280 900 1340 900 {}
N 1240 870 1240 930 {}
N 1300 870 1300 930 {}
N 1200 930 1300 930 {}
C {lab_pin.sym} 1200 840 0 0 {name=l46 lab=vbp_tree}
C {lab_pin.sym} 1200 900 0 0 {name=l47 lab=nbias_copy_mid}
C {lab_pin.sym} 1200 930 0 0 {name=l48 lab=vcn_tree}
T {nbias_copy_cascode end dummies, 2 x 4 / 0.5 um} 1080 980 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 1050 0 0 {name=nbias_copy_cascode_dummy_left model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1320 1050 0 0 {name=nbias_copy_cascode_dummy_right model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 1200 1020 1280 1020 {}
N 1280 1020 1340 1020 {}
N 1200 1080 1280 1080 {}
N 1280 1080 1340 1080 {}
N 1240 1050 1240 1110 {}
N 1300 1050 1300 1110 {}
N 1200 1110 1300 1110 {}
C {lab_pin.sym} 1200 1020 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1200 1080 0 0 {name=l50 lab=nbias_copy_mid}
C {lab_pin.sym} 1200 1110 0 0 {name=l51 lab=VSS}
T {nbias_copy: 2 fingers of 4 / 8 um} 1080 1200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 1270 0 0 {name=nbias_copy_0 model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1320 1270 0 0 {name=nbias_copy_1 model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 1200 1240 1280 1240 {}
N 1280 1240 1340 1240 {}
N 1200 1300 1280 1300 {}
N 1280 1300 1340 1300 {}
N 1240 1270 1240 1330 {}
N 1300 1270 1300 1330 {}
N 1200 1330 1300 1330 {}
C {lab_pin.sym} 1200 1240 0 0 {name=l52 lab=nbias_copy_mid}
C {lab_pin.sym} 1200 1300 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1200 1330 0 0 {name=l54 lab=vbn_tree}
T {nbias_copy end dummies, 2 x 4 / 8 um} 1080 1380 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 1450 0 0 {name=nbias_copy_dummy_left model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1320 1450 0 0 {name=nbias_copy_dummy_right model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 1200 1420 1280 1420 {}
N 1280 1420 1340 1420 {}
N 1200 1480 1280 1480 {}
N 1280 1480 1340 1480 {}
N 1240 1450 1240 1510 {}
N 1300 1450 1300 1510 {}
N 1200 1510 1300 1510 {}
C {lab_pin.sym} 1200 1420 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1200 1480 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1200 1510 0 0 {name=l57 lab=VSS}
T {NMOS cascode bias vcn_tree} 2060 -80 0 0 0.45 0.45 {}
T {vcn_tree_source: 4 fingers of 4 / 4 um} 2060 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2240 70 0 0 {name=vcn_tree_source_0 model=pfet_01v8 W=4 L=4 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 70 0 0 {name=vcn_tree_source_1 model=pfet_01v8 W=4 L=4 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 2360 70 0 0 {name=vcn_tree_source_2 model=pfet_01v8 W=4 L=4 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 2420 70 0 0 {name=vcn_tree_source_3 model=pfet_01v8 W=4 L=4 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 2180 40 2260 40 {}
N 2260 40 2320 40 {}
N 2320 40 2380 40 {}
N 2380 40 2440 40 {}
N 2180 100 2260 100 {}
N 2260 100 2320 100 {}
N 2320 100 2380 100 {}
N 2380 100 2440 100 {}
N 2220 70 2220 130 {}
N 2280 70 2280 130 {}
N 2340 70 2340 130 {}
N 2400 70 2400 130 {}
N 2180 130 2400 130 {}
C {lab_pin.sym} 2180 40 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 2180 100 0 0 {name=l59 lab=vcn_tree}
C {lab_pin.sym} 2180 130 0 0 {name=l60 lab=vbp}
T {vcn_tree_diode: 1 finger of 0.5 / 4 um} 2060 220 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2240 290 0 0 {name=vcn_tree_diode_0 model=nfet_01v8 W=0.5 L=4 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 2180 260 2260 260 {}
N 2180 320 2260 320 {}
N 2220 290 2220 350 {}
N 2180 350 2220 350 {}
C {lab_pin.sym} 2180 260 0 0 {name=l61 lab=vcn_tree}
C {lab_pin.sym} 2180 320 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 2180 350 0 0 {name=l63 lab=vcn_tree}
T {PMOS cascode bias vcp_tree} 2680 -80 0 0 0.45 0.45 {}
T {vcp_tree_diode: 1 finger of 2 / 4 um} 2680 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2860 70 0 0 {name=vcp_tree_diode_0 model=pfet_01v8 W=2 L=4 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 2800 40 2880 40 {}
N 2800 100 2880 100 {}
N 2840 70 2840 130 {}
N 2800 130 2840 130 {}
C {lab_pin.sym} 2800 40 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 2800 100 0 0 {name=l65 lab=vcp_tree}
C {lab_pin.sym} 2800 130 0 0 {name=l66 lab=vcp_tree}
T {vcp_tree_sink: 1 finger of 2 / 4 um} 2680 220 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2860 290 0 0 {name=vcp_tree_sink_0 model=nfet_01v8 W=2 L=4 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 2800 260 2880 260 {}
N 2800 320 2880 320 {}
N 2840 290 2840 350 {}
N 2800 350 2840 350 {}
C {lab_pin.sym} 2800 260 0 0 {name=l67 lab=vcp_tree}
C {lab_pin.sym} 2800 320 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 2800 350 0 0 {name=l69 lab=vbn}
T {NBIAS0: nbias tap at 0.5 x I1} 3155 -80 0 0 0.45 0.45 {}
T {NBIAS0_mirror: 20 fingers of 4 / 8 um} 3155 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3335 70 0 0 {name=NBIAS0_mirror_0 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3395 70 0 0 {name=NBIAS0_mirror_1 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3455 70 0 0 {name=NBIAS0_mirror_2 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3515 70 0 0 {name=NBIAS0_mirror_3 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3575 70 0 0 {name=NBIAS0_mirror_4 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3635 70 0 0 {name=NBIAS0_mirror_5 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3695 70 0 0 {name=NBIAS0_mirror_6 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3755 70 0 0 {name=NBIAS0_mirror_7 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3815 70 0 0 {name=NBIAS0_mirror_8 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3875 70 0 0 {name=NBIAS0_mirror_9 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3935 70 0 0 {name=NBIAS0_mirror_10 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3995 70 0 0 {name=NBIAS0_mirror_11 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4055 70 0 0 {name=NBIAS0_mirror_12 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4115 70 0 0 {name=NBIAS0_mirror_13 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4175 70 0 0 {name=NBIAS0_mirror_14 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4235 70 0 0 {name=NBIAS0_mirror_15 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 3275 40 3355 40 {}
N 3355 40 3415 40 {}
N 3415 40 3475 40 {}
N 3475 40 3535 40 {}
N 3535 40 3595 40 {}
N 3595 40 3655 40 {}
N 3655 40 3715 40 {}
N 3715 40 3775 40 {}
N 3775 40 3835 40 {}
N 3835 40 3895 40 {}
N 3895 40 3955 40 {}
N 3955 40 4015 40 {}
N 4015 40 4075 40 {}
N 4075 40 4135 40 {}
N 4135 40 4195 40 {}
N 4195 40 4255 40 {}
N 3275 100 3355 100 {}
N 3355 100 3415 100 {}
N 3415 100 3475 100 {}
N 3475 100 3535 100 {}
N 3535 100 3595 100 {}
N 3595 100 3655 100 {}
N 3655 100 3715 100 {}
N 3715 100 3775 100 {}
N 3775 100 3835 100 {}
N 3835 100 3895 100 {}
N 3895 100 3955 100 {}
N 3955 100 4015 100 {}
N 4015 100 4075 100 {}
N 4075 100 4135 100 {}
N 4135 100 4195 100 {}
N 4195 100 4255 100 {}
N 3315 70 3315 130 {}
N 3375 70 3375 130 {}
N 3435 70 3435 130 {}
N 3495 70 3495 130 {}
N 3555 70 3555 130 {}
N 3615 70 3615 130 {}
N 3675 70 3675 130 {}
N 3735 70 3735 130 {}
N 3795 70 3795 130 {}
N 3855 70 3855 130 {}
N 3915 70 3915 130 {}
N 3975 70 3975 130 {}
N 4035 70 4035 130 {}
N 4095 70 4095 130 {}
N 4155 70 4155 130 {}
N 4215 70 4215 130 {}
N 3275 130 4215 130 {}
C {lab_pin.sym} 3275 40 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 3275 100 0 0 {name=l71 lab=nbias0_mid}
C {lab_pin.sym} 3275 130 0 0 {name=l72 lab=vbp_tree}
C {sky130_fd_pr/pfet3_01v8.sym} 3335 210 0 0 {name=NBIAS0_mirror_16 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3395 210 0 0 {name=NBIAS0_mirror_17 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3455 210 0 0 {name=NBIAS0_mirror_18 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3515 210 0 0 {name=NBIAS0_mirror_19 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 3275 180 3355 180 {}
N 3355 180 3415 180 {}
N 3415 180 3475 180 {}
N 3475 180 3535 180 {}
N 3275 240 3355 240 {}
N 3355 240 3415 240 {}
N 3415 240 3475 240 {}
N 3475 240 3535 240 {}
N 3315 210 3315 270 {}
N 3375 210 3375 270 {}
N 3435 210 3435 270 {}
N 3495 210 3495 270 {}
N 3275 270 3495 270 {}
C {lab_pin.sym} 3275 180 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 3275 240 0 0 {name=l74 lab=nbias0_mid}
C {lab_pin.sym} 3275 270 0 0 {name=l75 lab=vbp_tree}
T {NBIAS0_mirror end dummies, 2 x 4 / 8 um} 3155 320 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3335 390 0 0 {name=NBIAS0_mirror_dummy_left model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3395 390 0 0 {name=NBIAS0_mirror_dummy_right model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 3275 360 3355 360 {}
N 3355 360 3415 360 {}
N 3275 420 3355 420 {}
N 3355 420 3415 420 {}
N 3315 390 3315 450 {}
N 3375 390 3375 450 {}
N 3275 450 3375 450 {}
C {lab_pin.sym} 3275 360 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 3275 420 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 3275 450 0 0 {name=l78 lab=VDD}
T {NBIAS0_cascode: 20 fingers of 4 / 0.5 um} 3155 540 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3335 610 0 0 {name=NBIAS0_cascode_0 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3395 610 0 0 {name=NBIAS0_cascode_1 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3455 610 0 0 {name=NBIAS0_cascode_2 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3515 610 0 0 {name=NBIAS0_cascode_3 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3575 610 0 0 {name=NBIAS0_cascode_4 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3635 610 0 0 {name=NBIAS0_cascode_5 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3695 610 0 0 {name=NBIAS0_cascode_6 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3755 610 0 0 {name=NBIAS0_cascode_7 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3815 610 0 0 {name=NBIAS0_cascode_8 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3875 610 0 0 {name=NBIAS0_cascode_9 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3935 610 0 0 {name=NBIAS0_cascode_10 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3995 610 0 0 {name=NBIAS0_cascode_11 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4055 610 0 0 {name=NBIAS0_cascode_12 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4115 610 0 0 {name=NBIAS0_cascode_13 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4175 610 0 0 {name=NBIAS0_cascode_14 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4235 610 0 0 {name=NBIAS0_cascode_15 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 3275 580 3355 580 {}
N 3355 580 3415 580 {}
N 3415 580 3475 580 {}
N 3475 580 3535 580 {}
N 3535 580 3595 580 {}
N 3595 580 3655 580 {}
N 3655 580 3715 580 {}
N 3715 580 3775 580 {}
N 3775 580 3835 580 {}
N 3835 580 3895 580 {}
N 3895 580 3955 580 {}
N 3955 580 4015 580 {}
N 4015 580 4075 580 {}
N 4075 580 4135 580 {}
N 4135 580 4195 580 {}
N 4195 580 4255 580 {}
N 3275 640 3355 640 {}
N 3355 640 3415 640 {}
N 3415 640 3475 640 {}
N 3475 640 3535 640 {}
N 3535 640 3595 640 {}
N 3595 640 3655 640 {}
N 3655 640 3715 640 {}
N 3715 640 3775 640 {}
N 3775 640 3835 640 {}
N 3835 640 3895 640 {}
N 3895 640 3955 640 {}
N 3955 640 4015 640 {}
N 4015 640 4075 640 {}
N 4075 640 4135 640 {}
N 4135 640 4195 640 {}
N 4195 640 4255 640 {}
N 3315 610 3315 670 {}
N 3375 610 3375 670 {}
N 3435 610 3435 670 {}
N 3495 610 3495 670 {}
N 3555 610 3555 670 {}
N 3615 610 3615 670 {}
N 3675 610 3675 670 {}
N 3735 610 3735 670 {}
N 3795 610 3795 670 {}
N 3855 610 3855 670 {}
N 3915 610 3915 670 {}
N 3975 610 3975 670 {}
N 4035 610 4035 670 {}
N 4095 610 4095 670 {}
N 4155 610 4155 670 {}
N 4215 610 4215 670 {}
N 3275 670 4215 670 {}
C {lab_pin.sym} 3275 580 0 0 {name=l79 lab=nbias0_mid}
C {lab_pin.sym} 3275 640 0 0 {name=l80 lab=NBIAS0}
C {lab_pin.sym} 3275 670 0 0 {name=l81 lab=vcp_tree}
C {sky130_fd_pr/pfet3_01v8.sym} 3335 750 0 0 {name=NBIAS0_cascode_16 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3395 750 0 0 {name=NBIAS0_cascode_17 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3455 750 0 0 {name=NBIAS0_cascode_18 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3515 750 0 0 {name=NBIAS0_cascode_19 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 3275 720 3355 720 {}
N 3355 720 3415 720 {}
N 3415 720 3475 720 {}
N 3475 720 3535 720 {}
N 3275 780 3355 780 {}
N 3355 780 3415 780 {}
N 3415 780 3475 780 {}
N 3475 780 3535 780 {}
N 3315 750 3315 810 {}
N 3375 750 3375 810 {}
N 3435 750 3435 810 {}
N 3495 750 3495 810 {}
N 3275 810 3495 810 {}
C {lab_pin.sym} 3275 720 0 0 {name=l82 lab=nbias0_mid}
C {lab_pin.sym} 3275 780 0 0 {name=l83 lab=NBIAS0}
C {lab_pin.sym} 3275 810 0 0 {name=l84 lab=vcp_tree}
T {NBIAS0_cascode end dummies, 2 x 4 / 0.5 um} 3155 860 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3335 930 0 0 {name=NBIAS0_cascode_dummy_left model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 3395 930 0 0 {name=NBIAS0_cascode_dummy_right model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 3275 900 3355 900 {}
N 3355 900 3415 900 {}
N 3275 960 3355 960 {}
N 3355 960 3415 960 {}
N 3315 930 3315 990 {}
N 3375 930 3375 990 {}
N 3275 990 3375 990 {}
C {lab_pin.sym} 3275 900 0 0 {name=l85 lab=nbias0_mid}
C {lab_pin.sym} 3275 960 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 3275 990 0 0 {name=l87 lab=VDD}
T {NBIAS1: nbias tap at 0.5 x I1} 4495 -80 0 0 0.45 0.45 {}
T {NBIAS1_mirror: 20 fingers of 4 / 8 um} 4495 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 4675 70 0 0 {name=NBIAS1_mirror_0 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4735 70 0 0 {name=NBIAS1_mirror_1 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4795 70 0 0 {name=NBIAS1_mirror_2 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4855 70 0 0 {name=NBIAS1_mirror_3 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4915 70 0 0 {name=NBIAS1_mirror_4 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4975 70 0 0 {name=NBIAS1_mirror_5 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5035 70 0 0 {name=NBIAS1_mirror_6 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5095 70 0 0 {name=NBIAS1_mirror_7 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5155 70 0 0 {name=NBIAS1_mirror_8 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5215 70 0 0 {name=NBIAS1_mirror_9 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5275 70 0 0 {name=NBIAS1_mirror_10 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5335 70 0 0 {name=NBIAS1_mirror_11 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5395 70 0 0 {name=NBIAS1_mirror_12 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5455 70 0 0 {name=NBIAS1_mirror_13 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5515 70 0 0 {name=NBIAS1_mirror_14 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5575 70 0 0 {name=NBIAS1_mirror_15 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 4615 40 4695 40 {}
N 4695 40 4755 40 {}
N 4755 40 4815 40 {}
N 4815 40 4875 40 {}
N 4875 40 4935 40 {}
N 4935 40 4995 40 {}
N 4995 40 5055 40 {}
N 5055 40 5115 40 {}
N 5115 40 5175 40 {}
N 5175 40 5235 40 {}
N 5235 40 5295 40 {}
N 5295 40 5355 40 {}
N 5355 40 5415 40 {}
N 5415 40 5475 40 {}
N 5475 40 5535 40 {}
N 5535 40 5595 40 {}
N 4615 100 4695 100 {}
N 4695 100 4755 100 {}
N 4755 100 4815 100 {}
N 4815 100 4875 100 {}
N 4875 100 4935 100 {}
N 4935 100 4995 100 {}
N 4995 100 5055 100 {}
N 5055 100 5115 100 {}
N 5115 100 5175 100 {}
N 5175 100 5235 100 {}
N 5235 100 5295 100 {}
N 5295 100 5355 100 {}
N 5355 100 5415 100 {}
N 5415 100 5475 100 {}
N 5475 100 5535 100 {}
N 5535 100 5595 100 {}
N 4655 70 4655 130 {}
N 4715 70 4715 130 {}
N 4775 70 4775 130 {}
N 4835 70 4835 130 {}
N 4895 70 4895 130 {}
N 4955 70 4955 130 {}
N 5015 70 5015 130 {}
N 5075 70 5075 130 {}
N 5135 70 5135 130 {}
N 5195 70 5195 130 {}
N 5255 70 5255 130 {}
N 5315 70 5315 130 {}
N 5375 70 5375 130 {}
N 5435 70 5435 130 {}
N 5495 70 5495 130 {}
N 5555 70 5555 130 {}
N 4615 130 5555 130 {}
C {lab_pin.sym} 4615 40 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 4615 100 0 0 {name=l89 lab=nbias1_mid}
C {lab_pin.sym} 4615 130 0 0 {name=l90 lab=vbp_tree}
C {sky130_fd_pr/pfet3_01v8.sym} 4675 210 0 0 {name=NBIAS1_mirror_16 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4735 210 0 0 {name=NBIAS1_mirror_17 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4795 210 0 0 {name=NBIAS1_mirror_18 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4855 210 0 0 {name=NBIAS1_mirror_19 model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 4615 180 4695 180 {}
N 4695 180 4755 180 {}
N 4755 180 4815 180 {}
N 4815 180 4875 180 {}
N 4615 240 4695 240 {}
N 4695 240 4755 240 {}
N 4755 240 4815 240 {}
N 4815 240 4875 240 {}
N 4655 210 4655 270 {}
N 4715 210 4715 270 {}
N 4775 210 4775 270 {}
N 4835 210 4835 270 {}
N 4615 270 4835 270 {}
C {lab_pin.sym} 4615 180 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 4615 240 0 0 {name=l92 lab=nbias1_mid}
C {lab_pin.sym} 4615 270 0 0 {name=l93 lab=vbp_tree}
T {NBIAS1_mirror end dummies, 2 x 4 / 8 um} 4495 320 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 4675 390 0 0 {name=NBIAS1_mirror_dummy_left model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4735 390 0 0 {name=NBIAS1_mirror_dummy_right model=pfet_01v8 W=4 L=8 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 4615 360 4695 360 {}
N 4695 360 4755 360 {}
N 4615 420 4695 420 {}
N 4695 420 4755 420 {}
N 4655 390 4655 450 {}
N 4715 390 4715 450 {}
N 4615 450 4715 450 {}
C {lab_pin.sym} 4615 360 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 4615 420 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 4615 450 0 0 {name=l96 lab=VDD}
T {NBIAS1_cascode: 20 fingers of 4 / 0.5 um} 4495 540 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 4675 610 0 0 {name=NBIAS1_cascode_0 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4735 610 0 0 {name=NBIAS1_cascode_1 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4795 610 0 0 {name=NBIAS1_cascode_2 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4855 610 0 0 {name=NBIAS1_cascode_3 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4915 610 0 0 {name=NBIAS1_cascode_4 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4975 610 0 0 {name=NBIAS1_cascode_5 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5035 610 0 0 {name=NBIAS1_cascode_6 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5095 610 0 0 {name=NBIAS1_cascode_7 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5155 610 0 0 {name=NBIAS1_cascode_8 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5215 610 0 0 {name=NBIAS1_cascode_9 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5275 610 0 0 {name=NBIAS1_cascode_10 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5335 610 0 0 {name=NBIAS1_cascode_11 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5395 610 0 0 {name=NBIAS1_cascode_12 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5455 610 0 0 {name=NBIAS1_cascode_13 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5515 610 0 0 {name=NBIAS1_cascode_14 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 5575 610 0 0 {name=NBIAS1_cascode_15 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 4615 580 4695 580 {}
N 4695 580 4755 580 {}
N 4755 580 4815 580 {}
N 4815 580 4875 580 {}
N 4875 580 4935 580 {}
N 4935 580 4995 580 {}
N 4995 580 5055 580 {}
N 5055 580 5115 580 {}
N 5115 580 5175 580 {}
N 5175 580 5235 580 {}
N 5235 580 5295 580 {}
N 5295 580 5355 580 {}
N 5355 580 5415 580 {}
N 5415 580 5475 580 {}
N 5475 580 5535 580 {}
N 5535 580 5595 580 {}
N 4615 640 4695 640 {}
N 4695 640 4755 640 {}
N 4755 640 4815 640 {}
N 4815 640 4875 640 {}
N 4875 640 4935 640 {}
N 4935 640 4995 640 {}
N 4995 640 5055 640 {}
N 5055 640 5115 640 {}
N 5115 640 5175 640 {}
N 5175 640 5235 640 {}
N 5235 640 5295 640 {}
N 5295 640 5355 640 {}
N 5355 640 5415 640 {}
N 5415 640 5475 640 {}
N 5475 640 5535 640 {}
N 5535 640 5595 640 {}
N 4655 610 4655 670 {}
N 4715 610 4715 670 {}
N 4775 610 4775 670 {}
N 4835 610 4835 670 {}
N 4895 610 4895 670 {}
N 4955 610 4955 670 {}
N 5015 610 5015 670 {}
N 5075 610 5075 670 {}
N 5135 610 5135 670 {}
N 5195 610 5195 670 {}
N 5255 610 5255 670 {}
N 5315 610 5315 670 {}
N 5375 610 5375 670 {}
N 5435 610 5435 670 {}
N 5495 610 5495 670 {}
N 5555 610 5555 670 {}
N 4615 670 5555 670 {}
C {lab_pin.sym} 4615 580 0 0 {name=l97 lab=nbias1_mid}
C {lab_pin.sym} 4615 640 0 0 {name=l98 lab=NBIAS1}
C {lab_pin.sym} 4615 670 0 0 {name=l99 lab=vcp_tree}
C {sky130_fd_pr/pfet3_01v8.sym} 4675 750 0 0 {name=NBIAS1_cascode_16 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4735 750 0 0 {name=NBIAS1_cascode_17 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4795 750 0 0 {name=NBIAS1_cascode_18 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4855 750 0 0 {name=NBIAS1_cascode_19 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 4615 720 4695 720 {}
N 4695 720 4755 720 {}
N 4755 720 4815 720 {}
N 4815 720 4875 720 {}
N 4615 780 4695 780 {}
N 4695 780 4755 780 {}
N 4755 780 4815 780 {}
N 4815 780 4875 780 {}
N 4655 750 4655 810 {}
N 4715 750 4715 810 {}
N 4775 750 4775 810 {}
N 4835 750 4835 810 {}
N 4615 810 4835 810 {}
C {lab_pin.sym} 4615 720 0 0 {name=l100 lab=nbias1_mid}
C {lab_pin.sym} 4615 780 0 0 {name=l101 lab=NBIAS1}
C {lab_pin.sym} 4615 810 0 0 {name=l102 lab=vcp_tree}
T {NBIAS1_cascode end dummies, 2 x 4 / 0.5 um} 4495 860 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 4675 930 0 0 {name=NBIAS1_cascode_dummy_left model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 4735 930 0 0 {name=NBIAS1_cascode_dummy_right model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 4615 900 4695 900 {}
N 4695 900 4755 900 {}
N 4615 960 4695 960 {}
N 4695 960 4755 960 {}
N 4655 930 4655 990 {}
N 4715 930 4715 990 {}
N 4615 990 4715 990 {}
C {lab_pin.sym} 4615 900 0 0 {name=l103 lab=nbias1_mid}
C {lab_pin.sym} 4615 960 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 4615 990 0 0 {name=l105 lab=VDD}
T {PBIAS0: pbias tap at 0.5 x I1} 5835 -80 0 0 0.45 0.45 {}
T {PBIAS0_cascode: 4 fingers of 4 / 0.5 um} 5835 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6015 70 0 0 {name=PBIAS0_cascode_0 model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 6075 70 0 0 {name=PBIAS0_cascode_1 model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 6135 70 0 0 {name=PBIAS0_cascode_2 model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 6195 70 0 0 {name=PBIAS0_cascode_3 model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 5955 40 6035 40 {}
N 6035 40 6095 40 {}
N 6095 40 6155 40 {}
N 6155 40 6215 40 {}
N 5955 100 6035 100 {}
N 6035 100 6095 100 {}
N 6095 100 6155 100 {}
N 6155 100 6215 100 {}
N 5995 70 5995 130 {}
N 6055 70 6055 130 {}
N 6115 70 6115 130 {}
N 6175 70 6175 130 {}
N 5955 130 6175 130 {}
C {lab_pin.sym} 5955 40 0 0 {name=l106 lab=PBIAS0}
C {lab_pin.sym} 5955 100 0 0 {name=l107 lab=pbias0_mid}
C {lab_pin.sym} 5955 130 0 0 {name=l108 lab=vcn_tree}
T {PBIAS0_cascode end dummies, 2 x 4 / 0.5 um} 5835 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6015 250 0 0 {name=PBIAS0_cascode_dummy_left model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 6075 250 0 0 {name=PBIAS0_cascode_dummy_right model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 5955 220 6035 220 {}
N 6035 220 6095 220 {}
N 5955 280 6035 280 {}
N 6035 280 6095 280 {}
N 5995 250 5995 310 {}
N 6055 250 6055 310 {}
N 5955 310 6055 310 {}
C {lab_pin.sym} 5955 220 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 5955 280 0 0 {name=l110 lab=pbias0_mid}
C {lab_pin.sym} 5955 310 0 0 {name=l111 lab=VSS}
T {PBIAS0_mirror: 4 fingers of 4 / 8 um} 5835 400 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6015 470 0 0 {name=PBIAS0_mirror_0 model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 6075 470 0 0 {name=PBIAS0_mirror_1 model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 6135 470 0 0 {name=PBIAS0_mirror_2 model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 6195 470 0 0 {name=PBIAS0_mirror_3 model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 5955 440 6035 440 {}
N 6035 440 6095 440 {}
N 6095 440 6155 440 {}
N 6155 440 6215 440 {}
N 5955 500 6035 500 {}
N 6035 500 6095 500 {}
N 6095 500 6155 500 {}
N 6155 500 6215 500 {}
N 5995 470 5995 530 {}
N 6055 470 6055 530 {}
N 6115 470 6115 530 {}
N 6175 470 6175 530 {}
N 5955 530 6175 530 {}
C {lab_pin.sym} 5955 440 0 0 {name=l112 lab=pbias0_mid}
C {lab_pin.sym} 5955 500 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 5955 530 0 0 {name=l114 lab=vbn_tree}
T {PBIAS0_mirror end dummies, 2 x 4 / 8 um} 5835 580 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6015 650 0 0 {name=PBIAS0_mirror_dummy_left model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 6075 650 0 0 {name=PBIAS0_mirror_dummy_right model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 5955 620 6035 620 {}
N 6035 620 6095 620 {}
N 5955 680 6035 680 {}
N 6035 680 6095 680 {}
N 5995 650 5995 710 {}
N 6055 650 6055 710 {}
N 5955 710 6055 710 {}
C {lab_pin.sym} 5955 620 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 5955 680 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 5955 710 0 0 {name=l117 lab=VSS}
T {PBIAS1: pbias tap at 0.5 x I1} 6455 -80 0 0 0.45 0.45 {}
T {PBIAS1_cascode: 4 fingers of 4 / 0.5 um} 6455 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6635 70 0 0 {name=PBIAS1_cascode_0 model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 6695 70 0 0 {name=PBIAS1_cascode_1 model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 6755 70 0 0 {name=PBIAS1_cascode_2 model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 6815 70 0 0 {name=PBIAS1_cascode_3 model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 6575 40 6655 40 {}
N 6655 40 6715 40 {}
N 6715 40 6775 40 {}
N 6775 40 6835 40 {}
N 6575 100 6655 100 {}
N 6655 100 6715 100 {}
N 6715 100 6775 100 {}
N 6775 100 6835 100 {}
N 6615 70 6615 130 {}
N 6675 70 6675 130 {}
N 6735 70 6735 130 {}
N 6795 70 6795 130 {}
N 6575 130 6795 130 {}
C {lab_pin.sym} 6575 40 0 0 {name=l118 lab=PBIAS1}
C {lab_pin.sym} 6575 100 0 0 {name=l119 lab=pbias1_mid}
C {lab_pin.sym} 6575 130 0 0 {name=l120 lab=vcn_tree}
T {PBIAS1_cascode end dummies, 2 x 4 / 0.5 um} 6455 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6635 250 0 0 {name=PBIAS1_cascode_dummy_left model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 6695 250 0 0 {name=PBIAS1_cascode_dummy_right model=nfet_01v8 W=4 L=0.5 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 6575 220 6655 220 {}
N 6655 220 6715 220 {}
N 6575 280 6655 280 {}
N 6655 280 6715 280 {}
N 6615 250 6615 310 {}
N 6675 250 6675 310 {}
N 6575 310 6675 310 {}
C {lab_pin.sym} 6575 220 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 6575 280 0 0 {name=l122 lab=pbias1_mid}
C {lab_pin.sym} 6575 310 0 0 {name=l123 lab=VSS}
T {PBIAS1_mirror: 4 fingers of 4 / 8 um} 6455 400 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6635 470 0 0 {name=PBIAS1_mirror_0 model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 6695 470 0 0 {name=PBIAS1_mirror_1 model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 6755 470 0 0 {name=PBIAS1_mirror_2 model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 6815 470 0 0 {name=PBIAS1_mirror_3 model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 6575 440 6655 440 {}
N 6655 440 6715 440 {}
N 6715 440 6775 440 {}
N 6775 440 6835 440 {}
N 6575 500 6655 500 {}
N 6655 500 6715 500 {}
N 6715 500 6775 500 {}
N 6775 500 6835 500 {}
N 6615 470 6615 530 {}
N 6675 470 6675 530 {}
N 6735 470 6735 530 {}
N 6795 470 6795 530 {}
N 6575 530 6795 530 {}
C {lab_pin.sym} 6575 440 0 0 {name=l124 lab=pbias1_mid}
C {lab_pin.sym} 6575 500 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 6575 530 0 0 {name=l126 lab=vbn_tree}
T {PBIAS1_mirror end dummies, 2 x 4 / 8 um} 6455 580 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6635 650 0 0 {name=PBIAS1_mirror_dummy_left model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 6695 650 0 0 {name=PBIAS1_mirror_dummy_right model=nfet_01v8 W=4 L=8 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 6575 620 6655 620 {}
N 6655 620 6715 620 {}
N 6575 680 6655 680 {}
N 6655 680 6715 680 {}
N 6615 650 6615 710 {}
N 6675 650 6675 710 {}
N 6575 710 6675 710 {}
C {lab_pin.sym} 6575 620 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 6575 680 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 6575 710 0 0 {name=l129 lab=VSS}
L 4 -60 -280 6895 -280 {}
L 4 6895 -280 6895 1570 {}
L 4 6895 1570 -60 1570 {}
L 4 -60 1570 -60 -280 {}
