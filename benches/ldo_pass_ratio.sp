ldo_pass pass-to-sense current ratio at 0.1 and 5 mA, sense drain on the MNS diode of ldo_bias
VIN vin 0 {vdd}
VOUT vout 0 1.2
VG gate 0 1
VT trimh_b 0 {vdd}
VSX sx 0 0.4
X1 vin gate vout isns trimh_b sx ldo_pass

* sense load: the same kit device and size as MNS in ldo_bias
VSN isns nsd 0
XMNS nsd nsd 0 0 sg13_hv_nmos w=12u l=1u ng=12
.options method=gear reltol=1e-6

* A 20 mV sweep from off to on, read on the logarithm of both currents, which is nearly
* straight in the gate voltage, so it finds the same ratio as a 0.5 mV sweep in a tenth of
* the points on the extracted array.
.control
dc VG 1.9 0.4 -20m
let log_pass = ln(abs(i(VOUT)))
let log_sense = ln(abs(i(VSN)))
meas dc log_sense_lo find log_sense when log_pass=-9.210340
meas dc log_sense_hi find log_sense when log_pass=-5.298317
let ratio_0p1ma = 1e-4 / exp(log_sense_lo)
let ratio_5ma = 5e-3 / exp(log_sense_hi)
echo "ratio_0p1ma = $&ratio_0p1ma"
echo "ratio_5ma = $&ratio_5ma"
.endc
.end
