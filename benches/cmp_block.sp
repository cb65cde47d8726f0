* cmp alone at the 0.2 V trip common mode, driven through the TIA's coupling capacitor

.param overdrive=0.05 slope=0.5e9 dive=-0.5 gain=1

* TIA OUTPUT COPY
* XO drives OUT through rsrc and the 1 pF coupling capacitor, and OUT and OUTREF hang on
* rhigh from the threshold pins, as in tia_core. The XO steps are scaled by gain, the inverse
* of the coupling measured at idle, so that OUT reaches the overdrive below OUTREF.
.subckt source out outref xo vthp vthn thr=0.1 rsrc=2k
.param swing={gain*(thr+overdrive)} plunge={gain*(0.2+thr-dive)}
.param tedge={swing/slope} tplunge={plunge/slope}
Vxo xosrc 0 dc 0.8 ac 1 pwl(
+ 0 0.8
+ 5n 0.8
+ {5n+tedge} {0.8-swing}
+ 10n {0.8-swing}
+ {10n+tedge} 0.8
+ 15n 0.8
+ {15n+tplunge} {0.8-plunge}
+ {16n+tplunge} {0.8-plunge}
+ {16n+2*tplunge} 0.8
+ 26n 0.8
+ {26n+tedge} {0.8-swing}
+ 31n {0.8-swing}
+ {31n+tedge} 0.8)
Rxo xosrc xo {rsrc}
Xcc xo out cap_cmim w=26u l=26u m=1
Xra vthp out 0 rhigh w=0.5u l=184u m=1 b=0
Xrb vthn outref 0 rhigh w=0.5u l=184u m=1 b=0
Xcr outref 0 cap_cmim w=26u l=26u m=1
.ends

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ipb pb 0 10u
Xmpb pb pb vdd vdd sg13_lv_pmos w=4u l=1u
Inb vdd nb 10u
Xmnb nb nb 0 0 sg13_lv_nmos w=2u l=1u
Vthn vthn 0 0.2
Vthp_low vthp_low 0 0.25
Vthp_high vthp_high 0 0.6

* DEVICES UNDER TEST
* a and b idle 50 mV above OUTREF, c and d 400 mV; b and d have the slower 5 kOhm driver
Vdd_a vdd_a 0 {vdd}
Xsrc_a out_a outref_a xo_a vthp_low vthn source thr=0.05 rsrc=2k
Xcmp_a out_a outref_a detc_a nb pb vdd_a 0 cmp
Cload_a detc_a 0 20f

Vdd_b vdd_b 0 {vdd}
Xsrc_b out_b outref_b xo_b vthp_low vthn source thr=0.05 rsrc=5k
Xcmp_b out_b outref_b detc_b nb pb vdd_b 0 cmp
Cload_b detc_b 0 20f

Vdd_c vdd_c 0 {vdd}
Xsrc_c out_c outref_c xo_c vthp_high vthn source thr=0.4 rsrc=2k
Xcmp_c out_c outref_c detc_c nb pb vdd_c 0 cmp
Cload_c detc_c 0 20f

Vdd_d vdd_d 0 {vdd}
Xsrc_d out_d outref_d xo_d vthp_high vthn source thr=0.4 rsrc=5k
Xcmp_d out_d outref_d detc_d nb pb vdd_d 0 cmp
Cload_d detc_d 0 20f

* OFFSET AND INPUT CAPACITANCE COPY
Vcm cm 0 0.2
Vdiff inp cm 0 ac 0
Vinref inn cm 0 ac 0
Vdd_e vdd_e 0 {vdd}
Xcmp_e inp inn detc_e nb pb vdd_e 0 cmp
Cload_e detc_e 0 20f

.option method=gear reltol=1e-4
.save v(vdd) v(detc_e) i(vdiff) i(vinref)
+ v(out_a) v(outref_a) v(xo_a) v(detc_a) i(vdd_a) v(xcmp_a.tail) v(xcmp_a.d1) v(xcmp_a.d2)
+ v(out_b) v(outref_b) v(xo_b) v(detc_b) i(vdd_b) v(xcmp_b.tail) v(xcmp_b.d1) v(xcmp_b.d2)
+ v(out_c) v(outref_c) v(xo_c) v(detc_c) i(vdd_c) v(xcmp_c.tail) v(xcmp_c.d1) v(xcmp_c.d2)
+ v(out_d) v(outref_d) v(xo_d) v(detc_d) i(vdd_d) v(xcmp_d.tail) v(xcmp_d.d1) v(xcmp_d.d2)
+ v(xcmp_c.y) v(xcmp_c.z) v(xcmp_c.pd) v(xcmp_c.vcn) v(xcmp_c.nl) v(xcmp_c.vr)

