* Sources and loads around brace_rail, as the regulator benches see them

.param vin_ac=0 ramp0=1 tramp=1n rload=12k isink=0 istep=0 tstep=1 clk_on=0 clk_count=0
.param vline=0 tline=1 tline_back=2 tline_edge=10n tline_edge_back=10n outage=0
.param pc4=1 pc3=0 pc2=0 pc1=0 pc0=0
.param vddl0=1 vddl_end=1 tvddl=1n

* supply through 1 ohm, with its ac drive, start-up ramp and a line step of vline
* from tline to tline_back, with edges of tline_edge and tline_edge_back
* (outage=1 takes VIN to 0 V over the same span)
Vsup  VSUP 0 dc {vdd} ac {vin_ac} pwl(0 {vdd*ramp0} {tramp} {vdd} {tline} {vdd}
+ {tline+tline_edge} {(vdd+vline)*(1-outage)} {tline_back} {(vdd+vline)*(1-outage)}
+ {tline_back+tline_edge_back} {vdd})
Rsup  VSUP VIN 1
* VDDL starts at vddl0 and steps to vddl_end at tvddl, in 100 ns
Vddl  VDDL 0 dc {vddl*vddl0} pwl(0 {vddl*vddl0} {tvddl} {vddl*vddl0} {tvddl+100n} {vddl*vddl_end})

* reference, bias current and trim clock with their source impedances
Vref  VREFS 0 0.4
Rref  VREFS VREF 10k
Ibias IBIAS 0 10u
Rbias IBIAS 0 10Meg
* clk_count limits the number of clock pulses, 0 runs the clock for the whole run
Vclk  CLKS 0 pulse(0 {vddl*clk_on} 0.5u 5n 5n 495n 1u {clk_count})
Rclk  CLKS TRIM_CLK 50

* base load: a resistor of 1.2 V / I, or a current sink of I with the resistor at 1 GOhm
* The sink follows tanh(V/50 mV), so it lets go of VOUT near 0 V and the operating point
* and the ramps converge, and draws its full current at 1.2 V with no small-signal conductance.
Vmeas VOUT VLOAD 0
Rload VLOAD 0 {rload}
Bsink VLOAD 0 i={isink}*tanh(v(VLOAD)/50m)

* load step on top of the base load
Istep VOUT 0 pwl(0 0 {tstep} 0 {tstep+1u} {istep})
