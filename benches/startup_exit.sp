brace-rail restart after a trim search, at 0.1 and 5 mA on both base loads
.include spice/brace_rail.spice
.include benches/lib/regulator_bench.spice
.include benches/lib/controller.spice
.model sar_logic d_cosim simulation="$ROOT/build/cosim/trim_sar_cosim.so"
.param rload=12k clk_on=1
.options method=gear reltol=1e-4

xdut VIN 0 VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT brace_rail

.control
* Exit from a search: VIN settled, START at 1.2 us, run mode again through the soft start.
* The tester stops TRIM_CLK two cycles after DONE.
* trim exit, 0.1 mA on a resistor
alterparam rload=12k
alterparam isink=0
alterparam clk_on=1
alterparam clk_count=10
alterparam ramp0=1
alterparam tramp=1n
alterparam tstart=1.2u
reset
tran 20n 56u 7u
wrdata vout_exit_0p1ma_res.dat v(vout) i(vmeas)

* trim exit, 0.1 mA on a current sink
alterparam rload=1G
alterparam isink=0.1m
alterparam clk_on=1
alterparam clk_count=10
alterparam ramp0=1
alterparam tramp=1n
alterparam tstart=1.2u
reset
tran 20n 56u 7u
wrdata vout_exit_0p1ma_sink.dat v(vout) i(vmeas)

* trim exit, 5 mA on a resistor
alterparam rload=240
alterparam isink=0
alterparam clk_on=1
alterparam clk_count=10
alterparam ramp0=1
alterparam tramp=1n
alterparam tstart=1.2u
reset
tran 20n 56u 7u
wrdata vout_exit_5ma_res.dat v(vout) i(vmeas)

* trim exit, 5 mA on a current sink
alterparam rload=1G
alterparam isink=5m
alterparam clk_on=1
alterparam clk_count=10
alterparam ramp0=1
alterparam tramp=1n
alterparam tstart=1.2u
reset
tran 20n 56u 7u
wrdata vout_exit_5ma_sink.dat v(vout) i(vmeas)
.endc
.end
