* The level shifters' operating point does not converge from scratch, even with .nodeset on
* their latches, so every transient starts from .ic values of the state that ARM low holds
* (MQ on, MR off). A first run holds ARM low for 2 us, long enough for the VQL regulator to
* settle at every corner, and its last point becomes the start state of the bench's own run.
.param armed=1
.param ic_vql={max(0, vddh - 3.0) + 0.3}
.param ic_qg={ic_vql} ic_rg={ic_vql} ic_quench_y={vddh} ic_quench_yb={ic_vql}
+ ic_reset_y={ic_vql} ic_reset_yb={vddh}
.ic v(xchan.vql)={ic_vql} v(xchan.qg)={ic_qg} v(xchan.rg)={ic_rg}
+ v(xchan.xquench.y)={ic_quench_y} v(xchan.xquench.yb)={ic_quench_yb}
+ v(xchan.xresetdrv.y)={ic_reset_y} v(xchan.xresetdrv.yb)={ic_reset_yb}

.control
* SETTLE WITH ARM LOW
alterparam armed = 0
reset
tran 2n 2u
let last = length(time) - 1
let settled_vql = v(xchan.vql)[last]
let settled_qg = v(xchan.qg)[last]
let settled_rg = v(xchan.rg)[last]
let settled_quench_y = v(xchan.xquench.y)[last]
let settled_quench_yb = v(xchan.xquench.yb)[last]
let settled_reset_y = v(xchan.xresetdrv.y)[last]
let settled_reset_yb = v(xchan.xresetdrv.yb)[last]
let quarter = floor(length(time) * 3 / 4)
let settle_drift_mv = 1000 * (settled_vql - v(xchan.vql)[quarter])
echo "# VQL settled with ARM low at $&settled_vql V, last quarter drift $&settle_drift_mv mV"

* START STATE
alterparam ic_vql = $&settled_vql
alterparam ic_qg = $&settled_qg
alterparam ic_rg = $&settled_rg
alterparam ic_quench_y = $&settled_quench_y
alterparam ic_quench_yb = $&settled_quench_yb
alterparam ic_reset_y = $&settled_reset_y
alterparam ic_reset_yb = $&settled_reset_yb
alterparam armed = 1
reset
destroy all
.endc
