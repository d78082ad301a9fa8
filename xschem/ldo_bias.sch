v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode for the 10 uA of IBIAS,
four units of MPNB} -95 -170 0 1 0.2 0.2 {}
T {1/4 of MPI,
so 2.5 uA into NB} 270 -170 0 0 0.2 0.2 {}
T {NB diode, one
2u/2u unit at 2.5 uA} 110 215 0 1 0.2 0.2 {}
T {MNF1 and MNF2, two NB units,
a fixed 5 uA into PB} 600 70 0 0 0.2 0.2 {}
T {diode for the sense current,
twelve 1u/1u fingers, 0.8 V at 28 uA} 945 215 0 1 0.2 0.2 {}
T {1/150 of the sense current into PB at tt, 0.19 uA
at 5 mA, the share that keeps the bias loop negative} 1310 215 0 0 0.2 0.2 {}
T {PB diode, the size of
one tail unit in ldo_core} 1345 -170 0 1 0.2 0.2 {}
T {1/4 of MPB for
the NT current} 1710 -170 0 0 0.2 0.2 {}
T {NT diode of eight DAC units, so one
unit is 1/32 of PB and a step 1.25 mV} 1690 215 0 0 0.2 0.2 {}
N -20 -140 -20 -170 {lab=VIN}
N 180 -140 180 -170 {lab=VIN}
N 180 240 180 270 {lab=VSS}
N 400 240 400 270 {lab=VSS}
N 560 240 560 270 {lab=VSS}
N 1020 240 1020 270 {lab=VSS}
N 1220 240 1220 270 {lab=VSS}
N 1420 -140 1420 -170 {lab=VIN}
N 1620 -140 1620 -170 {lab=VIN}
N 1620 240 1620 270 {lab=VSS}
N -400 -220 1620 -220 {lab=VIN}
N -20 -220 -20 -170 {lab=VIN}
N 180 -220 180 -170 {lab=VIN}
N 1420 -220 1420 -170 {lab=VIN}
N 1620 -220 1620 -170 {lab=VIN}
N -400 320 1920 320 {lab=VSS}
N 180 320 180 270 {lab=VSS}
N 400 320 400 270 {lab=VSS}
N 560 320 560 270 {lab=VSS}
N 1020 320 1020 270 {lab=VSS}
N 1220 320 1220 270 {lab=VSS}
N 1620 320 1620 270 {lab=VSS}
N -400 -40 80 -40 {lab=IBIAS}
N -20 -110 -20 -40 {lab=IBIAS}
N 20 -140 140 -140 {lab=IBIAS}
N 80 -140 80 -40 {lab=IBIAS}
N 180 -110 180 210 {lab=NB}
N -400 0 180 0 {lab=NB}
N 220 240 360 240 {lab=NB}
N 280 240 280 160 {lab=NB}
N 280 160 180 160 {lab=NB}
N 280 160 480 160 {lab=NB}
N 480 160 480 240 {lab=NB}
N 480 240 520 240 {lab=NB}
N 300 40 1420 40 {lab=PB}
N 400 210 400 40 {lab=PB}
N 560 210 560 40 {lab=PB}
N 1220 210 1220 40 {lab=PB}
N 1420 -110 1420 40 {lab=PB}
N 1460 -140 1580 -140 {lab=PB}
N 1520 -140 1520 -40 {lab=PB}
N 1520 -40 1420 -40 {lab=PB}
N 940 180 1020 180 {lab=ISNS}
N 1020 160 1020 210 {lab=ISNS}
N 1060 240 1180 240 {lab=ISNS}
N 1120 240 1120 160 {lab=ISNS}
N 1120 160 1020 160 {lab=ISNS}
N 1620 -110 1620 210 {lab=NT}
N 1620 40 2000 40 {lab=NT}
N 1580 240 1540 240 {lab=NT}
N 1540 240 1540 160 {lab=NT}
N 1540 160 1620 160 {lab=NT}
C {iopin.sym} -400 -220 0 1 {name=pVIN lab=VIN}
C {iopin.sym} -400 320 0 1 {name=pVSS lab=VSS}
C {ipin.sym} -400 -40 0 0 {name=pIBIAS lab=IBIAS}
C {ipin.sym} 940 180 0 0 {name=pISNS lab=ISNS}
C {iopin.sym} 300 40 0 1 {name=pPB lab=PB}
C {iopin.sym} -400 0 0 1 {name=pNB lab=NB}
C {iopin.sym} 2000 40 0 0 {name=pNT lab=NT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -140 0 1 {name=MPI
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -140 0 0 {name=MPNB
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 240 0 1 {name=MNB
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 240 0 0 {name=MNF1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 240 0 0 {name=MNF2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 240 0 1 {name=MNS
l=1u
w=12u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=MNSM
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -140 0 1 {name=MPB
l=1u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -140 0 0 {name=MPT
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 240 0 0 {name=MNT
l=4u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
