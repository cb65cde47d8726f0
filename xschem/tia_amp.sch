v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOOP AMPLIFIER} -180 -380 0 0 0.4 0.4 {}
N -180 -260 720 -260 {lab=VDD}
N -180 220 720 220 {lab=VSS}
N 20 -260 20 -230 {lab=VDD}
N 220 -260 220 -230 {lab=VDD}
N 420 -260 420 -230 {lab=VDD}
N 720 -260 720 -230 {lab=VDD}
N 20 -170 20 -140 {lab=X1}
N 20 -140 160 -140 {lab=X1}
N 160 -140 220 -140 {lab=X1}
N 220 -170 220 -140 {lab=X1}
N 220 -140 220 -30 {lab=X1}
N 220 -140 420 -140 {lab=X1}
N 420 -170 420 -140 {lab=X1}
N 420 -140 620 -140 {lab=X1}
N 620 -140 620 -200 {lab=X1}
N 620 -200 680 -200 {lab=X1}
N 160 -200 180 -200 {lab=X1}
N 160 -200 160 -140 {lab=X1}
N 620 -140 620 -100 {lab=X1}
N -180 -200 -20 -200 {lab=PT}
N -180 0 180 0 {lab=XS}
N 220 30 220 120 {lab=SS}
N -180 150 180 150 {lab=EN}
N 220 180 220 220 {lab=VSS}
N 720 -170 720 -100 {lab=FB}
N 720 -100 720 -30 {lab=FB}
N 720 -100 900 -100 {lab=FB}
N 720 30 720 120 {lab=FD}
N 720 180 720 220 {lab=VSS}
N 680 150 640 150 {lab=FB}
N 640 150 640 80 {lab=FB}
N 640 80 800 80 {lab=FB}
N 800 80 800 -100 {lab=FB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPC l=0.25u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -200 0 1 {name=l1 lab=VDD}
T {365 uA at tt, L 0.25 keeps X1 fast} -120 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -200 0 1 {name=l2 lab=VDD}
T {X1 diode, 93 uA} 240 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l4 lab=EN}
T {turns MP2 off in clamp} 440 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 0 0 1 {name=l5 lab=VSS}
T {input, 460 uA, VGS sets the idle anode} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MENA l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l6 lab=VSS}
T {EN switch in the M2 source, 7 mV drop} 240 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MP2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -200 0 1 {name=l7 lab=VDD}
T {2x MP1, 185 uA} 740 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MENB l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 680 0 0 0 {name=l9 lab=EN}
T {EN switch} 740 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=MD l=0.2u w=10.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 150 0 1 {name=l10 lab=VSS}
T {FB diode, M3 / 1.7} 740 100 0 0 0.2 0.2 {}
C {ipin.sym} -180 0 0 0 {name=p1 lab=XS}
C {opin.sym} 900 -100 0 0 {name=p2 lab=FB}
C {iopin.sym} 620 -100 0 0 {name=p8 lab=X1}
C {ipin.sym} -180 150 0 0 {name=p3 lab=EN}
C {ipin.sym} -180 -200 0 0 {name=p5 lab=PT}
C {iopin.sym} -180 -260 0 1 {name=p6 lab=VDD}
C {iopin.sym} -180 220 0 1 {name=p7 lab=VSS}
C {lab_wire.sym} 220 75 3 0 {name=l11 lab=SS}
C {lab_wire.sym} 720 75 3 0 {name=l12 lab=FD}
