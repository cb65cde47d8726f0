v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3190 0 0 0 {name=MU8 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3210 -30 0 1 {name=l901 lab=SP}
C {lab_pin.sym} 3170 0 0 0 {name=l902 lab=VDDH}
C {lab_pin.sym} 3210 30 0 1 {name=l903 lab=VQL}
C {lab_pin.sym} 3210 0 0 1 {name=l904 lab=VSS}
T {keeps SP at VQL while MR is off, so MU1 never sees all of VDDH gate to drain. A stronger pull makes MRS fall early, ahead of the RG tail at ff} 3280 -10 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=RON}
C {ipin.sym} -400 40 0 0 {name=p2 lab=QG}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VQL}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VDDOK}
C {opin.sym} -400 160 0 0 {name=p5 lab=RG}
C {opin.sym} -400 200 0 0 {name=p6 lab=RGB}
C {opin.sym} -400 240 0 0 {name=p7 lab=MRS}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VDDH}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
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
C {lab_pin.sym} -20 560 0 0 {name=l4g lab=RON}
C {lab_pin.sym} 20 590 0 1 {name=l4d lab=C1}
C {lab_pin.sym} 20 560 0 1 {name=l4b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l5d lab=C1}
C {lab_pin.sym} -20 720 0 0 {name=l5g lab=RON}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1840 0 0 {name=MS1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1810 0 1 {name=l12s lab=VDD}
C {lab_pin.sym} -20 1840 0 0 {name=l12g lab=C1}
C {lab_pin.sym} 20 1870 0 1 {name=l12d lab=P1}
C {lab_pin.sym} 20 1840 0 1 {name=l12b lab=VDD}
T {SET = NOR(C1, C4) on the rising edge} 90 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MS2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {lab_pin.sym} -20 2480 0 0 {name=l16g lab=RON}
C {lab_pin.sym} 20 2510 0 1 {name=l16d lab=P2}
C {lab_pin.sym} 20 2480 0 1 {name=l16b lab=VDD}
T {RST = NOR(RON, C3) on the falling edge} 90 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=MR2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l17s lab=P2}
C {lab_pin.sym} -20 2640 0 0 {name=l17g lab=C3}
C {lab_pin.sym} 20 2670 0 1 {name=l17d lab=RST}
C {lab_pin.sym} 20 2640 0 1 {name=l17b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l18d lab=RST}
C {lab_pin.sym} -20 2800 0 0 {name=l18g lab=RON}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 700 480 0 0 {name=MM1 l=0.5u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l23s lab=VDDH}
C {lab_pin.sym} 680 480 0 0 {name=l23g lab=DA}
C {lab_pin.sym} 720 510 0 1 {name=l23d lab=Y}
C {lab_pin.sym} 720 480 0 1 {name=l23b lab=VDDH}
T {mirror x4 lifts Y during SET} 790 470 0 0 0.2 0.2 {}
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
T {forces MR off without VDD; wide enough to flip the latch at ss_cold} 1490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MF1 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l40s lab=VDDH}
C {lab_pin.sym} 1380 0 0 0 {name=l40g lab=VDDOK}
C {lab_pin.sym} 1420 30 0 1 {name=l40d lab=YB}
C {lab_pin.sym} 1420 0 0 1 {name=l40b lab=VDDH}
T {no reset without VDD} 1490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 160 0 0 {name=MG1 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l41s lab=VDDH}
C {lab_pin.sym} 1380 160 0 0 {name=l41g lab=Y}
C {lab_pin.sym} 1420 190 0 1 {name=l41d lab=GO}
C {lab_pin.sym} 1420 160 0 1 {name=l41b lab=VDDH}
T {GO = NAND(Y, QG)} 1490 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 320 0 0 {name=MG2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l42s lab=VDDH}
C {lab_pin.sym} 1380 320 0 0 {name=l42g lab=QG}
C {lab_pin.sym} 1420 350 0 1 {name=l42d lab=GO}
C {lab_pin.sym} 1420 320 0 1 {name=l42b lab=VDDH}
T {weak against MG3 and MG4, GO falls as MQ turns off} 1490 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 480 0 0 {name=MG3 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l43d lab=GO}
C {lab_pin.sym} 1380 480 0 0 {name=l43g lab=Y}
C {lab_pin.sym} 1420 510 0 1 {name=l43s lab=G1}
C {lab_pin.sym} 1420 480 0 1 {name=l43b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 640 0 0 {name=MG4 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 610 0 1 {name=l44d lab=G1}
C {lab_pin.sym} 1380 640 0 0 {name=l44g lab=QG}
C {lab_pin.sym} 1420 670 0 1 {name=l44s lab=VQL}
C {lab_pin.sym} 1420 640 0 1 {name=l44b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=MX1 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l45s lab=VDDH}
C {lab_pin.sym} 1380 800 0 0 {name=l45g lab=GO}
C {lab_pin.sym} 1420 830 0 1 {name=l45d lab=X1}
C {lab_pin.sym} 1420 800 0 1 {name=l45b lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 960 0 0 {name=MX2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l46d lab=X1}
C {lab_pin.sym} 1380 960 0 0 {name=l46g lab=GO}
C {lab_pin.sym} 1420 990 0 1 {name=l46s lab=VQL}
C {lab_pin.sym} 1420 960 0 1 {name=l46b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1120 0 0 {name=MX3 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 1 {name=l47s lab=VDDH}
C {lab_pin.sym} 1380 1120 0 0 {name=l47g lab=X1}
C {lab_pin.sym} 1420 1150 0 1 {name=l47d lab=X2}
C {lab_pin.sym} 1420 1120 0 1 {name=l47b lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1280 0 0 {name=MX4 l=0.6u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 1 {name=l48d lab=X2}
C {lab_pin.sym} 1380 1280 0 0 {name=l48g lab=X1}
C {lab_pin.sym} 1420 1310 0 1 {name=l48s lab=VQL}
C {lab_pin.sym} 1420 1280 0 1 {name=l48b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1440 0 0 {name=MX5 l=0.5u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1410 0 1 {name=l49s lab=VDDH}
C {lab_pin.sym} 1380 1440 0 0 {name=l49g lab=X2}
C {lab_pin.sym} 1420 1470 0 1 {name=l49d lab=RG}
C {lab_pin.sym} 1420 1440 0 1 {name=l49b lab=VDDH}
T {0.4 pF MR gate} 1490 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1600 0 0 {name=MX6 l=0.6u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l50d lab=RG}
C {lab_pin.sym} 1380 1600 0 0 {name=l50g lab=X2}
C {lab_pin.sym} 1420 1630 0 1 {name=l50s lab=VQL}
C {lab_pin.sym} 1420 1600 0 1 {name=l50b lab=VSS}
T {RG fall ends the reset} 1490 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1760 0 0 {name=MZ1 l=0.6u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1730 0 1 {name=l51d lab=X1}
C {lab_pin.sym} 1380 1760 0 0 {name=l51g lab=YB}
C {lab_pin.sym} 1420 1790 0 1 {name=l51s lab=VQL}
C {lab_pin.sym} 1420 1760 0 1 {name=l51b lab=VSS}
T {MR turn-off skips the nand} 1490 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1920 0 0 {name=MZ2 l=0.5u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1890 0 1 {name=l52s lab=VDDH}
C {lab_pin.sym} 1380 1920 0 0 {name=l52g lab=Y}
C {lab_pin.sym} 1420 1950 0 1 {name=l52d lab=X2}
C {lab_pin.sym} 1420 1920 0 1 {name=l52b lab=VDDH}
T {and skips X1 too, fights MX4 until X1 falls} 1490 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2080 0 0 {name=MY1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2050 0 1 {name=lmy1s lab=VDDH}
C {lab_pin.sym} 1380 2080 0 0 {name=lmy1g lab=GO}
C {lab_pin.sym} 1420 2110 0 1 {name=lmy1d lab=X3}
C {lab_pin.sym} 1420 2080 0 1 {name=lmy1b lab=VDDH}
T {X3, copy of X1 for the dummy side} 1490 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2240 0 0 {name=MY2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2210 0 1 {name=lmy2d lab=X3}
C {lab_pin.sym} 1380 2240 0 0 {name=lmy2g lab=GO}
C {lab_pin.sym} 1420 2270 0 1 {name=lmy2s lab=VQL}
C {lab_pin.sym} 1420 2240 0 1 {name=lmy2b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2400 0 0 {name=MZ3 l=0.6u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 1 {name=lmz3d lab=X3}
C {lab_pin.sym} 1380 2400 0 0 {name=lmz3g lab=YB}
C {lab_pin.sym} 1420 2430 0 1 {name=lmz3s lab=VQL}
C {lab_pin.sym} 1420 2400 0 1 {name=lmz3b lab=VSS}
T {sized so that RGB crosses RG mid-swing and the dummy takes its charge as MR releases it} 1490 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2560 0 0 {name=MW1 l=0.5u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2530 0 1 {name=lmw1s lab=RG}
C {lab_pin.sym} 1380 2560 0 0 {name=lmw1g lab=X1}
C {lab_pin.sym} 1420 2590 0 1 {name=lmw1d lab=NW}
C {lab_pin.sym} 1420 2560 0 1 {name=lmw1b lab=VDDH}
T {starts the RG fall from X1, one stage before X2 rises, so that the X2 edge cannot kick RG above VDDH through MX5 and MX6} 1490 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2720 0 0 {name=MW2 l=0.5u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2690 0 1 {name=lmw2s lab=NW}
C {lab_pin.sym} 1380 2720 0 0 {name=lmw2g lab=VQL}
C {lab_pin.sym} 1420 2750 0 1 {name=lmw2d lab=VSS}
C {lab_pin.sym} 1420 2720 0 1 {name=lmw2b lab=NW}
T {cascode to VSS, stops near VQL + 0.7 V. Most of MR's gate charge then bypasses VQL, which must settle before EN rises at ff} 1490 2710 0 0 0.2 0.2 {}
T {STATIC PATH} 700 3200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3320 0 0 {name=MT1 l=25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 3290 0 1 {name=lmt1d lab=SA}
C {lab_pin.sym} 680 3320 0 0 {name=lmt1g lab=RON}
C {lab_pin.sym} 720 3350 0 1 {name=lmt1s lab=VSS}
C {lab_pin.sym} 720 3320 0 1 {name=lmt1b lab=VSS}
T {a few uA that follow the RON level, so the shifter has no memory} 790 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3480 0 0 {name=MT2 l=25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 3450 0 1 {name=lmt2d lab=SB}
C {lab_pin.sym} 680 3480 0 0 {name=lmt2g lab=C1}
C {lab_pin.sym} 720 3510 0 1 {name=lmt2s lab=VSS}
C {lab_pin.sym} 720 3480 0 1 {name=lmt2b lab=VSS}
T {COMPLEMENT FOR THE DUMMY} 2100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MC1 l=0.5u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=lmc1s lab=VDDH}
C {lab_pin.sym} 2080 0 0 0 {name=lmc1g lab=X3}
C {lab_pin.sym} 2120 30 0 1 {name=lmc1d lab=RGB}
C {lab_pin.sym} 2120 0 0 1 {name=lmc1b lab=VDDH}
T {RGB must rise while RG falls. Driven from its own copy of X1, so the dummy takes its charge as MR releases it, not one stage later} 2190 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 160 0 0 {name=MC2 l=0.6u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=lmc2d lab=RGB}
C {lab_pin.sym} 2080 160 0 0 {name=lmc2g lab=X3}
C {lab_pin.sym} 2120 190 0 1 {name=lmc2s lab=VQL}
C {lab_pin.sym} 2120 160 0 1 {name=lmc2b lab=VSS}
T {MR STATUS} 2100 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 560 0 0 {name=MC3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 530 0 1 {name=lmc3s lab=VDDH}
C {lab_pin.sym} 2480 560 0 0 {name=lmc3g lab=RG}
C {lab_pin.sym} 2520 590 0 1 {name=lmc3d lab=RGS}
C {lab_pin.sym} 2520 560 0 1 {name=lmc3b lab=VDDH}
T {own inverter, light load, so status follows RG closely} 2590 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 720 0 0 {name=MC4 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 690 0 1 {name=lmc4d lab=RGS}
C {lab_pin.sym} 2480 720 0 0 {name=lmc4g lab=RG}
C {lab_pin.sym} 2520 750 0 1 {name=lmc4s lab=VQL}
C {lab_pin.sym} 2520 720 0 1 {name=lmc4b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 560 0 0 {name=MU1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 530 0 1 {name=lmu1s lab=VDDH}
C {lab_pin.sym} 2080 560 0 0 {name=lmu1g lab=RGS}
C {lab_pin.sym} 2120 590 0 1 {name=lmu1d lab=SP}
C {lab_pin.sym} 2120 560 0 1 {name=lmu1b lab=VDDH}
T {current only while MR is on} 2190 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 720 0 0 {name=MU2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 690 0 1 {name=lmu2s lab=SP}
C {lab_pin.sym} 2080 720 0 0 {name=lmu2g lab=VQL}
C {lab_pin.sym} 2120 750 0 1 {name=lmu2d lab=SD}
C {lab_pin.sym} 2120 720 0 1 {name=lmu2b lab=VDDH}
T {keeps MU1 drain above VQL, gate-drain under 3.3 V} 2190 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 880 0 0 {name=MU3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 850 0 1 {name=lmu3d lab=SD}
C {lab_pin.sym} 2080 880 0 0 {name=lmu3g lab=SD}
C {lab_pin.sym} 2120 910 0 1 {name=lmu3s lab=VSS}
C {lab_pin.sym} 2120 880 0 1 {name=lmu3b lab=VSS}
T {diode holds SD below 1 V} 2190 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=MU4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=lmu4d lab=SO}
C {lab_pin.sym} 2080 1040 0 0 {name=lmu4g lab=SD}
C {lab_pin.sym} 2120 1070 0 1 {name=lmu4s lab=VSS}
C {lab_pin.sym} 2120 1040 0 1 {name=lmu4b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MU5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=lmu5s lab=VDD}
C {lab_pin.sym} 2080 1200 0 0 {name=lmu5g lab=VSS}
C {lab_pin.sym} 2120 1230 0 1 {name=lmu5d lab=SO}
C {lab_pin.sym} 2120 1200 0 1 {name=lmu5b lab=VDD}
T {about half of the mirror current} 2190 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1360 0 0 {name=MU6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 1 {name=lmu6s lab=VDD}
C {lab_pin.sym} 2080 1360 0 0 {name=lmu6g lab=SO}
C {lab_pin.sym} 2120 1390 0 1 {name=lmu6d lab=MRS}
C {lab_pin.sym} 2120 1360 0 1 {name=lmu6b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1520 0 0 {name=MU7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1490 0 1 {name=lmu7d lab=MRS}
C {lab_pin.sym} 2080 1520 0 0 {name=lmu7g lab=SO}
C {lab_pin.sym} 2120 1550 0 1 {name=lmu7s lab=VSS}
C {lab_pin.sym} 2120 1520 0 1 {name=lmu7b lab=VSS}