.control
op
let half_vdd = 0.5 * v(vdd)
set half = "$&half_vdd"

* DC TRIP POINT
* OUT minus OUTREF where DETC rises, OUT falling through a 0.2 V OUTREF
dc vdiff 0.02 -0.02 -0.0002
let cmp_trip = 0
let cmp_offset_mv = 999
if v(detc_e)[0] < $half
  if vecmax(v(detc_e)) > $half
    meas dc cmp_trip when v(detc_e) = $half rise = 1
    let cmp_offset_mv = 1000 * cmp_trip
  end
end
echo "cmp_offset_mv = $&cmp_offset_mv"

* INPUT CAPACITANCE
* at 100 MHz with OUT 400 mV above OUTREF (idle), at the trip point and 50 mV below it (fired).
* Each analysis opens a new plot, so every figure is echoed before the next one.
set trip = "$&cmp_trip"
alter vdiff dc = 0.4
alter vdiff acmag = 1
alter vinref acmag = 0
ac lin 1 100meg 100meg
let cin = 1e15 * imag(-i(vdiff)) / (2 * pi * 1e8)
echo "cin_out_ff_idle = $&cin"
alter vdiff acmag = 0
alter vinref acmag = 1
ac lin 1 100meg 100meg
let cin = 1e15 * imag(-i(vinref)) / (2 * pi * 1e8)
echo "cin_ref_ff_idle = $&cin"

alter vdiff dc = $trip
alter vdiff acmag = 1
alter vinref acmag = 0
ac lin 1 100meg 100meg
let cin = 1e15 * imag(-i(vdiff)) / (2 * pi * 1e8)
echo "cin_out_ff_trip = $&cin"
alter vdiff acmag = 0
alter vinref acmag = 1
ac lin 1 100meg 100meg
let cin = 1e15 * imag(-i(vinref)) / (2 * pi * 1e8)
echo "cin_ref_ff_trip = $&cin"

alter vdiff dc = -0.05
alter vdiff acmag = 1
alter vinref acmag = 0
ac lin 1 100meg 100meg
let cin = 1e15 * imag(-i(vdiff)) / (2 * pi * 1e8)
echo "cin_out_ff_fired = $&cin"
alter vdiff acmag = 0
alter vinref acmag = 1
ac lin 1 100meg 100meg
let cin = 1e15 * imag(-i(vinref)) / (2 * pi * 1e8)
echo "cin_ref_ff_fired = $&cin"
alter vdiff dc = 0
alter vinref acmag = 0

* COUPLING AT IDLE
* The smallest share of the XO step that reaches OUT sets gain for every copy.
ac lin 1 30meg 30meg
let coupling = 1
foreach side a b c d
  let share = mag(v(out_$side)) / mag(v(xo_$side))
  if share < coupling
    let coupling = share
  end
end
echo "coupling = $&coupling"
let scale = 1 / coupling
alterparam gain = $&scale
reset

tran 2p 40n 0 5p
let vh = 0.5 * v(vdd)[0]
let delay_50mv_ns = 0
let delay_after_dive_ns = 0
let release_worst_ns = 0
let recovery_worst_ns = 0
let overdrive_least_mv = 1000
let supply_ua = 0
let missed_edges = 0
let input_stress_v = 0
let tail_a = v(xcmp_a.tail)
let d1_a = v(xcmp_a.d1)
let d2_a = v(xcmp_a.d2)
let tail_b = v(xcmp_b.tail)
let d1_b = v(xcmp_b.d1)
let d2_b = v(xcmp_b.d2)
let tail_c = v(xcmp_c.tail)
let d1_c = v(xcmp_c.d1)
let d2_c = v(xcmp_c.d2)
let tail_d = v(xcmp_d.tail)
let d1_d = v(xcmp_d.d1)
let d2_d = v(xcmp_d.d2)

