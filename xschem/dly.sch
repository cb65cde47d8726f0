v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -75 0 0 {name=p1 lab=IN}
C {opin.sym} 2320 -75 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 900 0 0 {name=p3 lab=MIN}
C {ipin.sym} -400 960 0 0 {name=p4 lab=T0}
C {ipin.sym} -400 1020 0 0 {name=p5 lab=T1}
C {ipin.sym} -400 1080 0 0 {name=p6 lab=T2}
C {ipin.sym} -400 120 0 0 {name=p7 lab=FAST}
C {ipin.sym} -400 300 0 0 {name=p8 lab=NB}
C {ipin.sym} -400 500 0 0 {name=p9 lab=PB}
C {iopin.sym} -400 -300 0 1 {name=p10 lab=VDD}
C {iopin.sym} -400 400 0 1 {name=p11 lab=VSS}
N -400 900 -320 900 {lab=MIN}
C {lab_pin.sym} -320 900 0 1 {name=l1 lab=MIN}
N -400 960 -320 960 {lab=T0}
C {lab_pin.sym} -320 960 0 1 {name=l2 lab=T0}
N -400 1020 -320 1020 {lab=T1}
C {lab_pin.sym} -320 1020 0 1 {name=l3 lab=T1}
N -400 1080 -320 1080 {lab=T2}
C {lab_pin.sym} -320 1080 0 1 {name=l4 lab=T2}
N -400 120 -320 120 {lab=FAST}
C {lab_pin.sym} -320 120 0 1 {name=l5 lab=FAST}
T {PB is not used by this cell} -440 530 0 0 0.2 0.2 {}
T {BIAS FILTER} -340 -400 0 0 0.4 0.4 {}
T {CURRENT-STARVED STAGE} -120 -400 0 0 0.4 0.4 {}
N -400 -300 2220 -300 {lab=VDD}
N -400 400 2220 400 {lab=VSS}
C {sg13g2_pr/rppd.sym} -280 300 3 0 {name=R1 w=0.5e-6 l=19.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N -400 300 -310 300 {lab=NB}
C {sg13g2_pr/cap_cmim.sym} -200 350 0 0 {name=C2 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
N -250 300 -200 300 {lab=NBF}
N -200 300 -200 320 {lab=NBF}
N -200 380 -200 400 {lab=VSS}
T {10 kOhm} -310 270 0 0 0.2 0.2 {}
T {100 fF, kick under 10 mV} -190 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -150 0 0 {name=M1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -150 0 1 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 0 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 300 0 0 {name=M3 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 300 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 120 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 120 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 300 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 300 0 1 {name=l10 lab=VSS}
N 0 -180 0 -300 {lab=VDD}
N 0 330 0 400 {lab=VSS}
N 140 330 140 400 {lab=VSS}
N -40 -150 -60 -150 {lab=IN}
N -60 -150 -60 -75 {lab=IN}
N -60 -75 -60 0 {lab=IN}
N -60 0 -40 0 {lab=IN}
N -400 -75 -60 -75 {lab=IN}
N 0 -120 0 -75 {lab=RAMP}
N 0 -75 0 -30 {lab=RAMP}
N 0 30 0 60 {lab=STARVE}
N 0 60 0 270 {lab=STARVE}
N 0 60 140 60 {lab=STARVE}
N 140 60 140 90 {lab=STARVE}
C {lab_wire.sym} 60 60 0 1 {name=l11 lab=STARVE}
N 140 150 140 270 {lab=BOOST}
C {lab_wire.sym} 140 210 0 1 {name=l12 lab=BOOST}
N -200 300 -60 300 {lab=NBF}
N -60 300 -40 300 {lab=NBF}
N -60 300 -60 360 {lab=NBF}
N -60 360 80 360 {lab=NBF}
N 80 360 80 300 {lab=NBF}
N 80 300 100 300 {lab=NBF}
C {lab_wire.sym} -120 300 0 1 {name=l13 lab=NBF}
C {lab_pin.sym} 100 120 0 0 {name=l14 lab=FAST}
T {fast recharge of the largest load} 30 -200 0 0 0.2 0.2 {}
T {start switch} 30 20 0 0 0.2 0.2 {}
T {20 uA unit from NB} -100 250 0 0 0.2 0.2 {}
T {boost switch} 170 100 0 0 0.2 0.2 {}
T {1.5x ramp current for the settle} 170 320 0 0 0.2 0.2 {}
T {RAMP LOAD AND TRIM BANKS} 200 -400 0 0 0.4 0.4 {}
N 0 -75 1840 -75 {lab=RAMP}
C {lab_wire.sym} 100 -75 0 1 {name=l15 lab=RAMP}
C {sg13g2_pr/cap_cmim.sym} 220 -15 0 0 {name=C3 model=cap_cmim w=6.2e-6 l=6.2e-6 m=1 spiceprefix=X}
N 220 -75 220 -45 {lab=RAMP}
N 220 15 220 400 {lab=VSS}
T {sets the minimum, 2 ns} 230 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 50 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 50 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 50 2 0 {name=M7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 50 0 0 {name=l17 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -180 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -180 0 1 {name=l18 lab=VDD}
N 400 -75 400 20 {lab=RAMP}
N 500 -75 500 20 {lab=RAMP}
N 600 -210 600 -300 {lab=VDD}
C {lab_pin.sym} 360 50 0 0 {name=l19 lab=MINB}
C {lab_pin.sym} 540 50 0 1 {name=l20 lab=MIN}
C {lab_pin.sym} 560 -180 0 0 {name=l21 lab=MINB}
N 400 80 400 120 {lab=CBASE}
N 400 120 500 120 {lab=CBASE}
N 500 80 500 120 {lab=CBASE}
N 600 -150 600 120 {lab=CBASE}
N 400 120 500 120 {lab=CBASE}
N 500 120 600 120 {lab=CBASE}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C4 model=cap_cmim w=3.3e-6 l=3.3e-6 m=1 spiceprefix=X}
N 400 120 400 170 {lab=CBASE}
N 400 230 400 400 {lab=VSS}
C {lab_wire.sym} 440 120 0 1 {name=l22 lab=CBASE}
T {quarter step when MIN is low} 410 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 50 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 50 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 50 2 0 {name=M10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 50 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -180 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -180 0 1 {name=l25 lab=VDD}
N 740 -75 740 20 {lab=RAMP}
N 840 -75 840 20 {lab=RAMP}
N 940 -210 940 -300 {lab=VDD}
C {lab_pin.sym} 700 50 0 0 {name=l26 lab=E0}
C {lab_pin.sym} 880 50 0 1 {name=l27 lab=E0B}
C {lab_pin.sym} 900 -180 0 0 {name=l28 lab=E0}
N 740 80 740 120 {lab=CT0}
N 740 120 840 120 {lab=CT0}
N 840 80 840 120 {lab=CT0}
N 940 -150 940 120 {lab=CT0}
N 740 120 840 120 {lab=CT0}
N 840 120 940 120 {lab=CT0}
C {sg13g2_pr/cap_cmim.sym} 740 200 0 0 {name=C5 model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
N 740 120 740 170 {lab=CT0}
N 740 230 740 400 {lab=VSS}
C {lab_wire.sym} 780 120 0 1 {name=l29 lab=CT0}
T {T0, less the gate junctions} 750 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 50 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 50 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 50 2 0 {name=M13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 50 0 0 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -180 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -180 0 1 {name=l32 lab=VDD}
N 1080 -75 1080 20 {lab=RAMP}
N 1180 -75 1180 20 {lab=RAMP}
N 1280 -210 1280 -300 {lab=VDD}
C {lab_pin.sym} 1040 50 0 0 {name=l33 lab=E1}
C {lab_pin.sym} 1220 50 0 1 {name=l34 lab=E1B}
C {lab_pin.sym} 1240 -180 0 0 {name=l35 lab=E1}
N 1080 80 1080 120 {lab=CT1}
N 1080 120 1180 120 {lab=CT1}
N 1180 80 1180 120 {lab=CT1}
N 1280 -150 1280 120 {lab=CT1}
N 1080 120 1160 120 {lab=CT1}
N 1160 120 1180 120 {lab=CT1}
N 1180 120 1280 120 {lab=CT1}
C {sg13g2_pr/cap_cmim.sym} 1080 200 0 0 {name=C6 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
N 1080 120 1080 170 {lab=CT1}
N 1080 230 1080 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1160 200 0 0 {name=C7 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
N 1160 120 1160 170 {lab=CT1}
N 1160 230 1160 400 {lab=VSS}
C {lab_wire.sym} 1120 120 0 1 {name=l36 lab=CT1}
T {T1, weight 2} 1090 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 50 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 50 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 50 2 0 {name=M16 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 50 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -180 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l39 lab=VDD}
N 1420 -75 1420 20 {lab=RAMP}
N 1520 -75 1520 20 {lab=RAMP}
N 1620 -210 1620 -300 {lab=VDD}
C {lab_pin.sym} 1380 50 0 0 {name=l40 lab=E2}
C {lab_pin.sym} 1560 50 0 1 {name=l41 lab=E2B}
C {lab_pin.sym} 1580 -180 0 0 {name=l42 lab=E2}
N 1420 80 1420 120 {lab=CT2}
N 1420 120 1520 120 {lab=CT2}
N 1520 80 1520 120 {lab=CT2}
N 1620 -150 1620 120 {lab=CT2}
N 1420 120 1500 120 {lab=CT2}
N 1500 120 1520 120 {lab=CT2}
N 1520 120 1580 120 {lab=CT2}
N 1580 120 1620 120 {lab=CT2}
N 1620 120 1660 120 {lab=CT2}
C {sg13g2_pr/cap_cmim.sym} 1420 200 0 0 {name=C8 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
N 1420 120 1420 170 {lab=CT2}
N 1420 230 1420 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=C9 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
N 1500 120 1500 170 {lab=CT2}
N 1500 230 1500 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1580 200 0 0 {name=C10 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
N 1580 120 1580 170 {lab=CT2}
N 1580 230 1580 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1660 200 0 0 {name=C11 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
N 1660 120 1660 170 {lab=CT2}
N 1660 230 1660 400 {lab=VSS}
C {lab_wire.sym} 1460 120 0 1 {name=l43 lab=CT2}
T {T2, weight 4} 1430 240 0 0 0.2 0.2 {}
T {small, its junction loads RAMP} 380 90 0 0 0.2 0.2 {}
T {M9 small, its junction loads RAMP} 720 90 0 0 0.2 0.2 {}
T {holds an unused bank at VDD} 560 -250 0 0 0.2 0.2 {}
T {M11 holds an unused bank at VDD} 900 -250 0 0 0.2 0.2 {}
T {M7, M10, M13, M16: pmos halves, twice the nmos width} 1100 -250 0 0 0.2 0.2 {}
T {M12 to M17: switches as in T0, C6 to C11 units of 8 um} 1100 330 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 1840 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -150 0 0 {name=M45 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -150 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 0 0 1 {name=l45 lab=VSS}
N 1900 -180 1900 -300 {lab=VDD}
N 1900 30 1900 400 {lab=VSS}
N 1860 -150 1840 -150 {lab=RAMP}
N 1840 -150 1840 -75 {lab=RAMP}
N 1840 -75 1840 0 {lab=RAMP}
N 1840 0 1860 0 {lab=RAMP}
N 1900 -120 1900 -75 {lab=SLOW1}
N 1900 -75 1900 -30 {lab=SLOW1}
N 1900 -75 2000 -75 {lab=SLOW1}
C {lab_wire.sym} 1950 -75 0 1 {name=l46 lab=SLOW1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -150 0 0 {name=M47 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -150 0 1 {name=l47 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 0 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 0 0 1 {name=l48 lab=VSS}
N 2060 -180 2060 -300 {lab=VDD}
N 2060 30 2060 400 {lab=VSS}
N 2020 -150 2000 -150 {lab=SLOW1}
N 2000 -150 2000 -75 {lab=SLOW1}
N 2000 -75 2000 0 {lab=SLOW1}
N 2000 0 2020 0 {lab=SLOW1}
N 2060 -120 2060 -75 {lab=SLOW2}
N 2060 -75 2060 -30 {lab=SLOW2}
N 2060 -75 2160 -75 {lab=SLOW2}
C {lab_wire.sym} 2110 -75 0 1 {name=l49 lab=SLOW2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -150 0 0 {name=M49 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -150 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M48 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 0 0 1 {name=l51 lab=VSS}
N 2220 -180 2220 -300 {lab=VDD}
N 2220 30 2220 400 {lab=VSS}
N 2180 -150 2160 -150 {lab=SLOW2}
N 2160 -150 2160 -75 {lab=SLOW2}
N 2160 -75 2160 0 {lab=SLOW2}
N 2160 0 2180 0 {lab=SLOW2}
N 2220 -120 2220 -75 {lab=OUT}
N 2220 -75 2220 -30 {lab=OUT}
N 2220 -75 2320 -75 {lab=OUT}
T {slow input, small crowbar} 1840 60 0 0 0.2 0.2 {}
T {M46 to M49: buffer, last stage doubled for the load on OUT} 1840 80 0 0 0.2 0.2 {}
T {TRIM DECODE} -120 600 0 0 0.4 0.4 {}
N -200 700 2220 700 {lab=VDD}
C {lab_pin.sym} -200 700 0 0 {name=l52 lab=VDD}
N -200 1300 2220 1300 {lab=VSS}
C {lab_pin.sym} -200 1300 0 0 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 850 0 0 {name=M19 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 850 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1150 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 1150 0 1 {name=l55 lab=VSS}
N 0 820 0 700 {lab=VDD}
N 0 1180 0 1300 {lab=VSS}
N -40 850 -60 850 {lab=MIN}
N -60 850 -60 1000 {lab=MIN}
N -60 1000 -60 1150 {lab=MIN}
N -60 1150 -40 1150 {lab=MIN}
N 0 880 0 1000 {lab=MINB}
N 0 1000 0 1120 {lab=MINB}
N -100 1000 -60 1000 {lab=MIN}
C {lab_pin.sym} -100 1000 0 0 {name=l56 lab=MIN}
N 0 1000 80 1000 {lab=MINB}
C {lab_pin.sym} 80 1000 0 1 {name=l57 lab=MINB}
T {M18 to M43: minimum logic, the nor pmos doubled for its series pair} -120 1360 0 0 0.2 0.2 {}
T {T bits only count when MIN is low} 280 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 850 0 0 {name=M21 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 850 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1150 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1150 0 1 {name=l59 lab=VSS}
N 300 820 300 700 {lab=VDD}
N 300 1180 300 1300 {lab=VSS}
N 260 850 240 850 {lab=T0}
N 240 850 240 1000 {lab=T0}
N 240 1000 240 1150 {lab=T0}
N 240 1150 260 1150 {lab=T0}
N 300 880 300 1000 {lab=T0B}
N 300 1000 300 1120 {lab=T0B}
N 200 1000 240 1000 {lab=T0}
C {lab_pin.sym} 200 1000 0 0 {name=l60 lab=T0}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 800 0 0 {name=M25 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 800 0 1 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 900 0 0 {name=M24 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 900 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1150 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1150 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1150 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1150 0 1 {name=l64 lab=VSS}
N 480 770 480 700 {lab=VDD}
N 480 1180 480 1300 {lab=VSS}
N 620 1180 620 1300 {lab=VSS}
N 480 830 480 870 {lab=E0_p_1}
C {lab_wire.sym} 480 850 0 1 {name=l65 lab=E0_p_1}
N 480 930 480 1080 {lab=E0}
N 480 1080 480 1120 {lab=E0}
N 480 1080 620 1080 {lab=E0}
N 620 1080 620 1120 {lab=E0}
N 300 1000 380 1000 {lab=T0B}
N 380 1000 380 800 {lab=T0B}
N 380 800 440 800 {lab=T0B}
N 380 1000 380 1220 {lab=T0B}
N 380 1220 560 1220 {lab=T0B}
N 560 1220 560 1150 {lab=T0B}
N 560 1150 580 1150 {lab=T0B}
C {lab_wire.sym} 340 1000 0 1 {name=l66 lab=T0B}
N 440 900 420 900 {lab=MIN}
N 420 900 420 1150 {lab=MIN}
N 420 1150 440 1150 {lab=MIN}
C {lab_wire.sym} 420 1030 0 0 {name=l67 lab=MIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 850 0 0 {name=M27 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 850 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1150 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1150 0 1 {name=l69 lab=VSS}
N 780 820 780 700 {lab=VDD}
N 780 1180 780 1300 {lab=VSS}
N 740 850 720 850 {lab=E0}
N 720 850 720 1080 {lab=E0}
N 720 1080 720 1150 {lab=E0}
N 720 1150 740 1150 {lab=E0}
N 780 880 780 1000 {lab=E0B}
N 780 1000 780 1120 {lab=E0B}
N 620 1080 720 1080 {lab=E0}
C {lab_wire.sym} 680 1080 0 1 {name=l70 lab=E0}
N 780 1000 830 1000 {lab=E0B}
C {lab_pin.sym} 830 1000 0 1 {name=l71 lab=E0B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 850 0 0 {name=M29 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 850 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1150 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1150 0 1 {name=l73 lab=VSS}
N 1020 820 1020 700 {lab=VDD}
N 1020 1180 1020 1300 {lab=VSS}
N 980 850 960 850 {lab=T1}
N 960 850 960 1000 {lab=T1}
N 960 1000 960 1150 {lab=T1}
N 960 1150 980 1150 {lab=T1}
N 1020 880 1020 1000 {lab=T1B}
N 1020 1000 1020 1120 {lab=T1B}
N 920 1000 960 1000 {lab=T1}
C {lab_pin.sym} 920 1000 0 0 {name=l74 lab=T1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 800 0 0 {name=M33 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 800 0 1 {name=l75 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 900 0 0 {name=M32 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 900 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1150 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1150 0 1 {name=l77 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1150 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1150 0 1 {name=l78 lab=VSS}
N 1200 770 1200 700 {lab=VDD}
N 1200 1180 1200 1300 {lab=VSS}
N 1340 1180 1340 1300 {lab=VSS}
N 1200 830 1200 870 {lab=E1_p_1}
C {lab_wire.sym} 1200 850 0 1 {name=l79 lab=E1_p_1}
N 1200 930 1200 1080 {lab=E1}
N 1200 1080 1200 1120 {lab=E1}
N 1200 1080 1340 1080 {lab=E1}
N 1340 1080 1340 1120 {lab=E1}
N 1020 1000 1100 1000 {lab=T1B}
N 1100 1000 1100 800 {lab=T1B}
N 1100 800 1160 800 {lab=T1B}
N 1100 1000 1100 1220 {lab=T1B}
N 1100 1220 1280 1220 {lab=T1B}
N 1280 1220 1280 1150 {lab=T1B}
N 1280 1150 1300 1150 {lab=T1B}
C {lab_wire.sym} 1060 1000 0 1 {name=l80 lab=T1B}
N 1160 900 1140 900 {lab=MIN}
N 1140 900 1140 1150 {lab=MIN}
N 1140 1150 1160 1150 {lab=MIN}
C {lab_wire.sym} 1140 1030 0 0 {name=l81 lab=MIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 850 0 0 {name=M35 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 850 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1150 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1150 0 1 {name=l83 lab=VSS}
N 1500 820 1500 700 {lab=VDD}
N 1500 1180 1500 1300 {lab=VSS}
N 1460 850 1440 850 {lab=E1}
N 1440 850 1440 1080 {lab=E1}
N 1440 1080 1440 1150 {lab=E1}
N 1440 1150 1460 1150 {lab=E1}
N 1500 880 1500 1000 {lab=E1B}
N 1500 1000 1500 1120 {lab=E1B}
N 1340 1080 1440 1080 {lab=E1}
C {lab_wire.sym} 1400 1080 0 1 {name=l84 lab=E1}
N 1500 1000 1550 1000 {lab=E1B}
C {lab_pin.sym} 1550 1000 0 1 {name=l85 lab=E1B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 850 0 0 {name=M37 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 850 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1150 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1150 0 1 {name=l87 lab=VSS}
N 1740 820 1740 700 {lab=VDD}
N 1740 1180 1740 1300 {lab=VSS}
N 1700 850 1680 850 {lab=T2}
N 1680 850 1680 1000 {lab=T2}
N 1680 1000 1680 1150 {lab=T2}
N 1680 1150 1700 1150 {lab=T2}
N 1740 880 1740 1000 {lab=T2B}
N 1740 1000 1740 1120 {lab=T2B}
N 1640 1000 1680 1000 {lab=T2}
C {lab_pin.sym} 1640 1000 0 0 {name=l88 lab=T2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 800 0 0 {name=M41 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 800 0 1 {name=l89 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 900 0 0 {name=M40 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 900 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1150 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1150 0 1 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1150 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1150 0 1 {name=l92 lab=VSS}
N 1920 770 1920 700 {lab=VDD}
N 1920 1180 1920 1300 {lab=VSS}
N 2060 1180 2060 1300 {lab=VSS}
N 1920 830 1920 870 {lab=E2_p_1}
C {lab_wire.sym} 1920 850 0 1 {name=l93 lab=E2_p_1}
N 1920 930 1920 1080 {lab=E2}
N 1920 1080 1920 1120 {lab=E2}
N 1920 1080 2060 1080 {lab=E2}
N 2060 1080 2060 1120 {lab=E2}
N 1740 1000 1820 1000 {lab=T2B}
N 1820 1000 1820 800 {lab=T2B}
N 1820 800 1880 800 {lab=T2B}
N 1820 1000 1820 1220 {lab=T2B}
N 1820 1220 2000 1220 {lab=T2B}
N 2000 1220 2000 1150 {lab=T2B}
N 2000 1150 2020 1150 {lab=T2B}
C {lab_wire.sym} 1780 1000 0 1 {name=l94 lab=T2B}
N 1880 900 1860 900 {lab=MIN}
N 1860 900 1860 1150 {lab=MIN}
N 1860 1150 1880 1150 {lab=MIN}
C {lab_wire.sym} 1860 1030 0 0 {name=l95 lab=MIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 850 0 0 {name=M43 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 850 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1150 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1150 0 1 {name=l97 lab=VSS}
N 2220 820 2220 700 {lab=VDD}
N 2220 1180 2220 1300 {lab=VSS}
N 2180 850 2160 850 {lab=E2}
N 2160 850 2160 1080 {lab=E2}
N 2160 1080 2160 1150 {lab=E2}
N 2160 1150 2180 1150 {lab=E2}
N 2220 880 2220 1000 {lab=E2B}
N 2220 1000 2220 1120 {lab=E2B}
N 2060 1080 2160 1080 {lab=E2}
C {lab_wire.sym} 2120 1080 0 1 {name=l98 lab=E2}
N 2220 1000 2270 1000 {lab=E2B}
C {lab_pin.sym} 2270 1000 0 1 {name=l99 lab=E2B}
