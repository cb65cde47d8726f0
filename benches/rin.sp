TIA input resistance at 1 MHz
.include spice/tia.spice

* SUPPLIES AND PINS
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vtiasupply vdd vdd_tia 0
ibias vref ibias 10u
vref vref 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vthp thp 0 0.3
vthn thn 0 0.2
rthp thp vthp 50
rthn thn vthn 50

* CHANNEL
xbias ibias nb pb vcas vrst fbrep pt 0 vddh vdd vddh 0 bias
xtia anode out outref vthp vthn en enb vcas fbrep pt vdd_tia 0 tia
xcmp out outref detc nb pb vdd 0 cmp
cdetc detc 0 20f
cspad anode 0 2p
cdrains anode 0 0.4p
iin 0 anode dc 0 ac 1

* Comparator offset at the trip common mode, from a copy on its own bias
ibias3 vref ibias3 10u
xbias3 ibias3 nb3 pb3 vcas3 vrst3 fbrep3 pt3 0 vddh vdd vddh 0 bias
vcmpn cmpn 0 0.2
vcmpp cmpp cmpn 0
xcmp3 cmpp cmpn detc3 nb3 pb3 vdd 0 cmp
cdetc3 detc3 0 20f

* A second copy, broken at FB, gives the loop gain at the same frequency
vvdd2 vdd2 0 {vdd}
vvddh2 vddh2 0 {vddh}
xbias2 ibias2 nb2 pb2 vcas2 vrst2 fbrep2 pt2 0 vddh2 vdd2 vddh2 0 bias
ibias2 vdd2 ibias2 10u
xamp2 xs2 fba2 x12 en pt2 vdd2 0 tia_amp
xcore2 anode2 xs2 fbc2 xk2 xo2 out2 outref2 thp thn en enb vcas2 fbrep2 pt2 vdd2 0 tia_core
xwires2 xs2 fbc2 out2 outref2 0 tia_wires
cspad2 anode2 0 2p
cdrains2 anode2 0 0.4p
vprobe fba2 fbc2 dc 0 ac 1
iprobe 0 fbc2 dc 0 ac 0

.option method=gear reltol=1e-4
.control
* Device currents are not probed: the drawn tia_core is extracted finger by finger under new names.
op
let anode_idle_v = v(anode)
let vrst_below_idle_mv = 1000 * (v(anode) - v(vrst))
let vcas_v = v(vcas)
let tia_vdd_ma = 1000 * i(vtiasupply)
let threshold_pins_ua = 1e6 * (v(thp) - v(vthp) + v(thn) - v(vthn)) / 50
let bias_vdd_ma = -1000 * i(vvdd) - tia_vdd_ma
let vddh_ua = -1e6 * i(vvddh)
let fb_offset_mv = 1000 * (v(xtia.fb) - v(fbrep))
let xo_idle_v = v(xtia.xo)
set xo_idle = "$&xo_idle_v"
let half_vdd = 0.5 * v(vdd)
set half = "$&half_vdd"
let out_offset_mv = 1000 * (v(out) - v(outref) - v(vthp) + v(vthn))
echo "anode_idle_v = $&anode_idle_v"
echo "vrst_below_idle_mv = $&vrst_below_idle_mv"
echo "vcas_v = $&vcas_v"
echo "tia_vdd_ma = $&tia_vdd_ma"
echo "threshold_pins_ua = $&threshold_pins_ua"
echo "bias_vdd_ma = $&bias_vdd_ma"
echo "vcas_vddh_ua = $&vddh_ua"
echo "fb_offset_mv = $&fb_offset_mv"
echo "xo_idle_v = $&xo_idle_v"
echo "out_offset_mv = $&out_offset_mv"

ac lin 1 1meg 1meg
alter iin acmag = 0
alter vprobe acmag = 0
alter iprobe acmag = 1
ac lin 1 1meg 1meg
let rin_ohm = mag(ac1.v(anode))

* loop gain from the two-port admittances at the break (as in the loop bench)
let probe1 = ac1.i(vprobe)
let right1 = ac1.v(fbc2)
let node2 = v(fbc2)
let probe2 = i(vprobe)
let sum1 = -probe2 / node2
let sum2 = (probe2 + 1) / node2
let y11 = -probe1 - sum1 * right1
let y21 = probe1 - sum2 * right1
let y22 = sum2 - y21
let loop_gain_1mhz = mag(1 / (node2 * (y11 + y22)) - 1)
echo "rin_ohm = $&rin_ohm"
echo "loop_gain_1mhz = $&loop_gain_1mhz"

* Share of the XO swing that reaches the comparator input through the coupling capacitor,
* taken well above the bias corner (0.3 MHz) and below the TIA poles
alter iin acmag = 1
alter iprobe acmag = 0
ac lin 1 30meg 30meg
let coupling = mag(v(out)) / mag(v(xtia.xo))
echo "coupling = $&coupling"
set coupling = "$&coupling"

* comparator offset: OUT minus OUTREF where DETC crosses half the supply
dc vcmpp 0.02 -0.02 -0.0002
let cmp_offset_mv = 999
if v(detc3)[0] < $half
  if vecmax(v(detc3)) > $half
    meas dc cmp_trip when v(detc3) = $half rise = 1
    let cmp_offset_mv = 1000 * cmp_trip
  end
end
echo "cmp_offset_mv = $&cmp_offset_mv"
set cmp_offset = "$&cmp_offset_mv"

* Trip current at a 100 mV threshold against 2 kOhm times the anode current. The coupling
* capacitor holds its charge for microseconds, so the comparator sees the threshold plus the
* XO swing scaled by the coupling.
dc iin 0 200u 0.5u
let vdiff = 0.1 - $coupling * ($xo_idle - v(xtia.xo)) - $cmp_offset / 1000
let trip_error_mv = 999
if vdiff[0] > 0
  if vecmin(vdiff) < 0
    meas dc trip_current when vdiff = 0 cross = 1
    let trip_error_mv = 1000 * (2000 * trip_current - 0.1)
  end
end
echo "trip_error_mv = $&trip_error_mv"
.endc
.end
