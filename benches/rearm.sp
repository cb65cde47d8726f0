pickup rearm: photon pairs with the second photon across hold-off, reset, settle and re-arm
.include spice/tia.spice
.include spice/pickup.spice
.include benches/lib/spad.spice
.include benches/lib/armlow.spice
.param vthn=0.8 vth=0.1 homin=1 trim2=0 trim1=0 trim0=0
.include benches/lib/supplies.spice
.include benches/lib/pins.spice
.include benches/lib/modes.spice
.option method=gear reltol=1e-4

varmsrc armsrc 0 pwl(0 0 3n 0 3.1n {vdd})

* PHOTON PAIRS
* First photons at 14, 41, 68 and 95 ns. The second photons sit 3 and 5.8 ns (hold-off, then
* reset), 7.8 ns and 9.9 ns after their first, so that the last two fall in the settle at tt.
vpairs trigpairs 0 pwl(0 0
+ 14n 0 14.01n 1 14.06n 1 14.07n 0 17n 0 17.01n 1 17.06n 1 17.07n 0 19.8n 0 19.81n 1 19.86n 1 19.87n 0
+ 41n 0 41.01n 1 41.06n 1 41.07n 0 48.8n 0 48.81n 1 48.86n 1 48.87n 0
+ 68n 0 68.01n 1 68.06n 1 68.07n 0 77.9n 0 77.91n 1 77.96n 1 77.97n 0
+ 95n 0 95.01n 1 95.06n 1 95.07n 0)

* The last second photon comes just after re-arm at every corner: a one-shot fires once BUSY
* has fallen through half of VDD after the photon at 95 ns.
cshot shot 0 1p
rshot shot 0 1g
bshot 0 shot i = (time > 96n && v(busy) < {0.5*vdd} && v(shot) < 1.2) ? 16u : 0
btrig trig 0 v = max(v(trigpairs), (v(shot) > 0.1 && v(shot) < 0.9) ? 1 : 0)
xspad anode trig imon spad ipk=1m

.tran 10p 124n 0 10p
.control
run
set wr_singlescale
set wr_vecnames
rusage tranpoints trantime
wrdata rearm.dat v(anode) v(det) v(busy) v(arm) v(vdd) v(vddh) i(vvdd) i(vvddh) v(trig) v(imon) v(xchan.detc) v(xchan.en) v(xchan.qg) v(xchan.rg) v(xchan.rgb) v(xchan.xresetnet.rm) v(xchan.vcas) v(xchan.xtia.xs) v(xchan.xtia.fb) v(xchan.out) v(xchan.outref) v(xchan.vrst) v(xchan.fbrep)
.endc
.end
