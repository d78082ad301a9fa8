regulation loop in trim mode: SAR search on a planted offset, DAC step, settling after EQ from the opposite side, trimmed offset in run mode, DAC off current
* Cc floats in trim mode; rshunt gives its plates a DC path for the operating points
.options method=gear reltol=1e-4 rshunt=1e12
.param vos=4.7m

* shared supply and reference
Vsrc vsrc 0 dc {vdd}
Rsrc vsrc vin 1
Vref vref 0 0.4
Vddl vddl 0 {vddl}
Vhi hi 0 {vdd}

* T: trim mode, code from the search below
Ibt t_ibias 0 10u
Rbt t_ibias 0 10Meg
Rpt vref t_ref 10k
Vost t_inp t_ref {vos}
Rnt vref t_inn 10k
Vt4 t_c4 0 0
Vt3 t_c3 0 0
Vt2 t_c2 0 0
Vt1 t_c1 0 0
Vt0 t_c0 0 0
Xtb vin 0 t_ibias t_isns t_pb t_nb t_nt ldo_bias
Xtc vin 0 vddl t_inp t_inn t_gate t_n1 t_na t_pb t_nb t_nt t_c4 t_c3 t_c2 t_c1 t_c0 0 hi 0 t_sx ldo_core
Xtp vin t_gate t_vout t_isns 0 t_sx ldo_pass
Xtd t_vout t_fb 0 ldo_divider
Ctn1 t_n1 0 20f
Ctna t_na 0 20f

* S: settling into code 10000 at 0.3 mV above (sp) and below (sn) its balance, set once the balance is
* known; the previous trial (11111 for sp, 00000 for sn) holds N1 at the opposite rail
Ibsp sp_ibias 0 10u
Rbsp sp_ibias 0 10Meg
Rpsp vref sp_ref 10k
Vossp sp_inp sp_ref 0.3m
Rnsp vref sp_inn 10k
Vsp4 sp_c4 0 {vddl}
Vsph sp_high 0 pwl(0 {vddl} 0.5u {vddl} 0.505u 0)
Veqsp sp_eq 0 pwl(0 0 0.5u 0 0.505u {vdd} 0.6u {vdd} 0.605u 0)
Xspb vin 0 sp_ibias sp_isns sp_pb sp_nb sp_nt ldo_bias
Xspc vin 0 vddl sp_inp sp_inn sp_gate sp_n1 sp_na sp_pb sp_nb sp_nt sp_c4 sp_high sp_high sp_high sp_high sp_eq hi 0 sp_sx ldo_core
Xspp vin sp_gate sp_vout sp_isns 0 sp_sx ldo_pass
Cspn1 sp_n1 0 20f
Cspna sp_na 0 20f

Ibsn sn_ibias 0 10u
Rbsn sn_ibias 0 10Meg
Rpsn vref sn_ref 10k
Vossn sn_inp sn_ref -0.3m
Rnsn vref sn_inn 10k
Vsn4 sn_c4 0 pwl(0 0 0.5u 0 0.505u {vddl})
Veqsn sn_eq 0 pwl(0 0 0.5u 0 0.505u {vdd} 0.6u {vdd} 0.605u 0)
Xsnb vin 0 sn_ibias sn_isns sn_pb sn_nb sn_nt ldo_bias
Xsnc vin 0 vddl sn_inp sn_inn sn_gate sn_n1 sn_na sn_pb sn_nb sn_nt sn_c4 0 0 0 0 sn_eq hi 0 sn_sx ldo_core
Xsnp vin sn_gate sn_vout sn_isns 0 sn_sx ldo_pass
Csnn1 sn_n1 0 20f
Csnna sn_na 0 20f

* R: run mode with the same planted offset
Ibr r_ibias 0 10u
Rbr r_ibias 0 10Meg
Rpr vref r_ref 10k
Vosr r_inp r_ref {vos}
Vr4 r_c4 0 {vddl}
Vr3 r_c3 0 0
Vr2 r_c2 0 0
Vr1 r_c1 0 0
Vr0 r_c0 0 0
Xrb vin 0 r_ibias r_isns r_pb r_nb r_nt ldo_bias
Xrc vin 0 vddl r_inp r_fb r_gate r_n1 r_na r_pb r_nb r_nt r_c4 r_c3 r_c2 r_c1 r_c0 0 0 hi r_sx ldo_core
Xrp vin r_gate r_vout r_isns hi r_sx ldo_pass
Xrd r_vout r_fb 0 ldo_divider
Xro r_vout 0 ldo_cout
Rlr r_vout 0 240

.control
set noaskquit
op
let vddl_now = v(vddl)
set vl = "$&vddl_now"

* untrimmed offset, code 10000
let vos_untrimmed_mv = (v(r_fb) - 0.4) * 1e3
echo "vos_untrimmed_mv = $&vos_untrimmed_mv"

* search, MSB first, keep the trial bit while N1 > NA
set code = 0
foreach weight 16 8 4 2 1
  let trial = $code + $weight
  let b4 = trial ge 16
  let b3 = (trial - 16 * b4) ge 8
  let b2 = (trial - 16 * b4 - 8 * b3) ge 4
  let b1 = (trial - 16 * b4 - 8 * b3 - 4 * b2) ge 2
  let b0 = trial - 16 * b4 - 8 * b3 - 4 * b2 - 2 * b1
  let u4 = b4 * $vl
  let u3 = b3 * $vl
  let u2 = b2 * $vl
  let u1 = b1 * $vl
  let u0 = b0 * $vl
  alter vt4 dc = $&u4
  alter vt3 dc = $&u3
  alter vt2 dc = $&u2
  alter vt1 dc = $&u1
  alter vt0 dc = $&u0
  op
  let next = $code + $weight * (v(t_n1) gt v(t_na))
  set code = "$&next"
