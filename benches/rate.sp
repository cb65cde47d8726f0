pickup rate: eight photons 20 ns apart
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
vtrig trig 0 pwl(0 0 31n 0 31.01n 1 31.06n 1 31.07n 0 51n 0 51.01n 1 51.06n 1 51.07n 0 71n 0 71.01n 1 71.06n 1 71.07n 0 91n 0 91.01n 1 91.06n 1 91.07n 0 111n 0 111.01n 1 111.06n 1 111.07n 0 131n 0 131.01n 1 131.06n 1 131.07n 0 151n 0 151.01n 1 151.06n 1 151.07n 0 171n 0 171.01n 1 171.06n 1 171.07n 0)
xspad anode trig imon spad ipk=1m

.tran 10p 190n 0 10p
.control
run
set wr_singlescale
set wr_vecnames
rusage tranpoints trantime
wrdata rate.dat $channel_vectors
.endc
.end
