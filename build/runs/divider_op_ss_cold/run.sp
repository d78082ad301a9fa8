divider operating point
* ss_cold, 1.62 V, -40 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.option seed=1
.temp -40
.param vdd=1.62 vddl=1.08
.include /work/main/build/netlist/ldo_cout.spice
.include /work/main/build/netlist/ldo_divider.spice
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
