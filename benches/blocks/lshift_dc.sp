trim_lshift gain, output level and input capacitance

* first-stage common mode, set by temperature: 0.9 V cold, 0.7 V hot
.param cm = {temp_c < 0 ? 0.9 : (temp_c > 60 ? 0.7 : 0.85)}

Vin vin_src 0 {vdd}
Rin vin_src vin 1
Vshift vin vin_shift 0

* ldo_bias stand-in, one 2.5 uA diode of the NB device
Ibias vin nb 2.5u
Xbias nb nb 0 0 sg13_hv_nmos w=2u l=2u ng=1

Vtrimh trimh 0 {vdd}
Vna na 0 dc {cm}
Vdiff n1 na dc 0 ac 1
Xshift vin_shift 0 n1 na outp outn nb trimh trim_lshift
* comparator input estimate
Coutp outp 0 20f
Coutn outn 0 20f

* run-mode copy, tail must be off
Vtriml triml 0 0
Vshift2 vin vin_run 0
Xrun vin_run 0 n1 na outp2 outn2 nb triml trim_lshift

.control
op
let out_level_mv = (v(vin) - (v(outp) + v(outn))/2)*1e3
let tail_vds_mv = (v(xshift.tail) - v(xshift.tails))*1e3
let trim_current_ua = i(Vshift)*1e6
let run_current_na = i(Vshift2)*1e9
let out_offset_mv = (v(outp) - v(outn))*1e3
let cm_v = v(na)
echo "cm_v = $&cm_v"
echo "out_level_mv = $&out_level_mv"
echo "out_offset_mv = $&out_offset_mv"
echo "tail_vds_mv = $&tail_vds_mv"
echo "trim_current_ua = $&trim_current_ua"
echo "run_current_na = $&run_current_na"

dc Vdiff -2m 2m 0.5m
let outd = v(outp) - v(outn)
meas dc outd_pos find outd at=1m
meas dc outd_neg find outd at=-1m
let gain_1mv = (outd_pos - outd_neg)/2m
echo "gain_1mv = $&gain_1mv"

dc Vdiff -0.3 0.3 0.01
let outd = (v(outp) - v(outn))*1e3
meas dc swing_pos find outd at=0.3
meas dc swing_neg find outd at=-0.3
echo "swing_pos_mv = $&swing_pos"
echo "swing_neg_mv = $&swing_neg"

* N1 alone is driven here, so this is its gate load with NA held
ac lin 1 1Meg 1Meg
let cin_n1_ff = -imag(i(Vdiff))/(2*pi*1e6)*1e15
echo "cin_n1_ff = $&cin_n1_ff"
.endc
.end
