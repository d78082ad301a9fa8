ldo_inmux static offsets and switch resistance

Vin vin_src 0 {vdd}
Rin vin_src vin 1
Vref vref_src 0 0.4
Rref vref_src vref 10k
Vout vout 0 1.2
Xdiv vout fb 0 ldo_divider

* run mode
Vtrimh trimh 0 0
Vtrimhb trimh_b 0 {vdd}
Xmux vref fb inp inn trimh trimh_b vin 0 ldo_inmux
* OTA input gates, worst-case estimate
Cinp inp 0 400f
Cinn inn 0 400f

* trim mode copy
Vtrimh2 trimh2 0 {vdd}
Vtrimhb2 trimh_b2 0 0
Rref2 vref_src vref2 10k
Xdiv2 vout fb2 0 ldo_divider
Xmux2 vref2 fb2 inp2 inn2 trimh2 trimh_b2 vin 0 ldo_inmux

* FB switch: on-resistance with 1 uA drawn from INN, and the load it puts on FB
Vfb3 fb3 0 dc 0.4 ac 1
Xmux3 vref fb3 inp3 inn3 trimh trimh_b vin 0 ldo_inmux
Itest inn3 0 1u

.control
op
let run_inp_offset_uv = (v(inp) - v(vref_src))*1e6
let run_inp_port_uv = (v(inp) - v(vref))*1e6
let run_inn_offset_uv = (v(inn) - v(fb))*1e6
let trim_inp_offset_uv = (v(inp2) - v(vref_src))*1e6
let trim_inn_offset_uv = (v(inn2) - v(vref_src))*1e6
let ron_fb_kohm = (v(fb3) - v(inn3))*1e-3/1e-6
echo "run_inp_offset_uv = $&run_inp_offset_uv"
echo "run_inp_port_uv = $&run_inp_port_uv"
echo "run_inn_offset_uv = $&run_inn_offset_uv"
echo "trim_inp_offset_uv = $&trim_inp_offset_uv"
echo "trim_inn_offset_uv = $&trim_inn_offset_uv"
echo "ron_fb_kohm = $&ron_fb_kohm"

ac lin 1 1Meg 1Meg
let cfb_ff = -imag(i(Vfb3))/(2*pi*1e6)*1e15
echo "cfb_ff = $&cfb_ff"
.endc
.end
