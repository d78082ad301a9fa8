ldo_inmux offset in both modes, the soft-start time constant and the lock-out thresholds
Vin vin 0 {vdd}
Vref vref_src 0 0.4
Vfb fb 0 0.401

* run mode: INP from VREF through the soft start, INN from FB
Rref1 vref_src vref1 10k
X1 vref1 fb inp1 inn1 0 vin vin 0 ldo_inmux

* trim mode: both inputs on VREF
Rref2 vref_src vref2 10k
X2 vref2 fb inp2 inn2 vin 0 vin 0 ldo_inmux

* trim to run at 1 us, with level_up's output resistance estimate
Rref3 vref_src vref3 10k
Vtrimh trimh_src 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Vtrimhb trimhb_src 0 pwl(0 0 1u 0 1.005u {vdd})
Rtrimh trimh_src trimh 2k
Rtrimhb trimhb_src trimh_b 2k
X3 vref3 fb inp3 inn3 trimh trimh_b vin 0 ldo_inmux

* run mode with VIN swept, TRIMH_B on VIN as level_up drives it. The operating point
* takes VIN at its corner value and the sweeps stop at 0.3 V, because at 0 V the
* inmux's nodes have no DC path.
Rref4 vref_src vref4 10k
Vsweep vsweep 0 {vdd}
X4 vref4 fb inp4 inn4 0 vsweep vsweep 0 ldo_inmux

* next stage: the OTA input gates
Cinp1 inp1 0 400f
Cinn1 inn1 0 400f
Cinp2 inp2 0 400f
Cinn2 inn2 0 400f
Cinp3 inp3 0 400f
Cinn3 inn3 0 400f
Cinp4 inp4 0 400f
Cinn4 inn4 0 400f

.options method=gear reltol=1e-6
.control
op
let run_inp = abs(v(inp1) - v(vref_src))
let run_inn = abs(v(inn1) - v(fb))
let trim_diff = abs(v(inp2) - v(inn2))
let offset_uv = 1e6 * max(max(run_inp, run_inn), trim_diff)
echo "offset_uv = $&offset_uv"

tran 5n 30u
meas tran t63 when v(inp3)=0.25285 rise=1 from=1.005u
let tau_us = (t63 - 1.005u)*1e6
echo "tau_us = $&tau_us"

* INP at half of VREF: the soft start let go on the way up, held empty on the way down
dc Vsweep 0.3 2 2m
meas dc rise when v(inp4)=0.2 rise=1
echo "uvlo_rise_v = $&rise"
dc Vsweep 2 0.3 -2m
meas dc fall when v(inp4)=0.2 fall=1
echo "uvlo_fall_v = $&fall"
.endc
.end
