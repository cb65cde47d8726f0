v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=QON}
C {ipin.sym} -400 40 0 0 {name=p2 lab=RG}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ANODE}
C {opin.sym} -400 120 0 0 {name=p4 lab=QG}
C {opin.sym} -400 160 0 0 {name=p5 lab=VQL}
C {opin.sym} -400 200 0 0 {name=p6 lab=VDDOK}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDDH}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
T {CASCODE GATE} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MV1 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=lmv1d lab=VCG}
C {lab_pin.sym} -20 0 0 0 {name=lmv1g lab=VQL}
C {lab_pin.sym} 20 -30 0 1 {name=lmv1s lab=VC2}
C {lab_pin.sym} 20 0 0 1 {name=lmv1b lab=VDDH}
T {two in series for about 10 uA, so VCG is up within 0.15 us of VDDH. One 20 um device fails the operating point} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 0 0 0 {name=MV4 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 30 0 1 {name=lmv4d lab=VC2}
C {lab_pin.sym} -220 0 0 0 {name=lmv4g lab=VQL}
C {lab_pin.sym} -180 -30 0 1 {name=lmv4s lab=VDDH}
C {lab_pin.sym} -180 0 0 1 {name=lmv4b lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MV2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=lmv2d lab=VCG}
C {lab_pin.sym} -20 160 0 0 {name=lmv2g lab=VCG}
C {lab_pin.sym} 20 190 0 1 {name=lmv2s lab=VC1}
C {lab_pin.sym} 20 160 0 1 {name=lmv2b lab=VSS}
T {two diodes, VCG 1.8 to 2.1 V with or without VDD} 90 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 160 0 0 {name=MV3 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 130 0 1 {name=lmv3d lab=VC1}
C {lab_pin.sym} -220 160 0 0 {name=lmv3g lab=VC1}
C {lab_pin.sym} -180 190 0 1 {name=lmv3s lab=VSS}
C {lab_pin.sym} -180 160 0 1 {name=lmv3b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=CV model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 1 {name=l3a lab=VCG}
C {lab_pin.sym} 0 350 0 1 {name=l3b lab=VSS}
T {holds VCG against cascode kicks} 40 310 0 0 0.2 0.2 {}
T {EDGE PULSES} 0 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l4s lab=VDD}
C {lab_pin.sym} -20 560 0 0 {name=l4g lab=QON}
C {lab_pin.sym} 20 590 0 1 {name=l4d lab=C1}
C {lab_pin.sym} 20 560 0 1 {name=l4b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l5d lab=C1}
C {lab_pin.sym} -20 720 0 0 {name=l5g lab=QON}
C {lab_pin.sym} 20 750 0 1 {name=l5s lab=VSS}
C {lab_pin.sym} 20 720 0 1 {name=l5b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MI3 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l6s lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l6g lab=C1}
C {lab_pin.sym} 20 910 0 1 {name=l6d lab=C2}
C {lab_pin.sym} 20 880 0 1 {name=l6b lab=VDD}
T {long devices set the pulse width} 90 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MI4 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l7d lab=C2}
C {lab_pin.sym} -20 1040 0 0 {name=l7g lab=C1}
C {lab_pin.sym} 20 1070 0 1 {name=l7s lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l7b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MI5 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l8s lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l8g lab=C2}
C {lab_pin.sym} 20 1230 0 1 {name=l8d lab=C3}
C {lab_pin.sym} 20 1200 0 1 {name=l8b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=MI6 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l9d lab=C3}
C {lab_pin.sym} -20 1360 0 0 {name=l9g lab=C2}
C {lab_pin.sym} 20 1390 0 1 {name=l9s lab=VSS}
C {lab_pin.sym} 20 1360 0 1 {name=l9b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1520 0 0 {name=MI7 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=l10s lab=VDD}
C {lab_pin.sym} -20 1520 0 0 {name=l10g lab=C3}
C {lab_pin.sym} 20 1550 0 1 {name=l10d lab=C4}
C {lab_pin.sym} 20 1520 0 1 {name=l10b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=MI8 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l11d lab=C4}
C {lab_pin.sym} -20 1680 0 0 {name=l11g lab=C3}
C {lab_pin.sym} 20 1710 0 1 {name=l11s lab=VSS}
C {lab_pin.sym} 20 1680 0 1 {name=l11b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1840 0 0 {name=MS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1810 0 1 {name=l12s lab=VDD}
C {lab_pin.sym} -20 1840 0 0 {name=l12g lab=C1}
C {lab_pin.sym} 20 1870 0 1 {name=l12d lab=P1}
C {lab_pin.sym} 20 1840 0 1 {name=l12b lab=VDD}
T {SET = NOR(C1, C4) on the rising edge} 90 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l13s lab=P1}
C {lab_pin.sym} -20 2000 0 0 {name=l13g lab=C4}
C {lab_pin.sym} 20 2030 0 1 {name=l13d lab=SET}
C {lab_pin.sym} 20 2000 0 1 {name=l13b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l14d lab=SET}
C {lab_pin.sym} -20 2160 0 0 {name=l14g lab=C1}
C {lab_pin.sym} 20 2190 0 1 {name=l14s lab=VSS}
C {lab_pin.sym} 20 2160 0 1 {name=l14b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2320 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2290 0 1 {name=l15d lab=SET}
C {lab_pin.sym} -20 2320 0 0 {name=l15g lab=C4}
C {lab_pin.sym} 20 2350 0 1 {name=l15s lab=VSS}
C {lab_pin.sym} 20 2320 0 1 {name=l15b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2480 0 0 {name=MR1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 1 {name=l16s lab=VDD}
C {lab_pin.sym} -20 2480 0 0 {name=l16g lab=QON}
C {lab_pin.sym} 20 2510 0 1 {name=l16d lab=P2}
C {lab_pin.sym} 20 2480 0 1 {name=l16b lab=VDD}
T {RST = NOR(QON, C3) on the falling edge} 90 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=MR2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l17s lab=P2}
C {lab_pin.sym} -20 2640 0 0 {name=l17g lab=C3}
C {lab_pin.sym} 20 2670 0 1 {name=l17d lab=RST}
C {lab_pin.sym} 20 2640 0 1 {name=l17b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l18d lab=RST}
C {lab_pin.sym} -20 2800 0 0 {name=l18g lab=QON}
C {lab_pin.sym} 20 2830 0 1 {name=l18s lab=VSS}
C {lab_pin.sym} 20 2800 0 1 {name=l18b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2960 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2930 0 1 {name=l19d lab=RST}
C {lab_pin.sym} -20 2960 0 0 {name=l19g lab=C3}
C {lab_pin.sym} 20 2990 0 1 {name=l19s lab=VSS}
C {lab_pin.sym} 20 2960 0 1 {name=l19b lab=VSS}
T {LEVEL SHIFTER} 700 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=ML1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l20d lab=SA}
C {lab_pin.sym} 680 0 0 0 {name=l20g lab=SET}
C {lab_pin.sym} 720 30 0 1 {name=l20s lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l20b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 160 0 0 {name=MK1 l=0.45u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l21d lab=DA}
C {lab_pin.sym} 680 160 0 0 {name=l21g lab=VCG}
C {lab_pin.sym} 720 190 0 1 {name=l21s lab=SA}
C {lab_pin.sym} 720 160 0 1 {name=l21b lab=VSS}
T {wide, fast pull at 1.08 V} 790 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 320 0 0 {name=MD1 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l22s lab=VDDH}
C {lab_pin.sym} 680 320 0 0 {name=l22g lab=DA}
C {lab_pin.sym} 720 350 0 1 {name=l22d lab=DA}
C {lab_pin.sym} 720 320 0 1 {name=l22b lab=VDDH}
T {wide, so that VSG stays near 3.0 V when ML1 saturates the cascode at ff_cold} 790 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 480 0 0 {name=MM1 l=0.5u w=36u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l23s lab=VDDH}
C {lab_pin.sym} 680 480 0 0 {name=l23g lab=DA}
C {lab_pin.sym} 720 510 0 1 {name=l23d lab=Y}
C {lab_pin.sym} 720 480 0 1 {name=l23b lab=VDDH}
T {mirror x3 lifts Y during SET} 790 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 640 0 0 {name=MJ1 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l24d lab=EA}
C {lab_pin.sym} 680 640 0 0 {name=l24g lab=VCG}
C {lab_pin.sym} 720 670 0 1 {name=l24s lab=SA}
C {lab_pin.sym} 720 640 0 1 {name=l24b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 800 0 0 {name=MQ1 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l25s lab=YB}
C {lab_pin.sym} 680 800 0 0 {name=l25g lab=VQL}
C {lab_pin.sym} 720 830 0 1 {name=l25d lab=EA}
C {lab_pin.sym} 720 800 0 1 {name=l25b lab=VDDH}
T {pulls YB down, stops above VQL. Well on VDDH, because with the well on YB the drain junction conducts at cold} 790 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 960 0 0 {name=ML2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=l26d lab=SB}
C {lab_pin.sym} 680 960 0 0 {name=l26g lab=RST}
C {lab_pin.sym} 720 990 0 1 {name=l26s lab=VSS}
C {lab_pin.sym} 720 960 0 1 {name=l26b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1120 0 0 {name=MK2 l=0.45u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1090 0 1 {name=l27d lab=DB}
C {lab_pin.sym} 680 1120 0 0 {name=l27g lab=VCG}
C {lab_pin.sym} 720 1150 0 1 {name=l27s lab=SB}
C {lab_pin.sym} 720 1120 0 1 {name=l27b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1280 0 0 {name=MD2 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1250 0 1 {name=l28s lab=VDDH}
C {lab_pin.sym} 680 1280 0 0 {name=l28g lab=DB}
C {lab_pin.sym} 720 1310 0 1 {name=l28d lab=DB}
C {lab_pin.sym} 720 1280 0 1 {name=l28b lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1440 0 0 {name=MM2 l=0.5u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1410 0 1 {name=l29s lab=VDDH}
C {lab_pin.sym} 680 1440 0 0 {name=l29g lab=DB}
C {lab_pin.sym} 720 1470 0 1 {name=l29d lab=YB}
C {lab_pin.sym} 720 1440 0 1 {name=l29b lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1600 0 0 {name=MJ2 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l30d lab=EB}
C {lab_pin.sym} 680 1600 0 0 {name=l30g lab=VCG}
C {lab_pin.sym} 720 1630 0 1 {name=l30s lab=SB}
C {lab_pin.sym} 720 1600 0 1 {name=l30b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1760 0 0 {name=MQ2 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1730 0 1 {name=l31s lab=Y}
C {lab_pin.sym} 680 1760 0 0 {name=l31g lab=VQL}
C {lab_pin.sym} 720 1790 0 1 {name=l31d lab=EB}
C {lab_pin.sym} 720 1760 0 1 {name=l31b lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2560 0 0 {name=MN1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2530 0 1 {name=l36d lab=Y}
C {lab_pin.sym} 680 2560 0 0 {name=l36g lab=YB}
C {lab_pin.sym} 720 2590 0 1 {name=l36s lab=VQL}
C {lab_pin.sym} 720 2560 0 1 {name=l36b lab=VSS}
T {pulls the low side from the clamp to VQL} 790 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2720 0 0 {name=MN2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2690 0 1 {name=l37d lab=YB}
C {lab_pin.sym} 680 2720 0 0 {name=l37g lab=Y}
C {lab_pin.sym} 720 2750 0 1 {name=l37s lab=VQL}
C {lab_pin.sym} 720 2720 0 1 {name=l37b lab=VSS}
T {INTERLOCK AND DRIVERS} 1400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MF1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l40d lab=YB}
C {lab_pin.sym} 1380 0 0 0 {name=l40g lab=VDDOKB}
C {lab_pin.sym} 1420 30 0 1 {name=l40s lab=VQL}
C {lab_pin.sym} 1420 0 0 1 {name=l40b lab=VSS}
T {quench state without VDD} 1490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 160 0 0 {name=MF2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l41s lab=VDDH}
C {lab_pin.sym} 1380 160 0 0 {name=l41g lab=VDDOK}
C {lab_pin.sym} 1420 190 0 1 {name=l41d lab=Y}
C {lab_pin.sym} 1420 160 0 1 {name=l41b lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 320 0 0 {name=ME1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l42s lab=VDDH}
C {lab_pin.sym} 1380 320 0 0 {name=l42g lab=RG}
C {lab_pin.sym} 1420 350 0 1 {name=l42d lab=RGL}
C {lab_pin.sym} 1420 320 0 1 {name=l42b lab=VDDH}
T {RGL rises only once RG is well below the MR threshold} 1490 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 480 0 0 {name=ME2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l43d lab=RGL}
C {lab_pin.sym} 1380 480 0 0 {name=l43g lab=RG}
C {lab_pin.sym} 1420 510 0 1 {name=l43s lab=VQL}
C {lab_pin.sym} 1420 480 0 1 {name=l43b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 640 0 0 {name=MG1 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 610 0 1 {name=l44s lab=VDDH}
C {lab_pin.sym} 1380 640 0 0 {name=l44g lab=Y}
C {lab_pin.sym} 1420 670 0 1 {name=l44d lab=GO}
C {lab_pin.sym} 1420 640 0 1 {name=l44b lab=VDDH}
T {GO = NAND(Y, RGL)} 1490 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=MG2 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l45s lab=VDDH}
C {lab_pin.sym} 1380 800 0 0 {name=l45g lab=RGL}
C {lab_pin.sym} 1420 830 0 1 {name=l45d lab=GO}
C {lab_pin.sym} 1420 800 0 1 {name=l45b lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 960 0 0 {name=MG3 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l46d lab=GO}
C {lab_pin.sym} 1380 960 0 0 {name=l46g lab=Y}
C {lab_pin.sym} 1420 990 0 1 {name=l46s lab=G1}
C {lab_pin.sym} 1420 960 0 1 {name=l46b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1120 0 0 {name=MG4 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 1 {name=l47d lab=G1}
C {lab_pin.sym} 1380 1120 0 0 {name=l47g lab=RGL}
C {lab_pin.sym} 1420 1150 0 1 {name=l47s lab=VQL}
C {lab_pin.sym} 1420 1120 0 1 {name=l47b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1280 0 0 {name=MD3 l=0.5u w=18u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 1 {name=l48s lab=VDDH}
C {lab_pin.sym} 1380 1280 0 0 {name=l48g lab=GO}
C {lab_pin.sym} 1420 1310 0 1 {name=l48d lab=X1}
C {lab_pin.sym} 1420 1280 0 1 {name=l48b lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1440 0 0 {name=MD4 l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1410 0 1 {name=l49d lab=X1}
C {lab_pin.sym} 1380 1440 0 0 {name=l49g lab=GO}
C {lab_pin.sym} 1420 1470 0 1 {name=l49s lab=VQL}
C {lab_pin.sym} 1420 1440 0 1 {name=l49b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1600 0 0 {name=MD5 l=0.5u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l50s lab=VDDH}
C {lab_pin.sym} 1380 1600 0 0 {name=l50g lab=X1}
C {lab_pin.sym} 1420 1630 0 1 {name=l50d lab=QG}
C {lab_pin.sym} 1420 1600 0 1 {name=l50b lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1760 0 0 {name=MD6 l=0.6u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1730 0 1 {name=l51d lab=QG}
C {lab_pin.sym} 1380 1760 0 0 {name=l51g lab=X1}
C {lab_pin.sym} 1420 1790 0 1 {name=l51s lab=VQL}
C {lab_pin.sym} 1420 1760 0 1 {name=l51b lab=VSS}
T {QG fall is the quench edge} 1490 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1920 0 0 {name=MQ l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1890 0 1 {name=l52s lab=VDDH}
C {lab_pin.sym} 1380 1920 0 0 {name=l52g lab=QG}
C {lab_pin.sym} 1420 1950 0 1 {name=l52d lab=ANODE}
C {lab_pin.sym} 1420 1920 0 1 {name=l52b lab=VDDH}
T {quench switch, 14 mA at 3 V gate drive} 1490 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2080 0 0 {name=MZ1 l=0.6u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2050 0 1 {name=lz1d lab=X1}
C {lab_pin.sym} 1380 2080 0 0 {name=lz1g lab=YB}
C {lab_pin.sym} 1420 2110 0 1 {name=lz1s lab=VQL}
C {lab_pin.sym} 1420 2080 0 1 {name=lz1b lab=VSS}
T {MQ turn-off skips the nand, outruns MD3} 1490 2070 0 0 0.2 0.2 {}
T {VQL REGULATOR} 2100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2100 0 0 0 {name=RA1 w=0.5e-6 l=137e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=lra1a lab=VDDH}
C {lab_pin.sym} 2100 30 0 1 {name=lra1b lab=S1}
T {S1 - VQL is the bandgap, so VDDH - VQL is 2.94 V} 2140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 160 0 0 {name=RA2 w=0.5e-6 l=80e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 130 0 1 {name=lra2a lab=S1}
C {lab_pin.sym} 2100 190 0 1 {name=lra2b lab=VQL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 320 0 0 {name=MA1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=lma1s lab=VDDH}
C {lab_pin.sym} 2080 320 0 0 {name=lma1g lab=S2}
C {lab_pin.sym} 2120 350 0 1 {name=lma1d lab=S2}
C {lab_pin.sym} 2120 320 0 1 {name=lma1b lab=VDDH}
C {sg13g2_pr/npn13G2v_5t.sym} 2100 480 0 0 {name=QA1 model=npn13G2v_5t spiceprefix=X Nx=1 El=2.5}
C {lab_pin.sym} 2120 430 0 1 {name=lqa1c lab=S2}
C {lab_pin.sym} 2060 480 0 0 {name=lqa1b lab=S1}
C {lab_pin.sym} 2120 530 0 1 {name=lqa1e lab=E1}
C {lab_pin.sym} 2150 530 0 1 {name=lqa1s lab=VSS}
C {lab_pin.sym} 2170 480 0 1 {name=lqa1t lab=VSS}
C {sg13g2_pr/rhigh.sym} 2100 640 0 0 {name=RA4 w=0.5e-6 l=32.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 610 0 1 {name=lra4a lab=E1}
C {lab_pin.sym} 2100 670 0 1 {name=lra4b lab=VQL}
T {ratio to RA3 cancels the VBE drift from -40 to 125 C} 2140 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 320 0 0 {name=MA8 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 1 {name=lma8s lab=VDDH}
C {lab_pin.sym} 2380 320 0 0 {name=lma8g lab=K8}
C {lab_pin.sym} 2420 350 0 1 {name=lma8d lab=K8}
C {lab_pin.sym} 2420 320 0 1 {name=lma8b lab=VDDH}
C {sg13g2_pr/npn13G2v_5t.sym} 2400 480 0 0 {name=QA2 model=npn13G2v_5t spiceprefix=X Nx=4 El=2.5}
C {lab_pin.sym} 2420 430 0 1 {name=lqa2c lab=K8}
C {lab_pin.sym} 2360 480 0 0 {name=lqa2b lab=S1}
C {lab_pin.sym} 2420 530 0 1 {name=lqa2e lab=E8}
C {lab_pin.sym} 2450 530 0 1 {name=lqa2s lab=VSS}
C {lab_pin.sym} 2470 480 0 1 {name=lqa2t lab=VSS}
T {QA2 and QA3, eight times QA1. Thermal nodes on VSS, because the floating self-heating node fails the operating point at ss_hot, and 2 uA heats nothing} 2490 470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v_5t.sym} 2400 640 0 0 {name=QA3 model=npn13G2v_5t spiceprefix=X Nx=4 El=2.5}
C {lab_pin.sym} 2420 590 0 1 {name=lqa3c lab=K8}
C {lab_pin.sym} 2360 640 0 0 {name=lqa3b lab=S1}
C {lab_pin.sym} 2420 690 0 1 {name=lqa3e lab=E8}
C {lab_pin.sym} 2450 690 0 1 {name=lqa3s lab=VSS}
C {lab_pin.sym} 2470 640 0 1 {name=lqa3t lab=VSS}
C {sg13g2_pr/rhigh.sym} 2400 800 0 0 {name=RA3 w=0.5e-6 l=9e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 770 0 1 {name=lra3a lab=E8}
C {lab_pin.sym} 2400 830 0 1 {name=lra3b lab=E1}
T {VBE difference sets about 2 uA in each side} 2440 790 0 0 0.2 0.2 {}
T {OUTPUT TO THE SINK GATE} 2100 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1120 0 0 {name=MA2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1090 0 1 {name=lma2s lab=VDDH}
C {lab_pin.sym} 2080 1120 0 0 {name=lma2g lab=S2}
C {lab_pin.sym} 2120 1150 0 1 {name=lma2d lab=M1}
C {lab_pin.sym} 2120 1120 0 1 {name=lma2b lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1280 0 0 {name=MA3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 1 {name=lma3d lab=M1}
C {lab_pin.sym} 2080 1280 0 0 {name=lma3g lab=M1}
C {lab_pin.sym} 2120 1310 0 1 {name=lma3s lab=VSS}
C {lab_pin.sym} 2120 1280 0 1 {name=lma3b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1440 0 0 {name=MA4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1410 0 1 {name=lma4d lab=GQ}
C {lab_pin.sym} 2080 1440 0 0 {name=lma4g lab=M1}
C {lab_pin.sym} 2120 1470 0 1 {name=lma4s lab=VSS}
C {lab_pin.sym} 2120 1440 0 1 {name=lma4b lab=VSS}
T {takes the QA1 current from GQ} 2190 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1120 0 0 {name=MA5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1090 0 1 {name=lma5s lab=VDDH}
C {lab_pin.sym} 2380 1120 0 0 {name=lma5g lab=K8}
C {lab_pin.sym} 2420 1150 0 1 {name=lma5d lab=GQ}
C {lab_pin.sym} 2420 1120 0 1 {name=lma5b lab=VDDH}
T {gives the QA2 current to GQ} 2490 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1280 0 0 {name=MA9 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1250 0 1 {name=lma9d lab=VQL}
C {lab_pin.sym} 2380 1280 0 0 {name=lma9g lab=VQL}
C {lab_pin.sym} 2420 1310 0 1 {name=lma9s lab=GQ}
C {lab_pin.sym} 2420 1280 0 1 {name=lma9b lab=VSS}
T {start: with the core off VQL would follow VDDH; off once VQL is regulated} 2490 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1600 0 0 {name=MA6 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l58d lab=GQ}
C {lab_pin.sym} 2080 1600 0 0 {name=l58g lab=GQ}
C {lab_pin.sym} 2120 1630 0 1 {name=l58s lab=VSS}
C {lab_pin.sym} 2120 1600 0 1 {name=l58b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1760 0 0 {name=MA7 l=0.45u w=360u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1730 0 1 {name=l59d lab=VQL}
C {lab_pin.sym} 2080 1760 0 0 {name=l59g lab=GQ}
C {lab_pin.sym} 2120 1790 0 1 {name=l59s lab=VSS}
C {lab_pin.sym} 2120 1760 0 1 {name=l59b lab=VSS}
T {sink, x1600 of MA6} 2190 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 1600 0 0 {name=RA5 w=1e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1570 0 1 {name=lra5a lab=RP}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1440 0 0 {name=MA10 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1410 0 1 {name=lma10s lab=VDDH}
C {lab_pin.sym} 2380 1440 0 0 {name=lma10g lab=VDDOKB}
C {lab_pin.sym} 2420 1470 0 1 {name=lma10d lab=RP}
C {lab_pin.sym} 2420 1440 0 1 {name=lma10b lab=VDDH}
T {off without VDD: the idle current would lift VQL to the sink's threshold while the core starts} 2490 1430 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 1630 0 1 {name=lra5b lab=VQL}
T {about 30 uA of idle sink current, so that VQL also recovers upward} 2440 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1920 0 0 {name=CQ model=cap_cmim w=70e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1890 0 1 {name=l60a lab=VQL}
C {lab_pin.sym} 2100 1950 0 1 {name=l60b lab=VSS}
T {10 pF takes the gate charge of QG and RG} 2140 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2080 0 0 {name=CK model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2050 0 1 {name=lcka lab=VQL}
C {lab_pin.sym} 2100 2110 0 1 {name=lckb lab=GQ}
T {kicks the sink gate when driver charge lands on VQL, ahead of the slow core} 2140 2070 0 0 0.2 0.2 {}
T {VDD PRESENCE} 2800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MB1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l61d lab=VP1}
C {lab_pin.sym} 2780 0 0 0 {name=l61g lab=VDD}
C {lab_pin.sym} 2820 30 0 1 {name=l61s lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l61b lab=VSS}
T {gate only on VDD, a switch} 2890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3200 0 0 0 {name=RB w=0.5e-6 l=22e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 1 {name=lrb1 lab=VP0}
C {lab_pin.sym} 3200 30 0 1 {name=lrb2 lab=VP1}
T {65 kOhm, about 10 uA from VCG through MB2, nearly independent of VDD} 3240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 160 0 0 {name=MB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 130 0 1 {name=l62d lab=DP}
C {lab_pin.sym} 2780 160 0 0 {name=l62g lab=VCG}
C {lab_pin.sym} 2820 190 0 1 {name=l62s lab=VP0}
C {lab_pin.sym} 2820 160 0 1 {name=l62b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 320 0 0 {name=MB3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l63s lab=VDDH}
C {lab_pin.sym} 2780 320 0 0 {name=l63g lab=DP}
C {lab_pin.sym} 2820 350 0 1 {name=l63d lab=DP}
C {lab_pin.sym} 2820 320 0 1 {name=l63b lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 480 0 0 {name=MB4 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 450 0 1 {name=l64s lab=VDDH}
C {lab_pin.sym} 2780 480 0 0 {name=l64g lab=S2}
C {lab_pin.sym} 2820 510 0 1 {name=l64d lab=DP}
C {lab_pin.sym} 2820 480 0 1 {name=l64b lab=VDDH}
T {lifts DP once VDD is gone, far weaker than MB1 and MB6} 2890 470 0 0 0.2 0.2 {}
T {2:1 sense mirror, margin over MB7 at ss_cold} 2890 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 640 0 0 {name=MB5 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 610 0 1 {name=l65s lab=VDDH}
C {lab_pin.sym} 2780 640 0 0 {name=l65g lab=DP}
C {lab_pin.sym} 2820 670 0 1 {name=l65d lab=VP}
C {lab_pin.sym} 2820 640 0 1 {name=l65b lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 800 0 0 {name=MB6 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l66d lab=VP}
C {lab_pin.sym} 2780 800 0 0 {name=l66g lab=VDDH}
C {lab_pin.sym} 2820 830 0 1 {name=l66s lab=VQL}
C {lab_pin.sym} 2820 800 0 1 {name=l66b lab=VSS}
T {about 2 uA, weaker than MB5 while VDD is up} 2890 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 960 0 0 {name=MB7 l=16u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l67d lab=VP}
C {lab_pin.sym} 2780 960 0 0 {name=l67g lab=VDDOKB}
C {lab_pin.sym} 2820 990 0 1 {name=l67s lab=VQL}
C {lab_pin.sym} 2820 960 0 1 {name=l67b lab=VSS}
T {snaps VP down; L 16 so that the sense current still lifts VP at 1.08 V and -40 C} 2890 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1120 0 0 {name=MB8 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1090 0 1 {name=l68s lab=VDDH}
C {lab_pin.sym} 2780 1120 0 0 {name=l68g lab=VP}
C {lab_pin.sym} 2820 1150 0 1 {name=l68d lab=VDDOKB}
C {lab_pin.sym} 2820 1120 0 1 {name=l68b lab=VDDH}
T {high threshold, trips early} 2890 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1280 0 0 {name=MB9 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1250 0 1 {name=l69d lab=VDDOKB}
C {lab_pin.sym} 2780 1280 0 0 {name=l69g lab=VP}
C {lab_pin.sym} 2820 1310 0 1 {name=l69s lab=VQL}
C {lab_pin.sym} 2820 1280 0 1 {name=l69b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1440 0 0 {name=MB10 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1410 0 1 {name=l70s lab=VDDH}
C {lab_pin.sym} 2780 1440 0 0 {name=l70g lab=VDDOKB}
C {lab_pin.sym} 2820 1470 0 1 {name=l70d lab=VDDOK}
C {lab_pin.sym} 2820 1440 0 1 {name=l70b lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1600 0 0 {name=MB11 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l71d lab=VDDOK}
C {lab_pin.sym} 2780 1600 0 0 {name=l71g lab=VDDOKB}
C {lab_pin.sym} 2820 1630 0 1 {name=l71s lab=VQL}
C {lab_pin.sym} 2820 1600 0 1 {name=l71b lab=VSS}
T {POWER-UP DEFAULT} 3600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3600 200 0 0 {name=CVP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 170 0 1 {name=lcvp1 lab=VP}
C {lab_pin.sym} 3600 230 0 1 {name=lcvp2 lab=VSS}
T {VP rides low while VDDH ramps, so VDDOK reads absent. Small, because MB6 alone pulls VP down once VDD is gone} 3640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 400 0 0 {name=CKB model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 370 0 1 {name=lckb1 lab=VDDH}
C {lab_pin.sym} 3600 430 0 1 {name=lckb2 lab=VDDOKB}
T {100 fF, VDDOKB starts high} 3640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 600 0 0 {name=COK model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 570 0 1 {name=lcok1 lab=VDDOK}
C {lab_pin.sym} 3600 630 0 1 {name=lcok2 lab=VSS}
T {100 fF, VDDOK starts low} 3640 590 0 0 0.2 0.2 {}
T {STATIC PATH} 700 3200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3320 0 0 {name=MT1 l=25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 3290 0 1 {name=lmt1d lab=SA}
C {lab_pin.sym} 680 3320 0 0 {name=lmt1g lab=QON}
C {lab_pin.sym} 720 3350 0 1 {name=lmt1s lab=VSS}
C {lab_pin.sym} 720 3320 0 1 {name=lmt1b lab=VSS}
T {a few uA that follow the QON level, so the shifter has no memory} 790 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3480 0 0 {name=MT2 l=25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 3450 0 1 {name=lmt2d lab=SB}
C {lab_pin.sym} 680 3480 0 0 {name=lmt2g lab=C1}
C {lab_pin.sym} 720 3510 0 1 {name=lmt2s lab=VSS}
C {lab_pin.sym} 720 3480 0 1 {name=lmt2b lab=VSS}
