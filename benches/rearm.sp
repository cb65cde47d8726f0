pickup rearm: photon pairs with the second photon across hold-off, reset, settle and re-arm
.include spice/tia.spice
.include spice/pickup.spice
.include benches/lib/spad.spice
.include benches/lib/armlow.spice
.param vthn=0.2 vth=0.1 homin=1 trim2=0 trim1=0 trim0=0
.include benches/lib/supplies.spice
.include benches/lib/pins.spice
.include benches/lib/channel_save.spice
.include benches/lib/modes.spice
.option method=gear reltol=1e-4

varmsrc armsrc 0 pwl(0 0 3n 0 3.1n {vdd*armed})

* PHOTON PAIRS
* First photons at 21, 51 and 81 ns, 30 ns apart for the requench at ss_hot. The second photons
* sit 3 and 5.8 ns (hold-off, then reset), 7.3 ns and 9.3 ns after their first.
vpairs trigpairs 0 pwl(0 0
+ 21n 0 21.01n 1 21.06n 1 21.07n 0 24n 0 24.01n 1 24.06n 1 24.07n 0 26.8n 0 26.81n 1 26.86n 1 26.87n 0
+ 51n 0 51.01n 1 51.06n 1 51.07n 0 58.3n 0 58.31n 1 58.36n 1 58.37n 0
+ 81n 0 81.01n 1 81.06n 1 81.07n 0 90.3n 0 90.31n 1 90.36n 1 90.37n 0)

* The last photon comes just after re-arm at every corner: a one-shot fires once BUSY has
* fallen through half of VDD after the pair at 81 ns, and its pulse lasts 50 ps.
cshot shot 0 1f
rshot shot 0 1g
bshot 0 shot i = (time > 83n && v(busy) < {0.5*vdd}) ? 16u*max(0, min(1, 10*(1.3 - v(shot)))) : 0
btrig trig 0 v = max(v(trigpairs), (v(shot) > 0.1 && v(shot) < 0.9) ? 1 : 0)
xspad anode trig imon spad ipk=1m

.tran 10p 126n 0 10p
.control
run
set wr_singlescale
set wr_vecnames
rusage tranpoints trantime
wrdata rearm.dat $channel_vectors v(trig) v(imon)
.endc
.end
