VRST reset charge, level and loop gain
.include spice/tia.spice

* SUPPLIES AND PINS
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vbiassupply vdd vdd_bias 0
ibias vdd ibias 10u
ven en 0 {vdd}
venb enb 0 0
vthp thp 0 0.3
vthn thn 0 0.2
rthp thp vthp 50
rthn thn vthn 50

* BIAS AND TIA, 4.6 PC RESET
xbias ibias nb pb vcas vrst fbrep pt 0 vddh vdd_bias vddh 0 bias
xtia anode out outref vthp vthn en enb vcas fbrep pt vdd 0 tia
cspad anode 0 2p
cdrains anode 0 0.4p
ireset 0 vrst dc 0 ac 1 pwl(0 0 5n 0 5.4n 5.5m 6.67n 0)

* 1 PC RESET
ibias1 vdd ibias1 10u
xbias1 ibias1 nb1 pb1 vcas1 vrst1 fbrep1 pt1 0 vddh vdd vddh 0 bias
ireset1 0 vrst1 pwl(0 0 5n 0 5.4n 1.2m 6.67n 0)

* LOOP GAIN
* The return ratio of the VRST loop is taken at the gate of MRO. A second copy has that gate
* held at its operating point by a large capacitor, and T = Z(killed) / Z(closed) - 1.
ibias2 vdd ibias2 10u
xbias2 ibias2 nb2 pb2 vcas2 vrst2 fbrep2 pt2 0 vddh vdd vddh 0 bias
ckill2 xbias2.vra 0 1
iac2 0 vrst2 dc 0 ac 1

* LOOP GAIN WITH THE ANODE ON VRST
* The reset network with MR on is taken as 125 ohm (MR and R) in series with the 2.4 pF anode.
ibias3 vdd ibias3 10u
xbias3 ibias3 nb3 pb3 vcas3 vrst3 fbrep3 pt3 0 vddh vdd vddh 0 bias
rreset3 vrst3 anode3 125
canode3 anode3 0 2.4p
iac3 0 vrst3 dc 0 ac 1
ibias4 vdd ibias4 10u
xbias4 ibias4 nb4 pb4 vcas4 vrst4 fbrep4 pt4 0 vddh vdd vddh 0 bias
rreset4 vrst4 anode4 125
canode4 anode4 0 2.4p
ckill4 xbias4.vra 0 1
iac4 0 vrst4 dc 0 ac 1

.option method=gear reltol=1e-4
.control
op
let anode_idle_v = v(anode)
let vrst_v = v(vrst)
let vrst_below_idle_mv = 1000 * (v(anode) - v(vrst))
let bias_vdd_ma = 1000 * i(vbiassupply)
echo "anode_idle_v = $&anode_idle_v"
echo "vrst_v = $&vrst_v"
echo "vrst_below_idle_mv = $&vrst_below_idle_mv"
echo "bias_vdd_ma = $&bias_vdd_ma"

ac dec 40 1meg 10g
let z = mag(v(vrst))
let vrst_z_1mhz_ohm = z[0]
let vrst_z_peak_ohm = vecmax(z)
meas ac vrst_z_1ghz_ohm find z at=1e9
echo "vrst_z_1mhz_ohm = $&vrst_z_1mhz_ohm"
echo "vrst_z_peak_ohm = $&vrst_z_peak_ohm"

* LOOP, ANODE OFF
let gain = v(vrst2) / v(vrst) - 1
let gainmag = mag(gain)
let gaindeg = 180 / pi * cph(gain)
let vrst_loop_gain_1mhz = gainmag[0]
let vrst_ugf_mhz = 0
let vrst_pm_deg = 0
if gainmag[0] > 1
  if vecmin(gainmag) < 1
    meas ac unity_gain_hz when gainmag = 1 fall = 1
    meas ac phase_at_unity_deg find gaindeg at = unity_gain_hz
    let vrst_ugf_mhz = unity_gain_hz / 1e6
    let vrst_pm_deg = 180 + phase_at_unity_deg
  end
end
echo "vrst_loop_gain_1mhz = $&vrst_loop_gain_1mhz"
echo "vrst_ugf_mhz = $&vrst_ugf_mhz"
echo "vrst_pm_deg = $&vrst_pm_deg"

* LOOP, ANODE ON
let loaded = v(vrst4) / v(vrst3) - 1
let loadedmag = mag(loaded)
let loadeddeg = 180 / pi * cph(loaded)
let vrst_ugf_loaded_mhz = 0
let vrst_pm_loaded_deg = 0
if loadedmag[0] > 1
  if vecmin(loadedmag) < 1
    meas ac unity_gain_loaded_hz when loadedmag = 1 fall = 1
    meas ac phase_at_unity_loaded_deg find loadeddeg at = unity_gain_loaded_hz
    let vrst_ugf_loaded_mhz = unity_gain_loaded_hz / 1e6
    let vrst_pm_loaded_deg = 180 + phase_at_unity_loaded_deg
  end
end
echo "vrst_ugf_loaded_mhz = $&vrst_ugf_loaded_mhz"
echo "vrst_pm_loaded_deg = $&vrst_pm_loaded_deg"

* RESET CHARGE
save v(vrst) v(vrst1)
tran 5p 12n 0 5p
meas tran vrst_rest_v find v(vrst) at=4.9n
meas tran vrst_peak_v max v(vrst) from=5n to=12n
meas tran vrst_2p5ns_v find v(vrst) at=7.5n
meas tran vrst_3p5ns_v find v(vrst) at=8.5n
meas tran vrst_rest_1pc_v find v(vrst1) at=4.9n
meas tran vrst_peak_1pc_v max v(vrst1) from=5n to=12n
meas tran vrst_2p5ns_1pc_v find v(vrst1) at=7.5n
let vrst_bump_mv = 1000 * (vrst_peak_v - vrst_rest_v)
let vrst_shift_2p5ns_mv = 1000 * (vrst_2p5ns_v - vrst_rest_v)
let vrst_shift_3p5ns_mv = 1000 * (vrst_3p5ns_v - vrst_rest_v)
let vrst_bump_1pc_mv = 1000 * (vrst_peak_1pc_v - vrst_rest_1pc_v)
let vrst_shift_2p5ns_1pc_mv = 1000 * (vrst_2p5ns_1pc_v - vrst_rest_1pc_v)
echo "vrst_bump_mv = $&vrst_bump_mv"
echo "vrst_shift_2p5ns_mv = $&vrst_shift_2p5ns_mv"
echo "vrst_shift_3p5ns_mv = $&vrst_shift_3p5ns_mv"
echo "vrst_bump_1pc_mv = $&vrst_bump_1pc_mv"
echo "vrst_shift_2p5ns_1pc_mv = $&vrst_shift_2p5ns_1pc_mv"
let vrst_recovery_mv = max(abs(vrst_shift_2p5ns_mv), abs(vrst_shift_2p5ns_1pc_mv))
echo "vrst_recovery_mv = $&vrst_recovery_mv"
.endc
.end
