level_up switching at the lowest VDDL and the highest VIN
VSUP vsup 0 {vin_lu}
RSUP vsup vin 1
VLOW vlow 0 {vddl_lu}
RLOW vlow vddl 1
VIN_TRIM in 0 pulse(0 {vddl_lu} 1u 1n 1n 2u 4u)
X1 vin vddl 0 in out out_b level_up

* next stage: the switch gates that TRIMH and TRIMH_B drive, and their route in the top level
COUT out 0 240f
COUTB out_b 0 240f

VLEVEL level 0 {vin_lu}
VLEVELL levell 0 {vddl_lu}
.param vin_lu = 1.98 vddl_lu = 1.08

.options method=gear reltol=1e-4
.control
save v(in) v(out) v(out_b) v(level) v(levell)
tran 0.1n 5u

* each output edge, from IN at VDDL/2 until the output is within 50 mV of its rail
let half_in = v(levell)[0]/2
let high = v(level)[0] - 0.05
meas tran out_rise trig v(in) val=$&half_in rise=1 targ v(out) val=$&high rise=1
meas tran outb_fall trig v(in) val=$&half_in rise=1 targ v(out_b) val=0.05 fall=1
meas tran out_fall trig v(in) val=$&half_in fall=1 targ v(out) val=0.05 fall=1
meas tran outb_rise trig v(in) val=$&half_in fall=1 targ v(out_b) val=$&high rise=1
let settle = vecmax(out_rise) + 0
if outb_fall > settle
  let settle = outb_fall
end
if out_fall > settle
  let settle = out_fall
end
if outb_rise > settle
  let settle = outb_rise
end
let settle_ns = settle * 1e9

* levels held between edges
meas tran out_high find v(out) at=2.9u
meas tran outb_low find v(out_b) at=2.9u
meas tran out_low find v(out) at=4.9u
meas tran outb_high find v(out_b) at=4.9u
let level_err_mv = 1000 * max(max(v(level)[0] - out_high, v(level)[0] - outb_high), max(out_low, outb_low))
echo "settle_ns = $&settle_ns"
echo "level_err_mv = $&level_err_mv"
.endc
.end
