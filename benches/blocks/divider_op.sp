divider operating point
V1 vout 0 1.2
X1 vout fb 0 ldo_divider
X2 vout 0 ldo_cout
.control
op
let idiv_ua = -i(V1)*1e6
let f = v(fb)/v(vout)
echo "idiv_ua = $&idiv_ua"
echo "ratio = $&f"
ac dec 10 1k 100Meg
let zc = mag(1/i(V1))
meas ac cout_pf find zc at=1e6
.endc
.end
