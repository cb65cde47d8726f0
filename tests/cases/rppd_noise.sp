rppd noise against 4kTR: R_OUT's size, loaded by 100 fF
.temp 25

* NOISE COPY
xrout out 0 0 rppd w=1u l=15u m=1 b=0
cload out 0 100f
iin 0 out dc 0 ac 1

* RESISTANCE AT 1 UA
xrdc dc 0 0 rppd w=1u l=15u m=1 b=0
idc 0 dc 1u

.control
op
let rppd_ohm = v(dc) / 1u
echo "rppd_ohm = $&rppd_ohm"
noise v(out) iin dec 10 100 10k
setplot noise1
let density = onoise_spectrum[10]
let density_hz = frequency[10]
echo "density_v = $&density"
echo "density_hz = $&density_hz"
echo "kelvin = 298.15"
.endc
.end
