* pickup: one SPAD timing channel
.subckt pickup ANODE DET BUSY VTHP VTHN ARM HOMIN HOTRIM2 HOTRIM1 HOTRIM0 IBIAS VDD VDDH VSS

* BIAS
xbias IBIAS NB PB VCAS VRST FBREP PT VQL VDDOK VDD VDDH VSS bias

* FRONT END
xtia ANODE OUT OUTREF VTHP VTHN EN ENB VCAS FBREP PT VDD VSS tia
xcmp OUT OUTREF DETC NB PB VDD VSS cmp

* SEQUENCER AND TIMERS
xseq DETC ARM HOD RSD STD MRS DET BUSY EN ENB QON RON HOS RSS STS VDD VSS seq
xhold HOS HOD HOMIN HOTRIM0 HOTRIM1 HOTRIM2 VSS NB PB VDD VSS dly
xreset RSS RSD VSS VSS VSS VSS VSS NB PB VDD VSS dly
xsettle STS STD VDD VSS VSS VSS VDD NB PB VDD VSS dly

* QUENCH AND RESET
xquench QON RG ANODE QG VQL VDDOK VDD VDDH VSS qdrv
xresetdrv RON QG VQL VDDOK RG RGB MRS VDD VDDH VSS rdrv
xresetnet ANODE RG RGB VRST VSS rnet

* WIRE LOAD ESTIMATES
cwanode ANODE VSS 100f
cwen EN VSS 10f
cwenb ENB VSS 10f
cwqon QON VSS 10f
cwron RON VSS 10f
cwvrst VRST VSS 30f
cwqg QG VSS 60f
cwrg RG VSS 60f
cwrgb RGB VSS 30f
cwvql VQL VSS 40f
cwvddok VDDOK VSS 20f
cwpt PT VSS 30f
cwfbrep FBREP VSS 20f
cwvcas VCAS VSS 20f
cwdetc DETC VSS 10f
cwmrs MRS VSS 10f
.ends
