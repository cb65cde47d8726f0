* MODEL ON THE SAME STEP
.include benches/lib/spad.spice
vtrig trig 0 pwl(0 0 20n 0 20.01n 1 20.06n 1 20.07n 0)
xspad anode trig imon spad ipk={ipk}
nchan anode det signal channel
vvdd vdd 0 {vdd}

.control
tran 1p 60n 0 20p
set wr_singlescale
set wr_vecnames
wrdata model_tran.dat imon det anode vdd signal
.endc
