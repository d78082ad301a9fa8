brace-rail start-up from a 10 us VIN ramp, at 0.1 and 5 mA on both base loads
.include spice/brace_rail.spice
.include benches/lib/regulator_bench.spice
.include benches/lib/controller.spice
.model sar_logic d_cosim simulation="$ROOT/build/cosim/trim_sar_cosim.so"
.param rload=12k clk_on=1
.options method=gear reltol=1e-4

xdut VIN 0 VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT brace_rail

.control
* With VIN at 0 V most nodes hang between devices that are all off, and the operating
* point fails over to ngspice's transient fallback. The ramp therefore starts from uic:
* every node discharged at t = 0, as on a chip whose supply was off.
* VIN ramp, 0.1 mA on a resistor
alterparam rload=12k
alterparam isink=0
alterparam clk_on=0
alterparam ramp0=0
alterparam tramp=10u
alterparam tstart=1
reset
tran 20n 60u uic
wrdata vout_ramp_0p1ma_res.dat v(vout) i(vmeas)

* VIN ramp, 0.1 mA on a current sink
alterparam rload=1G
alterparam isink=0.1m
alterparam clk_on=0
alterparam ramp0=0
alterparam tramp=10u
alterparam tstart=1
reset
tran 20n 60u uic
wrdata vout_ramp_0p1ma_sink.dat v(vout) i(vmeas)

* VIN ramp, 5 mA on a resistor
alterparam rload=240
alterparam isink=0
alterparam clk_on=0
alterparam ramp0=0
alterparam tramp=10u
alterparam tstart=1
reset
tran 20n 60u uic
wrdata vout_ramp_5ma_res.dat v(vout) i(vmeas)

* VIN ramp, 5 mA on a current sink
alterparam rload=1G
alterparam isink=5m
alterparam clk_on=0
alterparam ramp0=0
alterparam tramp=10u
alterparam tstart=1
reset
tran 20n 60u uic
wrdata vout_ramp_5ma_sink.dat v(vout) i(vmeas)
.endc
.end
