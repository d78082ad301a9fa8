trim_comp decisions at +-1 mV, EQ pulse, DOUT timing and supply current
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VLOW vlow 0 {vddl}
RLOW vlow vddl 1

* TRIM_CLK, ten cycles, then stopped low
VCLK clk_src 0 pulse(0 {vddl} 0.2u 5n 5n 495n 1u 10)
RCLK clk_src clk 50

* shifter outputs, 0.3 V below VIN, 20 kOhm each
* decisions 0 to 9 see + - + - + + + - - - (1 mV), changed while CLK is high
VCM vcm 0 {vdd-0.3}
VDIFF inp_src vcm pwl(0u 0.5m 1.2u 0.5m 1.21u -0.5m 2.2u -0.5m 2.21u 0.5m 3.2u 0.5m 3.21u -0.5m 4.2u -0.5m 4.21u 0.5m 5.2u 0.5m 5.21u 0.5m 6.2u 0.5m 6.21u 0.5m 7.2u 0.5m 7.21u -0.5m 8.2u -0.5m 8.21u -0.5m 9.2u -0.5m 9.21u -0.5m 10.2u -0.5m)
EMIRROR inn_src vcm vcm inp_src 1
RINP inp_src inp 20k
RINN inn_src inn 20k

X1 vin vddl 0 inp inn clk eq dout trim_comp
CEQ eq 0 20f
CDOUT dout 0 5f

* supply levels for the measures
VLEVEL level 0 {vdd}
VLEVELL levell 0 {vddl}

.options method=gear reltol=1e-4
.control
save v(clk) v(eq) v(dout) v(x1.op) v(x1.on) v(level) v(levell) i(VSUP) i(VLOW)
tran 0.2n 14u

let half_in = v(levell)[0]/2
let half_out = v(level)[0]/2
let separation = abs(v(x1.op) - v(x1.on))
let expected = vector(10)
compose expected values 1 0 1 0 1 1 1 0 0 0

* per decision, from the CLK falling edge
let correct_20ns = 0
let correct_held = 0
let resolve_max = 0
let dout_delay_max = 0
let k = 0
while k < 10
  let t_fall = 0.7025e-6 + k*1e-6
  let t_valid = t_fall + 20e-9
  let t_hold = t_fall + 495e-9
  let fall_index = k + 1
  meas tran t_sep when separation=$&half_out td=$&t_fall
  meas tran dout_valid find v(dout) at=$&t_valid
  meas tran dout_held find v(dout) at=$&t_hold
  let resolve = t_sep - t_fall
  if resolve > resolve_max
    let resolve_max = resolve
  end
  if (dout_valid > half_in) eq expected[k]
    let correct_20ns = correct_20ns + 1
  end
  if (dout_held > half_in) eq expected[k]
    let correct_held = correct_held + 1
  end
  if k > 0
    if expected[k] ne expected[k - 1]
      meas tran t_dout when v(dout)=$&half_in td=$&t_fall
      let dout_delay = t_dout - t_fall
      if dout_delay > dout_delay_max
        let dout_delay_max = dout_delay
      end
    end
  end
  let k = k + 1
end
let resolve_max_ns = resolve_max*1e9
let dout_delay_max_ns = dout_delay_max*1e9
echo "comp_correct_at_20ns = $&correct_20ns"
echo "comp_correct_held = $&correct_held"
echo "comp_resolve_max_ns = $&resolve_max_ns"
echo "comp_dout_delay_max_ns = $&dout_delay_max_ns"

* EQ pulse after each CLK rising edge
let eq_width_min = 1
let eq_width_max = 0
let eq_delay_max = 0
let k = 0
while k < 10
  let t_rise = 0.2025e-6 + k*1e-6
  meas tran t_eq_on when v(eq)=$&half_out rise=1 td=$&t_rise
  meas tran t_eq_off when v(eq)=$&half_out fall=1 td=$&t_rise
  let width = t_eq_off - t_eq_on
  let eq_delay = t_eq_on - t_rise
  if width < eq_width_min
    let eq_width_min = width
  end
  if width > eq_width_max
    let eq_width_max = width
  end
  if eq_delay > eq_delay_max
    let eq_delay_max = eq_delay
  end
  let k = k + 1
end
let eq_width_min_ns = eq_width_min*1e9
let eq_width_max_ns = eq_width_max*1e9
let eq_delay_max_ns = eq_delay_max*1e9
echo "comp_eq_width_min_ns = $&eq_width_min_ns"
echo "comp_eq_width_max_ns = $&eq_width_max_ns"
echo "comp_eq_delay_max_ns = $&eq_delay_max_ns"
meas tran eq_stopped max v(eq) from=11u to=14u
echo "comp_eq_stopped_max = $&eq_stopped"

* supply current, clock running and stopped
meas tran ivin_run avg i(VSUP) from=0.2u to=10.2u
meas tran ivddl_run avg i(VLOW) from=0.2u to=10.2u
meas tran ivin_stop avg i(VSUP) from=12u to=14u
meas tran ivddl_stop avg i(VLOW) from=12u to=14u
let ivin_run_ua = -ivin_run*1e6
let ivddl_run_ua = -ivddl_run*1e6
let istop_na = -(ivin_stop + ivddl_stop)*1e9
echo "comp_ivin_1mhz_ua = $&ivin_run_ua"
echo "comp_ivddl_1mhz_ua = $&ivddl_run_ua"
echo "comp_istopped_na = $&istop_na"
.endc
.end
