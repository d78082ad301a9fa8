brace-rail start-up on a 10 us VIN ramp with VDDL 20 us late or absent, 0.1 and 5 mA current sinks
.include spice/brace_rail.spice
.include benches/lib/regulator_bench.spice
.param rload=1G ramp0=0 tramp=10u
.options method=gear reltol=1e-4

xdut VIN 0 VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT brace_rail

* pins of the logic on VDDL: TRIM low and the production code, which rise with VDDL
Btrim TRIMS 0 v=0
Rtrim TRIMS TRIM 1k
Bc4 C4S 0 v={pc4}*v(VDDL)
Bc3 C3S 0 v={pc3}*v(VDDL)
Bc2 C2S 0 v={pc2}*v(VDDL)
Bc1 C1S 0 v={pc1}*v(VDDL)
Bc0 C0S 0 v={pc0}*v(VDDL)
Rc4 C4S CODE4 1k
Rc3 C3S CODE3 1k
Rc2 C2S CODE2 1k
Rc1 C1S CODE1 1k
Rc0 C0S CODE0 1k
Cdout DOUT 0 5f

.control
* Every node starts discharged (uic), because with VIN at 0 V the soft-start chain and
* the OTA inputs hang between switches that are all off and the operating point fails.
* VDDL rises 20 us after the start of the VIN ramp
alterparam vddl0=0
alterparam vddl_end=1
alterparam tvddl=20u
alterparam isink=0.1m
reset
tran 20n 60u uic
wrdata vout_late_0p1ma_sink.dat v(vout) i(vmeas)
alterparam isink=5m
reset
tran 20n 60u uic
wrdata vout_late_5ma_sink.dat v(vout) i(vmeas)

* VDDL absent
alterparam vddl0=0
alterparam vddl_end=0
alterparam tvddl=1n
alterparam isink=0.1m
reset
tran 20n 60u uic
wrdata vout_absent_0p1ma_sink.dat v(vout) i(vmeas)
alterparam isink=5m
reset
tran 20n 60u uic
wrdata vout_absent_5ma_sink.dat v(vout) i(vmeas)
.endc
.end
