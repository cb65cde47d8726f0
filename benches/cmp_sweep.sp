comparator trip point and delay over the threshold range, through the TIA outputs
.include spice/tia.spice
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
* the sweep and step voltages scale each copy's input current so that 1 V gives its nominal
* trip current (threshold over 2 kOhm); vshift moves every VTHP for the comparator offsets
vsweep sweep 0 0
vshift shift 0 0

* THRESHOLD 50 mV
ibias1 0 ibias1 10u
xbias1 ibias1 nb1 pb1 vcas1 vrst1 fbrep1 pt1 0 vddh vdd vddh 0 bias
xtia1 anode1 out1 outref1 vthp1 vthn1 vdd 0 vcas1 fbrep1 pt1 vdd 0 tia
xcmp1 out1 outref1 detc1 nb1 pb1 vdd 0 cmp
vthn1src thn1 0 0.2
rthn1 thn1 vthn1 50
vthp1src thp1 shift 0.250
rthp1 thp1 vthp1 50
canode1 anode1 0 2.4p
cdetc1 detc1 0 20f
gsweep1 0 anode1 sweep 0 2.5e-05
gstep1 0 anode1 step1 0 2.5e-05
vstep1 step1 0 dc 0 pulse(0 0 2n 200p 200p 4n 10n)
iac1 0 anode1 dc 0 ac 1

* THRESHOLD 150 mV
ibias2 0 ibias2 10u
xbias2 ibias2 nb2 pb2 vcas2 vrst2 fbrep2 pt2 0 vddh vdd vddh 0 bias
xtia2 anode2 out2 outref2 vthp2 vthn2 vdd 0 vcas2 fbrep2 pt2 vdd 0 tia
xcmp2 out2 outref2 detc2 nb2 pb2 vdd 0 cmp
vthn2src thn2 0 0.2
rthn2 thn2 vthn2 50
vthp2src thp2 shift 0.350
rthp2 thp2 vthp2 50
canode2 anode2 0 2.4p
cdetc2 detc2 0 20f
gsweep2 0 anode2 sweep 0 7.5e-05
gstep2 0 anode2 step2 0 7.5e-05
vstep2 step2 0 dc 0 pulse(0 0 2n 200p 200p 4n 10n)
iac2 0 anode2 dc 0 ac 1

* THRESHOLD 250 mV
ibias3 0 ibias3 10u
xbias3 ibias3 nb3 pb3 vcas3 vrst3 fbrep3 pt3 0 vddh vdd vddh 0 bias
xtia3 anode3 out3 outref3 vthp3 vthn3 vdd 0 vcas3 fbrep3 pt3 vdd 0 tia
xcmp3 out3 outref3 detc3 nb3 pb3 vdd 0 cmp
vthn3src thn3 0 0.2
rthn3 thn3 vthn3 50
vthp3src thp3 shift 0.450
rthp3 thp3 vthp3 50
canode3 anode3 0 2.4p
cdetc3 detc3 0 20f
gsweep3 0 anode3 sweep 0 0.000125
gstep3 0 anode3 step3 0 0.000125
vstep3 step3 0 dc 0 pulse(0 0 2n 200p 200p 4n 10n)
iac3 0 anode3 dc 0 ac 1

* THRESHOLD 400 mV
ibias4 0 ibias4 10u
xbias4 ibias4 nb4 pb4 vcas4 vrst4 fbrep4 pt4 0 vddh vdd vddh 0 bias
xtia4 anode4 out4 outref4 vthp4 vthn4 vdd 0 vcas4 fbrep4 pt4 vdd 0 tia
xcmp4 out4 outref4 detc4 nb4 pb4 vdd 0 cmp
vthn4src thn4 0 0.2
rthn4 thn4 vthn4 50
vthp4src thp4 shift 0.600
rthp4 thp4 vthp4 50
canode4 anode4 0 2.4p
cdetc4 detc4 0 20f
gsweep4 0 anode4 sweep 0 0.0002
gstep4 0 anode4 step4 0 0.0002
vstep4 step4 0 dc 0 pulse(0 0 2n 200p 200p 4n 10n)
iac4 0 anode4 dc 0 ac 1

.control
op
let half_vdd = 0.5 * v(vdd)
set half = "$&half_vdd"

* share of the XO swing that reaches OUT through the coupling capacitor
ac lin 1 30meg 30meg
let couplings = vector(4)
foreach k 1 2 3 4
  let couplings[$k - 1] = mag(v(out$k)) / mag(v(xtia{$k}.xo))
end

* comparator trip error: OUT minus OUTREF at the DETC trip, from VTHP moved down through VTHN
dc vshift 0 -0.42 -0.0002
let offsets = vector(4)
let thresholds = vector(4)
let thresholds[0] = 0.05
let thresholds[1] = 0.15
let thresholds[2] = 0.25
let thresholds[3] = 0.4
foreach k 1 2 3 4
  let detc = v(detc$k)
  if detc[0] ge $half
    echo "copy $k fires with no signal"
    quit 1
  end
  if vecmax(detc) lt $half
    echo "no trip of copy $k in the offset sweep"
    quit 1
  end
  meas dc shift_trip when v(detc$k) = $half rise = 1
  let offsets[$k - 1] = shift_trip + thresholds[$k - 1]
  let offset_mv = 1000 * offsets[$k - 1]
  let trip_abs = abs(offset_mv)
  echo "trip_error_mv = $&trip_abs"
  echo "trip_error_signed_mv_$k = $&offset_mv"
end

* trip current of the whole front end against its nominal (threshold over 2 kOhm), in mV of
* threshold: the XO swing scaled by the coupling meets the threshold less the comparator's error
dc vsweep 0 1.7 0.002
let x = v(sweep)
let gains = vector(4)
let overdrive = vector(4)
foreach k 1 2 3 4
  let idle = v(xtia{$k}.xo)[0]
  let signal = ac1.couplings[$k - 1] * (idle - v(xtia{$k}.xo)) - dc1.thresholds[$k - 1] + dc1.offsets[$k - 1]
  if vecmax(signal) lt 0
    echo "no trip of copy $k in the sweep"
    quit 1
  end
  meas dc trip_x when signal = 0 rise = 1
  let frontend_error = 1000 * dc1.thresholds[$k - 1] * (trip_x - 1)
  echo "frontend_trip_error_mv_$k = $&frontend_error"
  let slope = deriv(signal)
  meas dc gain_at find slope when signal = 0 rise = 1
  let overdrive[$k - 1] = trip_x + 0.05 / gain_at
end

* 50 mV OVERDRIVE STEPS
* alter takes no variable in a source name, so one line a copy
let step1 = overdrive[0]
let step2 = overdrive[1]
let step3 = overdrive[2]
let step4 = overdrive[3]
alter @vstep1[pulse] = [ 0 $&step1 2n 200p 200p 4n 10n ]
alter @vstep2[pulse] = [ 0 $&step2 2n 200p 200p 4n 10n ]
alter @vstep3[pulse] = [ 0 $&step3 2n 200p 200p 4n 10n ]
alter @vstep4[pulse] = [ 0 $&step4 2n 200p 200p 4n 10n ]
tran 2p 5n 0 2p
rusage tranpoints trantime
foreach k 1 2 3 4
  meas tran cross_$k when v(out$k)=v(outref$k) fall=1
  meas tran detc_$k when v(detc$k)=$half rise=1
  let delay = (detc_$k - cross_$k)*1e9
  echo "delay_50mv_ns = $&delay"
end
.endc
.end
