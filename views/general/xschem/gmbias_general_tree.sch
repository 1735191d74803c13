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
C {iopin.sym} 0 -60 0 0 {name=p5 lab=vcn}
C {iopin.sym} 0 -20 0 0 {name=p6 lab=vcp}
C {iopin.sym} 0 20 0 0 {name=p7 lab=NBIAS0}
C {iopin.sym} 0 60 0 0 {name=p8 lab=NBIAS1}
C {iopin.sym} 0 100 0 0 {name=p9 lab=PBIAS0}
C {iopin.sym} 0 140 0 0 {name=p10 lab=PBIAS1}
T {NBIAS0: nbias tap at 0.5 x I1} 220 -80 0 0 0.45 0.45 {}
T {NBIAS0_mirror: 4 fingers of 4 / 1 um} 220 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 70 0 0 {name=NBIAS0_mirror_0 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 460 70 0 0 {name=NBIAS0_mirror_1 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 520 70 0 0 {name=NBIAS0_mirror_2 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 580 70 0 0 {name=NBIAS0_mirror_3 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 340 40 420 40 {}
N 420 40 480 40 {}
N 480 40 540 40 {}
N 540 40 600 40 {}
N 340 100 420 100 {}
N 420 100 480 100 {}
N 480 100 540 100 {}
N 540 100 600 100 {}
N 380 70 380 130 {}
N 440 70 440 130 {}
N 500 70 500 130 {}
N 560 70 560 130 {}
N 340 130 560 130 {}
C {lab_pin.sym} 340 40 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 340 100 0 0 {name=l12 lab=nbias0_mid}
C {lab_pin.sym} 340 130 0 0 {name=l13 lab=vbp}
T {NBIAS0_mirror end dummies, 2 x 4 / 1 um} 220 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 250 0 0 {name=NBIAS0_mirror_dummy_left model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 460 250 0 0 {name=NBIAS0_mirror_dummy_right model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 340 220 420 220 {}
N 420 220 480 220 {}
N 340 280 420 280 {}
N 420 280 480 280 {}
N 380 250 380 310 {}
N 440 250 440 310 {}
N 340 310 440 310 {}
C {lab_pin.sym} 340 220 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 340 280 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 340 310 0 0 {name=l16 lab=VDD}
T {NBIAS0_cascode: 4 fingers of 4 / 0.5 um} 220 400 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 470 0 0 {name=NBIAS0_cascode_0 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 460 470 0 0 {name=NBIAS0_cascode_1 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 520 470 0 0 {name=NBIAS0_cascode_2 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 580 470 0 0 {name=NBIAS0_cascode_3 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 340 440 420 440 {}
N 420 440 480 440 {}
N 480 440 540 440 {}
N 540 440 600 440 {}
N 340 500 420 500 {}
N 420 500 480 500 {}
N 480 500 540 500 {}
N 540 500 600 500 {}
N 380 470 380 530 {}
N 440 470 440 530 {}
N 500 470 500 530 {}
N 560 470 560 530 {}
N 340 530 560 530 {}
C {lab_pin.sym} 340 440 0 0 {name=l17 lab=nbias0_mid}
C {lab_pin.sym} 340 500 0 0 {name=l18 lab=NBIAS0}
C {lab_pin.sym} 340 530 0 0 {name=l19 lab=vcp}
T {NBIAS0_cascode end dummies, 2 x 4 / 0.5 um} 220 580 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 650 0 0 {name=NBIAS0_cascode_dummy_left model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 460 650 0 0 {name=NBIAS0_cascode_dummy_right model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 340 620 420 620 {}
N 420 620 480 620 {}
N 340 680 420 680 {}
N 420 680 480 680 {}
N 380 650 380 710 {}
N 440 650 440 710 {}
N 340 710 440 710 {}
C {lab_pin.sym} 340 620 0 0 {name=l20 lab=nbias0_mid}
C {lab_pin.sym} 340 680 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 340 710 0 0 {name=l22 lab=VDD}
T {NBIAS1: nbias tap at 0.5 x I1} 840 -80 0 0 0.45 0.45 {}
T {NBIAS1_mirror: 4 fingers of 4 / 1 um} 840 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 70 0 0 {name=NBIAS1_mirror_0 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 70 0 0 {name=NBIAS1_mirror_1 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1140 70 0 0 {name=NBIAS1_mirror_2 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 70 0 0 {name=NBIAS1_mirror_3 model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 960 40 1040 40 {}
N 1040 40 1100 40 {}
N 1100 40 1160 40 {}
N 1160 40 1220 40 {}
N 960 100 1040 100 {}
N 1040 100 1100 100 {}
N 1100 100 1160 100 {}
N 1160 100 1220 100 {}
N 1000 70 1000 130 {}
N 1060 70 1060 130 {}
N 1120 70 1120 130 {}
N 1180 70 1180 130 {}
N 960 130 1180 130 {}
C {lab_pin.sym} 960 40 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 960 100 0 0 {name=l24 lab=nbias1_mid}
C {lab_pin.sym} 960 130 0 0 {name=l25 lab=vbp}
T {NBIAS1_mirror end dummies, 2 x 4 / 1 um} 840 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 250 0 0 {name=NBIAS1_mirror_dummy_left model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 250 0 0 {name=NBIAS1_mirror_dummy_right model=pfet_01v8 W=4 L=1 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 960 220 1040 220 {}
N 1040 220 1100 220 {}
N 960 280 1040 280 {}
N 1040 280 1100 280 {}
N 1000 250 1000 310 {}
N 1060 250 1060 310 {}
N 960 310 1060 310 {}
C {lab_pin.sym} 960 220 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 960 280 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 960 310 0 0 {name=l28 lab=VDD}
T {NBIAS1_cascode: 4 fingers of 4 / 0.5 um} 840 400 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 470 0 0 {name=NBIAS1_cascode_0 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 470 0 0 {name=NBIAS1_cascode_1 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1140 470 0 0 {name=NBIAS1_cascode_2 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 470 0 0 {name=NBIAS1_cascode_3 model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 960 440 1040 440 {}
N 1040 440 1100 440 {}
N 1100 440 1160 440 {}
N 1160 440 1220 440 {}
N 960 500 1040 500 {}
N 1040 500 1100 500 {}
N 1100 500 1160 500 {}
N 1160 500 1220 500 {}
N 1000 470 1000 530 {}
N 1060 470 1060 530 {}
N 1120 470 1120 530 {}
N 1180 470 1180 530 {}
N 960 530 1180 530 {}
C {lab_pin.sym} 960 440 0 0 {name=l29 lab=nbias1_mid}
C {lab_pin.sym} 960 500 0 0 {name=l30 lab=NBIAS1}
C {lab_pin.sym} 960 530 0 0 {name=l31 lab=vcp}
T {NBIAS1_cascode end dummies, 2 x 4 / 0.5 um} 840 580 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 650 0 0 {name=NBIAS1_cascode_dummy_left model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 650 0 0 {name=NBIAS1_cascode_dummy_right model=pfet_01v8 W=4 L=0.5 nf=1 body=VDD mult=1 spiceprefix=X hide_texts=true}
N 960 620 1040 620 {}
N 1040 620 1100 620 {}
N 960 680 1040 680 {}
N 1040 680 1100 680 {}
N 1000 650 1000 710 {}
N 1060 650 1060 710 {}
N 960 710 1060 710 {}
C {lab_pin.sym} 960 620 0 0 {name=l32 lab=nbias1_mid}
C {lab_pin.sym} 960 680 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 960 710 0 0 {name=l34 lab=VDD}
T {PBIAS0: pbias tap at 0.5 x I1} 1460 -80 0 0 0.45 0.45 {}
T {PBIAS0_cascode: 8 fingers of 0.5 / 1 um} 1460 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 70 0 0 {name=PBIAS0_cascode_0 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 70 0 0 {name=PBIAS0_cascode_1 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1760 70 0 0 {name=PBIAS0_cascode_2 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1820 70 0 0 {name=PBIAS0_cascode_3 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1880 70 0 0 {name=PBIAS0_cascode_4 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1940 70 0 0 {name=PBIAS0_cascode_5 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 70 0 0 {name=PBIAS0_cascode_6 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2060 70 0 0 {name=PBIAS0_cascode_7 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 1580 40 1660 40 {}
N 1660 40 1720 40 {}
N 1720 40 1780 40 {}
N 1780 40 1840 40 {}
N 1840 40 1900 40 {}
N 1900 40 1960 40 {}
N 1960 40 2020 40 {}
N 2020 40 2080 40 {}
N 1580 100 1660 100 {}
N 1660 100 1720 100 {}
N 1720 100 1780 100 {}
N 1780 100 1840 100 {}
N 1840 100 1900 100 {}
N 1900 100 1960 100 {}
N 1960 100 2020 100 {}
N 2020 100 2080 100 {}
N 1620 70 1620 130 {}
N 1680 70 1680 130 {}
N 1740 70 1740 130 {}
N 1800 70 1800 130 {}
N 1860 70 1860 130 {}
N 1920 70 1920 130 {}
N 1980 70 1980 130 {}
N 2040 70 2040 130 {}
N 1580 130 2040 130 {}
C {lab_pin.sym} 1580 40 0 0 {name=l35 lab=PBIAS0}
C {lab_pin.sym} 1580 100 0 0 {name=l36 lab=pbias0_mid}
C {lab_pin.sym} 1580 130 0 0 {name=l37 lab=vcn}
T {PBIAS0_cascode end dummies, 2 x 0.5 / 1 um} 1460 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 250 0 0 {name=PBIAS0_cascode_dummy_left model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 250 0 0 {name=PBIAS0_cascode_dummy_right model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 1580 220 1660 220 {}
N 1660 220 1720 220 {}
N 1580 280 1660 280 {}
N 1660 280 1720 280 {}
N 1620 250 1620 310 {}
N 1680 250 1680 310 {}
N 1580 310 1680 310 {}
C {lab_pin.sym} 1580 220 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1580 280 0 0 {name=l39 lab=pbias0_mid}
C {lab_pin.sym} 1580 310 0 0 {name=l40 lab=VSS}
T {PBIAS0_mirror: 8 fingers of 0.5 / 1 um} 1460 400 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 470 0 0 {name=PBIAS0_mirror_0 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 470 0 0 {name=PBIAS0_mirror_1 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1760 470 0 0 {name=PBIAS0_mirror_2 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1820 470 0 0 {name=PBIAS0_mirror_3 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1880 470 0 0 {name=PBIAS0_mirror_4 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1940 470 0 0 {name=PBIAS0_mirror_5 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 470 0 0 {name=PBIAS0_mirror_6 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2060 470 0 0 {name=PBIAS0_mirror_7 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 1580 440 1660 440 {}
N 1660 440 1720 440 {}
N 1720 440 1780 440 {}
N 1780 440 1840 440 {}
N 1840 440 1900 440 {}
N 1900 440 1960 440 {}
N 1960 440 2020 440 {}
N 2020 440 2080 440 {}
N 1580 500 1660 500 {}
N 1660 500 1720 500 {}
N 1720 500 1780 500 {}
N 1780 500 1840 500 {}
N 1840 500 1900 500 {}
N 1900 500 1960 500 {}
N 1960 500 2020 500 {}
N 2020 500 2080 500 {}
N 1620 470 1620 530 {}
N 1680 470 1680 530 {}
N 1740 470 1740 530 {}
N 1800 470 1800 530 {}
N 1860 470 1860 530 {}
N 1920 470 1920 530 {}
N 1980 470 1980 530 {}
N 2040 470 2040 530 {}
N 1580 530 2040 530 {}
C {lab_pin.sym} 1580 440 0 0 {name=l41 lab=pbias0_mid}
C {lab_pin.sym} 1580 500 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1580 530 0 0 {name=l43 lab=vbn}
T {PBIAS0_mirror end dummies, 2 x 0.5 / 1 um} 1460 580 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 650 0 0 {name=PBIAS0_mirror_dummy_left model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 650 0 0 {name=PBIAS0_mirror_dummy_right model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 1580 620 1660 620 {}
N 1660 620 1720 620 {}
N 1580 680 1660 680 {}
N 1660 680 1720 680 {}
N 1620 650 1620 710 {}
N 1680 650 1680 710 {}
N 1580 710 1680 710 {}
C {lab_pin.sym} 1580 620 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1580 680 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1580 710 0 0 {name=l46 lab=VSS}
T {PBIAS1: pbias tap at 0.5 x I1} 2320 -80 0 0 0.45 0.45 {}
T {PBIAS1_cascode: 8 fingers of 0.5 / 1 um} 2320 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 70 0 0 {name=PBIAS1_cascode_0 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2560 70 0 0 {name=PBIAS1_cascode_1 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2620 70 0 0 {name=PBIAS1_cascode_2 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2680 70 0 0 {name=PBIAS1_cascode_3 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2740 70 0 0 {name=PBIAS1_cascode_4 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 70 0 0 {name=PBIAS1_cascode_5 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2860 70 0 0 {name=PBIAS1_cascode_6 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2920 70 0 0 {name=PBIAS1_cascode_7 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 2440 40 2520 40 {}
N 2520 40 2580 40 {}
N 2580 40 2640 40 {}
N 2640 40 2700 40 {}
N 2700 40 2760 40 {}
N 2760 40 2820 40 {}
N 2820 40 2880 40 {}
N 2880 40 2940 40 {}
N 2440 100 2520 100 {}
N 2520 100 2580 100 {}
N 2580 100 2640 100 {}
N 2640 100 2700 100 {}
N 2700 100 2760 100 {}
N 2760 100 2820 100 {}
N 2820 100 2880 100 {}
N 2880 100 2940 100 {}
N 2480 70 2480 130 {}
N 2540 70 2540 130 {}
N 2600 70 2600 130 {}
N 2660 70 2660 130 {}
N 2720 70 2720 130 {}
N 2780 70 2780 130 {}
N 2840 70 2840 130 {}
N 2900 70 2900 130 {}
N 2440 130 2900 130 {}
C {lab_pin.sym} 2440 40 0 0 {name=l47 lab=PBIAS1}
C {lab_pin.sym} 2440 100 0 0 {name=l48 lab=pbias1_mid}
C {lab_pin.sym} 2440 130 0 0 {name=l49 lab=vcn}
T {PBIAS1_cascode end dummies, 2 x 0.5 / 1 um} 2320 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 250 0 0 {name=PBIAS1_cascode_dummy_left model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2560 250 0 0 {name=PBIAS1_cascode_dummy_right model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 2440 220 2520 220 {}
N 2520 220 2580 220 {}
N 2440 280 2520 280 {}
N 2520 280 2580 280 {}
N 2480 250 2480 310 {}
N 2540 250 2540 310 {}
N 2440 310 2540 310 {}
C {lab_pin.sym} 2440 220 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 2440 280 0 0 {name=l51 lab=pbias1_mid}
C {lab_pin.sym} 2440 310 0 0 {name=l52 lab=VSS}
T {PBIAS1_mirror: 8 fingers of 0.5 / 1 um} 2320 400 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 470 0 0 {name=PBIAS1_mirror_0 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2560 470 0 0 {name=PBIAS1_mirror_1 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2620 470 0 0 {name=PBIAS1_mirror_2 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2680 470 0 0 {name=PBIAS1_mirror_3 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2740 470 0 0 {name=PBIAS1_mirror_4 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 470 0 0 {name=PBIAS1_mirror_5 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2860 470 0 0 {name=PBIAS1_mirror_6 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2920 470 0 0 {name=PBIAS1_mirror_7 model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 2440 440 2520 440 {}
N 2520 440 2580 440 {}
N 2580 440 2640 440 {}
N 2640 440 2700 440 {}
N 2700 440 2760 440 {}
N 2760 440 2820 440 {}
N 2820 440 2880 440 {}
N 2880 440 2940 440 {}
N 2440 500 2520 500 {}
N 2520 500 2580 500 {}
N 2580 500 2640 500 {}
N 2640 500 2700 500 {}
N 2700 500 2760 500 {}
N 2760 500 2820 500 {}
N 2820 500 2880 500 {}
N 2880 500 2940 500 {}
N 2480 470 2480 530 {}
N 2540 470 2540 530 {}
N 2600 470 2600 530 {}
N 2660 470 2660 530 {}
N 2720 470 2720 530 {}
N 2780 470 2780 530 {}
N 2840 470 2840 530 {}
N 2900 470 2900 530 {}
N 2440 530 2900 530 {}
C {lab_pin.sym} 2440 440 0 0 {name=l53 lab=pbias1_mid}
C {lab_pin.sym} 2440 500 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 2440 530 0 0 {name=l55 lab=vbn}
T {PBIAS1_mirror end dummies, 2 x 0.5 / 1 um} 2320 580 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 650 0 0 {name=PBIAS1_mirror_dummy_left model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2560 650 0 0 {name=PBIAS1_mirror_dummy_right model=nfet_01v8 W=0.5 L=1 nf=1 body=VSS mult=1 spiceprefix=X hide_texts=true}
N 2440 620 2520 620 {}
N 2520 620 2580 620 {}
N 2440 680 2520 680 {}
N 2520 680 2580 680 {}
N 2480 650 2480 710 {}
N 2540 650 2540 710 {}
N 2440 710 2540 710 {}
C {lab_pin.sym} 2440 620 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 2440 680 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2440 710 0 0 {name=l58 lab=VSS}
L 4 -60 -280 3000 -280 {}
L 4 3000 -280 3000 770 {}
L 4 3000 770 -60 770 {}
L 4 -60 770 -60 -280 {}
