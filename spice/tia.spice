* TIA: loop amplifier around the sense and sink core
.subckt tia ANODE OUT OUTREF VTHP VTHN EN ENB VCAS FBREP PT VDD VSS
xamp XS FB X1 EN PT VDD VSS tia_amp
xcore ANODE XS FB XK XO OUT OUTREF VTHP VTHN EN ENB VCAS FBREP PT VDD VSS tia_core
xwires XS FB X1 XK XO OUT OUTREF VSS tia_wires
.ends

* WIRE LOAD ESTIMATES
* about 0.2 fF/um over the runs of an 80 um block, plus the run to the comparator on OUT and OUTREF
.subckt tia_wires XS FB X1 XK XO OUT OUTREF VSS
cxs XS VSS 15f
cfb FB VSS 25f
cx1 X1 VSS 10f
cxk XK VSS 20f
cxo XO VSS 20f
cout OUT VSS 15f
coutref OUTREF VSS 15f
.ends
