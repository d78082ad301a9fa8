ldo_cout impedance at 1 MHz, as capacitance and series resistance
VOUT vout 0 dc 1.2 ac 1
X1 vout 0 ldo_cout
.control
ac lin 1 1e6 1e6
let z = -1 / i(VOUT)
let cout_pf = -1e12 / (2 * pi * 1e6 * imag(z))
let esr_mohm = real(z) * 1000
echo "cout_pf = $&cout_pf"
echo "esr_mohm = $&esr_mohm"
.endc
.end
