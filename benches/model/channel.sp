* CHANNEL ON ONE AVALANCHE OF IPK
.include benches/lib/spad.spice
.include benches/lib/armlow.spice
.param vthn=0.2 vth=0.1 homin=1 trim2=0 trim1=0 trim0=0
.include benches/lib/supplies.spice
.include benches/lib/pins.spice
.include benches/lib/modes.spice

varmsrc armsrc 0 pwl(0 0 1n 0 1.1n {vdd*armed})
vtrig trig 0 pwl(0 0 20n 0 20.01n 1 20.06n 1 20.07n 0)
xspad anode trig imon spad ipk={ipk}
vtick tick 0 pulse(0 1 19.9n 1p 1p 0 2p 1000)
rtick tick 0 1k

.control
tran 1p 45n 0 20p
set wr_singlescale
set wr_vecnames
let detc = v(xchan.detc)
let ron = v(xchan.ron)
let signal = v(xchan.outref) - v(xchan.out)
wrdata $output imon det detc busy ron anode vdd signal
.endc
