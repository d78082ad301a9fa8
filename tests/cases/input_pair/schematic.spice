** excerpt in the form xschem writes
.subckt ldo_core VIN VSS VDDL INP INN OUT N1 NA PB NB NT CODE4 CODE3 CODE2 CODE1 CODE0 EQ TRIMH
+ TRIMH_B
XMIP NA INP TAIL TAIL sg13_hv_pmos w=160u l=1u ng=8
XMIN N1 INN TAIL TAIL sg13_hv_pmos w=160u l=1u ng=8
XMMA NA NA VSS VSS sg13_hv_nmos w=20u l=2u ng=2
.ends
.subckt ldo_other VIN NA INP
XMIP NA INP VIN VIN sg13_hv_pmos w=1u l=1u ng=1
.ends
