v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 60 0 0 {name=p1 lab=IBIAS}
C {opin.sym} 2400 -250 0 0 {name=p2 lab=NB}
C {opin.sym} 2400 -210 0 0 {name=p3 lab=PB}
C {opin.sym} 2400 -170 0 0 {name=p4 lab=VCAS}
C {opin.sym} 2400 -130 0 0 {name=p5 lab=VRST}
C {opin.sym} 2400 -90 0 0 {name=p6 lab=FBREP}
C {opin.sym} 2400 -50 0 0 {name=p7 lab=PT}
C {ipin.sym} -300 140 0 0 {name=p11 lab=VQL}
C {ipin.sym} -300 180 0 0 {name=p12 lab=VDDOK}
C {iopin.sym} -300 -320 0 1 {name=p8 lab=VDD}
C {iopin.sym} -300 -400 0 1 {name=p9 lab=VDDH}
C {iopin.sym} -300 320 0 1 {name=p10 lab=VSS}
T {REFERENCE MIRRORS} 0 -460 0 0 0.3 0.3 {}
T {VCAS AND ITS CLAMP WITHOUT VDD} 1200 -460 0 0 0.3 0.3 {}
T {VRST LOOP} 0 500 0 0 0.3 0.3 {}
T {VRST is held by a local loop through MRI, VRX, VRA and MRO, with CRS as its dominant pole.
Its level is VGS of MRI less the RRL drop, so it follows the idle anode, which is VGS of the amplifier M2.} 0 1340 0 0 0.2 0.2 {}
N -300 -320 900 -320 {lab=VDD}
N -300 320 2200 320 {lab=VSS}
N 1150 -320 2000 -320 {lab=VDDH}
N -300 60 20 60 {lab=IBIAS}
N 20 60 20 120 {lab=IBIAS}
N 20 100 80 100 {lab=IBIAS}
N 80 100 80 150 {lab=IBIAS}
N 60 150 180 150 {lab=IBIAS}
N 20 180 20 320 {lab=VSS}
N 220 180 220 320 {lab=VSS}
N 220 120 220 -220 {lab=PB}
N 220 -200 280 -200 {lab=PB}
N 280 -200 280 -250 {lab=PB}
N 260 -250 380 -250 {lab=PB}
N 220 -280 220 -320 {lab=VDD}
N 420 -280 420 -320 {lab=VDD}
N 420 -220 420 120 {lab=NB}
N 420 100 480 100 {lab=NB}
N 480 100 480 150 {lab=NB}
N 460 150 580 150 {lab=NB}
N 420 180 420 320 {lab=VSS}
N 620 180 620 320 {lab=VSS}
N 620 120 620 -220 {lab=PT}
N 620 -200 680 -200 {lab=PT}
N 680 -200 680 -250 {lab=PT}
N 660 -250 780 -250 {lab=PT}
N 620 -280 620 -320 {lab=VDD}
N 820 -280 820 -320 {lab=VDD}
N 720 -180 720 -250 {lab=PT}
N 820 -220 820 0 {lab=FBREP}
N 820 0 960 0 {lab=FBREP}
N 900 20 900 0 {lab=FBREP}
N 900 80 900 320 {lab=VSS}
N 1220 230 1220 320 {lab=VSS}
N 1220 90 1220 170 {lab=NC}
N 1220 -220 1220 30 {lab=NCH}
N 1220 -200 1280 -200 {lab=NCH}
N 1280 -200 1280 -250 {lab=NCH}
N 1260 -250 1380 -250 {lab=NCH}
N 1220 -280 1220 -320 {lab=VDDH}
N 1420 -280 1420 -320 {lab=VDDH}
N 1420 -220 1420 120 {lab=VCAS}
N 1460 150 1480 150 {lab=VCAS}
N 1480 150 1480 100 {lab=VCAS}
N 1480 100 1420 100 {lab=VCAS}
N 1420 180 1420 220 {lab=VC1}
N 1460 250 1480 250 {lab=VC1}
N 1480 250 1480 200 {lab=VC1}
N 1480 200 1420 200 {lab=VC1}
N 1420 280 1420 320 {lab=VSS}
N 1420 -150 1660 -150 {lab=VCAS}
N 1560 -120 1560 -150 {lab=VCAS}
N 1660 -120 1660 -150 {lab=VCAS}
N 1660 -60 1660 20 {lab=VQL}
N 1660 20 2100 20 {lab=VQL}
N 1860 -250 1840 -250 {lab=VDDOK}
N 1840 -250 1840 -60 {lab=VDDOK}
N 1840 -60 1860 -60 {lab=VDDOK}
N 1840 -150 1800 -150 {lab=VDDOK}
N 1900 -280 1900 -320 {lab=VDDH}
N 1900 -220 1900 -90 {lab=VDDOKB}
N 1900 -150 2040 -150 {lab=VDDOKB}
N 2040 -150 2040 -60 {lab=VDDOKB}
N 2040 -60 2060 -60 {lab=VDDOKB}
N 1900 -30 1900 20 {lab=VQL}
N 2100 -30 2100 20 {lab=VQL}
N -300 580 900 580 {lab=VDD}
N -300 1280 1100 1280 {lab=VSS}
N 20 710 20 1120 {lab=VRX}
N 20 650 20 580 {lab=VDD}
N 20 1180 20 1280 {lab=VSS}
N 220 710 220 760 {lab=VRX}
N 220 760 20 760 {lab=VRX}
N 220 740 280 740 {lab=VRX}
N 280 740 280 680 {lab=VRX}
N 260 680 380 680 {lab=VRX}
N 220 650 220 580 {lab=VDD}
N 420 650 420 580 {lab=VDD}
N 420 710 420 1120 {lab=VRA}
N 420 1100 480 1100 {lab=VRA}
N 480 1100 480 1150 {lab=VRA}
N 460 1150 580 1150 {lab=VRA}
N 420 1180 420 1280 {lab=VSS}
N 620 1180 620 1280 {lab=VSS}
N 620 650 620 580 {lab=VDD}
N 820 650 820 580 {lab=VDD}
N 620 710 620 1120 {lab=VRST}
N 620 960 1160 960 {lab=VRST}
N 820 710 820 870 {lab=VRG}
N 920 870 920 840 {lab=VRG}
N 920 840 820 840 {lab=VRG}
N 820 930 820 960 {lab=VRST}
N 920 930 920 960 {lab=VRST}
N 1020 990 1020 960 {lab=VRST}
N 1020 1050 1020 1090 {lab=VRC}
N 1020 1150 1020 1280 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 150 0 1 {name=MIB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pin diode, 10 uA} -120 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MIP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA} 240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -250 0 1 {name=MPB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PB unit} 120 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=MPN l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 uA} 440 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 150 0 1 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NB unit} 320 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MNT l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 uA} 640 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -250 0 1 {name=MPT l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PT diode, 20 uA} 560 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 -150 0 0 {name=CPT model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {holds PT against XK steps} 740 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=MPF l=0.5u w=15.3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {150 uA, trimmed 2 % for its VDS} 840 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 50 0 0 {name=CFR model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {holds FB in clamp} 920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNC l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {5 uA} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 60 0 0 {name=HVC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, off without VDD} 1240 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -250 0 1 {name=HPD l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {VDDH mirror} 1100 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -250 0 0 {name=HPO l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {15 uA, so VCAS settles within 0.1 us of
VDDOK} 1440 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 150 0 1 {name=HD1 l=1.2u w=3.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {VCAS stack, 1.92 V at tt} 1500 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 250 0 1 {name=HD2 l=1.2u w=3.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {VCAS stack, 1.92 V at tt} 1500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 -90 0 0 {name=CVC model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF, holds VCAS when the anode jumps
to VDDH
Returned to VDD, not VSS, so VCAS
follows VDD up at power-on and down at
power-off instead of waiting on the 5 uA
source.} 1540 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1660 -90 0 0 {name=RVC w=0.5u l=500u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {pull-down to VQL, 1.4 MOhm: with VDD
absent VCAS rests at VQL, so HV1 and HV2
see at most VDDH - VQL} 1680 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -250 0 0 {name=MKP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter on VDDH and VQL, swing at most
3.0 V} 1920 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -60 0 0 {name=MKN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak, drives only the MKS gate} 1920 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -60 0 0 {name=MKS l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pulls VCAS to VQL as soon as VDDH is up
without VDD; the 1.4 MOhm pull-down
alone lags VQL by about 1 us} 2120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=MRC l=0.25u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of the amplifier MPC, L 0.25 so the
density ratio holds over corners} -180 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=MRI l=0.2u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {senses VRST, 174 uA, same density as the
amplifier M2} -180 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 680 0 1 {name=MRP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {VRX diode, 2 uA for gain at VRX} 120 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 680 0 0 {name=MRP2 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3x MRP1} 440 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1150 0 1 {name=MRD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {VRA diode, 7 uA} 300 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1150 0 0 {name=MRO l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {32x MRD, 5 mA at full drive} 640 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 680 0 0 {name=MPR l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {240 uA, static load of MRO} 640 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 680 0 0 {name=MRL l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 uA level shift} 840 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 900 0 0 {name=RRL w=1u l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {VRST 27 mV below VRG} 700 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 900 0 0 {name=CRL model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {bypasses RRL} 940 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 1020 0 0 {name=CRS model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
T {15 pF} 1040 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 1120 0 0 {name=RRS w=10u l=1u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 45 ohm with its heads, zero for
the VRST loop} 1040 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1150 -320 0 0 {name=l1 lab=VDDH}
C {lab_pin.sym} 20 150 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 220 150 0 1 {name=l3 lab=VSS}
C {lab_wire.sym} 340 -250 0 0 {name=l4 lab=PB}
C {lab_pin.sym} 220 -250 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 420 -250 0 1 {name=l6 lab=VDD}
C {lab_wire.sym} 540 150 0 0 {name=l7 lab=NB}
C {lab_pin.sym} 420 150 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 620 150 0 1 {name=l9 lab=VSS}
C {lab_wire.sym} 750 -250 0 0 {name=l10 lab=PT}
C {lab_pin.sym} 620 -250 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 -250 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 720 -120 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 960 0 0 1 {name=l14 lab=FBREP}
C {lab_pin.sym} 1180 200 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 1220 200 0 1 {name=l16 lab=VSS}
C {lab_wire.sym} 1220 130 0 0 {name=l17 lab=NC}
C {lab_pin.sym} 1180 60 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1220 60 0 1 {name=l19 lab=VSS}
C {lab_wire.sym} 1340 -250 0 0 {name=l20 lab=NCH}
C {lab_pin.sym} 1220 -250 0 0 {name=l21 lab=VDDH}
C {lab_pin.sym} 1420 -250 0 1 {name=l22 lab=VDDH}
C {lab_wire.sym} 1420 190 0 0 {name=l23 lab=VC1}
C {lab_pin.sym} 1420 150 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1420 250 0 0 {name=l25 lab=VSS}
C {lab_wire.sym} 1500 -150 0 0 {name=l26 lab=VCAS}
C {lab_pin.sym} 1560 -60 0 0 {name=l27 lab=VDD}
C {lab_wire.sym} 1760 20 0 0 {name=l28 lab=VQL}
C {lab_pin.sym} 1800 -150 0 0 {name=l29 lab=VDDOK}
C {lab_pin.sym} 1900 -250 0 1 {name=l30 lab=VDDH}
C {lab_pin.sym} 1900 -60 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2100 -60 0 1 {name=l32 lab=VSS}
C {lab_wire.sym} 1980 -150 0 0 {name=l33 lab=VDDOKB}
C {lab_pin.sym} 2100 -90 0 1 {name=l34 lab=VCAS}
C {lab_pin.sym} -300 580 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} -300 1280 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} -20 680 0 0 {name=l37 lab=PT}
C {lab_pin.sym} -20 1150 0 0 {name=l38 lab=VRG}
C {lab_pin.sym} 20 680 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 20 1150 0 1 {name=l40 lab=VSS}
C {lab_wire.sym} 120 760 0 0 {name=l41 lab=VRX}
C {lab_pin.sym} 220 680 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 420 680 0 1 {name=l43 lab=VDD}
C {lab_wire.sym} 530 1150 0 0 {name=l44 lab=VRA}
C {lab_pin.sym} 420 1150 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 620 1150 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 580 680 0 0 {name=l47 lab=PT}
C {lab_pin.sym} 780 680 0 0 {name=l48 lab=PT}
C {lab_pin.sym} 620 680 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 820 680 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1160 960 0 1 {name=l51 lab=VRST}
C {lab_wire.sym} 820 800 0 0 {name=l52 lab=VRG}
C {lab_wire.sym} 1020 1070 0 0 {name=l53 lab=VRC}
