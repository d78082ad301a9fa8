brace-rail output noise at 0.1 and 5 mA on the current-sink load, reference ideal behind its 10 kOhm
.include spice/brace_rail.spice
.include benches/lib/regulator_bench.spice
.include benches/lib/pins_idle.spice
.options method=gear reltol=1e-4

xdut VIN 0 VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT brace_rail

.control
set filetype=binary

* the PLL and CDR draw a nearly constant current, so only the sink loads VOUT
alterparam rload=1G
alterparam isink=5m
reset
op
wrdata op_5ma.dat v(vout) i(vmeas)
* one summary point a sweep keeps every device's share in the noise1 plot
noise v(vout) vsup dec 20 10 10Meg 1
setplot noise1
write noise_5ma.raw

alterparam isink=0.1m
reset
op
wrdata op_0p1ma.dat v(vout) i(vmeas)
noise v(vout) vsup dec 20 10 10Meg 1
setplot noise3
write noise_0p1ma.raw
.endc
.end
