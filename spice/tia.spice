* TIA: loop amplifier around the sense and sink core
.subckt tia ANODE OUT OUTREF VTHP VTHN EN ENB VCAS FBREP PT VDD VSS
xamp XS FB X1 EN PT VDD VSS tia_amp
xcore ANODE XS FB XK XO OUT OUTREF VTHP VTHN EN ENB VCAS FBREP PT VDD VSS tia_core
xwires XS FB OUT OUTREF VSS tia_wires
.ends

* WIRE LOAD ESTIMATES
* the leaves' own wiring comes from their extraction; these are the runs between tia_amp,
* tia_core and the comparator at this level, which no layout holds yet (about 30 um at 0.2 fF/um)
.subckt tia_wires XS FB OUT OUTREF VSS
cxs XS VSS 6f
cfb FB VSS 6f
cout OUT VSS 6f
coutref OUTREF VSS 6f
.ends
