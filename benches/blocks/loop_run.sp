regulation loop in run mode: operating point, loop gain, PSRR, quiescent current and load step
.options method=gear reltol=1e-4

* supply, reference and bias
Vsrc vsrc 0 dc {vdd} ac 0
Rsrc vsrc vin 1
Vref vref 0 0.4
Rref vref inp 10k
Ibias ibias 0 10u
Rbias ibias 0 10Meg
Vddl vddl 0 {vddl}

* run mode, code 10000
Vtrimh trimh 0 0
Vtrimhb trimh_b 0 {vdd}
Veq eq 0 0
Vc4 code4 0 {vddl}
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0

* loop
Xbias vin 0 ibias isns pb nb nt ldo_bias
Xcore vin 0 vddl inp inn gate n1 na pb nb nt code4 code3 code2 code1 code0 eq trimh trimh_b sx ldo_core
Xpass vin gate vout isns trimh_b sx ldo_pass
Xdiv vout fb 0 ldo_divider
Xcout vout 0 ldo_cout

* load: resistor for the static current, sink for the step
Rload vout 0 240
Istep vout 0 dc 0 pwl(0 0 20u 0 21u 4.5m)

* Tian probe at FB, INN is the loop input
Vprobe inn fb dc 0 ac 0
Iprobe 0 fb dc 0 ac 0

.control
set noaskquit

* 5 mA
alter rload 240
op
let iload = v(vout) / 240
if abs(v(vout) - 1.2) > 0.03 or abs(iload - 5m) > 0.1m
  echo "loop_run: VOUT or load out of range at 5 mA, nothing printed"
  quit 1
end
let vout_v = v(vout)
let gm1_5ma_us = @n.xcore.xmin.nsg13_hv_pmos[gm] * 1e6
let n1_minus_na_mv = (v(n1) - v(na)) * 1e3
echo "vout_v = $&vout_v"
echo "gm1_5ma_us = $&gm1_5ma_us"
echo "n1_minus_na_5ma_mv = $&n1_minus_na_mv"

alter @vprobe[acmag] = 1
ac dec 20 1 1G
let tv = -v(fb) / v(inn)
set vplot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1G
let il = -i(vprobe)
let ti = (1 - il) / il
let tv = {$vplot}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac loop_gain_5ma_db find tdb at=10
meas ac crossover_5ma_hz when tdb=0
meas ac phase_5ma find tph when tdb=0
let pm_5ma_deg = 180 + phase_5ma - 360 * (phase_5ma gt 0)
echo "pm_5ma_deg = $&pm_5ma_deg"

alter @iprobe[acmag] = 0
alter @vsrc[acmag] = 1
ac dec 20 1k 100Meg
let psrr = db(v(vin) / v(vout))
meas ac psrr_10k_5ma_db find psrr at=10k
meas ac psrr_100k_5ma_db find psrr at=100k
meas ac psrr_1m_5ma_db find psrr at=1Meg
meas ac psrr_min_5ma_db min psrr
alter @vsrc[acmag] = 0

* 0.1 mA
alter rload 12k
op
let iload = v(vout) / 12k
if abs(v(vout) - 1.2) > 0.03 or abs(iload - 0.1m) > 2u
  echo "loop_run: VOUT or load out of range at 0.1 mA, nothing printed"
  quit 1
end
let vout_0p1ma_v = v(vout)
let gm1_0p1ma_us = @n.xcore.xmin.nsg13_hv_pmos[gm] * 1e6
echo "vout_0p1ma_v = $&vout_0p1ma_v"
echo "gm1_0p1ma_us = $&gm1_0p1ma_us"

alter @vprobe[acmag] = 1
ac dec 20 1 1G
let tv = -v(fb) / v(inn)
set vplot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1G
let il = -i(vprobe)
let ti = (1 - il) / il
let tv = {$vplot}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac loop_gain_0p1ma_db find tdb at=10
meas ac crossover_0p1ma_hz when tdb=0
meas ac phase_0p1ma find tph when tdb=0
let pm_0p1ma_deg = 180 + phase_0p1ma - 360 * (phase_0p1ma gt 0)
echo "pm_0p1ma_deg = $&pm_0p1ma_deg"

alter @iprobe[acmag] = 0
alter @vsrc[acmag] = 1
ac dec 20 1k 100Meg
let psrr = db(v(vin) / v(vout))
meas ac psrr_10k_0p1ma_db find psrr at=10k
meas ac psrr_100k_0p1ma_db find psrr at=100k
meas ac psrr_1m_0p1ma_db find psrr at=1Meg
meas ac psrr_min_0p1ma_db min psrr
alter @vsrc[acmag] = 0

* quiescent current at 0.1 mA, from a transient
tran 10n 20u 0 10n
meas tran ivin_avg avg i(vsrc) from=10u to=19u
meas tran vout_avg avg v(vout) from=10u to=19u
let iq_ua = (-ivin_avg - vout_avg / 12k) * 1e6
echo "iq_ua = $&iq_ua"

* load step 0.5 to 5 mA with 1 us edges
alter rload 2.4k
tran 5n 40u 0 5n
meas tran vout_before find v(vout) at=19u
meas tran vout_low min v(vout) from=20u to=40u
let undershoot_mv = (vout_before - vout_low) * 1e3
echo "undershoot_mv = $&undershoot_mv"
.endc
.end
