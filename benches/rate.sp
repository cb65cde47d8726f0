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
vtrig trig 0 pwl(0 0 21n 0 21.01n 1 21.06n 1 21.07n 0 41n 0 41.01n 1 41.06n 1 41.07n 0 61n 0 61.01n 1 61.06n 1 61.07n 0 81n 0 81.01n 1 81.06n 1 81.07n 0 101n 0 101.01n 1 101.06n 1 101.07n 0 121n 0 121.01n 1 121.06n 1 121.07n 0 141n 0 141.01n 1 141.06n 1 141.07n 0 161n 0 161.01n 1 161.06n 1 161.07n 0)
xspad anode trig imon spad ipk=1m

.tran 10p 180n 0 10p
.control
run
set wr_singlescale
set wr_vecnames
rusage tranpoints trantime
wrdata rate.dat $channel_vectors
.endc
.end
