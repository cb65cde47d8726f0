v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -240 0 0 0 {name=p1 lab=QON}
C {ipin.sym} 3140 -20 0 0 {name=p2 lab=RG}
C {iopin.sym} 4420 60 0 1 {name=p3 lab=ANODE}
C {opin.sym} 4420 140 0 0 {name=p4 lab=QG}
C {opin.sym} 2060 990 0 0 {name=p5 lab=VQL}
C {opin.sym} 3480 980 0 0 {name=p6 lab=VDDOK}
C {iopin.sym} -240 -200 0 1 {name=p7 lab=VDD}
C {iopin.sym} 1400 -400 0 1 {name=p8 lab=VDDH}
C {iopin.sym} -240 200 0 1 {name=p9 lab=VSS}
T {EDGE PULSES} -60 -300 0 0 0.4 0.4 {}
N -240 -200 1080 -200 {lab=VDD}
N -240 200 1220 200 {lab=VSS}
N -240 0 -60 0 {lab=QON}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -100 0 0 {name=MI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -100 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 100 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 100 0 1 {name=l2 lab=VSS}
N 0 -130 0 -200 {lab=VDD}
N 0 130 0 200 {lab=VSS}
N -40 -100 -60 -100 {lab=QON}
N -60 -100 -60 0 {lab=QON}
N -60 0 -60 100 {lab=QON}
N -60 100 -40 100 {lab=QON}
N 0 -70 0 0 {lab=C1}
N 0 0 0 70 {lab=C1}
N 0 0 120 0 {lab=C1}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=MI3 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 100 0 0 {name=MI4 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 1 {name=l4 lab=VSS}
N 180 -130 180 -200 {lab=VDD}
N 180 130 180 200 {lab=VSS}
N 140 -100 120 -100 {lab=C1}
N 120 -100 120 0 {lab=C1}
N 120 0 120 100 {lab=C1}
N 120 100 140 100 {lab=C1}
N 180 -70 180 0 {lab=C2}
N 180 0 180 70 {lab=C2}
N 180 0 300 0 {lab=C2}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -100 0 0 {name=MI5 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -100 0 1 {name=l5 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 100 0 0 {name=MI6 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 100 0 1 {name=l6 lab=VSS}
N 360 -130 360 -200 {lab=VDD}
N 360 130 360 200 {lab=VSS}
N 320 -100 300 -100 {lab=C2}
N 300 -100 300 0 {lab=C2}
N 300 0 300 100 {lab=C2}
N 300 100 320 100 {lab=C2}
N 360 -70 360 0 {lab=C3}
N 360 0 360 70 {lab=C3}
N 360 0 480 0 {lab=C3}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -100 0 0 {name=MI7 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -100 0 1 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MI8 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 100 0 1 {name=l8 lab=VSS}
N 540 -130 540 -200 {lab=VDD}
N 540 130 540 200 {lab=VSS}
N 500 -100 480 -100 {lab=C3}
N 480 -100 480 0 {lab=C3}
N 480 0 480 100 {lab=C3}
N 480 100 500 100 {lab=C3}
N 540 -70 540 0 {lab=C4}
N 540 0 540 70 {lab=C4}
N 540 0 660 0 {lab=C4}
C {lab_wire.sym} 80 0 0 1 {name=l9 lab=C1}
C {lab_wire.sym} 260 0 0 1 {name=l10 lab=C2}
C {lab_wire.sym} 440 0 0 1 {name=l11 lab=C3}
T {MI1, MI2: first stage, small load on QON} -40 230 0 0 0.2 0.2 {}
T {MI3 to MI8: long devices set the pulse width} 160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -120 0 0 {name=MS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -120 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -20 0 0 {name=MS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -20 0 1 {name=l13 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 120 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 120 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 120 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 120 0 1 {name=l15 lab=VSS}
N 760 -150 760 -200 {lab=VDD}
N 760 150 760 200 {lab=VSS}
N 900 150 900 200 {lab=VSS}
N 760 -90 760 -50 {lab=P1}
C {lab_wire.sym} 760 -70 0 1 {name=l16 lab=P1}
N 760 10 760 50 {lab=SET}
N 760 50 760 90 {lab=SET}
N 760 50 900 50 {lab=SET}
N 900 50 900 90 {lab=SET}
N 900 50 980 50 {lab=SET}
C {lab_pin.sym} 980 50 0 1 {name=l17 lab=SET}
C {lab_pin.sym} 720 -120 0 0 {name=l18 lab=C1}
C {lab_pin.sym} 720 120 0 0 {name=l19 lab=C1}
C {lab_pin.sym} 860 120 0 0 {name=l20 lab=C4}
N 660 0 680 0 {lab=C4}
N 680 0 680 -20 {lab=C4}
N 680 -20 720 -20 {lab=C4}
C {lab_wire.sym} 620 0 0 1 {name=l21 lab=C4}
T {SET = NOR(C1, C4) on the rising edge} 700 -260 0 0 0.2 0.2 {}
T {MS1 to MS4: fast nor, drives ML1 only} 700 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -120 0 0 {name=MR1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -120 0 1 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -20 0 0 {name=MR2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -20 0 1 {name=l23 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 120 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 120 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l25 lab=VSS}
N 1080 -150 1080 -200 {lab=VDD}
N 1080 150 1080 200 {lab=VSS}
N 1220 150 1220 200 {lab=VSS}
N 1080 -90 1080 -50 {lab=P2}
C {lab_wire.sym} 1080 -70 0 1 {name=l26 lab=P2}
N 1080 10 1080 50 {lab=RST}
N 1080 50 1080 90 {lab=RST}
N 1080 50 1220 50 {lab=RST}
N 1220 50 1220 90 {lab=RST}
N 1220 50 1300 50 {lab=RST}
C {lab_pin.sym} 1300 50 0 1 {name=l27 lab=RST}
C {lab_pin.sym} 1040 -120 0 0 {name=l28 lab=QON}
C {lab_pin.sym} 1040 120 0 0 {name=l29 lab=QON}
C {lab_pin.sym} 1180 120 0 0 {name=l30 lab=C3}
C {lab_pin.sym} 1040 -20 0 0 {name=l31 lab=C3}
T {RST = NOR(QON, C3) on the falling edge} 1020 -260 0 0 0.2 0.2 {}
T {MR1, MR2 wide: RST rises fast on the falling edge} 1020 240 0 0 0.2 0.2 {}
T {LEVEL SHIFTER} 1560 -500 0 0 0.4 0.4 {}
N 1400 -400 4300 -400 {lab=VDDH}
N 1460 200 3080 200 {lab=VSS}
C {lab_pin.sym} 1460 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -300 0 1 {name=MD1 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -300 0 0 {name=l33 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -300 0 0 {name=MM1 l=0.5u w=36u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 1 {name=l34 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -60 0 0 {name=MK1 l=0.45u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -60 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 100 0 0 {name=ML1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 100 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 100 0 0 {name=MT1 l=25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 100 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -60 0 0 {name=MJ1 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -60 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -180 0 0 {name=MQ1 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -180 0 1 {name=l39 lab=VDDH}
N 1640 -330 1640 -400 {lab=VDDH}
N 1780 -330 1780 -400 {lab=VDDH}
N 1680 -300 1700 -300 {lab=DA}
N 1700 -300 1740 -300 {lab=DA}
N 1700 -300 1700 -240 {lab=DA}
N 1700 -240 1640 -240 {lab=DA}
N 1640 -270 1640 -240 {lab=DA}
N 1640 -240 1640 -90 {lab=DA}
C {lab_wire.sym} 1640 -160 0 1 {name=l40 lab=DA}
N 1640 -30 1640 20 {lab=SA}
N 1640 20 1640 70 {lab=SA}
N 1500 70 1500 20 {lab=SA}
N 1500 20 1640 20 {lab=SA}
N 1640 20 1920 20 {lab=SA}
N 1920 20 1920 -30 {lab=SA}
C {lab_wire.sym} 1560 20 0 1 {name=l41 lab=SA}
N 1640 130 1640 200 {lab=VSS}
N 1500 130 1500 200 {lab=VSS}
N 1920 -150 1920 -90 {lab=EA}
C {lab_wire.sym} 1920 -120 0 1 {name=l42 lab=EA}
C {lab_pin.sym} 1600 -60 0 0 {name=l43 lab=VCG}
C {lab_pin.sym} 1880 -60 0 0 {name=l44 lab=VCG}
C {lab_pin.sym} 1600 100 0 0 {name=l45 lab=SET}
C {lab_pin.sym} 1460 100 0 0 {name=l46 lab=QON}
C {lab_pin.sym} 1880 -180 0 0 {name=l47 lab=VQL}
N 1780 -270 1780 -250 {lab=Y}
N 1780 -250 2660 -250 {lab=Y}
C {lab_wire.sym} 1840 -250 0 1 {name=l48 lab=Y}
N 1920 -210 1920 -220 {lab=YB}
N 1920 -220 2800 -220 {lab=YB}
C {lab_wire.sym} 1980 -220 0 1 {name=l49 lab=YB}
T {wide, fast pull at 1.08 V} 1630 -20 0 0 0.2 0.2 {}
T {wide, so that VSG stays near 3.0 V} 1480 -440 0 0 0.2 0.2 {}
T {when ML1 saturates the cascode at ff_cold} 1480 -425 0 0 0.2 0.2 {}
T {mirror x3 lifts Y during SET} 1810 -345 0 0 0.2 0.2 {}
T {pulls YB down, stops above VQL. Well on VDDH,} 1950 -205 0 0 0.2 0.2 {}
T {because with the well on YB the drain junction conducts at cold} 1950 -190 0 0 0.2 0.2 {}
T {MK1, MJ1: hv cascodes keep ML1 at core voltage} 1960 -50 0 0 0.2 0.2 {}
T {ML1, ML2: wide pull-downs for a short edge pulse} 1670 80 0 0 0.2 0.2 {}
T {MT1: a few uA that follow the QON level,} 1440 240 0 0 0.2 0.2 {}
T {so the shifter has no memory} 1440 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 -100 0 0 {name=MN1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -100 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -100 0 1 {name=MN2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -100 0 0 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 -100 0 1 {name=MF1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -100 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -330 0 0 {name=MF2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -330 0 1 {name=l53 lab=VDDH}
N 2080 -130 2080 -250 {lab=Y}
N 2040 -100 2020 -100 {lab=YB}
N 2020 -100 2020 -220 {lab=YB}
N 2220 -130 2220 -220 {lab=YB}
N 2260 -100 2280 -100 {lab=Y}
N 2280 -100 2280 -250 {lab=Y}
N 2360 -130 2360 -220 {lab=YB}
C {lab_pin.sym} 2400 -100 0 1 {name=l54 lab=VDDOKB}
N 2500 -360 2500 -400 {lab=VDDH}
N 2500 -300 2500 -250 {lab=Y}
C {lab_pin.sym} 2460 -330 0 0 {name=l55 lab=VDDOK}
N 2080 -70 2080 -20 {lab=VQL}
N 2220 -70 2220 -20 {lab=VQL}
N 2360 -70 2360 -20 {lab=VQL}
N 2080 -20 2220 -20 {lab=VQL}
N 2220 -20 2360 -20 {lab=VQL}
N 2360 -20 2440 -20 {lab=VQL}
C {lab_pin.sym} 2440 -20 0 1 {name=l56 lab=VQL}
T {MN1, MN2: pull the low side from the clamp to VQL} 2020 30 0 0 0.2 0.2 {}
T {MF1, MF2: quench state without VDD} 2320 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -300 0 0 {name=MD2 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 -300 0 1 {name=l57 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 -300 0 1 {name=MM2 l=0.5u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2800 -300 0 0 {name=l58 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 -60 0 1 {name=MK2 l=0.45u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 -60 0 0 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 100 0 1 {name=ML2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 100 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 100 0 1 {name=MT2 l=25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 100 0 0 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 -60 0 1 {name=MJ2 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 -60 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 -180 0 1 {name=MQ2 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -180 0 0 {name=l63 lab=VDDH}
N 2940 -330 2940 -400 {lab=VDDH}
N 2800 -330 2800 -400 {lab=VDDH}
N 2900 -300 2880 -300 {lab=DB}
N 2880 -300 2840 -300 {lab=DB}
N 2880 -300 2880 -240 {lab=DB}
N 2880 -240 2940 -240 {lab=DB}
N 2940 -270 2940 -240 {lab=DB}
N 2940 -240 2940 -90 {lab=DB}
C {lab_wire.sym} 2940 -160 0 0 {name=l64 lab=DB}
N 2940 -30 2940 20 {lab=SB}
N 2940 20 2940 70 {lab=SB}
N 3080 70 3080 20 {lab=SB}
N 3080 20 2940 20 {lab=SB}
N 2940 20 2660 20 {lab=SB}
N 2660 20 2660 -30 {lab=SB}
C {lab_wire.sym} 3020 20 0 1 {name=l65 lab=SB}
N 2940 130 2940 200 {lab=VSS}
N 3080 130 3080 200 {lab=VSS}
N 2660 -150 2660 -90 {lab=EB}
C {lab_wire.sym} 2660 -120 0 0 {name=l66 lab=EB}
C {lab_pin.sym} 2980 -60 0 1 {name=l67 lab=VCG}
C {lab_pin.sym} 2700 -60 0 1 {name=l68 lab=VCG}
C {lab_pin.sym} 2980 100 0 1 {name=l69 lab=RST}
C {lab_pin.sym} 3120 100 0 1 {name=l70 lab=C1}
C {lab_pin.sym} 2700 -180 0 1 {name=l71 lab=VQL}
N 2660 -210 2660 -250 {lab=Y}
N 2800 -270 2800 -220 {lab=YB}
T {MD2, MM2, MK2, MJ2, MQ2, ML2, MT2: as the SET side} 2760 240 0 0 0.2 0.2 {}
T {MM2: mirror x4 lifts YB during RST} 2760 255 0 0 0.2 0.2 {}
T {INTERLOCK AND DRIVERS} 3260 -500 0 0 0.4 0.4 {}
N 3300 200 4120 200 {lab=VQL}
C {lab_pin.sym} 3300 200 0 0 {name=l72 lab=VQL}
N 3140 -20 3240 -20 {lab=RG}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 -100 0 0 {name=ME1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3300 -100 0 1 {name=l73 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 60 0 0 {name=ME2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 60 0 1 {name=l74 lab=VSS}
N 3300 -130 3300 -400 {lab=VDDH}
N 3300 90 3300 200 {lab=VQL}
N 3260 -100 3240 -100 {lab=RG}
N 3240 -100 3240 -20 {lab=RG}
N 3240 -20 3240 60 {lab=RG}
N 3240 60 3260 60 {lab=RG}
N 3300 -70 3300 -20 {lab=RGL}
N 3300 -20 3300 30 {lab=RGL}
N 3300 -20 3360 -20 {lab=RGL}
N 3360 -20 3360 140 {lab=RGL}
N 3360 140 3440 140 {lab=RGL}
N 3360 -20 3360 -180 {lab=RGL}
N 3360 -180 3560 -180 {lab=RGL}
N 3560 -180 3560 -100 {lab=RGL}
N 3560 -100 3580 -100 {lab=RGL}
C {lab_wire.sym} 3360 60 0 1 {name=l75 lab=RGL}
T {RGL rises only once RG is well below the MR threshold} 3220 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 -100 0 0 {name=MG1 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -100 0 1 {name=l76 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -100 0 0 {name=MG2 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -100 0 1 {name=l77 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 40 0 0 {name=MG3 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 40 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 140 0 0 {name=MG4 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 140 0 1 {name=l79 lab=VSS}
N 3480 -130 3480 -400 {lab=VDDH}
N 3620 -130 3620 -400 {lab=VDDH}
N 3480 170 3480 200 {lab=VQL}
N 3480 -70 3480 -40 {lab=GO}
N 3480 -40 3480 10 {lab=GO}
N 3480 -40 3620 -40 {lab=GO}
N 3620 -40 3620 -70 {lab=GO}
N 3480 70 3480 110 {lab=G1}
C {lab_wire.sym} 3480 90 0 0 {name=l80 lab=G1}
N 3420 -140 3420 -100 {lab=Y}
N 3420 -100 3420 40 {lab=Y}
N 3420 40 3440 40 {lab=Y}
N 3420 -100 3440 -100 {lab=Y}
C {lab_pin.sym} 3420 -140 0 0 {name=l81 lab=Y}
T {GO = NAND(Y, RGL)} 3440 -300 0 0 0.2 0.2 {}
T {MG1 to MG4: sized to MD3 and MD4} 3440 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 -100 0 0 {name=MD3 l=0.5u w=18u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 -100 0 1 {name=l82 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 60 0 0 {name=MD4 l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 60 0 1 {name=l83 lab=VSS}
N 3800 -130 3800 -400 {lab=VDDH}
N 3800 90 3800 200 {lab=VQL}
N 3760 -100 3740 -100 {lab=GO}
N 3740 -100 3740 -40 {lab=GO}
N 3740 -40 3740 60 {lab=GO}
N 3740 60 3760 60 {lab=GO}
N 3800 -70 3800 -20 {lab=X1}
N 3800 -20 3800 30 {lab=X1}
N 3620 -40 3740 -40 {lab=GO}
C {lab_wire.sym} 3680 -40 0 1 {name=l84 lab=GO}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 60 0 0 {name=MZ1 l=0.6u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 60 0 1 {name=l85 lab=VSS}
N 3940 90 3940 200 {lab=VQL}
C {lab_pin.sym} 3900 60 0 0 {name=l86 lab=YB}
N 3800 -20 3940 -20 {lab=X1}
N 3940 -20 3940 30 {lab=X1}
N 3940 -20 4060 -20 {lab=X1}
C {lab_wire.sym} 4000 -20 0 1 {name=l87 lab=X1}
T {MZ1: MQ turn-off skips the nand, outruns MD3} 3880 240 0 0 0.2 0.2 {}
T {MD3 to MD6: taper from GO to the MQ gate} 3740 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -100 0 0 {name=MD5 l=0.5u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -100 0 1 {name=l88 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 60 0 0 {name=MD6 l=0.6u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 60 0 1 {name=l89 lab=VSS}
N 4120 -130 4120 -400 {lab=VDDH}
N 4120 90 4120 200 {lab=VQL}
N 4080 -100 4060 -100 {lab=X1}
N 4060 -100 4060 -20 {lab=X1}
N 4060 -20 4060 60 {lab=X1}
N 4060 60 4080 60 {lab=X1}
N 4120 -70 4120 -20 {lab=QG}
N 4120 -20 4120 30 {lab=QG}
T {QG fall is the quench edge} 4150 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4280 -20 0 0 {name=MQ l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 -20 0 1 {name=l90 lab=VDDH}
N 4300 -50 4300 -400 {lab=VDDH}
N 4120 -20 4180 -20 {lab=QG}
N 4180 -20 4260 -20 {lab=QG}
N 4180 -20 4180 140 {lab=QG}
N 4180 140 4420 140 {lab=QG}
N 4300 10 4300 60 {lab=ANODE}
N 4300 60 4420 60 {lab=ANODE}
T {quench switch, 14 mA at 3 V gate drive} 4330 -80 0 0 0.2 0.2 {}
T {CASCODE GATE} -60 600 0 0 0.4 0.4 {}
N -120 700 160 700 {lab=VDDH}
C {lab_pin.sym} -120 700 0 0 {name=l91 lab=VDDH}
N -120 1240 160 1240 {lab=VSS}
C {lab_pin.sym} -120 1240 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 780 0 0 {name=MV4 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 780 0 1 {name=l93 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 880 0 0 {name=MV1 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 880 0 1 {name=l94 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 1000 0 0 {name=MV2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 1000 0 1 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 1120 0 0 {name=MV3 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 1120 0 1 {name=l96 lab=VSS}
N 0 750 0 700 {lab=VDDH}
N 0 810 0 850 {lab=VC2}
C {lab_wire.sym} 0 830 0 1 {name=l97 lab=VC2}
N -40 780 -60 780 {lab=VQL}
N -60 780 -60 880 {lab=VQL}
N -60 880 -40 880 {lab=VQL}
C {lab_pin.sym} -60 830 0 0 {name=l98 lab=VQL}
N 0 910 0 940 {lab=VCG}
N 0 940 0 970 {lab=VCG}
N -40 1000 -60 1000 {lab=VCG}
N -60 1000 -60 940 {lab=VCG}
N -60 940 0 940 {lab=VCG}
N 0 1030 0 1060 {lab=VC1}
N 0 1060 0 1090 {lab=VC1}
N -40 1120 -60 1120 {lab=VC1}
N -60 1120 -60 1060 {lab=VC1}
N -60 1060 0 1060 {lab=VC1}
C {lab_wire.sym} -30 1060 0 1 {name=l99 lab=VC1}
N 0 1150 0 1240 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 1000 0 0 {name=CV model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 0 940 160 940 {lab=VCG}
N 160 940 160 970 {lab=VCG}
N 160 940 240 940 {lab=VCG}
C {lab_pin.sym} 240 940 0 1 {name=l100 lab=VCG}
N 160 1030 160 1240 {lab=VSS}
T {two in series for about 10 uA, so VCG is up within 0.15 us of VDDH.} 40 870 0 0 0.2 0.2 {}
T {One 20 um device fails the operating point} 40 885 0 0 0.2 0.2 {}
T {two diodes, VCG 1.8 to 2.1 V with or without VDD} 40 1100 0 0 0.2 0.2 {}
T {holds VCG against cascode kicks} 180 1000 0 0 0.2 0.2 {}
T {VQL REGULATOR} 380 600 0 0 0.4 0.4 {}
N 160 700 2200 700 {lab=VDDH}
N 400 1240 820 1240 {lab=VQL}
C {lab_pin.sym} 820 1240 0 1 {name=l101 lab=VQL}
C {sg13g2_pr/rhigh.sym} 400 780 0 0 {name=RA1 w=0.5e-6 l=137e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 920 0 0 {name=RA2 w=0.5e-6 l=80e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 750 400 700 {lab=VDDH}
N 400 810 400 850 {lab=S1}
N 400 850 400 890 {lab=S1}
N 400 950 400 1240 {lab=VQL}
C {lab_wire.sym} 460 850 0 1 {name=l102 lab=S1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 780 0 0 {name=MA1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 780 0 1 {name=l103 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 780 0 0 {name=MA8 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 780 0 1 {name=l104 lab=VDDH}
N 620 750 620 700 {lab=VDDH}
N 820 750 820 700 {lab=VDDH}
C {sg13g2_pr/npn13G2v_5t.sym} 600 930 0 0 {name=QA1 model=npn13G2v_5t spiceprefix=X Nx=1 El=2.5}
C {sg13g2_pr/npn13G2v_5t.sym} 800 930 0 0 {name=QA2 model=npn13G2v_5t spiceprefix=X Nx=4 El=2.5}
C {sg13g2_pr/npn13G2v_5t.sym} 980 930 0 0 {name=QA3 model=npn13G2v_5t spiceprefix=X Nx=4 El=2.5}
N 620 810 620 820 {lab=S2}
N 620 820 620 880 {lab=S2}
N 580 780 560 780 {lab=S2}
N 560 780 560 820 {lab=S2}
N 560 820 620 820 {lab=S2}
C {lab_wire.sym} 620 860 0 1 {name=l105 lab=S2}
N 820 810 820 820 {lab=K8}
N 820 820 820 830 {lab=K8}
N 820 830 820 880 {lab=K8}
N 780 780 760 780 {lab=K8}
N 760 780 760 820 {lab=K8}
N 760 820 820 820 {lab=K8}
N 820 830 1000 830 {lab=K8}
N 1000 830 1000 880 {lab=K8}
C {lab_wire.sym} 1000 860 0 1 {name=l106 lab=K8}
N 400 850 560 850 {lab=S1}
N 560 850 760 850 {lab=S1}
N 760 850 940 850 {lab=S1}
N 560 850 560 930 {lab=S1}
C {lab_pin.sym} 650 980 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 670 930 0 1 {name=l108 lab=VSS}
N 760 850 760 930 {lab=S1}
C {lab_pin.sym} 850 980 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 870 930 0 1 {name=l110 lab=VSS}
N 940 850 940 930 {lab=S1}
C {lab_pin.sym} 1030 980 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1050 930 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/rhigh.sym} 820 1060 0 0 {name=RA3 w=0.5e-6 l=9e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 620 1160 0 0 {name=RA4 w=0.5e-6 l=32.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 820 980 820 1000 {lab=E8}
N 820 1000 820 1030 {lab=E8}
N 820 1000 1000 1000 {lab=E8}
N 1000 1000 1000 980 {lab=E8}
C {lab_pin.sym} 1000 1000 0 1 {name=l113 lab=E8}
N 620 980 620 1120 {lab=E1}
N 620 1120 620 1130 {lab=E1}
N 820 1090 820 1120 {lab=E1}
N 820 1120 620 1120 {lab=E1}
C {lab_wire.sym} 700 1120 0 1 {name=l114 lab=E1}
N 620 1190 620 1240 {lab=VQL}
T {S1 - VQL is the bandgap, so VDDH - VQL is 2.94 V} 380 980 0 0 0.2 0.2 {}
T {ratio to RA3 cancels the VBE drift from -40 to 125 C} 640 1200 0 0 0.2 0.2 {}
T {QA2 and QA3, eight times QA1. Thermal nodes on VSS, because the floating} 780 650 0 0 0.2 0.2 {}
T {self-heating node fails the operating point at ss_hot, and 2 uA heats nothing} 780 665 0 0 0.2 0.2 {}
T {VBE difference sets about 2 uA in each side} 840 1050 0 0 0.2 0.2 {}
T {MA1, MA8: long diodes, matched to MA2 and MA5} 560 720 0 0 0.2 0.2 {}
T {OUTPUT TO THE SINK GATE} 1160 600 0 0 0.4 0.4 {}
N 1200 1240 1800 1240 {lab=VSS}
C {lab_pin.sym} 1800 1240 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 780 0 0 {name=MA2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 780 0 1 {name=l116 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 780 0 0 {name=MA5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 780 0 1 {name=l117 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1140 0 1 {name=MA3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1140 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 1140 0 0 {name=MA4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1140 0 1 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 930 0 0 {name=MA9 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 1140 0 1 {name=MA6 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1140 0 0 {name=l121 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1140 0 0 {name=MA7 l=0.45u w=360u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1140 0 1 {name=l122 lab=VSS}
N 1200 750 1200 700 {lab=VDDH}
N 1360 750 1360 700 {lab=VDDH}
N 1200 1170 1200 1240 {lab=VSS}
N 1360 1170 1360 1240 {lab=VSS}
N 1520 1170 1520 1240 {lab=VSS}
N 1680 1170 1680 1240 {lab=VSS}
C {lab_pin.sym} 1160 780 0 0 {name=l123 lab=S2}
C {lab_pin.sym} 1320 780 0 0 {name=l124 lab=K8}
N 1200 810 1200 1080 {lab=M1}
N 1200 1080 1200 1110 {lab=M1}
N 1240 1140 1260 1140 {lab=M1}
N 1260 1140 1320 1140 {lab=M1}
N 1260 1140 1260 1080 {lab=M1}
N 1260 1080 1200 1080 {lab=M1}
C {lab_wire.sym} 1200 950 0 1 {name=l125 lab=M1}
N 1360 810 1360 1000 {lab=GQ}
N 1360 1000 1360 1110 {lab=GQ}
N 1360 1000 1520 1000 {lab=GQ}
N 1520 960 1520 1000 {lab=GQ}
N 1520 1000 1520 1080 {lab=GQ}
N 1520 1080 1520 1110 {lab=GQ}
N 1560 1140 1580 1140 {lab=GQ}
N 1580 1140 1640 1140 {lab=GQ}
N 1580 1140 1580 1080 {lab=GQ}
N 1580 1080 1520 1080 {lab=GQ}
C {lab_wire.sym} 1360 900 0 1 {name=l126 lab=GQ}
N 1520 900 1520 880 {lab=VQL}
N 1520 880 1520 860 {lab=VQL}
N 1480 930 1460 930 {lab=VQL}
N 1460 930 1460 880 {lab=VQL}
N 1460 880 1520 880 {lab=VQL}
C {sg13g2_pr/cap_cmim.sym} 1600 930 0 0 {name=CK model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 1520 860 1600 860 {lab=VQL}
N 1600 860 1680 860 {lab=VQL}
N 1680 860 1800 860 {lab=VQL}
N 1600 900 1600 860 {lab=VQL}
N 1600 960 1600 1000 {lab=GQ}
N 1600 1000 1520 1000 {lab=GQ}
N 1680 1110 1680 860 {lab=VQL}
C {sg13g2_pr/cap_cmim.sym} 1800 1110 0 0 {name=CQ model=cap_cmim w=70e-6 l=100e-6 m=1 spiceprefix=X}
N 1800 860 1800 990 {lab=VQL}
N 1800 990 1800 1080 {lab=VQL}
N 1800 1140 1800 1240 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 780 0 0 {name=MA10 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 780 0 1 {name=l127 lab=VDDH}
C {sg13g2_pr/rhigh.sym} 1940 900 0 0 {name=RA5 w=1e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1940 750 1940 700 {lab=VDDH}
C {lab_pin.sym} 1900 780 0 0 {name=l128 lab=VDDOKB}
N 1940 810 1940 870 {lab=RP}
C {lab_wire.sym} 1940 840 0 1 {name=l129 lab=RP}
N 1940 930 1940 990 {lab=VQL}
N 1940 990 1800 990 {lab=VQL}
N 1940 990 2060 990 {lab=VQL}
T {MA2, MA3, MA4: takes the QA1 current from GQ} 1140 1300 0 0 0.2 0.2 {}
T {MA5: gives the QA2 current to GQ} 1300 1315 0 0 0.2 0.2 {}
T {MA9 start: with the core off VQL would follow VDDH;} 1460 1330 0 0 0.2 0.2 {}
T {off once VQL is regulated} 1460 1345 0 0 0.2 0.2 {}
T {MA6, MA7: sink, x1600 of MA6} 1460 1360 0 0 0.2 0.2 {}
T {MA10: off without VDD: the idle current would lift VQL} 1900 720 0 0 0.2 0.2 {}
T {to the sink's threshold while the core starts} 1900 735 0 0 0.2 0.2 {}
T {RA5: about 30 uA of idle sink current,} 1960 890 0 0 0.2 0.2 {}
T {so that VQL also recovers upward} 1960 905 0 0 0.2 0.2 {}
T {CQ: 10 pF takes the gate charge of QG and RG} 1740 1380 0 0 0.2 0.2 {}
T {CK: kicks the sink gate when driver charge lands} 1540 800 0 0 0.2 0.2 {}
T {on VQL, ahead of the slow core} 1540 815 0 0 0.2 0.2 {}
T {VDD PRESENCE} 2280 600 0 0 0.4 0.4 {}
N 2200 700 3280 700 {lab=VDDH}
N 2480 1240 2560 1240 {lab=VSS}
C {lab_pin.sym} 2560 1240 0 1 {name=l130 lab=VSS}
N 2680 1200 3280 1200 {lab=VQL}
C {lab_pin.sym} 3280 1200 0 1 {name=l131 lab=VQL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 780 0 0 {name=MB4 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 780 0 1 {name=l132 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 780 0 1 {name=MB3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 780 0 0 {name=l133 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 780 0 0 {name=MB5 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 780 0 1 {name=l134 lab=VDDH}
N 2300 750 2300 700 {lab=VDDH}
N 2480 750 2480 700 {lab=VDDH}
N 2680 750 2680 700 {lab=VDDH}
C {lab_pin.sym} 2260 780 0 0 {name=l135 lab=S2}
N 2520 780 2540 780 {lab=DP}
N 2540 780 2640 780 {lab=DP}
N 2540 780 2540 840 {lab=DP}
N 2540 840 2480 840 {lab=DP}
N 2300 810 2300 840 {lab=DP}
N 2300 840 2480 840 {lab=DP}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 900 0 0 {name=MB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 900 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2480 1000 0 0 {name=RB w=0.5e-6 l=22e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 1140 0 0 {name=MB1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1140 0 1 {name=l137 lab=VSS}
N 2480 810 2480 840 {lab=DP}
N 2480 840 2480 870 {lab=DP}
C {lab_wire.sym} 2540 810 0 1 {name=l138 lab=DP}
C {lab_pin.sym} 2440 900 0 0 {name=l139 lab=VCG}
C {lab_pin.sym} 2440 1140 0 0 {name=l140 lab=VDD}
N 2480 930 2480 970 {lab=VP0}
C {lab_wire.sym} 2480 950 0 0 {name=l141 lab=VP0}
N 2480 1030 2480 1110 {lab=VP1}
C {lab_wire.sym} 2480 1070 0 0 {name=l142 lab=VP1}
N 2480 1170 2480 1240 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 1140 0 0 {name=MB6 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1140 0 1 {name=l143 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 1140 0 0 {name=MB7 l=16u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1140 0 1 {name=l144 lab=VSS}
N 2680 1170 2680 1200 {lab=VQL}
N 2880 1170 2880 1200 {lab=VQL}
C {lab_pin.sym} 2640 1140 0 0 {name=l145 lab=VDDH}
C {lab_pin.sym} 2840 1140 0 0 {name=l146 lab=VDDOKB}
N 2680 810 2680 1000 {lab=VP}
N 2680 1000 2680 1110 {lab=VP}
N 2680 1000 2880 1000 {lab=VP}
N 2880 1000 2880 1110 {lab=VP}
C {sg13g2_pr/cap_cmim.sym} 2960 1060 0 0 {name=CVP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
N 2880 1000 2960 1000 {lab=VP}
N 2960 1000 3020 1000 {lab=VP}
N 2960 1000 2960 1030 {lab=VP}
C {lab_pin.sym} 2960 1090 0 1 {name=l147 lab=VSS}
C {lab_wire.sym} 2680 900 0 1 {name=l148 lab=VP}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 900 0 0 {name=MB8 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 900 0 1 {name=l149 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 1060 0 0 {name=MB9 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 1060 0 1 {name=l150 lab=VSS}
N 3080 870 3080 700 {lab=VDDH}
N 3080 1090 3080 1200 {lab=VQL}
N 3040 900 3020 900 {lab=VP}
N 3020 900 3020 1000 {lab=VP}
N 3020 1000 3020 1060 {lab=VP}
N 3020 1060 3040 1060 {lab=VP}
N 3080 930 3080 980 {lab=VDDOKB}
N 3080 980 3080 1030 {lab=VDDOKB}
C {sg13g2_pr/sg13_hv_pmos.sym} 3260 900 0 0 {name=MB10 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 900 0 1 {name=l151 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 3260 1060 0 0 {name=MB11 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 1060 0 1 {name=l152 lab=VSS}
N 3280 870 3280 700 {lab=VDDH}
N 3280 1090 3280 1200 {lab=VQL}
N 3240 900 3220 900 {lab=VDDOKB}
N 3220 900 3220 980 {lab=VDDOKB}
N 3220 980 3220 1060 {lab=VDDOKB}
N 3220 1060 3240 1060 {lab=VDDOKB}
N 3280 930 3280 980 {lab=VDDOK}
N 3280 980 3280 1030 {lab=VDDOK}
C {sg13g2_pr/cap_cmim.sym} 3160 900 0 0 {name=CKB model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 3160 870 3160 700 {lab=VDDH}
N 3160 930 3160 980 {lab=VDDOKB}
N 3080 980 3160 980 {lab=VDDOKB}
N 3160 980 3220 980 {lab=VDDOKB}
C {lab_wire.sym} 3120 980 0 1 {name=l153 lab=VDDOKB}
C {sg13g2_pr/cap_cmim.sym} 3360 1040 0 0 {name=COK model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 3280 980 3360 980 {lab=VDDOK}
N 3360 980 3480 980 {lab=VDDOK}
N 3360 980 3360 1010 {lab=VDDOK}
C {lab_pin.sym} 3360 1070 0 1 {name=l154 lab=VSS}
T {MB1: gate only on VDD, a switch} 2280 1300 0 0 0.2 0.2 {}
T {RB: 65 kOhm, about 10 uA from VCG through MB2, nearly independent of VDD} 2280 1315 0 0 0.2 0.2 {}
T {MB2, MB3: small sense pair} 2280 1330 0 0 0.2 0.2 {}
T {MB4: lifts DP once VDD is gone, far weaker than MB1 and MB6} 2280 1345 0 0 0.2 0.2 {}
T {MB5: 2:1 sense mirror, margin over MB7 at ss_cold} 2280 1360 0 0 0.2 0.2 {}
T {MB6: about 2 uA, weaker than MB5 while VDD is up} 2280 1375 0 0 0.2 0.2 {}
T {MB7: snaps VP down; L 16 so that the sense current still lifts VP at 1.08 V and -40 C} 2280 1390 0 0 0.2 0.2 {}
T {MB8: high threshold, trips early} 2280 1405 0 0 0.2 0.2 {}
T {MB9 to MB11: minimum hv inverters, light loads} 2280 1420 0 0 0.2 0.2 {}
T {POWER-UP DEFAULT} 2900 1120 0 0 0.2 0.2 {}
T {CVP: VP rides low while VDDH ramps, so VDDOK reads absent. Small, because MB6 alone pulls VP down once VDD is gone} 2280 1440 0 0 0.2 0.2 {}
T {CKB: 100 fF, VDDOKB starts high} 2280 1455 0 0 0.2 0.2 {}
T {COK: 100 fF, VDDOK starts low} 2280 1470 0 0 0.2 0.2 {}
