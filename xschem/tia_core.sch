v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SENSE AND SINK CASCODES} -460 -420 0 0 0.4 0.4 {}
T {SINK AND MIRROR} 140 -420 0 0 0.4 0.4 {}
T {OUTPUT AND THRESHOLD} 760 -420 0 0 0.4 0.4 {}
N -600 -300 720 -300 {lab=VDD}
N -600 500 900 500 {lab=VSS}
N -600 -60 -380 -60 {lab=ANODE}
N -380 -60 -80 -60 {lab=ANODE}
N -380 -60 -380 -30 {lab=ANODE}
N -80 -60 -80 -30 {lab=ANODE}
N -600 0 -420 0 {lab=VCAS}
N -380 30 -380 260 {lab=XS}
N -600 260 -380 260 {lab=XS}
N -380 260 -180 260 {lab=XS}
N -180 230 -180 260 {lab=XS}
N -260 120 -180 120 {lab=XK}
N -180 120 -80 120 {lab=XK}
N -80 120 220 120 {lab=XK}
N -180 170 -180 120 {lab=XK}
N -80 30 -80 120 {lab=XK}
N 220 -170 220 120 {lab=XK}
N 220 170 220 120 {lab=XK}
N -600 -200 180 -200 {lab=PT}
N 220 -300 220 -230 {lab=VDD}
N 560 -300 560 -130 {lab=VDD}
N 720 -300 720 -130 {lab=VDD}
N 220 230 220 500 {lab=VSS}
N 620 230 620 500 {lab=VSS}
N -600 200 -220 200 {lab=EN}
N -600 330 160 330 {lab=FB}
N 160 330 380 330 {lab=FB}
N 380 330 520 330 {lab=FB}
N 520 330 560 330 {lab=FB}
N 180 200 160 200 {lab=FB}
N 160 200 160 330 {lab=FB}
N 580 200 560 200 {lab=FB}
N 560 200 560 330 {lab=FB}
N 380 370 380 330 {lab=FB}
N 520 370 520 330 {lab=FB}
N -600 400 340 400 {lab=ENB}
N 380 430 380 460 {lab=FBREP}
N 520 430 520 460 {lab=FBREP}
N 380 460 520 460 {lab=FBREP}
N 520 460 700 460 {lab=FBREP}
N 700 460 700 360 {lab=FBREP}
N 700 400 760 400 {lab=FBREP}
N 800 430 800 500 {lab=VSS}
N 800 370 800 300 {lab=DFR}
N 800 300 700 300 {lab=DFR}
N 700 300 680 300 {lab=DFR}
N 560 -70 560 100 {lab=XO}
N 560 100 620 100 {lab=XO}
N 620 100 720 100 {lab=XO}
N 720 -70 720 100 {lab=XO}
N 620 170 620 100 {lab=XO}
N 720 100 850 100 {lab=XO}
N 850 100 850 130 {lab=XO}
N 850 100 900 100 {lab=XO}
N 850 190 850 250 {lab=OUT}
N 850 250 1000 250 {lab=OUT}
N 1000 250 1100 250 {lab=OUT}
N 1000 190 1000 250 {lab=OUT}
N 1150 60 1000 60 {lab=VTHP}
N 1000 60 1000 130 {lab=VTHP}
N 1150 330 1000 330 {lab=VTHN}
N 1000 330 1000 350 {lab=VTHN}
N 1000 410 1000 440 {lab=OUTREF}
N 850 440 1000 440 {lab=OUTREF}
N 1000 440 1100 440 {lab=OUTREF}
N 850 470 850 440 {lab=OUTREF}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 0 0 0 {name=HV1 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 0 0 1 {name=l1 lab=VSS}
T {sense switch, no DC current, wide for the XS pole} -560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 0 0 0 {name=HV2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 0 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -120 0 0 0 {name=l3 lab=VCAS}
T {sink cascode, 1 mA peak} -60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 200 0 0 {name=MXK l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 200 0 1 {name=l4 lab=VDD}
T {ties XS to XK in clamp, off at idle} -160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MIB l=0.5u w=30u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -200 0 1 {name=l5 lab=VDD}
T {I_B, PT x 15, 330 uA at tt} 240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M3 l=0.2u w=18u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 200 0 1 {name=l6 lab=VSS}
T {sink, 1.7x MD} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M6 l=0.2u w=9.6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 200 0 1 {name=l7 lab=VSS}
T {k = 1/2, 6 % wide for its VDS} 640 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 400 0 0 {name=MCL l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 1 {name=l8 lab=VSS}
T {clamp FB to FBREP} 250 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MCLP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 400 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l10 lab=EN}
T {At 1.08 V and cold, MCL alone has too little gate drive to bring FB down from the clamp entry level, and M3 then pulls the anode under VRST. This pmos half does the first few hundred mV.} 250 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -100 0 0 {name=ROUT w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {5 kOhm, k R_OUT = 2 kOhm} 400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MPC l=1u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -100 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 680 -100 0 0 {name=l12 lab=PT}
T {pedestal, 2/3 of the idle M6 current} 740 -160 0 0 0.2 0.2 {}
T {L 1 um for output resistance} 740 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 160 0 0 {name=CC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF, 3 % lost to the comparator input} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 160 0 0 {name=RA w=0.5u l=184u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {0.5 MOhm, 0.5 us with CC} 1020 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 380 0 0 {name=RB w=0.5u l=184u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {matched to RA} 1020 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 500 0 0 {name=CR model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 850 530 850 560 {lab=VSS}
N 850 560 900 560 {lab=VSS}
N 900 560 900 500 {lab=VSS}
T {matched to CC} 700 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MFR l=0.2u w=9u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 400 0 1 {name=l17 lab=VSS}
T {FB replica, M3 / 2, in the M3 and M6 group} 820 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 330 2 0 {name=RFD w=3u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {drops the MFR drain to the M3 drain level} 560 270 0 0 0.2 0.2 {}
T {MATCHING DUMMIES} 140 620 0 0 0.4 0.4 {}
T {Ends of the M3, M6 and MFR row. The drain is on DFR, the net of the finger beside it, so that LVS keeps them.} 140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=MD1 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 760 0 0 {name=MD2 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 730 220 710 {lab=DFR}
N 220 710 420 710 {lab=DFR}
N 420 710 420 730 {lab=DFR}
N 420 710 480 710 {lab=DFR}
C {lab_pin.sym} 480 710 0 1 {name=l18 lab=DFR}
N 180 760 160 760 {lab=VSS}
N 160 760 160 820 {lab=VSS}
N 160 820 220 820 {lab=VSS}
N 220 790 220 820 {lab=VSS}
N 220 760 240 760 {lab=VSS}
N 240 760 240 820 {lab=VSS}
N 220 820 240 820 {lab=VSS}
N 240 820 360 820 {lab=VSS}
N 380 760 360 760 {lab=VSS}
N 360 760 360 820 {lab=VSS}
N 360 820 420 820 {lab=VSS}
N 420 790 420 820 {lab=VSS}
N 420 760 440 760 {lab=VSS}
N 440 760 440 820 {lab=VSS}
N 420 820 440 820 {lab=VSS}
N 440 820 480 820 {lab=VSS}
C {lab_pin.sym} 480 820 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 680 300 0 0 {name=l20 lab=DFR}
C {iopin.sym} -600 -60 0 1 {name=p1 lab=ANODE}
C {opin.sym} -600 260 0 1 {name=p2 lab=XS}
C {ipin.sym} -600 330 0 0 {name=p3 lab=FB}
C {iopin.sym} -260 120 0 1 {name=p15 lab=XK}
C {iopin.sym} 900 100 0 0 {name=p16 lab=XO}
C {opin.sym} 1100 250 0 0 {name=p4 lab=OUT}
C {opin.sym} 1100 440 0 0 {name=p5 lab=OUTREF}
C {ipin.sym} 1150 60 0 1 {name=p6 lab=VTHP}
C {ipin.sym} 1150 330 0 1 {name=p7 lab=VTHN}
C {ipin.sym} -600 200 0 0 {name=p8 lab=EN}
C {ipin.sym} -600 400 0 0 {name=p9 lab=ENB}
C {ipin.sym} -600 0 0 0 {name=p10 lab=VCAS}
C {ipin.sym} 700 460 0 1 {name=p11 lab=FBREP}
C {ipin.sym} -600 -200 0 0 {name=p12 lab=PT}
C {iopin.sym} -600 -300 0 1 {name=p13 lab=VDD}
C {iopin.sym} -600 500 0 1 {name=p14 lab=VSS}
