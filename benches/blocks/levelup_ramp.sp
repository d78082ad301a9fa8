level_up power-up with VDDL absent and VDDL 20 us late
* both copies see the same 10 us VIN ramp, IN held low by the unpowered controller
VSUP vsup 0 pwl(0 0 1u 0 11u {vdd})
RSUP1 vsup vin1 1
RSUP2 vsup vin2 1

* copy 1, VDDL absent
X1 vin1 0 0 0 out1 outb1 level_up
COUT1 out1 0 200f
COUTB1 outb1 0 200f

* copy 2, VDDL ramps from 21 us to 31 us
VLOW vlow 0 pwl(0 0 21u 0 31u {vddl})
RLOW vlow vddl2 1
X2 vin2 vddl2 0 0 out2 outb2 level_up
COUT2 out2 0 200f
COUTB2 outb2 0 200f

.options method=gear reltol=1e-4
.control
save v(vin1) v(out1) v(outb1) v(out2) v(outb2) i(VSUP) i(VLOW)
tran 10n 50u

* OUT must stay low and OUT_B must follow VIN
meas tran absent_out_max max v(out1) from=0 to=50u
meas tran absent_outb_min min v(outb1) from=11u to=50u
meas tran late_out_max max v(out2) from=0 to=50u
meas tran late_outb_min min v(outb2) from=11u to=50u
meas tran vin_end find v(vin1) at=50u
echo "ramp_absent_out_max = $&absent_out_max"
echo "ramp_absent_outb_min = $&absent_outb_min"
echo "ramp_late_out_max = $&late_out_max"
echo "ramp_late_outb_min = $&late_outb_min"
echo "ramp_vin_end = $&vin_end"

* OUT_B when VIN reaches 1 V, within the ramp
meas tran t_1v when v(vin1)=1 rise=1
meas tran absent_outb_at_1v find v(outb1) at=t_1v
echo "ramp_absent_outb_at_1v = $&absent_outb_at_1v"

* static current after both supplies settle
meas tran isup avg i(VSUP) from=40u to=50u
meas tran ilow avg i(VLOW) from=40u to=50u
let iq_na = -(isup + ilow)*1e9
echo "ramp_iq_both_copies_na = $&iq_na"
.endc
.end
