v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {pin diode, 10 uA} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MIP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {10 uA} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=PB}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {PB unit} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPN l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=NB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {10 uA} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=NB}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {NB unit} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNT l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=PT}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {20 uA} 1960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPT l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=PT}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=PT}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VDD}
T {PT diode, 20 uA} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CPT model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l29 lab=PT}
C {lab_pin.sym} 400 330 0 1 {name=l30 lab=VDD}
T {holds PT against XK steps} 360 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNC l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l31 lab=NC}
C {lab_pin.sym} 780 300 0 0 {name=l32 lab=NB}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l34 lab=VSS}
T {5 uA} 760 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=HVC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l35 lab=NCH}
C {lab_pin.sym} 1180 300 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1220 330 0 1 {name=l37 lab=NC}
C {lab_pin.sym} 1220 300 0 1 {name=l38 lab=VSS}
T {cascode, off without VDD} 1160 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=HPD l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l39 lab=NCH}
C {lab_pin.sym} 1580 300 0 0 {name=l40 lab=NCH}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=VDDH}
C {lab_pin.sym} 1620 300 0 1 {name=l42 lab=VDDH}
T {VDDH mirror} 1560 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=HPO l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l43 lab=VCAS}
C {lab_pin.sym} 1980 300 0 0 {name=l44 lab=NCH}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=VDDH}
C {lab_pin.sym} 2020 300 0 1 {name=l46 lab=VDDH}
T {15 uA, so VCAS settles within 0.1 us of VDDOK} 1960 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=HD1 l=1.2u w=3.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l47 lab=VCAS}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=VCAS}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=VC1}
C {lab_pin.sym} 20 600 0 1 {name=l50 lab=VSS}
T {VCAS stack, 1.92 V at tt} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=HD2 l=1.2u w=3.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l51 lab=VC1}
C {lab_pin.sym} 380 600 0 0 {name=l52 lab=VC1}
C {lab_pin.sym} 420 630 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l54 lab=VSS}
T {VCAS stack, 1.92 V at tt} 360 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 600 0 0 {name=RVC w=0.5u l=500u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 1 {name=l55 lab=VCAS}
C {lab_pin.sym} 800 630 0 1 {name=l56 lab=VQL}
T {pull-down to VQL, 1.4 MOhm: with VDD absent VCAS rests at VQL, so HV1 and HV2 see at most VDDH - VQL} 760 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MRI l=0.2u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l201 lab=VRX}
C {lab_pin.sym} 1180 600 0 0 {name=l202 lab=VRG}
C {lab_pin.sym} 1220 630 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l204 lab=VSS}
T {senses VRST, 174 uA, same density as the amplifier M2} 1160 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MRC l=0.25u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l205 lab=VRX}
C {lab_pin.sym} 1580 600 0 0 {name=l206 lab=PT}
C {lab_pin.sym} 1620 570 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 1620 600 0 1 {name=l208 lab=VDD}
T {copy of the amplifier MPC, L 0.25 so the density ratio holds over corners} 1560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MRP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l209 lab=VRX}
C {lab_pin.sym} 1980 600 0 0 {name=l210 lab=VRX}
C {lab_pin.sym} 2020 570 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 2020 600 0 1 {name=l212 lab=VDD}
T {VRX diode, 2 uA for gain at VRX} 1960 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MRP2 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l213 lab=VRA}
C {lab_pin.sym} -20 1500 0 0 {name=l214 lab=VRX}
C {lab_pin.sym} 20 1470 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 20 1500 0 1 {name=l216 lab=VDD}
T {3x MRP1} -40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MRD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l217 lab=VRA}
C {lab_pin.sym} 380 1500 0 0 {name=l218 lab=VRA}
C {lab_pin.sym} 420 1530 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 420 1500 0 1 {name=l220 lab=VSS}
T {VRA diode, 7 uA} 360 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MRO l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l221 lab=VRST}
C {lab_pin.sym} 780 1500 0 0 {name=l222 lab=VRA}
C {lab_pin.sym} 820 1530 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 820 1500 0 1 {name=l224 lab=VSS}
T {32x MRD, 5 mA at full drive} 760 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MPR l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l225 lab=VRST}
C {lab_pin.sym} 1180 1500 0 0 {name=l226 lab=PT}
C {lab_pin.sym} 1220 1470 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 1220 1500 0 1 {name=l228 lab=VDD}
T {240 uA, static load of MRO} 1160 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=MRL l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l229 lab=VRG}
C {lab_pin.sym} 1580 1500 0 0 {name=l230 lab=PT}
C {lab_pin.sym} 1620 1470 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 1620 1500 0 1 {name=l232 lab=VDD}
T {10 uA level shift} 1560 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1500 0 0 {name=RRL w=1u l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1470 0 1 {name=l233 lab=VRG}
C {lab_pin.sym} 2000 1530 0 1 {name=l234 lab=VRST}
T {VRST 27 mV below VRG} 1960 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CRL model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l235 lab=VRG}
C {lab_pin.sym} 0 1830 0 1 {name=l236 lab=VRST}
T {bypasses RRL} -40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=CRS model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 1 {name=l237 lab=VRST}
C {lab_pin.sym} 400 1830 0 1 {name=l238 lab=VRC}
T {15 pF} 360 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1800 0 0 {name=RRS w=10u l=1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1770 0 1 {name=l239 lab=VRC}
C {lab_pin.sym} 800 1830 0 1 {name=l240 lab=VSS}
T {about 45 ohm with its heads, zero for the VRST loop} 760 1850 0 0 0.2 0.2 {}
T {VRST is held by a local loop through MRI, VRX, VRA and MRO, with CRS as its dominant pole.
Its level is VGS of MRI less the RRL drop, so it follows the idle anode, which is VGS of the amplifier M2.} 0 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPF l=0.5u w=15.3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l67 lab=FBREP}
C {lab_pin.sym} -20 900 0 0 {name=l68 lab=PT}
C {lab_pin.sym} 20 870 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l70 lab=VDD}
T {150 uA, trimmed 2 % for its VDS} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CFR model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l75 lab=FBREP}
C {lab_pin.sym} 800 930 0 1 {name=l76 lab=VSS}
T {holds FB in clamp} 760 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=CVC model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l93 lab=VCAS}
C {lab_pin.sym} 400 1230 0 1 {name=l94 lab=VDD}
T {0.5 pF, holds VCAS when the anode jumps to VDDH} 360 1250 0 0 0.2 0.2 {}
T {Returned to VDD, not VSS, so VCAS follows VDD up at power-on and down at power-off instead of waiting on the 5 uA source.} 360 1290 0 0 0.2 0.2 {}
T {VCAS CLAMP WITHOUT VDD} 5160 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 600 0 0 {name=MKP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 570 0 1 {name=l201 lab=VDDH}
C {lab_pin.sym} 5180 600 0 0 {name=l202 lab=VDDOK}
C {lab_pin.sym} 5220 630 0 1 {name=l203 lab=VDDOKB}
C {lab_pin.sym} 5220 600 0 1 {name=l204 lab=VDDH}
T {inverter on VDDH and VQL, swing at most 3.0 V} 5160 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 800 0 0 {name=MKN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 770 0 1 {name=l205 lab=VDDOKB}
C {lab_pin.sym} 5180 800 0 0 {name=l206 lab=VDDOK}
C {lab_pin.sym} 5220 830 0 1 {name=l207 lab=VQL}
C {lab_pin.sym} 5220 800 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 600 0 0 {name=MKS l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 570 0 1 {name=l209 lab=VCAS}
C {lab_pin.sym} 5580 600 0 0 {name=l210 lab=VDDOKB}
C {lab_pin.sym} 5620 630 0 1 {name=l211 lab=VQL}
C {lab_pin.sym} 5620 600 0 1 {name=l212 lab=VSS}
T {pulls VCAS to VQL as soon as VDDH is up without VDD; the 1.4 MOhm pull-down alone lags VQL by about 1 us} 5560 650 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -400 40 0 0 {name=p2 lab=NB}
C {opin.sym} -400 80 0 0 {name=p3 lab=PB}
C {opin.sym} -400 120 0 0 {name=p4 lab=VCAS}
C {opin.sym} -400 160 0 0 {name=p5 lab=VRST}
C {opin.sym} -400 200 0 0 {name=p6 lab=FBREP}
C {opin.sym} -400 240 0 0 {name=p7 lab=PT}
C {ipin.sym} -400 280 0 0 {name=p11 lab=VQL}
C {ipin.sym} -400 320 0 0 {name=p12 lab=VDDOK}
C {iopin.sym} -400 360 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 400 0 0 {name=p9 lab=VDDH}
C {iopin.sym} -400 440 0 0 {name=p10 lab=VSS}
