Loop amplifier alone: gain from XS to FB at 1 MHz

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
ven en 0 {vdd}
xmref pt pt vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 m=1 ; a tenth of MPC, so MPC carries its 365 uA
iref pt 0 36.5u

* AMPLIFIER
* X1 holds XS at its own level over DC (1 MOhm, well under the 1 GOhm shunt of every node);
* the test signal reaches XS through a large capacitor
xdut xs fb x1 en pt vdd 0 tia_amp
rdc x1 xs 1meg
cin in xs 1u
vin in 0 dc 0 ac 1
cfb fb 0 80f ; gates of M3 and M6 in tia_core

.control
ac lin 1 1meg 1meg
let amp_gain_1mhz = mag(v(fb))
echo "amp_gain_1mhz = $&amp_gain_1mhz"
.endc
.end
