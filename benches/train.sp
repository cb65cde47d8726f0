pickup train: every hold-off mode and code, a photon in the hold-off, ARM falling in each phase
.include spice/tia.spice
.include spice/pickup.spice
.include benches/lib/spad.spice
.include benches/lib/armlow.spice
.param vthn=0.2 vth=0.1
.include benches/lib/supplies.spice
.include benches/lib/pins.spice
.include benches/lib/channel_save.spice
.option method=gear reltol=1e-4

* HOMIN, then codes 0 to 7 one photon each, then HOMIN again for the ARM tests
vhominsrc hominsrc 0 pwl(0 {vdd} 41n {vdd} 41.1n 0 361n 0 361.1n {vdd})
vtrim0src trim0src 0 pwl(0 0 81n 0 81.1n {vdd} 121n {vdd} 121.1n 0 161n 0 161.1n {vdd} 201n {vdd} 201.1n 0
+ 241n 0 241.1n {vdd} 281n {vdd} 281.1n 0 321n 0 321.1n {vdd})
vtrim1src trim1src 0 pwl(0 0 121n 0 121.1n {vdd} 201n {vdd} 201.1n 0 281n 0 281.1n {vdd})
vtrim2src trim2src 0 pwl(0 0 201n 0 201.1n {vdd})

* photons: 21 armed, 23 in its hold-off, 51 to 331 one per code, 371 396 421 with ARM tests
vtrig trig 0 pwl(0 0 21n 0 21.01n 1 21.06n 1 21.07n 0 23n 0 23.01n 1 23.06n 1 23.07n 0
+ 51n 0 51.01n 1 51.06n 1 51.07n 0 91n 0 91.01n 1 91.06n 1 91.07n 0
+ 131n 0 131.01n 1 131.06n 1 131.07n 0 171n 0 171.01n 1 171.06n 1 171.07n 0
+ 211n 0 211.01n 1 211.06n 1 211.07n 0 251n 0 251.01n 1 251.06n 1 251.07n 0
+ 291n 0 291.01n 1 291.06n 1 291.07n 0 331n 0 331.01n 1 331.06n 1 331.07n 0
+ 371n 0 371.01n 1 371.06n 1 371.07n 0 396n 0 396.01n 1 396.06n 1 396.07n 0
+ 421n 0 421.01n 1 421.06n 1 421.07n 0)
xspad anode trig imon spad ipk=1m

* ARM low at start, then low for 4 ns from inside the hold-off, the reset and the settle at tt
.param arm_hold=2n arm_reset=7n arm_settle=10.5n
varmsrc armsrc 0 pwl(0 0 3n 0 3.1n {vdd*armed}
+ {371n+arm_hold} {vdd*armed} {371.1n+arm_hold} 0 {375n+arm_hold} 0 {375.1n+arm_hold} {vdd*armed}
+ {396n+arm_reset} {vdd*armed} {396.1n+arm_reset} 0 {400n+arm_reset} 0 {400.1n+arm_reset} {vdd*armed}
+ {421n+arm_settle} {vdd*armed} {421.1n+arm_settle} 0 {425n+arm_settle} 0 {425.1n+arm_settle} {vdd*armed})

.tran 20p 450n 0 20p
.control
run
set wr_singlescale
set wr_vecnames
rusage tranpoints trantime
wrdata train.dat $channel_vectors
.endc
.end
