brace-rail start-up: a 10 us VIN ramp, then the exit from a trim search
.include spice/brace_rail.spice
.include benches/lib/regulator_bench.spice
.include benches/lib/controller.spice
.model sar_logic d_cosim simulation="$ROOT/build/cosim/trim_sar_cosim.so"
.param rload=12k clk_on=1
.options method=gear reltol=1e-4

xdut VIN 0 VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT brace_rail

.control
* VIN ramp with VREF present from the start, controller idle and clock stopped
alterparam clk_on=0
alterparam ramp0=0
alterparam tramp=10u
alterparam tstart=1
reset
tran 20n 60u
wrdata vout_ramp.dat v(vout)

* VIN settled, a search from 20.2 us, then run mode again through the soft start
* the tester stops TRIM_CLK two cycles after DONE
alterparam clk_on=1
alterparam clk_count=30
alterparam ramp0=1
alterparam tramp=1n
alterparam tstart=20.2u
reset
tran 20n 75u 26u
wrdata vout_exit.dat v(vout)
.endc
.end
