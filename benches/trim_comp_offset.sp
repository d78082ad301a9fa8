trim_comp input offset from a slow differential ramp, 2 mV a decision
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VLOW vlow 0 {vddl}
RLOW vlow vddl 1

VCLK clk_src 0 pulse(0 {vddl} 0.2u 5n 5n 495n 1u)
RCLK clk_src clk 50

* INP - INN is -32 mV at the first falling edge and rises 2 mV per cycle. The first decision
* can read the latch's power-up state, so the search starts at the second, at -30 mV.
VCM vcm 0 {vdd-0.3}
VDIFF inp_src vcm pwl(0 -16m 0.7u -16m 31.7u 15m)
EMIRROR inn_src vcm vcm inp_src 1
* the shifter's output resistance
RINP inp_src inp 130k
RINN inn_src inn 130k

X1 vin vddl 0 inp inn clk eq dout trim_comp
* next stages: the equalizer gate and its route in ldo_core, one standard-cell input and its route
CEQ eq 0 40f
CDOUT dout 0 15f

* supply level for the measure
VLEVELL levell 0 {vddl}

.options method=gear reltol=1e-4
.control
save v(dout) v(levell)
tran 0.5n 32u 0 5n

* first decision that reads INP > INN, 22.5 ns after its falling edge
let half_in = v(levell)[0]/2
let first_high = -1
let k = 1
while k < 32
  let t_sample = 0.7225e-6 + k*1e-6
  meas tran dout_k find v(dout) at=$&t_sample
  if (dout_k > half_in) and (first_high < 0)
    let first_high = k
  end
  let k = k + 1
end

* the offset is taken halfway between the last low and the first high decision
if first_high > 1
  let offset_mv = 2*first_high - 33
  echo "offset_mv = $&offset_mv"
else
  echo "trim_comp_offset: no transition inside +-30 mV"
end
.endc
.end
