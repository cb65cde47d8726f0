* channel_vectors for wrdata, written by tclsh benches/lib/channel.tcl
.control
set channel_vectors = ( v(anode) v(det) v(busy) v(arm) v(vdd) v(vddh) i(vvdd) i(vvddh)
+ v(xchan.detc) v(xchan.qg) v(xchan.rg) v(xchan.xresetnet.rm) v(xchan.vcas) v(xchan.en)
+ v(xchan.vql) v(xchan.xbias.nch) v(xchan.xbias.nc) v(xchan.xbias.vc1) v(xchan.vddok)
+ v(xchan.xbias.vddokb) v(xchan.xquench.vcg) v(xchan.xquench.vc2) v(xchan.xquench.vc1)
+ v(xchan.xquench.da) v(xchan.xquench.sa) v(xchan.xquench.y) v(xchan.xquench.ea)
+ v(xchan.xquench.yb) v(xchan.xquench.db) v(xchan.xquench.sb) v(xchan.xquench.eb)
+ v(xchan.xquench.vddokb) v(xchan.xquench.rgl) v(xchan.xquench.go) v(xchan.xquench.g1)
+ v(xchan.xquench.x1) v(xchan.xquench.s2) v(xchan.xquench.m1) v(xchan.xquench.gq)
+ v(xchan.xquench.k8) v(xchan.xquench.rp) v(xchan.xquench.dp) v(xchan.xquench.vp0)
+ v(xchan.xquench.vp) v(xchan.xresetdrv.sp) v(xchan.xresetdrv.x1) v(xchan.xresetdrv.nw)
+ v(xchan.xresetdrv.vcg) v(xchan.xresetdrv.vc2) v(xchan.xresetdrv.vc1) v(xchan.xresetdrv.da)
+ v(xchan.xresetdrv.sa) v(xchan.xresetdrv.y) v(xchan.xresetdrv.ea) v(xchan.xresetdrv.yb)
+ v(xchan.xresetdrv.db) v(xchan.xresetdrv.sb) v(xchan.xresetdrv.eb) v(xchan.xresetdrv.go)
+ v(xchan.xresetdrv.g1) v(xchan.xresetdrv.x2) v(xchan.xresetdrv.x3) v(xchan.rgb)
+ v(xchan.xresetdrv.rgs) v(xchan.xresetdrv.sd) v(xchan.xtia.xs) v(xchan.xtia.xk) v(xchan.nb)
+ v(xchan.xquench.set) v(xchan.xquench.rst) v(xchan.qon) v(xchan.xquench.c1)
+ v(xchan.xresetdrv.set) v(xchan.xresetdrv.rst) v(xchan.ron) v(xchan.xresetdrv.c1)
+ v(xchan.xresetdrv.so) v(xchan.xtia.x1) v(xchan.xtia.xamp.ss) v(xchan.pt) v(xchan.xtia.fb)
+ v(xchan.out) v(xchan.xcmp.d1) v(xchan.xcmp.tail) v(xchan.outref) v(xchan.xcmp.d2)
+ v(xchan.xquench.e1) v(xchan.xquench.e8) v(xchan.xtia.xo) v(xchan.vrst) v(xchan.fbrep) )
.endc
