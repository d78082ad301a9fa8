brace-rail run mode at 5 mA with TRIM_CLK still running
.include spice/brace_rail.spice
.include benches/lib/regulator_bench.spice
.include benches/lib/pins_idle.spice
.param rload=240 clk_on=1
.options method=gear reltol=1e-4

xdut VIN 0 VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT brace_rail

.control
tran 10n 30u 20u
wrdata vout_ripple.dat v(vout) i(vmeas)
.endc
.end
