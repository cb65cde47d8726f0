TIA core alone: XO to OUT coupling through CC, against the OUT node's own load
* The port voltages are the idle levels of the armed channel at tt. The PMOS sources are
* held off (PT at VDD), so that XO sees only the drive of the test source.

vvdd vdd 0 {vdd}
vpt pt 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vcas vcas 0 2.0
vanode anode 0 0.48
vxs xs 0 0.48
vxk xk 0 0.55
vfb fb 0 0.55
vfbrep fbrep 0 0.55
vthp vthp 0 0.3
vthn vthn 0 0.2
vxo xo 0 0.825 ac 1

xdut anode xs fb xk xo out outref vthp vthn en enb vcas fbrep pt vdd 0 tia_core

.control
ac lin 1 20meg 20meg
let coupling = abs(v(out))
let crosstalk_outref = abs(v(outref))
echo "coupling = $&coupling"
echo "crosstalk_outref = $&crosstalk_outref"
.endc
.end
