hvdrv: quench and reset drivers with the reset network

* SUPPLIES
vdd vdd 0 {vdd}
vddq vddq 0 pwl(0 {vdd} 34n {vdd} 35n 0)
vddh vddh 0 {vddh}

* SEQUENCE
* The run starts as with ARM low (QON high, RON low), so the operating point sets both latches.
* ARM rises at 0.5 ns and a 2.2 ns reset follows. QON quenches at 5 ns and RON follows 0.3 ns after QON falls.
* At 22.5 ns RON falls while QON rises, as when ARM falls during the reset. QON falls at 30 ns
* and VDD goes at 34 ns, so the presence detector must turn MQ on by itself.
vqin qin 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0 22.5n 0 22.55n {vdd} 30n {vdd} 30.05n 0)
vrin rin 0 pwl(0 0 0.8n 0 0.85n {vdd} 3n {vdd} 3.05n 0 7.3n 0 7.35n {vdd} 10.3n {vdd} 10.35n 0
+ 20n 0 20.05n {vdd} 22.5n {vdd} 22.55n 0)
xbq1 qin qinb vdd 0 hvdrv_buffer
xbq2 qinb qon vdd 0 hvdrv_buffer
xbr1 rin rinb vdd 0 hvdrv_buffer
xbr2 rinb ron vdd 0 hvdrv_buffer

* VRST STAND-IN
irst 0 vrst 200u
xms vrst vrst 0 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1

* DEVICE UNDER TEST
xq qon rg anode qg vql vddok vddq vddh 0 qdrv
xr ron qg vql vddok rg rgb mrs vddq vddh 0 rdrv
xn anode rg rgb vrst 0 rnet
canode anode 0 2.5p

.subckt hvdrv_buffer in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xn out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

* The operating point does not converge reliably on its own, so the start state (ARM low) is given.
.param vqlstart = {max(0, vddh - 3.0)}
.ic v(vql)={vqlstart} v(xq.y)={vddh} v(xq.yb)={vqlstart} v(qg)={vqlstart}
+ v(xr.y)={vqlstart} v(xr.yb)={vddh} v(rg)={vqlstart} v(anode)={vddh} v(vddok)={vddh}
.option method=gear reltol=1e-4
.tran 2p 76n
.save v(qon) v(ron) v(qg) v(rg) v(rgb) v(mrs) v(vrst) v(anode) v(vql) v(vddh) v(vdd) v(vddq) v(vddok) i(vddq) i(vddh)
+ v(xq.y) v(xq.yb) v(xq.go) v(xq.g1) v(xq.x1) v(xq.rgl) v(xq.vp) v(xq.vddokb) v(xq.dp) v(xq.vp0)
+ v(xq.vcg) v(xq.da) v(xq.db) v(xq.sa) v(xq.sb)
+ v(xr.y) v(xr.yb) v(xr.go) v(xr.g1) v(xr.x1) v(xr.x2) v(xr.x3)
+ v(xr.vcg) v(xr.da) v(xr.db) v(xr.sa) v(xr.sb) v(xn.rm) v(xr.sp) v(xr.sd) v(xr.so) v(xr.rgs) v(xr.nw)

.control
run
let vh = v(vddh)[0]
let vhalf = 0.5*v(vdd)[0]
let mid = 0.5*(v(vddh) + v(vql))
let qgrel = v(qg) - mid
let rgrel = v(rg) - mid
let top = vh - 0.2

* DELAYS
meas tran tqon when v(qon)=vhalf rise=1
meas tran tqg when qgrel=0 fall=1
meas tran tanode when v(anode)=top rise=1
* The anode starts the quench from wherever the short reset left it, so the rise is timed from 50 mV above that level.
meas tran anode_pre_v find v(anode) at=5n
let leave = anode_pre_v + 0.05
meas tran tleave when v(anode)=$&leave rise=1 td=5n
meas tran tron when v(ron)=vhalf rise=1 td=7n
meas tran trg when rgrel=0 rise=1 td=7n
let qon_to_mq_ns = (tqg - tqon)*1e9
let anode_rise_ns = (tanode - tleave)*1e9
let ron_to_mr_ns = (trg - tron)*1e9
print qon_to_mq_ns anode_rise_ns anode_pre_v ron_to_mr_ns

