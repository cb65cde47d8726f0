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
* First photons at 21, 48, 75 and 102 ns. The second photons sit 3 and 5.8 ns (hold-off, then
* reset), 8.8 ns and 9.2 ns after their first, so that the last two fall in the settle at tt.
vpairs trigpairs 0 pwl(0 0
+ 21n 0 21.01n 1 21.06n 1 21.07n 0 24n 0 24.01n 1 24.06n 1 24.07n 0 26.8n 0 26.81n 1 26.86n 1 26.87n 0
+ 48n 0 48.01n 1 48.06n 1 48.07n 0 56.8n 0 56.81n 1 56.86n 1 56.87n 0
+ 75n 0 75.01n 1 75.06n 1 75.07n 0 84.2n 0 84.21n 1 84.26n 1 84.27n 0
+ 102n 0 102.01n 1 102.06n 1 102.07n 0)

* The last second photon comes just after re-arm at every corner: a one-shot fires once BUSY
* has fallen through half of VDD after the photon at 102 ns, and its pulse lasts 50 ps.
cshot shot 0 1f
rshot shot 0 1g
bshot 0 shot i = (time > 106n && v(busy) < {0.5*vdd}) ? 16u*max(0, min(1, 10*(1.3 - v(shot)))) : 0
btrig trig 0 v = max(v(trigpairs), (v(shot) > 0.1 && v(shot) < 0.9) ? 1 : 0)
xspad anode trig imon spad ipk=1m

.tran 10p 133n 0 10p
.control
run
set wr_singlescale
set wr_vecnames
rusage tranpoints trantime
wrdata rearm.dat v(anode) v(det) v(busy) v(arm) v(vdd) v(vddh) i(vvdd) i(vvddh) v(trig) v(imon) v(xchan.detc) v(xchan.en) v(xchan.qg) v(xchan.rg) v(xchan.rgb) v(xchan.xresetnet.rm) v(xchan.vcas) v(xchan.xtia.xs) v(xchan.xtia.fb) v(xchan.out) v(xchan.outref) v(xchan.vrst) v(xchan.fbrep)
.endc
.end
