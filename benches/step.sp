pickup step: 100 uA step to DET, and the noise of the armed front end
.include spice/tia.spice
.include spice/pickup.spice
.include benches/lib/spad.spice
.include benches/lib/armlow.spice
.param vthn=0.2 vth=0.1 homin=1 trim2=0 trim1=0 trim0=0
.include benches/lib/supplies.spice
.include benches/lib/pins.spice
.include benches/lib/channel_save.spice
.include benches/lib/modes.spice

varmsrc armsrc 0 pwl(0 0 1n 0 1.1n {vdd*armed})
vtrig trig 0 pwl(0 0 20n 0 20.01n 1 20.06n 1 20.07n 0)
xspad anode trig imon spad ipk=100u

* 1 ps time points from the step to past DET, 20 ps elsewhere: the pulse edges are breakpoints
vtick tick 0 pulse(0 1 19.9n 1p 1p 0 2p 1000)
rtick tick 0 1k

* ARMED FRONT END FOR .NOISE
* own supplies, so that the channel above can be switched off for the noise operating point
vvdd2 vdd2 0 {vdd}
vvddh2 vddh2 0 {vddh}
ibias2 0 ibias2 10u
xnbias ibias2 nb2 pb2 vcas2 vrst2 fbrep2 pt2 0 vddh2 vdd2 vddh2 0 bias
xntia anode2 out2 outref2 vthp2 vthn2 vdd2 0 vcas2 fbrep2 pt2 vdd2 0 tia
vnthp vthp2 0 {vthn + vth}
vnthn vthn2 0 {vthn}
xnresetnet anode2 0 vddh2 vrst2 0 rnet
* MQ off, 33 fF of drain at the idle anode (AC at tt); its driver is left out because
* the level shifter's operating point needs initial conditions, which .noise cannot take
cnquench anode2 0 33f
cnspad anode2 0 2p
cnwire anode2 0 60f
inoise 0 anode2 dc 0 ac 1
* The unpowered channel above makes the noise operating point fail at ss_cold unless this
* copy starts near its own armed state, so its bias and TIA nodes get nodesets.
.nodeset v(nb2)=0.48 v(pb2)=0.44 v(pt2)=0.34 v(vcas2)={vddh - 0.87} v(vrst2)=0.52 v(fbrep2)=0.6
+ v(anode2)=0.56 v(out2)=0.3 v(outref2)=0.2

* COMPARATOR AT ITS TRIP POINT
* its first stage is read across the folding nodes, which stay linear at balance
xncmp cmpin2 outref2 detc2 nb2 pb2 vdd2 0 cmp
vncmp cmpin2 outref2 dc 0 ac 1

.control
tran 1p 25n 0 20p
rusage tranpoints trantime
set wr_singlescale
set wr_vecnames
let outref = v(xchan.outref)
let out = v(xchan.out)
wrdata step_tran.dat imon det vdd outref out
wrdata step_stress.dat $channel_vectors
* the channel above is switched off, so only the armed copy sets the noise operating point
alter vvdd 0
alter vvddh 0
alter ibias 0
alter vthnsrc 0
alter vthpsrc 0
alter vhominsrc 0
noise v(outref2, out2) inoise dec 20 1k 20g
setplot noise1
wrdata step_noise.dat onoise_spectrum
noise v(xncmp.d1, xncmp.d2) vncmp dec 20 1k 20g
setplot noise3
wrdata step_cmpnoise.dat onoise_spectrum
ac dec 10 1k 1meg
let gain = mag(v(xncmp.d1) - v(xncmp.d2))
wrdata step_cmpgain.dat gain
.endc
.end