end
echo "trim_code = $code"

* DAC step and span at the input, from the balance points of codes 0, 15, 16 and 31
alter vt4 dc = 0
alter vt3 dc = $vl
alter vt2 dc = $vl
alter vt1 dc = $vl
alter vt0 dc = $vl
dc vost -25m 25m 0.1m
let diff = v(t_n1) - v(t_na)
meas dc balance_15 when diff=0
set bal15 = "$&balance_15"
alter vt4 dc = $vl
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
dc vost -25m 25m 0.1m
let diff = v(t_n1) - v(t_na)
meas dc balance_16 when diff=0
set bal16 = "$&balance_16"
alter vt3 dc = $vl
alter vt2 dc = $vl
alter vt1 dc = $vl
alter vt0 dc = $vl
dc vost -25m 25m 0.1m
let diff = v(t_n1) - v(t_na)
meas dc balance_31 when diff=0
set bal31 = "$&balance_31"
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
dc vost -25m 25m 0.1m
let diff = v(t_n1) - v(t_na)
meas dc balance_0 when diff=0
set bal0 = "$&balance_0"
let dac_step_mv = ($bal16 - $bal15) * 1e3
let dac_span_mv = ($bal31 - $bal0) * 1e3
let balance_16_mv = $bal16 * 1e3
echo "dac_step_mv = $&dac_step_mv"
echo "dac_span_mv = $&dac_span_mv"
echo "balance_16_mv = $&balance_16_mv"

* trimmed offset in run mode at 5 and 0.1 mA
let trial = $code
let b4 = trial ge 16
let b3 = (trial - 16 * b4) ge 8
let b2 = (trial - 16 * b4 - 8 * b3) ge 4
let b1 = (trial - 16 * b4 - 8 * b3 - 4 * b2) ge 2
let b0 = trial - 16 * b4 - 8 * b3 - 4 * b2 - 2 * b1
let u4 = b4 * $vl
let u3 = b3 * $vl
let u2 = b2 * $vl
let u1 = b1 * $vl
let u0 = b0 * $vl
alter vr4 dc = $&u4
alter vr3 dc = $&u3
alter vr2 dc = $&u2
alter vr1 dc = $&u1
alter vr0 dc = $&u0
op
let vos_trimmed_5ma_mv = (v(r_fb) - 0.4) * 1e3
echo "vos_trimmed_5ma_mv = $&vos_trimmed_5ma_mv"
alter rlr 12k
op
let vos_trimmed_0p1ma_mv = (v(r_fb) - 0.4) * 1e3
echo "vos_trimmed_0p1ma_mv = $&vos_trimmed_0p1ma_mv"

* settling after EQ falls at 0.6 us, 0.3 mV from the balance of 10000
let above = $bal16 + 0.3m
let below = $bal16 - 0.3m
alter vossp dc = $&above
alter vossn dc = $&below
tran 5n 2u 0 5n
let dpos = v(sp_n1) - v(sp_na)
let dneg = v(sn_n1) - v(sn_na)
meas tran settle_pos_mv find dpos at=1u
meas tran settle_neg_mv find dneg at=1u
meas tran final_pos_mv find dpos at=2u
meas tran final_neg_mv find dneg at=2u
let settle_pos_mv = settle_pos_mv * 1e3
let settle_neg_mv = settle_neg_mv * 1e3
let final_pos_mv = final_pos_mv * 1e3
let final_neg_mv = final_neg_mv * 1e3
echo "n1_na_400ns_pos_mv = $&settle_pos_mv"
echo "n1_na_400ns_neg_mv = $&settle_neg_mv"
echo "n1_na_1400ns_pos_mv = $&final_pos_mv"
echo "n1_na_1400ns_neg_mv = $&final_neg_mv"

* no VDDL: every DAC sink off
alter vddl dc = 0
alter vr4 dc = 0
alter vr3 dc = 0
alter vr2 dc = 0
alter vr1 dc = 0
alter vr0 dc = 0
op
* Off current of the DAC switches in fA, from the devices alone. The 1 pA/V that rshunt draws
* at their drains belongs to the bench and is left out.
let leak = vector(11)
let leak[0] = abs(@n.xrc.xmsw0a.nsg13_hv_nmos[ids])
let leak[1] = abs(@n.xrc.xmsw0b.nsg13_hv_nmos[ids])
let leak[2] = abs(@n.xrc.xmsw1a.nsg13_hv_nmos[ids])
let leak[3] = abs(@n.xrc.xmsw1b.nsg13_hv_nmos[ids])
let leak[4] = abs(@n.xrc.xmsw2a.nsg13_hv_nmos[ids])
let leak[5] = abs(@n.xrc.xmsw2b.nsg13_hv_nmos[ids])
let leak[6] = abs(@n.xrc.xmsw3a.nsg13_hv_nmos[ids])
let leak[7] = abs(@n.xrc.xmsw3b.nsg13_hv_nmos[ids])
let leak[8] = abs(@n.xrc.xmsw4a.nsg13_hv_nmos[ids])
let leak[9] = abs(@n.xrc.xmsw4b.nsg13_hv_nmos[ids])
let leak[10] = abs(@n.xrc.xmswh.nsg13_hv_nmos[ids])
let dac_off_fa = mean(leak) * length(leak) * 1e15
let dac_off_switch_fa = vecmax(leak) * 1e15
echo "dac_off_fa = $&dac_off_fa"
echo "dac_off_switch_fa = $&dac_off_switch_fa"
.endc
.end
