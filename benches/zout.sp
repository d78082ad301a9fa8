brace-rail closed-loop output impedance against the output capacitor alone, 0.1 and 5 mA, resistor and current-sink loads
.include spice/brace_rail.spice
.include benches/lib/regulator_bench.spice
.include benches/lib/pins_idle.spice
.options method=gear reltol=1e-4

xdut VIN 0 VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT brace_rail
Izout 0 VOUT dc 0 ac 1

* a second drawn output capacitor, held at 1.2 V through 1 GOhm, with its own test current
xcref CREF 0 ldo_cout
Vcref CBIAS 0 1.2
Rcref CBIAS CREF 1G
Icref 0 CREF dc 0 ac 1

.control
* 5 mA, resistor
alterparam rload=240
alterparam isink=0
reset
op
wrdata op_5ma_res.dat v(vout) i(vmeas)
ac dec 40 100k 1G
wrdata zout_5ma_res.dat v(vout) v(cref)

* 5 mA, current sink
alterparam rload=1G
alterparam isink=5m
reset
op
wrdata op_5ma_sink.dat v(vout) i(vmeas)
ac dec 40 100k 1G
wrdata zout_5ma_sink.dat v(vout) v(cref)

* 0.1 mA, resistor
alterparam rload=12k
alterparam isink=0
reset
op
wrdata op_0p1ma_res.dat v(vout) i(vmeas)
ac dec 40 100k 1G
wrdata zout_0p1ma_res.dat v(vout) v(cref)

* 0.1 mA, current sink
alterparam rload=1G
alterparam isink=0.1m
reset
op
wrdata op_0p1ma_sink.dat v(vout) i(vmeas)
ac dec 40 100k 1G
wrdata zout_0p1ma_sink.dat v(vout) v(cref)
.endc
.end