* BREAK BEFORE MAKE
meas tran tqoff when qgrel=0 rise=1 td=7n
meas tran trgon when rgrel=0 rise=1 td=7n
meas tran trgoff when rgrel=0 fall=1 td=22n
meas tran tqgon when qgrel=0 fall=1 td=22n
let bbm_quench_to_reset_ns = (trgon - tqoff)*1e9
let bbm_reset_to_quench_ns = (tqgon - trgoff)*1e9
print bbm_quench_to_reset_ns bbm_reset_to_quench_ns

* TURN-OFF AND STATUS
meas tran tqonoff when v(qon)=vhalf fall=1 td=6n
meas tran tronoff when v(ron)=vhalf fall=1 td=9n
meas tran trgoff1 when rgrel=0 fall=1 td=9n
meas tran tmrson when v(mrs)=vhalf rise=1 td=7n
meas tran tmrsoff when v(mrs)=vhalf fall=1 td=9n
let qon_off_to_mq_off_ns = (tqoff - tqonoff)*1e9
let ron_off_to_mr_off_ns = (trgoff1 - tronoff)*1e9
let rg_to_mrs_rise_ns = (tmrson - trgon)*1e9
let rg_to_mrs_fall_ns = (tmrsoff - trgoff1)*1e9
* The 3 ns reset leaves the anode short of VRST, so the step across turn-off is taken.
let t_inj = trgoff1 + 1e-9
let t_pre = trgoff1 - 0.3e-9
let anode_error = v(anode) - v(vrst)
meas tran error_inj find anode_error at=$&t_inj
meas tran error_pre find anode_error at=$&t_pre
let injection_mv = (error_inj - error_pre)*1e3
meas tran error_mid find anode_error at=$&trgoff1
let injection_mid_mv = (error_mid - error_pre)*1e3
let rgbrel = v(rgb) - mid
meas tran trgbon when rgbrel=0 rise=1 td=9n
let rgb_lag_ps = (trgbon - trgoff1)*1e12
meas tran mrs_low_v max v(mrs) from=12n to=19.5n
let t_on = trgon + 0.5e-9
let t_off = trgoff1 - 0.1e-9
meas tran mrs_high_v min v(mrs) from=$&t_on to=$&t_off
print qon_off_to_mq_off_ns ron_off_to_mr_off_ns rg_to_mrs_rise_ns rg_to_mrs_fall_ns injection_mv injection_mid_mv rgb_lag_ps mrs_low_v mrs_high_v

* HV GATE STRESS
* Nodes that swing between VQL and VDDH drive pmos gates from VDDH and nmos gates from VQL.
let stress = 0*v(vddh)
foreach node xq.y xq.yb xq.go xq.x1 xq.rgl qg vddok xq.vddokb xq.vp xr.y xr.yb xr.go xr.x1 xr.x2 xr.x3 rg rgb
  let stress = 0.5*(stress + v(vddh) - v($node) + abs(stress - (v(vddh) - v($node))))
  let stress = 0.5*(stress + v($node) - v(vql) + abs(stress - (v($node) - v(vql))))
end
* Inner nodes of the nand stacks see only their own gates.
let stack = v(xq.y) - v(xq.g1)
let stack = 0.5*(stack + v(xq.rgl) - v(xq.g1) + abs(stack - (v(xq.rgl) - v(xq.g1))))
let stack = 0.5*(stack + v(xr.y) - v(xr.g1) + abs(stack - (v(xr.y) - v(xr.g1))))
let stack = 0.5*(stack + v(qg) - v(xr.g1) + abs(stack - (v(qg) - v(xr.g1))))
let stress = 0.5*(stress + stack + abs(stress - stack))
let cascode = 0*v(vddh)
foreach node xq.da xq.db xq.dp
  let cascode = 0.5*(cascode + v($node) - v(xq.vcg) + abs(cascode - (v($node) - v(xq.vcg))))
end
foreach node xr.da xr.db
  let cascode = 0.5*(cascode + v($node) - v(xr.vcg) + abs(cascode - (v($node) - v(xr.vcg))))
