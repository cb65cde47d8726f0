* ARMED FRONT END
* supplies, pins and anode loads as the armed channel sees them (the step bench's noise copy)
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
ibias 0 ibias 10u
ven en 0 {vdd}
venb enb 0 0
vthpsrc thp 0 {vthn + vth}
vthnsrc thn 0 {vthn}
rthp thp vthp 50
rthn thn vthn 50
xbias ibias nb pb vcas vrst fbrep pt 0 vddh vdd vddh 0 bias
vsense anode tiain 0
xtia tiain out outref vthp vthn en enb vcas fbrep pt vdd 0 tia
xcmp out outref detc nb pb vdd 0 cmp
cdetc detc 0 20f
xresetnet anode 0 vddh vrst 0 rnet
cquench anode 0 33f
cspad anode 0 2p
cwire anode 0 60f
iin 0 anode dc 0 ac 1

* COMPARATOR AT ITS TRIP COMMON MODE
vcmpn cmpn outref 0
vcmpp cmpp cmpn 0
xcmpdc cmpp cmpn detcdc nb pb vdd 0 cmp
cdetcdc detcdc 0 20f

.control
op
let vidle = v(anode)
let vrst = v(vrst)
let vth_idle = v(out) - v(outref)
let half = 0.5 * v(vdd)
echo "vidle_v = $&vidle" > tia_op.txt
echo "vrst_v = $&vrst" >> tia_op.txt
echo "vth_idle_v = $&vth_idle" >> tia_op.txt
set half = "$&half"

* comparator input per ampere into the anode, the TIA's input impedance and the other anode loads
ac dec 40 1meg 20g
let sense = i(vsense)
let loads = (1 - sense) / v(anode)
let loads_re = real(loads)
let loads_im = imag(loads)
let signal = v(outref) - v(out)
let signal_re = real(signal)
let signal_im = imag(signal)
let impedance = v(anode) / sense
let impedance_re = real(impedance)
let impedance_im = imag(impedance)
set wr_singlescale
set wr_vecnames
wrdata tia_ac.dat signal_re signal_im impedance_re impedance_im loads_re loads_im

* comparator offset: OUT - OUTREF where DETC crosses half the supply
dc vcmpp 0.03 -0.03 -0.0002
meas dc cmp_trip when v(detcdc) = $half rise = 1
echo "cmp_offset_v = $&cmp_trip" >> tia_op.txt
.endc
