brace-rail supply rejection, VIN driven through 1 ohm, 0.1 and 5 mA, resistor and current-sink loads
.include spice/brace_rail.spice
.include benches/lib/regulator_bench.spice
.include benches/lib/pins_idle.spice
.param vin_ac=1
.options method=gear reltol=1e-4

xdut VIN 0 VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT brace_rail

.control
* 5 mA, resistor
alterparam rload=240
alterparam isink=0
reset
op
wrdata op_5ma_res.dat v(vout) i(vmeas)
ac dec 20 10 100Meg
wrdata psrr_5ma_res.dat v(vin) v(vout)

* 5 mA, current sink
alterparam rload=1G
alterparam isink=5m
reset
op
wrdata op_5ma_sink.dat v(vout) i(vmeas)
ac dec 20 10 100Meg
wrdata psrr_5ma_sink.dat v(vin) v(vout)

* 0.1 mA, resistor
alterparam rload=12k
alterparam isink=0
reset
op
wrdata op_0p1ma_res.dat v(vout) i(vmeas)
ac dec 20 10 100Meg
wrdata psrr_0p1ma_res.dat v(vin) v(vout)

* 0.1 mA, current sink
alterparam rload=1G
alterparam isink=0.1m
reset
op
wrdata op_0p1ma_sink.dat v(vout) i(vmeas)
ac dec 20 10 100Meg
wrdata psrr_0p1ma_sink.dat v(vin) v(vout)
.endc
.end
