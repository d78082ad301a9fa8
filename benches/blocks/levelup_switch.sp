level_up switching and static current
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VLOW vlow 0 {vddl}
RLOW vlow vddl 1
VIN_TRIM in 0 pulse(0 {vddl} 1u 1n 1n 2u 4u)
X1 vin vddl 0 in out out_b level_up
COUT out 0 200f
COUTB out_b 0 200f

* supply levels for the measures
VLEVEL level 0 {vdd}
VLEVELL levell 0 {vddl}

.options method=gear reltol=1e-4
.control
save v(in) v(out) v(out_b) v(level) v(levell) i(VSUP) i(VLOW)
tran 0.1n 5u

* delays, 50 % points
let half_in = v(levell)[0]/2
let half_out = v(level)[0]/2
meas tran rise_out_ns trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran fall_outb_ns trig v(in) val=$&half_in rise=1 targ v(out_b) val=$&half_out fall=1
meas tran fall_out_ns trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
meas tran rise_outb_ns trig v(in) val=$&half_in fall=1 targ v(out_b) val=$&half_out rise=1
let rise_out_ns = rise_out_ns*1e9
let fall_outb_ns = fall_outb_ns*1e9
let fall_out_ns = fall_out_ns*1e9
let rise_outb_ns = rise_outb_ns*1e9
echo "levelup_rise_out_ns = $&rise_out_ns"
echo "levelup_fall_outb_ns = $&fall_outb_ns"
echo "levelup_fall_out_ns = $&fall_out_ns"
echo "levelup_rise_outb_ns = $&rise_outb_ns"

* levels and static current, IN high then IN low
meas tran out_high find v(out) at=2.5u
meas tran outb_low find v(out_b) at=2.5u
meas tran out_low find v(out) at=4.5u
meas tran outb_high find v(out_b) at=4.5u
meas tran ivin_high avg i(VSUP) from=2.2u to=2.9u
meas tran ivddl_high avg i(VLOW) from=2.2u to=2.9u
meas tran ivin_low avg i(VSUP) from=4.2u to=4.9u
meas tran ivddl_low avg i(VLOW) from=4.2u to=4.9u
let iq_high_na = -(ivin_high + ivddl_high)*1e9
let iq_low_na = -(ivin_low + ivddl_low)*1e9
echo "levelup_out_high = $&out_high"
echo "levelup_outb_low = $&outb_low"
echo "levelup_out_low = $&out_low"
echo "levelup_outb_high = $&outb_high"
echo "levelup_iq_in_high_na = $&iq_high_na"
echo "levelup_iq_in_low_na = $&iq_low_na"
.endc
.end
