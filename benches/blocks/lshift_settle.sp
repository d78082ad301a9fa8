trim_lshift settling after a rail-to-rail input

.param cm = {temp_c < 0 ? 0.9 : (temp_c > 60 ? 0.7 : 0.85)}
.param tedge = 2n

Vin vin_src 0 {vdd}
Rin vin_src vin 1
Vshift vin vin_shift 0

* ldo_bias stand-in, one 2.5 uA diode of the NB device
Ibias vin nb 2.5u
Xbias nb nb 0 0 sg13_hv_nmos w=2u l=2u ng=1

* trim mode from 1 us, through the level_up output resistance estimate
Vtrimh trimh_src 0 pwl(0 0 1u 0 {1u+5n} {vdd})
Rtrimh trimh_src trimh 2k

* N1 - NA: rail high, then -1 mV at 4 us; rail low, then +1 mV at 6 us
Vna na 0 {cm}
Vdiff n1 na pwl(0 0 3u 0 {3u+tedge} 0.6 4u 0.6 {4u+tedge} -1m
+ 5u -1m {5u+tedge} -0.6 6u -0.6 {6u+tedge} 1m)
Xshift vin_shift 0 n1 na outp outn nb trimh trim_lshift
* comparator input estimate
Coutp outp 0 20f
Coutn outn 0 20f

.options method=gear reltol=1e-4
.control
save v(outp) v(outn) i(Vshift) v(nb)
tran 1n 7u
let outd = v(outp) - v(outn)
let itail = i(Vshift)
meas tran itail_final find itail at=2.9u
meas tran t_tail when itail=0.9*itail_final cross=last from=1u to=2.9u
meas tran nb_quiet find v(nb) at=3.9u
meas tran nb_low min v(nb) from=3u to=7u
meas tran nb_high max v(nb) from=3u to=7u
meas tran final_neg find outd at=4.95u
meas tran final_pos find outd at=6.95u
let err_neg = abs(outd - final_neg)/abs(final_neg)
let err_pos = abs(outd - final_pos)/abs(final_pos)
meas tran t_neg when err_neg=0.1 fall=last from=4u to=4.95u
meas tran t_pos when err_pos=0.1 fall=last from=6u to=6.95u
let tail_on_ns = (t_tail - 1u)*1e9
let settle_neg_ns = (t_neg - 4u - 2n)*1e9
let settle_pos_ns = (t_pos - 6u - 2n)*1e9
let out_neg_mv = final_neg*1e3
let out_pos_mv = final_pos*1e3
let nb_kick_mv = max(nb_high - nb_quiet, nb_quiet - nb_low)*1e3
echo "tail_on_ns = $&tail_on_ns"
echo "nb_kick_mv = $&nb_kick_mv"
echo "settle_neg_ns = $&settle_neg_ns"
echo "settle_pos_ns = $&settle_pos_ns"
echo "out_neg_mv = $&out_neg_mv"
echo "out_pos_mv = $&out_pos_mv"
.endc
.end
