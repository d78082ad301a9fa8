brace-rail load step from 0.5 to 5 mA with 1 us edges, on a resistor and on a current-sink base load
.include spice/brace_rail.spice
.include benches/lib/regulator_bench.spice
.include benches/lib/pins_idle.spice
.param istep=4.5m tstep=20u
.options method=gear reltol=1e-4

xdut VIN 0 VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT brace_rail

.control
* 0.5 mA base on a resistor
alterparam rload=2.4k
alterparam isink=0
reset
tran 5n 40u 15u
wrdata vout_step_res.dat v(vout)

* 0.5 mA base on a current sink
alterparam rload=1G
alterparam isink=0.5m
reset
tran 5n 40u 15u
wrdata vout_step_sink.dat v(vout)
.endc
.end
