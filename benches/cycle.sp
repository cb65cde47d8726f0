pickup cycle: two photons 17 ns apart, then dark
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
vtrig trig 0 pwl(0 0 31n 0 31.01n 1 31.06n 1 31.07n 0 48n 0 48.01n 1 48.06n 1 48.07n 0)
xspad anode trig imon spad ipk=1m

.tran 10p 70n 0 10p
.control
run
set wr_singlescale
set wr_vecnames
rusage tranpoints trantime
wrdata cycle.dat $channel_vectors
.endc
.end
