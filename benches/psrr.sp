brace-rail supply rejection, VIN driven through 1 ohm, 0.1 and 5 mA
.include spice/brace_rail.spice
.include benches/lib/regulator_bench.spice
.include benches/lib/pins_idle.spice
.param vin_ac=1
.options method=gear reltol=1e-4

xdut VIN 0 VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT brace_rail

.control
* 5 mA
alterparam rload=240
reset
op
wrdata op_5ma.dat v(vout) i(vmeas)
ac dec 20 100 100Meg
wrdata psrr_5ma.dat v(vin) v(vout)

* 0.1 mA
alterparam rload=12k
reset
op
wrdata op_0p1ma.dat v(vout) i(vmeas)
ac dec 20 100 100Meg
wrdata psrr_0p1ma.dat v(vin) v(vout)
.endc
.end
