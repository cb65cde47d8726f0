v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RESET NETWORK} -400 -220 0 0 0.4 0.4 {}
N -400 -100 20 -100 {lab=ANODE}
N 20 -100 320 -100 {lab=ANODE}
N 320 -100 380 -100 {lab=ANODE}
N 20 -100 20 -30 {lab=ANODE}
N 320 -100 320 -50 {lab=ANODE}
N 320 10 380 10 {lab=ANODE}
N 380 10 380 -100 {lab=ANODE}
N 150 -20 280 -20 {lab=RGB}
N -400 0 -20 0 {lab=RG}
N 20 30 20 100 {lab=RM}
N 20 100 20 130 {lab=RM}
N 20 100 200 100 {lab=RM}
N 200 100 200 130 {lab=RM}
N -20 160 -60 160 {lab=RM}
N -60 160 -60 100 {lab=RM}
N -60 100 20 100 {lab=RM}
N 200 190 200 240 {lab=VRST}
N 200 240 400 240 {lab=VRST}
N 20 190 20 300 {lab=VSS}
N -400 300 20 300 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR l=0.6u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=VSS}
T {reset switch, wide for a short diode phase} 40 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MD l=0.6u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 160 0 1 {name=l2 lab=VSS}
T {D returns to VSS, so its charge never reaches VRST} -380 200 0 0 0.2 0.2 {}
T {L 0.6 because RM reaches 2.6 V} -380 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 160 0 0 {name=R1 w=5.5e-6 l=2.05e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R, 110 ohm, sets the final time constant (2.5 ns settle at tt)} 220 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -20 0 0 {name=MRD l=0.6u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -20 0 1 {name=l3 lab=VSS}
T {dummy, takes back the channel charge MR leaves on the anode, sized in simulation} 400 -40 0 0 0.2 0.2 {}
C {iopin.sym} -400 -100 0 1 {name=p1 lab=ANODE}
C {ipin.sym} -400 0 0 0 {name=p2 lab=RG}
C {ipin.sym} 150 -20 0 0 {name=p3 lab=RGB}
C {iopin.sym} 400 240 0 0 {name=p4 lab=VRST}
C {iopin.sym} -400 300 0 1 {name=p5 lab=VSS}
C {lab_wire.sym} 110 100 0 0 {name=l4 lab=RM}
