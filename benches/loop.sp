TIA loop gain and phase margin
.include spice/tia.spice

* SUPPLIES AND PINS
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
ibias vdd ibias 10u
ven en 0 {vdd}
venb enb 0 0
vthp thp 0 0.3
vthn thn 0 0.2
rthp thp vthp 50
rthn thn vthn 50

* CHANNEL, LOOP BROKEN AT FB
xbias ibias nb pb vcas vrst fbrep pt 0 vddh vdd vddh 0 bias
xamp xs fba x1 en pt vdd 0 tia_amp
xcore anode xs fbc xk xo out outref vthp vthn en enb vcas fbrep pt vdd 0 tia_core
xwires xs fbc out outref 0 tia_wires

* Tian probe: a zero-volt source in the loop and a current injection on its load side
vprobe fba fbc dc 0 ac 1
iprobe 0 fbc dc 0 ac 0

* ANODE LOADS
cspad anode 0 2p
cdrains anode 0 0.4p

.option method=gear reltol=1e-4
.control
ac dec 40 1meg 20g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1meg 20g

* two-port admittances at the break, loop gain from the closed and open determinants
let left1 = ac1.v(fba)
let right1 = ac1.v(fbc)
let probe1 = ac1.i(vprobe)
let node2 = v(fbc)
let probe2 = i(vprobe)
let sum1 = -probe2 / node2
let sum2 = (probe2 + 1) / node2
let y11 = -probe1 - sum1 * right1
let y21 = probe1 - sum2 * right1
let y22 = sum2 - y21
let gain = 1 / (node2 * (y11 + y22)) - 1
let gainmag = mag(gain)
let gaindeg = 180 / pi * cph(gain)
meas ac ugf when gainmag = 1 fall = 1
let ugf_mhz = ugf / 1e6
meas ac phase_at_ugf find gaindeg at = ugf
let phase_margin_deg = 180 + phase_at_ugf
let gain_1mhz = gainmag[0]
echo "loop_gain_1mhz = $&gain_1mhz"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
