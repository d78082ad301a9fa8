* The cells of bench psrr
* level_up
.subckt level_up VIN VDDL VSS IN OUT OUT_B
XM1 IN_B IN VDDL VDDL sg13_hv_pmos w=1u l=0.45u ng=1
XM2 IN_B IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends

* ldo_core
.subckt ldo_core VIN VSS VDDL INP INN OUT N1 NA PB NB NT CODE4 CODE3 CODE2 CODE1 CODE0 EQ TRIMH TRIMH_B
XMT1 TAIL PB VIN VIN sg13_hv_pmos w=16u l=1u ng=1
.ends
