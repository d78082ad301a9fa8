trim_comp input offset from a slow differential ramp
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VLOW vlow 0 {vddl}
RLOW vlow vddl 1

VCLK clk_src 0 pulse(0 {vddl} 0.2u 5n 5n 495n 1u)
RCLK clk_src clk 50

* INP - INN is -16 mV at the first falling edge and rises 1 mV per cycle
VCM vcm 0 {vdd-0.3}
VDIFF inp_src vcm pwl(0 -8m 0.7u -8m 33.7u 8.5m)
EMIRROR inn_src vcm vcm inp_src 1
RINP inp_src inp 20k
RINN inn_src inn 20k

X1 vin vddl 0 inp inn clk eq dout trim_comp
CEQ eq 0 20f
CDOUT dout 0 5f

* supply level for the measure
VLEVELL levell 0 {vddl}

.options method=gear reltol=1e-4
.control
save v(dout) v(levell)
tran 0.5n 34u

* first decision that reads INP > INN, 20 ns after its falling edge
let half_in = v(levell)[0]/2
let first_high = -1
let k = 0
while k < 33
  let t_sample = 0.7225e-6 + k*1e-6
  meas tran dout_k find v(dout) at=$&t_sample
  if (dout_k > half_in) and (first_high < 0)
    let first_high = k
  end
  let k = k + 1
end
if first_high > 0
  let offset_mv = first_high - 16
  echo "comp_offset_mv = $&offset_mv"
else
  echo "comp_offset: no transition inside +-16 mV"
end
.endc
.end
