ground current at 0.1 and 5 mA, split by block
.options method=gear reltol=1e-4 rshunt=1e12
.include spice/brace_rail.spice
.include benches/lib/regulator_bench.spice
.include benches/lib/pins_idle.spice

xdut VIN 0 VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT brace_rail

.control
* 0p1ma
alterparam rload=12k
reset
op
  let ground = (-i(vsup) - i(vmeas)) * 1e6
  let divider = v(vout) / 240k * 1e6
  let tail = @n.xdut.xloop.xcore.xmt1.nsg13_hv_pmos[ids] * 6e6
  let stage2 = @n.xdut.xloop.xcore.xml1.nsg13_hv_pmos[ids] * 8e6
  let bias = (@n.xdut.xloop.xbias.xmpi.nsg13_hv_pmos[ids] + @n.xdut.xloop.xbias.xmpnb.nsg13_hv_pmos[ids] + @n.xdut.xloop.xbias.xmpb.nsg13_hv_pmos[ids] + @n.xdut.xloop.xbias.xmpt.nsg13_hv_pmos[ids]) * 1e6
  let sense = @n.xdut.xloop.xpass.xms.nsg13_hv_pmos[ids] * 1e6
  let rest = ground - divider - tail - stage2 - bias - sense
let latch = (@n.xdut.xloop.xcomp.xm12.nsg13_hv_pmos[ids] + @n.xdut.xloop.xcomp.xm13.nsg13_hv_pmos[ids]) * 1e6
echo "ground_ua_0p1ma = $&ground"
echo "divider_ua_0p1ma = $&divider"
echo "tail_ua_0p1ma = $&tail"
echo "stage2_ua_0p1ma = $&stage2"
echo "bias_ua_0p1ma = $&bias"
echo "sense_ua_0p1ma = $&sense"
echo "comparator_latch_ua_0p1ma = $&latch"
echo "rest_ua_0p1ma = $&rest"

* 5ma
alterparam rload=240
reset
op
  let ground = (-i(vsup) - i(vmeas)) * 1e6
  let divider = v(vout) / 240k * 1e6
  let tail = @n.xdut.xloop.xcore.xmt1.nsg13_hv_pmos[ids] * 6e6
  let stage2 = @n.xdut.xloop.xcore.xml1.nsg13_hv_pmos[ids] * 8e6
  let bias = (@n.xdut.xloop.xbias.xmpi.nsg13_hv_pmos[ids] + @n.xdut.xloop.xbias.xmpnb.nsg13_hv_pmos[ids] + @n.xdut.xloop.xbias.xmpb.nsg13_hv_pmos[ids] + @n.xdut.xloop.xbias.xmpt.nsg13_hv_pmos[ids]) * 1e6
  let sense = @n.xdut.xloop.xpass.xms.nsg13_hv_pmos[ids] * 1e6
  let rest = ground - divider - tail - stage2 - bias - sense
let latch = (@n.xdut.xloop.xcomp.xm12.nsg13_hv_pmos[ids] + @n.xdut.xloop.xcomp.xm13.nsg13_hv_pmos[ids]) * 1e6
echo "ground_ua_5ma = $&ground"
echo "divider_ua_5ma = $&divider"
echo "tail_ua_5ma = $&tail"
echo "stage2_ua_5ma = $&stage2"
echo "bias_ua_5ma = $&bias"
echo "sense_ua_5ma = $&sense"
echo "comparator_latch_ua_5ma = $&latch"
echo "rest_ua_5ma = $&rest"
.endc
.end
