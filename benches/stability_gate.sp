brace-rail loop gain at the pass device's gate by Tian's method, 0.1 and 5 mA, resistor and current-sink loads
.include spice/brace_rail.spice
.include benches/lib/regulator_bench.spice
.include benches/lib/pins_idle.spice
.param vt_ac=1 it_ac=0
.options method=gear reltol=1e-4

xdut VIN 0 VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT FB FB GATEC GATE brace_rail_loop

* probe at the break: Vt in series from the core's gate drive to the pass device's
* gate, It into the pass device's side
Vt  GATE GATEC dc 0 ac {vt_ac}
It  0    GATE  dc 0 ac {it_ac}

.control
* 5 mA, resistor
alterparam rload=240
alterparam isink=0
alterparam vt_ac=1
alterparam it_ac=0
reset
op
wrdata op_5ma_res.dat v(vout) i(vmeas)
ac dec 20 10 1G
wrdata tianv_5ma_res.dat v(gatec) v(gate)
alterparam vt_ac=0
alterparam it_ac=1
reset
ac dec 20 10 1G
wrdata tiani_5ma_res.dat i(vt)

* 5 mA, current sink
alterparam rload=1G
alterparam isink=5m
alterparam vt_ac=1
alterparam it_ac=0
reset
op
wrdata op_5ma_sink.dat v(vout) i(vmeas)
ac dec 20 10 1G
wrdata tianv_5ma_sink.dat v(gatec) v(gate)
alterparam vt_ac=0
alterparam it_ac=1
reset
ac dec 20 10 1G
wrdata tiani_5ma_sink.dat i(vt)

* 0.1 mA, resistor
alterparam rload=12k
alterparam isink=0
alterparam vt_ac=1
alterparam it_ac=0
reset
op
wrdata op_0p1ma_res.dat v(vout) i(vmeas)
ac dec 20 10 1G
wrdata tianv_0p1ma_res.dat v(gatec) v(gate)
alterparam vt_ac=0
alterparam it_ac=1
reset
ac dec 20 10 1G
wrdata tiani_0p1ma_res.dat i(vt)

* 0.1 mA, current sink
alterparam rload=1G
alterparam isink=0.1m
alterparam vt_ac=1
alterparam it_ac=0
reset
op
wrdata op_0p1ma_sink.dat v(vout) i(vmeas)
ac dec 20 10 1G
wrdata tianv_0p1ma_sink.dat v(gatec) v(gate)
alterparam vt_ac=0
alterparam it_ac=1
reset
ac dec 20 10 1G
wrdata tiani_0p1ma_sink.dat i(vt)
.endc
.end
