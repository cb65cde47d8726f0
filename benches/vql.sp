VQL regulator loop gain and phase margin, channel held with ARM low
* The return ratio of the VQL loop is taken at the gate of the shunt device MA7, which every
* path from VQL back to VQL passes. A second copy has that gate held at its operating point by
* a large capacitor, and T = Z(killed) / Z(closed) - 1, seen by a current into VQL.

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* QUENCH DRIVER WITH MQ ON AND MR OFF
* RG is held at VQL, as the reset driver holds it with ARM low. The reset driver's own load on
* VQL is a few tens of fF of gate and junction, against the regulator's 14 pF, and is left out.
vqon qon 0 {vdd}
xquench qon vql anode qg vql vddok vdd vddh 0 qdrv
canode anode 0 2p
iac 0 vql dc 0 ac 1

* COPY WITH THE LOOP KILLED
vqon2 qon2 0 {vdd}
xquench2 qon2 vql2 anode2 qg2 vql2 vddok2 vdd vddh 0 qdrv
canode2 anode2 0 2p
ckill2 xquench2.gq 0 1
iac2 0 vql2 dc 0 ac 1

* START STATE
* The shifter latch has no operating point from scratch, so a transient from .ic values of
* the ARM-low state settles first, and its last point steers the operating point by .nodeset
* on every node of the driver.
.param vqlstart={max(0, vddh - 3.0) + 0.3}
.ic v(vql)={vqlstart} v(qg)={vqlstart} v(xquench.y)={vddh} v(xquench.yb)={vqlstart}
+ v(vql2)={vqlstart} v(qg2)={vqlstart} v(xquench2.y)={vddh} v(xquench2.yb)={vqlstart}
.param start1=0 start2=0 start3=0 start4=0 start5=0 start6=0 start7=0 start8=0 start9=0
+ start10=0 start11=0 start12=0 start13=0 start14=0 start15=0 start16=0 start17=0 start18=0
+ start19=0 start20=0 start21=0 start22=0 start23=0 start24=0 start25=0 start26=0 start27=0
+ start28=0 start29=0 start30=0 start31=0 start32=0 start33=0 start34=0 start35=0 start36=0
+ start37=0 start38=0
.nodeset v(vql)={start1} v(vql2)={start1} v(qg)={start2} v(qg2)={start2} v(vddok)={start3}
+ v(vddok2)={start3} v(xquench.vcg)={start4} v(xquench2.vcg)={start4} v(xquench.vc2)={start5}
+ v(xquench2.vc2)={start5} v(xquench.vc1)={start6} v(xquench2.vc1)={start6}
+ v(xquench.c1)={start7} v(xquench2.c1)={start7} v(xquench.c2)={start8} v(xquench2.c2)={start8}
+ v(xquench.c3)={start9} v(xquench2.c3)={start9} v(xquench.c4)={start10}
+ v(xquench2.c4)={start10} v(xquench.p1)={start11} v(xquench2.p1)={start11}
+ v(xquench.set)={start12} v(xquench2.set)={start12} v(xquench.p2)={start13}
+ v(xquench2.p2)={start13} v(xquench.rst)={start14} v(xquench2.rst)={start14}
+ v(xquench.sa)={start15} v(xquench2.sa)={start15} v(xquench.da)={start16}
+ v(xquench2.da)={start16} v(xquench.y)={start17} v(xquench2.y)={start17}
+ v(xquench.ea)={start18} v(xquench2.ea)={start18} v(xquench.yb)={start19}
+ v(xquench2.yb)={start19} v(xquench.sb)={start20} v(xquench2.sb)={start20}
+ v(xquench.db)={start21} v(xquench2.db)={start21} v(xquench.eb)={start22}
+ v(xquench2.eb)={start22} v(xquench.rgl)={start23} v(xquench2.rgl)={start23}
+ v(xquench.go)={start24} v(xquench2.go)={start24} v(xquench.g1)={start25}
+ v(xquench2.g1)={start25} v(xquench.x1)={start26} v(xquench2.x1)={start26}
+ v(xquench.s2)={start27} v(xquench2.s2)={start27} v(xquench.s1)={start28}
+ v(xquench2.s1)={start28} v(xquench.gq)={start29} v(xquench2.gq)={start29}
+ v(xquench.vp1)={start30} v(xquench2.vp1)={start30} v(xquench.vp0)={start31}
+ v(xquench2.vp0)={start31} v(xquench.dp)={start32} v(xquench2.dp)={start32}
+ v(xquench.vp)={start33} v(xquench2.vp)={start33} v(xquench.vddokb)={start34}
+ v(xquench2.vddokb)={start34} v(xquench.e1)={start35} v(xquench2.e1)={start35}
+ v(xquench.e8)={start36} v(xquench2.e8)={start36} v(xquench.k8)={start37}
+ v(xquench2.k8)={start37} v(xquench.m1)={start38} v(xquench2.m1)={start38}

.option method=gear reltol=1e-4
.control
* SETTLE, THEN THE OPERATING POINT FROM ITS LAST POINT
tran 2n 2u
let last = length(time) - 1
let index = 0
set startnodes = ( vql qg vddok xquench.vcg xquench.vc2 xquench.vc1 xquench.c1 xquench.c2
+ xquench.c3 xquench.c4 xquench.p1 xquench.set xquench.p2 xquench.rst xquench.sa xquench.da
+ xquench.y xquench.ea xquench.yb xquench.sb xquench.db xquench.eb xquench.rgl xquench.go
+ xquench.g1 xquench.x1 xquench.s2 xquench.s1 xquench.gq xquench.vp1 xquench.vp0 xquench.dp
+ xquench.vp xquench.vddokb xquench.e1 xquench.e8 xquench.k8 xquench.m1 )
foreach node $startnodes
  let index = index + 1
  let value = v($node)[last]
  alterparam start$&index = $&value
end
reset
destroy all
op
let vql_v = v(vql)
let vql_gate_v = v(xquench.gq)
let vql_anode_v = v(anode)
echo "vql_v = $&vql_v"
echo "vql_gate_v = $&vql_gate_v"
echo "vql_anode_v = $&vql_anode_v"
let vql_copies_mv = 1000 * abs(v(vql2) - v(vql))
echo "vql_copies_mv = $&vql_copies_mv"
set copies_agree = 0
if vql_copies_mv < 1
  set copies_agree = 1
end

ac dec 40 1k 10g
let gain = v(vql2) / v(vql) - 1
let gainmag = mag(gain)
let gaindeg = 180 / pi * cph(gain)
let vql_loop_gain_1khz = gainmag[0]
let vql_loop_gain_peak = vecmax(gainmag)
echo "vql_loop_gain_1khz = $&vql_loop_gain_1khz"
echo "vql_loop_gain_peak = $&vql_loop_gain_peak"
* No phase margin is printed, so the row fails as unmeasured, when the two copies did not find
* the same operating point or the loop gain never reaches 1.
if $copies_agree > 0 & gainmag[0] > 1
  if vecmin(gainmag) < 1
    meas ac unity_gain_hz when gainmag = 1 fall = 1
    meas ac phase_at_unity_deg find gaindeg at = unity_gain_hz
    let vql_ugf_mhz = unity_gain_hz / 1e6
    let vql_pm_deg = 180 + phase_at_unity_deg
    echo "vql_ugf_mhz = $&vql_ugf_mhz"
    echo "vql_pm_deg = $&vql_pm_deg"
  end
end
.endc
.end
