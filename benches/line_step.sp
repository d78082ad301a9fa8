brace-rail line step, VIN 100 mV in 10 ns and back, 0.1 and 5 mA, resistor and current-sink loads
.include spice/brace_rail.spice
.include benches/lib/regulator_bench.spice
.include benches/lib/pins_idle.spice
.options method=gear reltol=1e-4

* VIN steps up from 1.62 and 1.8 V and down from 1.98 V, so it stays inside its range
.param vline={vdd > 1.9 ? -0.1 : 0.1} tline=6u tline_back=12u

xdut VIN 0 VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT brace_rail

.control
* a max or find outside the run reads 0 V, so every measure must read above 0.5 V
* or its case counts as a 1 V excursion
let excursion = unitvec(4)

* 5 mA, resistor
alterparam rload=240
alterparam isink=0
reset
tran 1n 18u 0 5n
meas tran before_5ma_res find v(vout) at=5.99u
meas tran high_5ma_res max v(vout) from=6u to=12u
meas tran low_5ma_res min v(vout) from=6u to=12u
meas tran back_5ma_res find v(vout) at=11.99u
meas tran high_back_5ma_res max v(vout) from=12u to=18u
meas tran low_back_5ma_res min v(vout) from=12u to=18u
let ran_5ma_res = (before_5ma_res gt 0.5) * (high_5ma_res gt 0.5) * (low_5ma_res gt 0.5) * (back_5ma_res gt 0.5) * (high_back_5ma_res gt 0.5) * (low_back_5ma_res gt 0.5)
let step_5ma_res = max(max(abs(high_5ma_res - before_5ma_res), abs(low_5ma_res - before_5ma_res)), max(abs(high_back_5ma_res - back_5ma_res), abs(low_back_5ma_res - back_5ma_res)))
let excursion[0] = ran_5ma_res * step_5ma_res + (1 - ran_5ma_res)

* 5 mA, current sink
alterparam rload=1G
alterparam isink=5m
reset
tran 1n 18u 0 5n
meas tran before_5ma_sink find v(vout) at=5.99u
meas tran high_5ma_sink max v(vout) from=6u to=12u
meas tran low_5ma_sink min v(vout) from=6u to=12u
meas tran back_5ma_sink find v(vout) at=11.99u
meas tran high_back_5ma_sink max v(vout) from=12u to=18u
meas tran low_back_5ma_sink min v(vout) from=12u to=18u
let ran_5ma_sink = (before_5ma_sink gt 0.5) * (high_5ma_sink gt 0.5) * (low_5ma_sink gt 0.5) * (back_5ma_sink gt 0.5) * (high_back_5ma_sink gt 0.5) * (low_back_5ma_sink gt 0.5)
let step_5ma_sink = max(max(abs(high_5ma_sink - before_5ma_sink), abs(low_5ma_sink - before_5ma_sink)), max(abs(high_back_5ma_sink - back_5ma_sink), abs(low_back_5ma_sink - back_5ma_sink)))
let excursion[1] = ran_5ma_sink * step_5ma_sink + (1 - ran_5ma_sink)

* 0.1 mA, resistor
alterparam rload=12k
alterparam isink=0
reset
tran 1n 18u 0 5n
meas tran before_0p1ma_res find v(vout) at=5.99u
meas tran high_0p1ma_res max v(vout) from=6u to=12u
meas tran low_0p1ma_res min v(vout) from=6u to=12u
meas tran back_0p1ma_res find v(vout) at=11.99u
meas tran high_back_0p1ma_res max v(vout) from=12u to=18u
meas tran low_back_0p1ma_res min v(vout) from=12u to=18u
let ran_0p1ma_res = (before_0p1ma_res gt 0.5) * (high_0p1ma_res gt 0.5) * (low_0p1ma_res gt 0.5) * (back_0p1ma_res gt 0.5) * (high_back_0p1ma_res gt 0.5) * (low_back_0p1ma_res gt 0.5)
let step_0p1ma_res = max(max(abs(high_0p1ma_res - before_0p1ma_res), abs(low_0p1ma_res - before_0p1ma_res)), max(abs(high_back_0p1ma_res - back_0p1ma_res), abs(low_back_0p1ma_res - back_0p1ma_res)))
let excursion[2] = ran_0p1ma_res * step_0p1ma_res + (1 - ran_0p1ma_res)

* 0.1 mA, current sink
alterparam rload=1G
alterparam isink=0.1m
reset
tran 1n 18u 0 5n
meas tran before_0p1ma_sink find v(vout) at=5.99u
meas tran high_0p1ma_sink max v(vout) from=6u to=12u
meas tran low_0p1ma_sink min v(vout) from=6u to=12u
meas tran back_0p1ma_sink find v(vout) at=11.99u
meas tran high_back_0p1ma_sink max v(vout) from=12u to=18u
meas tran low_back_0p1ma_sink min v(vout) from=12u to=18u
let ran_0p1ma_sink = (before_0p1ma_sink gt 0.5) * (high_0p1ma_sink gt 0.5) * (low_0p1ma_sink gt 0.5) * (back_0p1ma_sink gt 0.5) * (high_back_0p1ma_sink gt 0.5) * (low_back_0p1ma_sink gt 0.5)
let step_0p1ma_sink = max(max(abs(high_0p1ma_sink - before_0p1ma_sink), abs(low_0p1ma_sink - before_0p1ma_sink)), max(abs(high_back_0p1ma_sink - back_0p1ma_sink), abs(low_back_0p1ma_sink - back_0p1ma_sink)))
let excursion[3] = ran_0p1ma_sink * step_0p1ma_sink + (1 - ran_0p1ma_sink)

let vout_excursion_5ma_mv = 1e3 * max(excursion[0], excursion[1])
let vout_excursion_0p1ma_mv = 1e3 * max(excursion[2], excursion[3])
let vout_excursion_mv = 1e3 * vecmax(excursion)
print vout_excursion_5ma_mv vout_excursion_0p1ma_mv vout_excursion_mv
.endc
.end
