* excerpt in the form of a flat extraction, fingers numbered, dummies tied off
.subckt ldo_core VIN VSS VDDL INP INN OUT N1 NA PB NB NT CODE4 CODE3 CODE2 CODE1 CODE0 EQ TRIMH TRIMH_B
X22 NA INP tail tail sg13_hv_pmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=1u pre_layout=0
X23 N1 INN tail tail sg13_hv_pmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=1u pre_layout=0
X24 tail tail tail tail sg13_hv_pmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=1u pre_layout=0
X25 NA INP tail tail sg13_hv_pmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=1u pre_layout=0
C1 NA VSS 12.5f
.ends
