v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=HV1 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ANODE}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VCAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=XS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {sense switch, no DC current, wide for the XS pole} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=HV2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=ANODE}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VCAS}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=XK}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {sink cascode, 1 mA peak} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MIB l=0.5u w=30u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=XK}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=PT}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {I_B, PT x 15, 330 uA at tt} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.2u w=18u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=XK}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=FB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {sink, 1.7x MD} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M6 l=0.2u w=9.6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=XO}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=FB}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {k = 1/2 at the trip point, 6 % wide for its low VDS} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPC l=1u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=PT}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=XO}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD}
T {same as M6, 3.2x MFR} 1960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=ROUT w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 0 330 0 1 {name=l26 lab=XO}
T {4 kOhm} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=RA w=0.5u l=184u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=RB w=0.5u l=184u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 1 {name=l50 lab=VTHN}
C {lab_pin.sym} 400 630 0 1 {name=l51 lab=OUTREF}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l52 lab=XO}
C {lab_pin.sym} 800 630 0 1 {name=l53 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CR model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l54 lab=OUTREF}
C {lab_pin.sym} 1200 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 400 270 0 1 {name=l27 lab=VTHP}
C {lab_pin.sym} 400 330 0 1 {name=l28 lab=OUT}
T {4 kOhm, matched} 360 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MXK l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l29 lab=XS}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 820 270 0 1 {name=l31 lab=XK}
C {lab_pin.sym} 820 300 0 1 {name=l32 lab=VDD}
T {ties XS to XK in clamp, off at idle} 760 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MCL l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l33 lab=FB}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 1220 330 0 1 {name=l35 lab=FBREP}
C {lab_pin.sym} 1220 300 0 1 {name=l36 lab=VSS}
T {clamp FB to FBREP} 1160 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MCLP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l37 lab=FBREP}
C {lab_pin.sym} 1580 300 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 1620 270 0 1 {name=l39 lab=FB}
C {lab_pin.sym} 1620 300 0 1 {name=l40 lab=VDD}
T {At 1.08 V and cold, MCL alone has too little gate drive to bring FB down from the clamp entry level, and M3 then pulls the anode under VRST. This pmos half does the first few hundred mV.} 1560 350 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=ANODE}
C {opin.sym} -400 40 0 0 {name=p2 lab=XS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=FB}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUT}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUTREF}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VTHP}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VTHN}
C {ipin.sym} -400 280 0 0 {name=p8 lab=EN}
C {ipin.sym} -400 320 0 0 {name=p9 lab=ENB}
C {ipin.sym} -400 360 0 0 {name=p10 lab=VCAS}
C {ipin.sym} -400 400 0 0 {name=p11 lab=FBREP}
C {ipin.sym} -400 440 0 0 {name=p12 lab=PT}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VDD}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VSS}
