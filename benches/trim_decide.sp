trim decisions after a search step, N1 starting from the previous trial's side, through the equalizer, shifter and comparator, with VOUT held at 0 V and falling from 1.2 V
* Cc floats in trim mode. rshunt gives its plates a DC path; without it the operating point can
* fall back to a transient one, from which one step was decided wrong.
.options method=gear reltol=1e-4 rshunt=1e12
.param p4=1 p3=0 p2=0 p1=0 p0=0 n4=1 n3=0 n2=0 n1=0 n0=0 vos=0 rtrim=12k hold=0

* supply, logic rail, reference and bias
Vsup vsup 0 {vdd}
Rsup vsup vin 1
Vddl vddl 0 {vddl}
Vref vrefs 0 0.4
Vos inps vrefs {vos}
Rinp inps inp 10k
Rinn vrefs inn 10k
Ibias ibias 0 10u
Rbias ibias 0 10Meg

* trim mode through level_up
Vtrim trims 0 {vddl}
Rtrim trims trim 1k
Xlevel vin vddl 0 trim trimh trimh_b level_up

* one TRIM_CLK cycle: rising edge at 0.5 us, strobe on the falling edge at 1 us
Vclk clks 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u 1)
Rclk clks clk 50

* previous trial code, then the next one a few ns after the rising edge, as the controller sets it
Vc4 c4s 0 pwl(0 {p4*vddl} 0.504u {p4*vddl} 0.506u {n4*vddl})
Vc3 c3s 0 pwl(0 {p3*vddl} 0.504u {p3*vddl} 0.506u {n3*vddl})
Vc2 c2s 0 pwl(0 {p2*vddl} 0.504u {p2*vddl} 0.506u {n2*vddl})
Vc1 c1s 0 pwl(0 {p1*vddl} 0.504u {p1*vddl} 0.506u {n1*vddl})
Vc0 c0s 0 pwl(0 {p0*vddl} 0.504u {p0*vddl} 0.506u {n0*vddl})
Rc4 c4s code4 1k
Rc3 c3s code3 1k
Rc2 c2s code2 1k
Rc1 c1s code1 1k
Rc0 c0s code0 1k

* amplifier with its bias, parked pass device and read-out
Xbias vin 0 ibias isns pb nb nt ldo_bias
Xcore vin 0 vddl inp inn gate n1 na pb nb nt code4 code3 code2 code1 code0 eq trimh trimh_b sx ldo_core
Xpass vin gate vout isns trimh_b sx ldo_pass
Xdiv vout fb 0 ldo_divider
Xcout vout 0 ldo_cout
Rload vout 0 {rtrim}

* With hold=1 VOUT is held at 1.2 V in the operating point and let go at the start of the
* run, so it decays through the load as it does after the gate is parked.
Bhold vout 0 i={hold}*(v(vout)-1.2)*(time<=0 ? 1 : 0)
Xshift vin 0 n1 na shp shn nb trimh trim_lshift
Xcomp vin vddl 0 shp shn clk eq dout trim_comp
Cdout dout 0 5f

* wire estimates between blocks
Cwgate gate 0 60f
Cwn1 n1 0 10f
Cwna na 0 10f
Cwshp shp 0 10f
Cwshn shn 0 10f
Cwtrimh trimh 0 40f
Cwtrimb trimh_b 0 40f
Cweq eq 0 15f

.control
set noaskquit
save v(n1) v(na) v(dout) v(vddl) v(vout)

* steps: previous trial, next trial, residual above the balance, VOUT (0 held at 0 V,
* 1 falling through the divider alone, 2 falling through the 12 kOhm load)
compose previous values 16 16 16 16 18 18 18 18 18 18
compose next values 8 24 8 24 17 19 17 19 17 19
compose above values 1 0 0 1 1 0 1 0 1 0
compose falling values 0 0 0 0 0 0 1 1 2 2
set wrong = 0
set opposite = 0
set worst = 1
set k = 0
while $k lt length(next)

  * VOUT held or falling
  let decay = falling[$k]
  let hold_on = decay gt 0
  let load = 12e3 + (decay eq 1) * 1e12
  alterparam hold = $&hold_on
  alterparam rtrim = $&load

  * balance of the next trial at DC
  let code = next[$k]
  let b4 = code ge 16
  let b3 = (code - 16 * b4) ge 8
  let b2 = (code - 16 * b4 - 8 * b3) ge 4
  let b1 = (code - 16 * b4 - 8 * b3 - 4 * b2) ge 2
  let b0 = code - 16 * b4 - 8 * b3 - 4 * b2 - 2 * b1
  alterparam n4 = $&b4
  alterparam n3 = $&b3
  alterparam n2 = $&b2
  alterparam n1 = $&b1
  alterparam n0 = $&b0
  alterparam p4 = $&b4
  alterparam p3 = $&b3
  alterparam p2 = $&b2
  alterparam p1 = $&b1
  alterparam p0 = $&b0
  reset
  dc vos -30m 30m 0.25m
  let diff = v(n1) - v(na)
  meas dc balance when diff=0

  * planted offset 0.3 mV from the balance, checked at DC
  let sign = 2 * above[$k] - 1
  set right = "$&sign"
  let offset = balance + 0.3m * sign
  alterparam vos = $&offset
  reset
  op
  let dc_wrong = (2 * (v(n1) gt v(na)) - 1) ne $right
  set dc_wrong = "$&dc_wrong"

  * previous trial, then the step, the equalizer and the strobe
  let code = previous[$k]
  let b4 = code ge 16
  let b3 = (code - 16 * b4) ge 8
  let b2 = (code - 16 * b4 - 8 * b3) ge 4
  let b1 = (code - 16 * b4 - 8 * b3 - 4 * b2) ge 2
  let b0 = code - 16 * b4 - 8 * b3 - 4 * b2 - 2 * b1
  alterparam p4 = $&b4
  alterparam p3 = $&b3
  alterparam p2 = $&b2
  alterparam p1 = $&b1
  alterparam p0 = $&b0
  reset
  tran 2n 1.45u 0 5n
  let diff = v(n1) - v(na)
  meas tran start find diff at=0.49u
  meas tran strobe find diff at=1.0u
  meas tran decision find v(dout) at=1.45u
  meas tran vout_strobe find v(vout) at=1.0u
  let taken = 2 * (decision gt v(vddl)[0] / 2) - 1
  let count = $wrong + ((taken ne $right) or $dc_wrong)
  set wrong = "$&count"
  let count = $opposite + (start * $right lt 0)
  set opposite = "$&count"
  let margin = strobe * $right
  let least = $worst
  if margin lt least
    let least = margin
  end
  set worst = "$&least"
  let from_code = previous[$k]
  let to_code = next[$k]
  let start_mv = start * 1e3
  let strobe_mv = strobe * 1e3
  echo "step $&from_code to $&to_code, VOUT $&vout_strobe V at the strobe, right $right: N1-NA $&start_mv mV before, $&strobe_mv mV at the strobe, decision $&taken"
  let count = $k + 1
  set k = "$&count"
end

let strobe_margin_mv = $worst * 1e3
echo "wrong_decisions = $wrong"
echo "strobe_margin_mv = $&strobe_margin_mv"
echo "from_opposite_side = $opposite"
.endc
.end
