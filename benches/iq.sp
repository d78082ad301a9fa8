brace-rail ground current from a transient, run mode at 0.1 and 5 mA
.include spice/brace_rail.spice
.include benches/lib/regulator_bench.spice
.include benches/lib/pins_idle.spice
.options method=gear reltol=1e-4

* With TRIM_CLK parked low the comparator is left strobed with both inputs at VIN, and the
* operating point can land on its balanced, unstable state, which draws 23 to 56 uA through
* the latch. A real comparator leaves it within nanoseconds, so the run starts it resolved.
.ic v(xdut.xloop.xcomp.op)=0 v(xdut.xloop.xcomp.on)={vdd}

xdut VIN 0 VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT brace_rail

.control
alterparam rload=12k
reset
tran 20n 40u 20u
wrdata iq_0p1ma.dat v(vout) i(vsup) i(vmeas)

alterparam rload=240
reset
tran 20n 40u 20u
wrdata iq_5ma.dat v(vout) i(vsup) i(vmeas)
.endc
.end
