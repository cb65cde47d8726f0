v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=RON}
C {ipin.sym} -800 -120 0 0 {name=p2 lab=QG}
C {ipin.sym} -800 760 0 0 {name=p3 lab=VQL}
C {ipin.sym} -800 -80 0 0 {name=p4 lab=VDDOK}
C {opin.sym} 5060 -40 0 0 {name=p5 lab=RG}
C {opin.sym} 5060 980 0 0 {name=p6 lab=RGB}
C {opin.sym} 5060 900 0 0 {name=p7 lab=MRS}
C {iopin.sym} -800 -300 0 1 {name=p8 lab=VDD}
C {iopin.sym} -800 600 0 1 {name=p9 lab=VDDH}
C {iopin.sym} -800 300 0 1 {name=p10 lab=VSS}
T {EDGE PULSES} 0 -420 0 0 0.3 0.3 {}
T {CASCODE GATE} -500 480 0 0 0.3 0.3 {}
T {LEVEL SHIFTER} 1700 -420 0 0 0.3 0.3 {}
T {INTERLOCK AND DRIVERS} 3450 -420 0 0 0.3 0.3 {}
T {COMPLEMENT FOR THE DUMMY} 3300 480 0 0 0.3 0.3 {}
T {MR STATUS} 4000 480 0 0 0.3 0.3 {}
N -800 -300 1500 -300 {lab=VDD}
N -800 300 1500 300 {lab=VSS}
N 80 -200 60 -200 {lab=RON}
N 60 -200 60 160 {lab=RON}
N 60 160 80 160 {lab=RON}
N 120 -170 120 130 {lab=C1}
N 120 -230 120 -300 {lab=VDD}
N 120 190 120 300 {lab=VSS}
N -800 0 60 0 {lab=RON}
N 280 -200 260 -200 {lab=C1}
N 260 -200 260 160 {lab=C1}
N 260 160 280 160 {lab=C1}
N 320 -170 320 130 {lab=C2}
N 320 -230 320 -300 {lab=VDD}
N 320 190 320 300 {lab=VSS}
N 120 0 260 0 {lab=C1}
N 480 -200 460 -200 {lab=C2}
N 460 -200 460 160 {lab=C2}
N 460 160 480 160 {lab=C2}
N 520 -170 520 130 {lab=C3}
N 520 -230 520 -300 {lab=VDD}
N 520 190 520 300 {lab=VSS}
N 320 0 460 0 {lab=C2}
N 680 -200 660 -200 {lab=C3}
N 660 -200 660 160 {lab=C3}
N 660 160 680 160 {lab=C3}
N 720 -170 720 130 {lab=C4}
N 720 -230 720 -300 {lab=VDD}
N 720 190 720 300 {lab=VSS}
N 520 0 660 0 {lab=C3}
N 720 0 800 0 {lab=C4}
N 970 -230 970 -300 {lab=VDD}
N 970 -170 970 -110 {lab=P1}
N 970 -50 970 130 {lab=SET}
N 970 60 1130 60 {lab=SET}
N 1130 60 1130 130 {lab=SET}
N 1130 60 1210 60 {lab=SET}
N 970 190 970 300 {lab=VSS}
N 1130 190 1130 300 {lab=VSS}
N 930 -200 910 -200 {lab=C1}
N 910 -200 910 160 {lab=C1}
N 910 160 930 160 {lab=C1}
N 1320 -230 1320 -300 {lab=VDD}
N 1320 -170 1320 -110 {lab=P2}
N 1320 -50 1320 130 {lab=RST}
N 1320 60 1480 60 {lab=RST}
N 1480 60 1480 130 {lab=RST}
N 1480 60 1560 60 {lab=RST}
N 1320 190 1320 300 {lab=VSS}
N 1480 190 1480 300 {lab=VSS}
N 1280 -200 1260 -200 {lab=RON}
N 1260 -200 1260 160 {lab=RON}
N 1260 160 1280 160 {lab=RON}
N -800 600 -100 600 {lab=VDDH}
N -500 1200 -100 1200 {lab=VSS}
N -300 670 -300 600 {lab=VDDH}
N -300 730 -300 790 {lab=VC2}
N -300 850 -300 930 {lab=VCG}
N -300 990 -300 1070 {lab=VC1}
N -300 1130 -300 1200 {lab=VSS}
N -340 700 -360 700 {lab=VQL}
N -360 700 -360 820 {lab=VQL}
N -360 820 -340 820 {lab=VQL}
N -360 760 -800 760 {lab=VQL}
N -340 960 -360 960 {lab=VCG}
N -360 960 -360 900 {lab=VCG}
N -360 900 -300 900 {lab=VCG}
N -340 1100 -360 1100 {lab=VC1}
N -360 1100 -360 1040 {lab=VC1}
N -360 1040 -300 1040 {lab=VC1}
N -300 890 -60 890 {lab=VCG}
N -160 920 -160 890 {lab=VCG}
N -160 980 -160 1200 {lab=VSS}
N 1650 -300 3300 -300 {lab=VDDH}
N 1650 300 3300 300 {lab=VSS}
N 1720 -260 1720 -300 {lab=VDDH}
N 2240 -260 2240 -300 {lab=VDDH}
N 2480 -260 2480 -300 {lab=VDDH}
N 2720 -260 2720 -300 {lab=VDDH}
N 3240 -260 3240 -300 {lab=VDDH}
N 1720 190 1720 300 {lab=VSS}
N 1860 190 1860 300 {lab=VSS}
N 3240 190 3240 300 {lab=VSS}
N 3100 190 3100 300 {lab=VSS}
N 1760 -230 2200 -230 {lab=DA}
N 1720 -200 1720 -50 {lab=DA}
N 1720 -180 1780 -180 {lab=DA}
N 1780 -180 1780 -230 {lab=DA}
N 2760 -230 3200 -230 {lab=DB}
N 3240 -200 3240 -50 {lab=DB}
N 3240 -180 3180 -180 {lab=DB}
N 3180 -180 3180 -230 {lab=DB}
N 1720 10 1720 130 {lab=SA}
N 1720 70 1980 70 {lab=SA}
N 1980 50 1980 70 {lab=SA}
N 1860 130 1860 70 {lab=SA}
N 3240 10 3240 130 {lab=SB}
N 3240 70 2980 70 {lab=SB}
N 2980 50 2980 70 {lab=SB}
N 3100 130 3100 70 {lab=SB}
N 1980 -70 1980 -10 {lab=EA}
N 2980 -70 2980 -10 {lab=EB}
N 2240 -200 2240 130 {lab=Y}
N 2720 -200 2720 130 {lab=YB}
N 2480 -200 2480 -180 {lab=YB}
N 2480 -180 2720 -180 {lab=YB}
N 2280 160 2320 160 {lab=YB}
N 2320 160 2320 100 {lab=YB}
N 2320 100 2720 100 {lab=YB}
N 2680 160 2640 160 {lab=Y}
N 2640 160 2640 40 {lab=Y}
N 2640 40 2240 40 {lab=Y}
N 2240 190 2240 240 {lab=VQL}
N 2240 240 2720 240 {lab=VQL}
N 2720 240 2720 190 {lab=VQL}
N 2240 -100 2300 -100 {lab=Y}
N 2720 -40 2780 -40 {lab=YB}
N 3400 -300 4640 -300 {lab=VDDH}
N 3400 300 4640 300 {lab=VQL}
N 3480 -260 3480 -300 {lab=VDDH}
N 3680 -260 3680 -300 {lab=VDDH}
N 3480 190 3480 300 {lab=VQL}
N 3480 -200 3480 -10 {lab=GO}
N 3680 -200 3680 -150 {lab=GO}
N 3680 -150 3480 -150 {lab=GO}
N 3480 50 3480 130 {lab=G1}
N 3440 -230 3420 -230 {lab=Y}
N 3420 -230 3420 20 {lab=Y}
N 3420 20 3440 20 {lab=Y}
N 3820 -230 3800 -230 {lab=GO}
N 3800 -230 3800 160 {lab=GO}
N 3800 160 3820 160 {lab=GO}
N 3860 -200 3860 130 {lab=X1}
N 3860 -260 3860 -300 {lab=VDDH}
N 3860 190 3860 300 {lab=VQL}
N 3480 -40 3800 -40 {lab=GO}
N 4000 130 4000 -40 {lab=X1}
N 4000 190 4000 300 {lab=VQL}
N 4100 -230 4080 -230 {lab=X1}
N 4080 -230 4080 160 {lab=X1}
N 4080 160 4100 160 {lab=X1}
N 4140 -200 4140 130 {lab=X2}
N 4140 -260 4140 -300 {lab=VDDH}
N 4140 190 4140 300 {lab=VQL}
N 3860 -40 4080 -40 {lab=X1}
N 4280 -200 4280 -40 {lab=X2}
N 4280 -260 4280 -300 {lab=VDDH}
N 4380 -230 4360 -230 {lab=X2}
N 4360 -230 4360 160 {lab=X2}
N 4360 160 4380 160 {lab=X2}
N 4420 -200 4420 130 {lab=RG}
N 4420 -260 4420 -300 {lab=VDDH}
N 4420 190 4420 300 {lab=VQL}
N 4140 -40 4360 -40 {lab=X2}
N 4420 -40 5060 -40 {lab=RG}
N 4560 30 4560 -40 {lab=RG}
N 4560 90 4560 170 {lab=NW}
N 4560 200 4600 200 {lab=NW}
N 4600 200 4600 130 {lab=NW}
N 4600 130 4560 130 {lab=NW}
N 3300 600 4420 600 {lab=VDDH}
N 3300 1200 4060 1200 {lab=VQL}
N 3380 700 3360 700 {lab=GO}
N 3360 700 3360 1100 {lab=GO}
N 3360 1100 3380 1100 {lab=GO}
N 3420 730 3420 1070 {lab=X3}
N 3420 670 3420 600 {lab=VDDH}
N 3420 1130 3420 1200 {lab=VQL}
N 3560 1070 3560 900 {lab=X3}
N 3560 1130 3560 1200 {lab=VQL}
N 3680 700 3660 700 {lab=X3}
N 3660 700 3660 1100 {lab=X3}
N 3660 1100 3680 1100 {lab=X3}
N 3720 730 3720 1070 {lab=RGB}
N 3720 670 3720 600 {lab=VDDH}
N 3720 1130 3720 1200 {lab=VQL}
N 3420 900 3660 900 {lab=X3}
N 3720 900 3800 900 {lab=RGB}
N 3800 900 3800 980 {lab=RGB}
N 4020 700 4000 700 {lab=RG}
N 4000 700 4000 1100 {lab=RG}
N 4000 1100 4020 1100 {lab=RG}
N 4060 730 4060 1070 {lab=RGS}
N 4060 670 4060 600 {lab=VDDH}
N 4060 1130 4060 1200 {lab=VQL}
N 4060 900 4140 900 {lab=RGS}
N 4140 900 4140 700 {lab=RGS}
N 4140 700 4220 700 {lab=RGS}
N 4260 670 4260 600 {lab=VDDH}
N 4260 730 4260 790 {lab=SP}
N 4500 790 4500 760 {lab=SP}
N 4500 760 4260 760 {lab=SP}
N 4260 850 4260 970 {lab=SD}
N 4260 940 4320 940 {lab=SD}
N 4320 940 4320 1000 {lab=SD}
N 4300 1000 4780 1000 {lab=SD}
N 4720 600 5060 600 {lab=VDD}
N 4180 1200 5060 1200 {lab=VSS}
N 4260 1030 4260 1200 {lab=VSS}
N 4800 790 4800 970 {lab=SO}
N 4800 1030 4800 1200 {lab=VSS}
N 4800 730 4800 600 {lab=VDD}
N 4920 700 4900 700 {lab=SO}
N 4900 700 4900 1100 {lab=SO}
N 4900 1100 4920 1100 {lab=SO}
N 4960 730 4960 1070 {lab=MRS}
N 4960 670 4960 600 {lab=VDD}
N 4960 1130 4960 1200 {lab=VSS}
N 4800 900 4900 900 {lab=SO}
N 4960 900 5060 900 {lab=MRS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fast input inverter, C1 drives
five gates} -60 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as wide as MI1} -60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MI3 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long devices set the pulse
width} 240 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MI4 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {delay stage, long like MI3} 240 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MI5 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {delay stage, long like MI3} 440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=MI6 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {delay stage, long like MI3} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MI7 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {delay stage, long like MI3} 640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=MI8 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {delay stage, long like MI3} 640 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -200 0 0 {name=MS1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {SET = NOR(C1, C4) on the
rising edge} 1010 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -80 0 0 {name=MS2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up, as wide as MS1} 1010 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 160 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, only the SET rise is
timed} 890 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 160 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, only the SET rise is
timed} 1090 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MR1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {RST = NOR(RON, C3) on the
falling edge} 1360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -80 0 0 {name=MR2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up, as wide as MR1} 1360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, only the RST rise is
timed} 1240 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 160 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, only the RST rise is
timed} 1440 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 700 0 0 {name=MV4 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {in series with MV1} -280 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 820 0 0 {name=MV1 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {two in series for about 10 uA,
so VCG is up within 0.15 us of
VDDH. One 20 um device fails
the operating point} -260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 960 0 0 {name=MV2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {two diodes, VCG 1.8 to 2.1 V
with or without VDD} -260 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 1100 0 0 {name=MV3 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched to MV2} -260 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -160 950 0 0 {name=CV model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {holds VCG against cascode
kicks} -140 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -230 0 1 {name=MD1 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide, so that VSG stays near
3.0 V when ML1 saturates the
cascode at ff_cold} 1780 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -20 0 0 {name=MK1 l=0.45u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide, fast pull at 1.08 V} 1780 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 160 0 0 {name=ML1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch below MK1, wide for the
pull at 1.08 V} 1600 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 160 0 0 {name=MT1 l=25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a few uA that follow the RON
level, so the shifter has no
memory} 1800 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -100 0 0 {name=MQ1 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pulls YB down, stops above
VQL. Well on VDDH, because
with the well on YB the drain
junction conducts at cold} 2040 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 20 0 0 {name=MJ1 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {second cascode off SA, pulls
YB through MQ1} 2040 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -230 0 0 {name=MM1 l=0.5u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror x4 lifts Y during SET} 2300 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 160 0 1 {name=MN1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pulls the low side from the
clamp to VQL} 2180 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -230 0 0 {name=MF1 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {forces MR off without VDD;
wide enough to flip the latch
at ss_cold
no reset without VDD} 2540 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 -230 0 1 {name=MM2 l=0.5u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matched to MM1} 2780 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 160 0 0 {name=MN2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched to MN1} 2780 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -100 0 1 {name=MQ2 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matched to MQ1} 3040 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 20 0 1 {name=MJ2 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched to MJ1} 3040 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 -230 0 0 {name=MD2 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matched to MD1} 3300 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3260 -20 0 1 {name=MK2 l=0.45u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched to MK1} 3300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 160 0 1 {name=ML2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to ML1} 3300 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 160 0 1 {name=MT2 l=25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to MT1} 3040 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 -230 0 0 {name=MG1 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {GO = NAND(Y, QG)} 3540 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3660 -230 0 0 {name=MG2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak against MG3 and MG4, GO
falls as MQ turns off} 3740 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 20 0 0 {name=MG3 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {series pull-down, strong
against MG1 and MG2} 3540 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 160 0 0 {name=MG4 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {series pull-down, strong
against MG1 and MG2} 3540 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -230 0 0 {name=MX1 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {first stage of the RG driver
taper} 3920 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 160 0 0 {name=MX2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {first stage of the RG driver
taper} 3700 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 160 0 0 {name=MZ1 l=0.6u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MR turn-off skips the nand} 3960 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4120 -230 0 0 {name=MX3 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {second stage of the RG driver
taper} 4120 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4120 160 0 0 {name=MX4 l=0.6u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {second stage of the RG driver
taper} 4200 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4260 -230 0 0 {name=MZ2 l=0.5u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {and skips X1 too, fights MX4
until X1 falls} 4340 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -230 0 0 {name=MX5 l=0.5u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.4 pF MR gate} 4480 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 160 0 0 {name=MX6 l=0.6u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RG fall ends the reset} 4320 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4540 60 0 0 {name=MW1 l=0.5u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {starts the RG fall from X1,
one stage before X2 rises, so
that the X2 edge cannot kick
RG above VDDH through MX5 and
MX6} 4620 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4540 200 0 0 {name=MW2 l=0.5u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode to VSS, stops near VQL
+ 0.7 V. Most of MR's gate
charge then bypasses VQL,
which must settle before EN
rises at ff} 4620 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 700 0 0 {name=MY1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {X3, copy of X1 for the dummy
side} 3320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 1100 0 0 {name=MY2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched to MX2} 3240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 1100 0 0 {name=MZ3 l=0.6u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sized so that RGB crosses RG
mid-swing and the dummy takes
its charge as MR releases it} 3520 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 700 0 0 {name=MC1 l=0.5u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {RGB must rise while RG falls.
Driven from its own copy of
X1, so the dummy takes its
charge as MR releases it, not
one stage later} 3780 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1100 0 0 {name=MC2 l=0.6u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-down of RGB, half of MC1} 3780 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 700 0 0 {name=MC3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {own inverter, light load, so
status follows RG closely} 3980 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 1100 0 0 {name=MC4 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as light as MC3} 3980 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4240 700 0 0 {name=MU1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {current only while MR is on} 4180 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4240 820 0 0 {name=MU2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {keeps MU1 drain above VQL,
gate-drain under 3.3 V} 4300 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 820 0 0 {name=MU8 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeps SP at VQL while MR is
off, so MU1 never sees all of
VDDH gate to drain. A stronger
pull makes MRS fall early,
ahead of the RG tail at ff} 4480 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 1000 0 1 {name=MU3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode holds SD below 1 V} 4200 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 1000 0 0 {name=MU4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twice MU3, sinks against MU5} 4860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4780 760 0 0 {name=MU5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about half of the mirror
current} 4860 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4940 700 0 0 {name=MU6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MRS output inverter, light
load} 5020 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 1100 0 0 {name=MU7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRS output inverter, light
load} 5020 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -200 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 160 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 320 -200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 160 0 1 {name=l4 lab=VSS}
C {lab_wire.sym} 190 0 0 0 {name=l5 lab=C1}
C {lab_pin.sym} 520 -200 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 520 160 0 1 {name=l7 lab=VSS}
C {lab_wire.sym} 390 0 0 0 {name=l8 lab=C2}
C {lab_pin.sym} 720 -200 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 720 160 0 1 {name=l10 lab=VSS}
C {lab_wire.sym} 590 0 0 0 {name=l11 lab=C3}
C {lab_pin.sym} 800 0 0 1 {name=l12 lab=C4}
C {lab_wire.sym} 970 -140 0 0 {name=l13 lab=P1}
C {lab_pin.sym} 1210 60 0 1 {name=l14 lab=SET}
C {lab_pin.sym} 910 40 0 0 {name=l15 lab=C1}
C {lab_pin.sym} 930 -80 0 0 {name=l16 lab=C4}
C {lab_pin.sym} 1090 160 0 0 {name=l17 lab=C4}
C {lab_pin.sym} 970 -200 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 970 -80 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 970 160 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1130 160 0 1 {name=l21 lab=VSS}
C {lab_wire.sym} 1320 -140 0 0 {name=l22 lab=P2}
C {lab_pin.sym} 1560 60 0 1 {name=l23 lab=RST}
C {lab_pin.sym} 1260 40 0 0 {name=l24 lab=RON}
C {lab_pin.sym} 1280 -80 0 0 {name=l25 lab=C3}
C {lab_pin.sym} 1440 160 0 0 {name=l26 lab=C3}
C {lab_pin.sym} 1320 -200 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1320 -80 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1320 160 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1480 160 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} -500 1200 0 0 {name=l31 lab=VSS}
C {lab_wire.sym} -300 760 0 0 {name=l32 lab=VC2}
C {lab_wire.sym} -300 1050 0 0 {name=l33 lab=VC1}
C {lab_pin.sym} -60 890 0 1 {name=l34 lab=VCG}
C {lab_pin.sym} -300 700 0 1 {name=l35 lab=VDDH}
C {lab_pin.sym} -300 820 0 1 {name=l36 lab=VDDH}
C {lab_pin.sym} -300 960 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} -300 1100 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1650 -300 0 0 {name=l39 lab=VDDH}
C {lab_pin.sym} 1650 300 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1720 -230 0 0 {name=l41 lab=VDDH}
C {lab_pin.sym} 2240 -230 0 1 {name=l42 lab=VDDH}
C {lab_pin.sym} 2480 -230 0 1 {name=l43 lab=VDDH}
C {lab_pin.sym} 2720 -230 0 0 {name=l44 lab=VDDH}
C {lab_pin.sym} 3240 -230 0 1 {name=l45 lab=VDDH}
C {lab_pin.sym} 1720 160 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1860 160 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 3240 160 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 3100 160 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1720 -20 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1980 20 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 3240 -20 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 2980 20 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1980 -100 0 1 {name=l54 lab=VDDH}
C {lab_pin.sym} 2980 -100 0 0 {name=l55 lab=VDDH}
C {lab_pin.sym} 2240 160 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 2720 160 0 1 {name=l57 lab=VSS}
C {lab_wire.sym} 1720 -120 0 0 {name=l58 lab=DA}
C {lab_wire.sym} 3240 -120 0 0 {name=l59 lab=DB}
C {lab_wire.sym} 1780 70 0 0 {name=l60 lab=SA}
C {lab_wire.sym} 3180 70 0 0 {name=l61 lab=SB}
C {lab_wire.sym} 1980 -40 0 0 {name=l62 lab=EA}
C {lab_wire.sym} 2980 -40 0 0 {name=l63 lab=EB}
C {lab_pin.sym} 1680 -20 0 0 {name=l64 lab=VCG}
C {lab_pin.sym} 1940 20 0 0 {name=l65 lab=VCG}
C {lab_pin.sym} 3280 -20 0 1 {name=l66 lab=VCG}
C {lab_pin.sym} 3020 20 0 1 {name=l67 lab=VCG}
C {lab_pin.sym} 1940 -100 0 0 {name=l68 lab=VQL}
C {lab_pin.sym} 3020 -100 0 1 {name=l69 lab=VQL}
C {lab_pin.sym} 1680 160 0 0 {name=l70 lab=SET}
C {lab_pin.sym} 3280 160 0 1 {name=l71 lab=RST}
C {lab_pin.sym} 1820 160 0 0 {name=l72 lab=RON}
C {lab_pin.sym} 3140 160 0 1 {name=l73 lab=C1}
C {lab_pin.sym} 1980 -130 0 0 {name=l74 lab=YB}
C {lab_pin.sym} 2980 -130 0 1 {name=l75 lab=Y}
C {lab_pin.sym} 2440 -230 0 0 {name=l76 lab=VDDOK}
C {lab_wire.sym} 2480 240 0 0 {name=l77 lab=VQL}
C {lab_pin.sym} 2300 -100 0 1 {name=l78 lab=Y}
C {lab_pin.sym} 2780 -40 0 1 {name=l79 lab=YB}
C {lab_pin.sym} 3400 -300 0 0 {name=l80 lab=VDDH}
C {lab_pin.sym} 3400 300 0 0 {name=l81 lab=VQL}
C {lab_wire.sym} 3480 90 0 0 {name=l82 lab=G1}
C {lab_pin.sym} 3420 -100 0 0 {name=l83 lab=Y}
C {lab_pin.sym} 3640 -230 0 0 {name=l84 lab=QG}
C {lab_pin.sym} 3440 160 0 0 {name=l85 lab=QG}
C {lab_pin.sym} 3480 -230 0 1 {name=l86 lab=VDDH}
C {lab_pin.sym} 3680 -230 0 1 {name=l87 lab=VDDH}
C {lab_pin.sym} 3480 20 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 3480 160 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 3860 -230 0 1 {name=l90 lab=VDDH}
C {lab_pin.sym} 3860 160 0 1 {name=l91 lab=VSS}
C {lab_wire.sym} 3580 -40 0 0 {name=l92 lab=GO}
C {lab_pin.sym} 3960 160 0 0 {name=l93 lab=YB}
C {lab_pin.sym} 4000 160 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 4140 -230 0 1 {name=l95 lab=VDDH}
C {lab_pin.sym} 4140 160 0 1 {name=l96 lab=VSS}
C {lab_wire.sym} 4040 -40 0 0 {name=l97 lab=X1}
C {lab_pin.sym} 4240 -230 0 0 {name=l98 lab=Y}
C {lab_pin.sym} 4280 -230 0 1 {name=l99 lab=VDDH}
C {lab_pin.sym} 4420 -230 0 1 {name=l100 lab=VDDH}
C {lab_pin.sym} 4420 160 0 1 {name=l101 lab=VSS}
C {lab_wire.sym} 4320 -40 0 0 {name=l102 lab=X2}
C {lab_pin.sym} 4520 60 0 0 {name=l103 lab=X1}
C {lab_pin.sym} 4560 60 0 1 {name=l104 lab=VDDH}
C {lab_wire.sym} 4560 110 0 0 {name=l105 lab=NW}
C {lab_pin.sym} 4520 200 0 0 {name=l106 lab=VQL}
C {lab_pin.sym} 4560 230 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 3300 600 0 0 {name=l108 lab=VDDH}
C {lab_pin.sym} 3300 1200 0 0 {name=l109 lab=VQL}
C {lab_pin.sym} 3420 700 0 1 {name=l110 lab=VDDH}
C {lab_pin.sym} 3420 1100 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3360 900 0 0 {name=l112 lab=GO}
C {lab_pin.sym} 3520 1100 0 0 {name=l113 lab=YB}
C {lab_pin.sym} 3560 1100 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 3720 700 0 1 {name=l115 lab=VDDH}
C {lab_pin.sym} 3720 1100 0 1 {name=l116 lab=VSS}
C {lab_wire.sym} 3600 900 0 0 {name=l117 lab=X3}
C {lab_pin.sym} 3800 980 0 1 {name=l118 lab=RGB}
C {lab_pin.sym} 4060 700 0 1 {name=l119 lab=VDDH}
C {lab_pin.sym} 4060 1100 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 4000 900 0 0 {name=l121 lab=RG}
C {lab_wire.sym} 4140 800 0 0 {name=l122 lab=RGS}
C {lab_wire.sym} 4340 760 0 0 {name=l123 lab=SP}
C {lab_pin.sym} 4220 820 0 0 {name=l124 lab=VQL}
C {lab_pin.sym} 4500 850 0 1 {name=l125 lab=VQL}
C {lab_pin.sym} 4460 820 0 0 {name=l126 lab=VDDH}
C {lab_pin.sym} 4260 700 0 1 {name=l127 lab=VDDH}
C {lab_pin.sym} 4260 820 0 1 {name=l128 lab=VDDH}
C {lab_pin.sym} 4500 820 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 4260 1000 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 4720 600 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 4180 1200 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 4760 760 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 4800 1000 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 4800 760 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 4960 700 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 4960 1100 0 1 {name=l137 lab=VSS}
C {lab_wire.sym} 4830 900 0 0 {name=l138 lab=SO}
C {lab_wire.sym} 4720 1000 0 0 {name=l139 lab=SD}