foreach side a b c d
  let diff = v(out_$side) - v(outref_$side)
  let detc = v(detc_$side)

  let idd_avg = 0
  meas tran idd_avg avg i(vdd_$side) from=2n to=4.5n
  let current = -1e6 * idd_avg
  if current gt supply_ua
    let supply_ua = current
  end

* FIRST EDGE AND RELEASE
  let t_cross = -1
  let t_detc = -1
  meas tran t_cross when diff=0 fall=1 from=4n to=10n
  meas tran t_detc when detc=vh rise=1 from=4n to=10n
  let delay = 99
  if t_cross > 0
    if t_detc > 0
      let delay = 1e9 * (t_detc - t_cross)
    end
  end
  if delay gt delay_50mv_ns
    let delay_50mv_ns = delay
  end
  let od = 0
  meas tran od min diff from=4n to=10n
  let overdrive_mv = -1000 * od
  if overdrive_mv lt overdrive_least_mv
    let overdrive_least_mv = overdrive_mv
  end

  let t_back = -1
  let t_release = -1
  meas tran t_back when diff=0 rise=1 from=10n to=15n
  meas tran t_release when detc=vh fall=1 from=10n to=15n
  let release = 99
  if t_back > 0
    if t_release > 0
      let release = 1e9 * (t_release - t_back)
    end
  end
  if release gt release_worst_ns
    let release_worst_ns = release
  end

* OUT DRIVEN TO -0.5 V
  let t_up = -1
  let t_recover = -1
  meas tran t_up when diff=0 rise=1 from=16n to=26n
  meas tran t_recover when detc=vh fall=1 from=16n to=26n
  let recovery = 99
  if t_up > 0
    if t_recover > 0
      let recovery = 1e9 * (t_recover - t_up)
    end
  end
  if recovery gt recovery_worst_ns
    let recovery_worst_ns = recovery
  end

* SECOND EDGE
  let t_cross2 = -1
  let t_detc2 = -1
  meas tran t_cross2 when diff=0 fall=1 from=26n to=31n
  meas tran t_detc2 when detc=vh rise=1 from=26n to=31n
  let delay2 = 99
  if t_cross2 > 0
    if t_detc2 > 0
      let delay2 = 1e9 * (t_detc2 - t_cross2)
    end
  end
  if delay2 gt delay_after_dive_ns
    let delay_after_dive_ns = delay2
  end

* EDGE COUNT
* three pulses: the edge, the dive and the second edge
  let high = detc gt vh
  let n = length(high)
  let k = 1
  let edges = 0
  while k < n
    if high[k] ne high[k-1]
      let edges = edges + 1
    end
    let k = k + 1
  end
  let missed_edges = missed_edges + abs(edges - 6)

* INPUT PAIR STRESS
* The input pair is the only LV device whose terminals reach OUT or OUTREF.
  let tail = tail_$side
  let drain1 = d1_$side
  let drain2 = d2_$side
  let span = vector(6)
  let span[0] = vecmax(abs(v(out_$side) - tail))
  let span[1] = vecmax(abs(v(out_$side) - drain1))
  let span[2] = vecmax(abs(v(outref_$side) - tail))
  let span[3] = vecmax(abs(v(outref_$side) - drain2))
  let span[4] = vecmax(abs(tail - drain1))
  let span[5] = vecmax(abs(tail - drain2))
  let stress = vecmax(span)
  if stress gt input_stress_v
    let input_stress_v = stress
  end

  echo "delay_ns_$side = $&delay"
  echo "delay_after_dive_ns_$side = $&delay2"
  echo "overdrive_mv_$side = $&overdrive_mv"
  echo "edges_$side = $&edges"
end

* INTERNAL NODES
* Every other device sits between two of these nodes or a rail, so their span bounds its stress.
let top = vecmax(v(vdd))
let bottom = 0
foreach node xcmp_c.tail xcmp_c.d1 xcmp_c.d2 xcmp_c.y xcmp_c.z xcmp_c.pd xcmp_c.vcn xcmp_c.nl xcmp_c.vr
  let high = vecmax(v($node))
  let low = vecmin(v($node))
  if high gt top
    let top = high
  end
  if low lt bottom
    let bottom = low
  end
end
let internal_span_v = top - bottom

print delay_50mv_ns delay_after_dive_ns release_worst_ns recovery_worst_ns overdrive_least_mv supply_ua missed_edges input_stress_v internal_span_v
.endc
.end
