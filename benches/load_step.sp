brace-rail load steps with 1 us edges, up at 5 us and back down at 35 us, from 0.5 and from 0.1 mA, on a resistor and on a current-sink base load
.include spice/brace_rail.spice
.include benches/lib/regulator_bench.spice
.include benches/lib/pins_idle.spice
.param itop=5m ibase=0.5m
.options method=gear reltol=1e-4

xdut VIN 0 VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT brace_rail

* step from the base load to 5 mA and back
Irel VOUT 0 pwl(0 0 5u 0 6u {itop-ibase} 35u {itop-ibase} 36u 0)

.control
save v(vout)

* 0.5 mA base on a resistor
alterparam ibase=0.5m
alterparam rload=2.4k
alterparam isink=0
reset
tran 20n 65u 2u
wrdata vout_step_0p5ma_res.dat v(vout)

* 0.5 mA base on a current sink
alterparam rload=1G
alterparam isink=0.5m
reset
tran 20n 65u 2u
wrdata vout_step_0p5ma_sink.dat v(vout)

* 0.1 mA base on a resistor
alterparam ibase=0.1m
alterparam rload=12k
alterparam isink=0
reset
tran 20n 65u 2u
wrdata vout_step_0p1ma_res.dat v(vout)

* 0.1 mA base on a current sink
alterparam rload=1G
alterparam isink=0.1m
reset
tran 20n 65u 2u
wrdata vout_step_0p1ma_sink.dat v(vout)
.endc
.end