end
let switches = abs(v(anode) - v(rg))
let switches = 0.5*(switches + v(anode) - v(qg) + abs(switches - (v(anode) - v(qg))))
let switches = 0.5*(switches + v(rg) - v(xn.rm) + abs(switches - (v(rg) - v(xn.rm))))
let switches = 0.5*(switches + abs(v(rgb) - v(anode)) + abs(switches - abs(v(rgb) - v(anode))))
let switches = 0.5*(switches + abs(v(rgb) - v(xr.sp)) + abs(switches - abs(v(rgb) - v(xr.sp))))
let switches = 0.5*(switches + abs(v(xr.x1) - v(rg)) + abs(switches - abs(v(xr.x1) - v(rg))))
let switches = 0.5*(switches + abs(v(xr.rgs) - v(xr.sp)) + abs(switches - abs(v(xr.rgs) - v(xr.sp))))
let switches = 0.5*(switches + abs(v(xr.x1) - v(xr.nw)) + abs(switches - abs(v(xr.x1) - v(xr.nw))))
let switches = 0.5*(switches + abs(v(vql) - v(xr.nw)) + abs(switches - abs(v(vql) - v(xr.nw))))
let logic_max_v = vecmax(stress)
let cascode_max_v = vecmax(cascode)
let switch_max_v = vecmax(switches)
let hv_gate_max_v = 0.5*(logic_max_v + cascode_max_v + abs(logic_max_v - cascode_max_v))
let hv_gate_max_v = 0.5*(hv_gate_max_v + switch_max_v + abs(hv_gate_max_v - switch_max_v))
let lv = 0*v(vddh)
foreach node xq.sa xq.sb xq.vp0 xr.sa xr.sb xr.sd xr.so
  let lv = 0.5*(lv + v($node) + abs(lv - v($node)))
end
let lv_node_max_v = vecmax(lv)
print hv_gate_max_v logic_max_v cascode_max_v switch_max_v lv_node_max_v

* VQL AND SUPPLY CURRENT
meas tran vql_v find v(vql) at=19.9n
meas tran vql_max_v max v(vql) from=3n to=34n
meas tran ivddh_static_ua avg i(vddh) from=18n to=19.9n
meas tran ivddh_quench_static_ua avg i(vddh) from=27n to=29.9n
let ivddh_static_ua = -ivddh_static_ua*1e6
let ivddh_quench_static_ua = -ivddh_quench_static_ua*1e6
meas tran ipk_quench_ma min i(vddh) from=5n to=7n
meas tran ipk_release_ma min i(vddh) from=7n to=7.3n
meas tran ipk_reset_ma min i(vddh) from=7.3n to=17n
meas tran ipk_arm_ma min i(vddh) from=22n to=26n
let ipk_quench_ma = -ipk_quench_ma*1e3
let ipk_release_ma = -ipk_release_ma*1e3
let ipk_reset_ma = -ipk_reset_ma*1e3
let ipk_arm_ma = -ipk_arm_ma*1e3
print vql_v vql_max_v ivddh_static_ua ivddh_quench_static_ua ipk_quench_ma ipk_release_ma ipk_reset_ma ipk_arm_ma

* WITHOUT VDD
meas tran qg_vdd0_v find v(qg) at=75n
meas tran rg_vdd0_v find v(rg) at=75n
meas tran anode_vdd0_v find v(anode) at=75n
meas tran vddok_vdd0_v find v(vddok) at=75n
meas tran mrs_vdd0_v find v(mrs) at=75n
meas tran ivdd_vdd0_ua find i(vddq) at=75n
meas tran ivddh_vdd0_ua avg i(vddh) from=72n to=76n
let ivdd_vdd0_ua = -ivdd_vdd0_ua*1e6
let ivddh_vdd0_ua = -ivddh_vdd0_ua*1e6
print qg_vdd0_v rg_vdd0_v mrs_vdd0_v anode_vdd0_v vddok_vdd0_v ivdd_vdd0_ua ivddh_vdd0_ua

* SHIFTER STRESS
let load_vsg = vecmax(v(vddh) - v(xq.da))
let load_vsg_b = vecmax(v(vddh) - v(xq.db))
let reset_load_vsg = vecmax(v(vddh) - v(xr.da))
let reset_load_vsg_b = vecmax(v(vddh) - v(xr.db))
let sa_max = vecmax(v(xq.sa))
let reset_sa_max = vecmax(v(xr.sa))
let rg_overshoot_mv = vecmax(v(rg) - v(vddh))*1e3
let rgs_overshoot_mv = vecmax(v(xr.rgs) - v(vddh))*1e3
let mr_vgs_max_v = vecmax(v(rg) - v(xn.rm))
print load_vsg load_vsg_b reset_load_vsg reset_load_vsg_b sa_max reset_sa_max rg_overshoot_mv rgs_overshoot_mv mr_vgs_max_v
.endc
.end
