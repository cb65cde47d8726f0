v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -80 0 0 {name=p1 lab=OUT}
C {ipin.sym} -400 -40 0 0 {name=p2 lab=OUTREF}
C {opin.sym} 1420 80 0 0 {name=p3 lab=DETC}
C {ipin.sym} -400 0 0 0 {name=p4 lab=NB}
C {ipin.sym} -400 -250 0 0 {name=p5 lab=PB}
C {iopin.sym} -400 -320 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 420 0 1 {name=p7 lab=VSS}
T {BIAS} -220 -420 0 0 0.3 0.3 {}
T {INPUT PAIR AND FOLDED CASCODE} 300 -420 0 0 0.3 0.3 {}
T {Y CLAMP AND INVERTERS} 880 -420 0 0 0.3 0.3 {}
N -400 -320 1300 -320 {lab=VDD}
N -400 420 1300 420 {lab=VSS}
N -400 -250 -200 -250 {lab=PB}
N -160 -280 -160 -320 {lab=VDD}
N -160 -220 -160 270 {lab=NL}
N -160 240 -100 240 {lab=NL}
N -100 240 -100 300 {lab=NL}
N -120 300 300 300 {lab=NL}
N -160 330 -160 420 {lab=VSS}
N 40 -280 40 -320 {lab=VDD}
N 40 -220 40 120 {lab=VCN}
N 40 100 100 100 {lab=VCN}
N 100 100 100 150 {lab=VCN}
N 80 150 300 150 {lab=VCN}
N 40 180 40 220 {lab=VR}
N 160 180 160 150 {lab=VCN}
N 540 -230 540 -320 {lab=VDD}
N 540 -170 540 -150 {lab=TAIL}
N 440 -150 680 -150 {lab=TAIL}
N 440 -110 440 -150 {lab=TAIL}
N 640 -110 640 -150 {lab=TAIL}
N 440 -80 480 -80 {lab=TAIL}
N 480 -80 480 -150 {lab=TAIL}
N 640 -80 680 -80 {lab=TAIL}
N 680 -80 680 -150 {lab=TAIL}
N 440 -50 440 220 {lab=D2}
N 440 220 340 220 {lab=D2}
N 640 -50 640 220 {lab=D1}
N 640 220 740 220 {lab=D1}
N 340 -280 340 -320 {lab=VDD}
N 740 -280 740 -320 {lab=VDD}
N 380 -250 700 -250 {lab=PD}
N 340 -220 340 120 {lab=PD}
N 340 -200 400 -200 {lab=PD}
N 400 -200 400 -250 {lab=PD}
N 740 -220 740 120 {lab=Y}
N 340 180 340 270 {lab=D2}
N 740 180 740 270 {lab=D1}
N 340 330 340 420 {lab=VSS}
N 740 330 740 420 {lab=VSS}
N 920 20 920 -320 {lab=VDD}
N 740 80 1040 80 {lab=Y}
N 1060 -60 1040 -60 {lab=Y}
N 1040 -60 1040 200 {lab=Y}
N 1040 200 1060 200 {lab=Y}
N 1100 -90 1100 -320 {lab=VDD}
N 1100 230 1100 420 {lab=VSS}
N 1100 -30 1100 170 {lab=Z}
N 1260 -60 1240 -60 {lab=Z}
N 1240 -60 1240 200 {lab=Z}
N 1240 200 1260 200 {lab=Z}
N 1300 -90 1300 -320 {lab=VDD}
N 1300 230 1300 420 {lab=VSS}
N 1300 -30 1300 170 {lab=DETC}
N 1100 80 1240 80 {lab=Z}
N 1300 80 1420 80 {lab=DETC}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -250 0 0 {name=MLP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 uA into the sink diode} -300 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 300 0 1 {name=MLN l=0.8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one fifteenth of a sink} -300 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -250 0 0 {name=MBP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 uA} -30 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 150 0 1 {name=MBN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same length as the cascodes} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 250 0 0 {name=RB w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {25 kOhm, 0.25 V of sink headroom} 60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 210 0 0 {name=CVC model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {Without it VCN rose 0.1 V on the edge
and cut the cascode current into Y.} 180 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=MT l=1u w=4u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
T {200 uA tail, 20 PB units: twice the
cascode current, so the sink and mirror
terms are divided by a large gm} 560 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -80 0 0 {name=M2 l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to M1} 460 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -80 0 0 {name=M1 l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion for gm; well on TAIL.
Wider adds input capacitance and delay.} 660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -250 0 1 {name=MP1 l=0.2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.2 um: at 0.4 um the PD pole
cost 0.1 ns at ss_hot} 200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -250 0 0 {name=MP2 l=0.2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to MP1} 760 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 150 0 0 {name=MC2 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to MC1} 180 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 300 0 0 {name=MS2 l=0.8u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to MS1} 180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 150 0 1 {name=MC1 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {50 uA, small for a light Y node} 800 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 300 0 1 {name=MS1 l=0.8u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {150 uA. Longer sinks match better
but load D1 and cost delay.} 800 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MCL l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeps idle Y, and so D1, near its level.
Its leakage at the Z trip is an offset
at 125 C, so it is no wider.} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -60 0 0 {name=MI1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, sets release time} 1120 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 200 0 0 {name=MI1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong pull-down, so Z falls
early in the Y swing} 1120 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -60 0 0 {name=MI2P l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MI2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {DETC carries five gates in seq} 1320 250 0 0 0.2 0.2 {}
C {lab_pin.sym} -160 -250 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -160 300 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 0 -250 0 0 {name=l3 lab=PB}
C {lab_pin.sym} 40 -250 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 40 150 0 0 {name=l5 lab=VSS}
C {lab_wire.sym} 40 200 0 0 {name=l6 lab=VR}
C {lab_pin.sym} 40 280 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 160 240 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 500 -200 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 540 -200 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 400 -80 0 0 {name=l11 lab=OUTREF}
C {lab_pin.sym} 600 -80 0 0 {name=l12 lab=OUT}
C {lab_pin.sym} 340 -250 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 740 -250 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 340 150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 340 300 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 740 150 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 740 300 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 780 150 0 1 {name=l19 lab=VCN}
C {lab_pin.sym} 780 300 0 1 {name=l20 lab=NL}
C {lab_wire.sym} 200 150 0 0 {name=l21 lab=VCN}
C {lab_wire.sym} 200 300 0 0 {name=l22 lab=NL}
C {lab_pin.sym} 880 50 0 0 {name=l23 lab=VCN}
C {lab_pin.sym} 920 50 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1100 -60 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1100 200 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1300 -60 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1300 200 0 1 {name=l28 lab=VSS}
C {lab_wire.sym} 600 -150 0 0 {name=l29 lab=TAIL}
C {lab_wire.sym} 400 220 0 0 {name=l30 lab=D2}
C {lab_wire.sym} 700 220 0 0 {name=l31 lab=D1}
C {lab_wire.sym} 820 80 0 0 {name=l32 lab=Y}
C {lab_wire.sym} 1160 80 0 0 {name=l33 lab=Z}
C {lab_wire.sym} 340 0 0 0 {name=l34 lab=PD}
