* COMPARATOR ALONE
* OUTREF held at its armed level, OUT stepped 30 mV above it to the overdrive below it
.param odlow=0.02 odhigh=0.1 common=0.2
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
ibias 0 ibias 10u
xbias ibias nb pb vcas vrst fbrep pt 0 vddh vdd vddh 0 bias
voutref outref 0 {common}

vlow outlow 0 pwl(0 {common+0.03} 2n {common+0.03} 2.02n {common-odlow})
xlow outlow outref detclow nb pb vdd 0 cmp
cdetclow detclow 0 20f

vhigh outhigh 0 pwl(0 {common+0.03} 2n {common+0.03} 2.02n {common-odhigh})
xhigh outhigh outref detchigh nb pb vdd 0 cmp
cdetchigh detchigh 0 20f

.control
tran 1p 5n 0 5p
set wr_singlescale
set wr_vecnames
let detc_low = v(detclow)
let detc_high = v(detchigh)
let vdd = v(vdd)
wrdata cmp_tran.dat detc_low detc_high vdd
.endc
