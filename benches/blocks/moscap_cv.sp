Small-signal capacitance per um2 of gate of MOS capacitor candidates for SOFT, and of cap_cmim
* every gate on its own source at the bias, the rest on VSS
.param vbias=0.4
VA ga 0 {vbias}
XA ga 0 ga 0 sg13_hv_svaricap w=9.74u l=0.8u Nx=10
VB gb 0 {vbias}
XB 0 gb 0 0 sg13_hv_pmos w=10u l=10u ng=1
VC gc 0 {vbias}
XC 0 gc 0 0 sg13_hv_nmos w=10u l=10u ng=1
VD gd 0 {vbias}
XD 0 gd 0 0 sg13_lv_nmos w=10u l=10u ng=1
VE ge 0 {vbias}
XE ge 0 cap_cmim w=82u l=82u

.control
foreach source VA VB VC VD VE
  alter $source ac=1
end
ac lin 1 100k 100k
* svaricap: two gates of 10 x 9.74 x 0.8 um
let k = -1/(2*pi*100e3)*1e15
let varicap_ff_um2 = imag(i(VA))*k/155.84
let hv_pmos_ff_um2 = imag(i(VB))*k/100
let hv_nmos_ff_um2 = imag(i(VC))*k/100
let lv_nmos_ff_um2 = imag(i(VD))*k/100
let cmim_ff_um2 = imag(i(VE))*k/6724
echo "varicap_ff_um2 = $&varicap_ff_um2"
echo "hv_pmos_ff_um2 = $&hv_pmos_ff_um2"
echo "hv_nmos_ff_um2 = $&hv_nmos_ff_um2"
echo "lv_nmos_ff_um2 = $&lv_nmos_ff_um2"
echo "cmim_ff_um2 = $&cmim_ff_um2"

* gate leakage of 100 um2 of thin oxide at the bias
op
let lv_gate_leak_na_1000um2 = -i(VD)*10*1e9
echo "lv_gate_leak_na_1000um2 = $&lv_gate_leak_na_1000um2"
.endc
.end
