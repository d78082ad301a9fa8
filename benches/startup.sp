brace-rail start-up from a 10 us VIN ramp, and again after an outage of VIN, at 0.1 and 5 mA on both base loads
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
* every node discharged at t = 0, as at the first power-up of a die.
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

* The outage starts from the regulator running at its corner, with the controller reset
* and PCODE on the DAC from 0.2 us. VIN falls to 0 V in 1 us at 10 us, stays there for
* 15 us and comes back on the 10 us ramp, while VREF, VDDL and IBIAS stay. The data
* start at 5 us, after the step from the operating point's code.
* VIN outage, 0.1 mA on a resistor
alterparam rload=12k
alterparam isink=0
alterparam clk_on=0
alterparam ramp0=1
alterparam tramp=1n
alterparam tstart=1
alterparam outage=1
alterparam tline=10u
alterparam tline_edge=1u
alterparam tline_back=26u
alterparam tline_edge_back=10u
reset
tran 20n 70u 5u
wrdata vout_outage_0p1ma_res.dat v(vout) i(vmeas)

* VIN outage, 0.1 mA on a current sink
alterparam rload=1G
alterparam isink=0.1m
alterparam clk_on=0
alterparam ramp0=1
alterparam tramp=1n
alterparam tstart=1
alterparam outage=1
alterparam tline=10u
alterparam tline_edge=1u
alterparam tline_back=26u
alterparam tline_edge_back=10u
reset
tran 20n 70u 5u
wrdata vout_outage_0p1ma_sink.dat v(vout) i(vmeas)

* VIN outage, 5 mA on a resistor
alterparam rload=240
alterparam isink=0
alterparam clk_on=0
alterparam ramp0=1
alterparam tramp=1n
alterparam tstart=1
alterparam outage=1
alterparam tline=10u
alterparam tline_edge=1u
alterparam tline_back=26u
alterparam tline_edge_back=10u
reset
tran 20n 70u 5u
wrdata vout_outage_5ma_res.dat v(vout) i(vmeas)

* VIN outage, 5 mA on a current sink
alterparam rload=1G
alterparam isink=5m
alterparam clk_on=0
alterparam ramp0=1
alterparam tramp=1n
alterparam tstart=1
alterparam outage=1
alterparam tline=10u
alterparam tline_edge=1u
alterparam tline_back=26u
alterparam tline_edge_back=10u
reset
tran 20n 70u 5u
wrdata vout_outage_5ma_sink.dat v(vout) i(vmeas)
.endc
.end
