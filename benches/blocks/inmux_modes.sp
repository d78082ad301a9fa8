ldo_inmux soft-start ramp and trim-mode settling

Vin vin_src 0 {vdd}
Rin vin_src vin 1
Vref vref_src 0 0.4
Rref vref_src vref 10k
* VOUT held at 1.5 V, so INN has 100 mV to travel when trim is entered
Vout vout 0 1.5
Xdiv vout fb 0 ldo_divider

* trim, run from 1 us, trim again from 21 us
.param tedge=5n
Vtrimh trimh_src 0 pwl(0 {vdd} 1u {vdd} {1u+tedge} 0 21u 0 {21u+tedge} {vdd})
Vtrimhb trimh_b_src 0 pwl(0 0 1u 0 {1u+tedge} {vdd} 21u {vdd} {21u+tedge} 0)
* level_up output resistance estimate
Rtrimh trimh_src trimh 2k
Rtrimhb trimh_b_src trimh_b 2k

Xmux vref fb inp inn trimh trimh_b vin 0 ldo_inmux
* OTA input gates, worst-case estimate
Cinp inp 0 400f
Cinn inn 0 400f

.options method=gear reltol=1e-4
.control
save v(inp) v(inn) v(vref) v(xmux.soft)
tran 2n 24u
let err_inp = abs(v(inp) - 0.4)
let err_inn = abs(v(inn) - 0.4)
meas tran t63 when v(inp)=0.25285 rise=1 from=1.005u
meas tran inp_at_exit find v(inp) at=1.1u
meas tran t_inp_settle when err_inp=1e-4 cross=last from=21u
meas tran t_inn_settle when err_inn=1e-4 cross=last from=21u
meas tran soft_end find v(xmux.soft) at=24u
meas tran inp_err_end find err_inp at=24u
meas tran inn_err_end find err_inn at=24u
let tau_us = (t63 - 1.005u)*1e6
let trim_inp_settle_ns = (t_inp_settle - 21u)*1e9
let trim_inn_settle_ns = (t_inn_settle - 21u)*1e9
let trim_inp_err_uv = inp_err_end*1e6
let trim_inn_err_uv = inn_err_end*1e6
let soft_end_mv = soft_end*1e3
let inp_at_exit_mv = inp_at_exit*1e3
echo "softstart_tau_us = $&tau_us"
echo "inp_at_exit_mv = $&inp_at_exit_mv"
echo "trim_inp_settle_ns = $&trim_inp_settle_ns"
echo "trim_inn_settle_ns = $&trim_inn_settle_ns"
echo "trim_inp_err_uv = $&trim_inp_err_uv"
echo "trim_inn_err_uv = $&trim_inn_err_uv"
echo "soft_end_mv = $&soft_end_mv"
.endc
.end
