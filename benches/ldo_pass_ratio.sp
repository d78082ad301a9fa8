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

.control
dc VG 0.2 2.0 0.5m
let ipass = i(VOUT)
let isense = i(VSN)
meas dc isense_lo find isense when ipass=1e-4
meas dc isense_hi find isense when ipass=5e-3
meas dc vsense_lo find v(isns) when ipass=1e-4
meas dc vsense_hi find v(isns) when ipass=5e-3
let ratio_0p1ma = 1e-4 / isense_lo
let ratio_5ma = 5e-3 / isense_hi
echo "ratio_0p1ma = $&ratio_0p1ma"
echo "ratio_5ma = $&ratio_5ma"
echo "vsense_0p1ma = $&vsense_lo"
echo "vsense_5ma = $&vsense_hi"
.endc
.end
