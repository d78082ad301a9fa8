* brace-rail top level, hand-written

* The loop is closed at FB and at the gate here. Benches that break it (loop gain
* by Tian's method) instantiate brace_rail_loop, whose divider tap FBD and OTA-side
* FBI are separate ports, as are the core's gate drive GATEC and the pass device's
* gate GATE. Every loop crosses the gate, the local one through Cm and SX too.
.subckt brace_rail VIN VSS VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT
xloop VIN VSS VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT FB FB GATE GATE brace_rail_loop
.ends brace_rail

.subckt brace_rail_loop VIN VSS VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT FBD FBI GATEC GATE

* mode
xlevel VIN VDDL VSS TRIM TRIMH TRIMH_B level_up

* regulator
xbias  VIN VSS IBIAS ISNS PB NB NT ldo_bias
xinmux VREF FBI INP INN TRIMH TRIMH_B VIN VSS ldo_inmux
xcore  VIN VSS VDDL INP INN GATEC N1 NA PB NB NT CODE4 CODE3 CODE2 CODE1 CODE0 EQ TRIMH TRIMH_B SX ldo_core
xpass  VIN GATE VOUT ISNS TRIMH_B SX ldo_pass
xdiv   VOUT FBD VSS ldo_divider
xcout  VOUT VSS ldo_cout

* trim read-out
xshift VIN VSS N1 NA SHP SHN NB TRIMH trim_lshift
xcomp  VIN VDDL VSS SHP SHN TRIM_CLK EQ DOUT trim_comp

* wire estimates between blocks
cw_gate  GATE    VSS 60f
cw_isns  ISNS    VSS 20f
cw_sx    SX      VSS 20f
cw_n1    N1      VSS 10f
cw_na    NA      VSS 10f
cw_shp   SHP     VSS 10f
cw_shn   SHN     VSS 10f
cw_trimh TRIMH   VSS 40f
cw_trimb TRIMH_B VSS 40f
cw_eq    EQ      VSS 15f
.ends brace_rail_loop
