v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=OUT}
C {ipin.sym} -600 -140 0 0 {name=p2 lab=OUTREF}
C {opin.sym} -600 -180 0 0 {name=p3 lab=DETC}
C {ipin.sym} -600 -220 0 0 {name=p4 lab=NB}
C {ipin.sym} -600 -260 0 0 {name=p5 lab=PB}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -340 0 0 {name=p7 lab=VSS}
T {INPUT PAIR} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=1u w=4u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {200 uA tail, 20 PB units: twice the} -40 50 0 0 0.2 0.2 {}
T {cascode current, so the sink and mirror} -40 70 0 0 0.2 0.2 {}
T {terms are divided by a large gm} -40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1 l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=D1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=TAIL}
T {weak inversion for gm; well on TAIL.} 260 50 0 0 0.2 0.2 {}
T {Wider adds input capacitance and delay.} 260 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2 l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=OUTREF}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=D2}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=TAIL}
T {matched to M1} 560 50 0 0 0.2 0.2 {}
T {FOLDING SINKS} -40 210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 330 0 0 {name=MLP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 300 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 330 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 20 360 0 1 {name=l15 lab=NL}
C {lab_pin.sym} 20 330 0 1 {name=l16 lab=VDD}
T {10 uA into the sink diode} -40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 330 0 0 {name=MLN l=0.8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 300 0 1 {name=l17 lab=NL}
C {lab_pin.sym} 280 330 0 0 {name=l18 lab=NL}
C {lab_pin.sym} 320 360 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 330 0 1 {name=l20 lab=VSS}
T {one fifteenth of a sink} 260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 330 0 0 {name=MS1 l=0.8u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 300 0 1 {name=l21 lab=D1}
C {lab_pin.sym} 580 330 0 0 {name=l22 lab=NL}
C {lab_pin.sym} 620 360 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 330 0 1 {name=l24 lab=VSS}
T {150 uA. Longer sinks match better} 560 380 0 0 0.2 0.2 {}
T {but load D1 and cost delay.} 560 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 330 0 0 {name=MS2 l=0.8u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 300 0 1 {name=l25 lab=D2}
C {lab_pin.sym} 880 330 0 0 {name=l26 lab=NL}
C {lab_pin.sym} 920 360 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 330 0 1 {name=l28 lab=VSS}
T {matched to MS1} 860 380 0 0 0.2 0.2 {}
T {CASCODE BIAS} -40 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MBP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 660 0 0 {name=l30 lab=PB}
C {lab_pin.sym} 20 690 0 1 {name=l31 lab=VCN}
C {lab_pin.sym} 20 660 0 1 {name=l32 lab=VDD}
T {10 uA} -40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=MBN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l33 lab=VCN}
C {lab_pin.sym} 280 660 0 0 {name=l34 lab=VCN}
C {lab_pin.sym} 320 690 0 1 {name=l35 lab=VR}
C {lab_pin.sym} 320 660 0 1 {name=l36 lab=VSS}
T {same length as the cascodes} 260 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 660 0 0 {name=RB w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 630 0 1 {name=l37 lab=VR}
C {lab_pin.sym} 600 690 0 1 {name=l38 lab=VSS}
T {25 kOhm, 0.25 V of sink headroom} 560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 660 0 0 {name=CVC model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 900 630 0 1 {name=l39 lab=VCN}
C {lab_pin.sym} 900 690 0 1 {name=l40 lab=VSS}
T {Without it VCN rose 0.1 V on the edge} 860 710 0 0 0.2 0.2 {}
T {and cut the cascode current into Y.} 860 730 0 0 0.2 0.2 {}
T {FOLDED CASCODE AND MIRROR} -40 870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 990 0 0 {name=MC1 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 960 0 1 {name=l41 lab=Y}
C {lab_pin.sym} -20 990 0 0 {name=l42 lab=VCN}
C {lab_pin.sym} 20 1020 0 1 {name=l43 lab=D1}
C {lab_pin.sym} 20 990 0 1 {name=l44 lab=VSS}
T {50 uA, small for a light Y node} -40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 990 0 0 {name=MC2 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 960 0 1 {name=l45 lab=PD}
C {lab_pin.sym} 280 990 0 0 {name=l46 lab=VCN}
C {lab_pin.sym} 320 1020 0 1 {name=l47 lab=D2}
C {lab_pin.sym} 320 990 0 1 {name=l48 lab=VSS}
T {matched to MC1} 260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 990 0 0 {name=MP1 l=0.2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 960 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 580 990 0 0 {name=l50 lab=PD}
C {lab_pin.sym} 620 1020 0 1 {name=l51 lab=PD}
C {lab_pin.sym} 620 990 0 1 {name=l52 lab=VDD}
T {L 0.2 um: at 0.4 um the PD pole} 560 1040 0 0 0.2 0.2 {}
T {cost 0.1 ns at ss_hot} 560 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 990 0 0 {name=MP2 l=0.2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 960 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 880 990 0 0 {name=l54 lab=PD}
C {lab_pin.sym} 920 1020 0 1 {name=l55 lab=Y}
C {lab_pin.sym} 920 990 0 1 {name=l56 lab=VDD}
T {matched to MP1} 860 1040 0 0 0.2 0.2 {}
T {Y CLAMP AND OUTPUT} -40 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MCL l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 1320 0 0 {name=l58 lab=VCN}
C {lab_pin.sym} 20 1350 0 1 {name=l59 lab=Y}
C {lab_pin.sym} 20 1320 0 1 {name=l60 lab=VSS}
T {keeps idle Y, and so D1, near its level.} -40 1370 0 0 0.2 0.2 {}
T {Its leakage at the Z trip is an offset} -40 1390 0 0 0.2 0.2 {}
T {at 125 C, so it is no wider.} -40 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1320 0 0 {name=MI1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1290 0 1 {name=l61 lab=Z}
C {lab_pin.sym} 280 1320 0 0 {name=l62 lab=Y}
C {lab_pin.sym} 320 1350 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 320 1320 0 1 {name=l64 lab=VSS}
T {strong pull-down, so Z falls} 260 1370 0 0 0.2 0.2 {}
T {early in the Y swing} 260 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1320 0 0 {name=MI1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 580 1320 0 0 {name=l66 lab=Y}
C {lab_pin.sym} 620 1350 0 1 {name=l67 lab=Z}
C {lab_pin.sym} 620 1320 0 1 {name=l68 lab=VDD}
T {weak, sets release time} 560 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1320 0 0 {name=MI2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1290 0 1 {name=l69 lab=DETC}
C {lab_pin.sym} 880 1320 0 0 {name=l70 lab=Z}
C {lab_pin.sym} 920 1350 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 920 1320 0 1 {name=l72 lab=VSS}
T {DETC carries five gates in seq} 860 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1320 0 0 {name=MI2P l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1180 1320 0 0 {name=l74 lab=Z}
C {lab_pin.sym} 1220 1350 0 1 {name=l75 lab=DETC}
C {lab_pin.sym} 1220 1320 0 1 {name=l76 lab=VDD}
