trim_lshift gain and output level at the first stage's levels of N1 and NA
Vin vin 0 {vdd}

* ldo_bias stand-in, one 2.5 uA diode of the NB device
Ibias vin nb 2.5u
Xbias nb nb 0 0 sg13_hv_nmos w=2u l=2u ng=1

Vtrimh trimh 0 {vdd}
Vna na 0 dc {cm}
Vdiff n1 na dc 0
Xshift vin 0 n1 na outp outn nb trimh trim_lshift

* next stage: the StrongARM input gates, 16 um2 each
Coutp outp 0 90f
Coutn outn 0 90f

.options method=gear reltol=1e-6
.control
op
let out_level_mv = (v(vin) - (v(outp) + v(outn))/2)*1e3
let offset_out_mv = (v(outn) - v(outp))*1e3
echo "out_level_mv = $&out_level_mv"
dc Vdiff -1m 1m 1m
let outd = v(outp) - v(outn)
let gain = (outd[2] - outd[0])/2m
let offset_in_mv = op1.offset_out_mv / gain
echo "gain = $&gain"
echo "offset_in_mv = $&offset_in_mv"
.endc
.end
