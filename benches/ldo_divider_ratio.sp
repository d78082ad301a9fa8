ldo_divider ratio error at 1.2 V, as the VOUT error that it makes
VOUT vout 0 1.2
X1 vout fb 0 ldo_divider
.options method=gear reltol=1e-6
.control
op
let vout_err_mv = (3 * v(fb) - v(vout)) * 1000
let ratio_err_pct = (3 * v(fb) / v(vout) - 1) * 100
let idiv_ua = -i(VOUT) * 1e6
echo "vout_err_mv = $&vout_err_mv"
echo "ratio_err_pct = $&ratio_err_pct"
echo "idiv_ua = $&idiv_ua"
.endc
.end
