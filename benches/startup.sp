pickup startup: VDDH first with VDD absent for 1 us, VDD removed first while ARM is low, VDD first
.include spice/tia.spice
.include spice/pickup.spice
.include benches/lib/spad.spice
.param vthn=0.2 vth=0.1 homin=1 trim2=0 trim1=0 trim0=0
.include benches/lib/pins.spice
.include benches/lib/channel_save.spice
.include benches/lib/modes.spice
.option method=gear reltol=1e-4

vvddh vddh 0 pwl(0 0 0.05u 0 0.15u {vddh} 2.0u {vddh} 2.1u 0 2.4u 0 2.5u {vddh})
vvdd vdd 0 pwl(0 0 1.15u 0 1.25u {vdd} 1.7u {vdd} 1.8u 0 2.2u 0 2.3u {vdd})
varmsrc armsrc 0 pwl(0 0 1.4u 0 1.4001u {vdd} 1.6u {vdd} 1.6001u 0 2.7u 0 2.7001u {vdd})
vtrig trig 0 pwl(0 0 1.5u 0 1.50001u 1 1.50006u 1 1.50007u 0 2.8u 0 2.80001u 1 2.80006u 1 2.80007u 0)
xspad anode trig imon spad ipk=1m

.tran 100p 3u 0 100p
.control
run
set wr_singlescale
set wr_vecnames
rusage tranpoints trantime
wrdata startup.dat $channel_vectors
.endc
.end
