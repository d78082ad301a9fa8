ldo_bias PB and NT currents as one tail unit and one DAC unit of ldo_core take them, 10 uA into IBIAS
VIN vin 0 {vdd}
IB ibias 0 10u
IS vin isns {isense}
X1 vin 0 ibias isns pb nb nt ldo_bias
.param isense=0

* one tail unit of ldo_core on PB, its drain at the tail's level; one DAC unit on NT
VTL tail 0 1.2
XMTU tail pb vin vin sg13_hv_pmos w=16u l=1u ng=1
VDU dacd 0 0.8
XMDU dacd nt 0 0 sg13_hv_nmos w=1u l=4u ng=1
.options method=gear reltol=1e-6

.control
op
let pb_ua = i(VTL) * 1e6
let nt_ua = -i(VDU) * 1e6
let pb_err_pct = (pb_ua / 5 - 1) * 100
let nt_err_pct = (nt_ua / (5 / 32) - 1) * 100
echo "pb_ua = $&pb_ua"
echo "nt_ua = $&nt_ua"
echo "pb_err_pct = $&pb_err_pct"
echo "nt_err_pct = $&nt_err_pct"
set pb_zero = "$&pb_ua"

* the sense current of the 5 mA load adds its share to PB
alterparam isense=27.8u
reset
op
let pb_5ma_ua = i(VTL) * 1e6
let pb_sense_share_ua = pb_5ma_ua - $pb_zero
echo "pb_5ma_ua = $&pb_5ma_ua"
echo "pb_sense_share_ua = $&pb_sense_share_ua"
.endc
.end
