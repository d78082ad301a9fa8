v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {180 fingers of 10 um, gm/Id about 6 at 5 mA
and 0.42 V of dropout at ss_cold} 320 -180 0 0 0.2 0.2 {}
T {sense copy, one finger of MP's
own geometry inside its array, 1/180} -95 -170 0 1 0.2 0.2 {}
T {park pull-up, holds GATE
at VIN in trim mode} -310 -170 0 0 0.2 0.2 {}
T {Cm, 14 pF from VOUT into the cascode source SX,
so the gate keeps following VIN, two units within MIM.g} 420 10 0 0 0.2 0.2 {}
T {gate damper to VIN: MDR in triode in series with the
MOS capacitor MDC, which sits in its own well on GD.
Both follow the pass device's overdrive, so they damp
the local loop through Cm at 5 mA and nearly vanish
at 0.1 mA, and no DC current flows} -240 380 0 0 0.2 0.2 {}
N 220 -140 220 -170 {lab=VIN}
N -20 -140 -20 -170 {lab=VIN}
N -380 -140 -380 -170 {lab=VIN}
N -560 -220 220 -220 {lab=VIN}
N -380 -220 -380 -170 {lab=VIN}
N -20 -220 -20 -170 {lab=VIN}
N 220 -220 220 -170 {lab=VIN}
N -560 100 60 100 {lab=GATE}
N 20 -140 60 -140 {lab=GATE}
N 60 -140 180 -140 {lab=GATE}
N 60 -140 60 100 {lab=GATE}
N -380 -110 -380 100 {lab=GATE}
N 220 -110 220 -40 {lab=VOUT}
N 160 -40 500 -40 {lab=VOUT}
N 160 -40 160 0 {lab=VOUT}
N -20 -110 -20 -40 {lab=ISNS}
N -20 -40 -120 -40 {lab=ISNS}
N -560 -140 -420 -140 {lab=TRIMH_B}
C {iopin.sym} -560 -220 0 1 {name=pVIN lab=VIN}
C {iopin.sym} -560 100 0 1 {name=pGATE lab=GATE}
C {iopin.sym} 500 -40 0 0 {name=pVOUT lab=VOUT}
C {iopin.sym} -120 -40 0 1 {name=pISNS lab=ISNS}
N 160 60 160 120 {lab=SX}
C {ipin.sym} -560 -140 0 0 {name=pTRIMH_B lab=TRIMH_B}
C {iopin.sym} 160 120 0 0 {name=pSX lab=SX}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -140 0 0 {name=MP
l=0.5u
w=1800u
ng=180
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -140 0 1 {name=MS
l=0.5u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -140 0 0 {name=MK
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 160 30 2 1 {name=CM1
model=cap_cmim
w=68u
l=68u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 340 30 2 1 {name=CM2
model=cap_cmim
w=68u
l=68u
m=1
spiceprefix=X
}
C {lab_pin.sym} 340 0 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} 340 60 0 0 {name=l2 lab=SX}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 300 0 0 {name=MDR
l=0.5u
w=30u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -220 300 0 0 {name=l3 lab=GATE}
C {lab_pin.sym} -180 270 0 0 {name=l4 lab=VIN}
C {lab_pin.sym} -180 300 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} -180 330 0 0 {name=l6 lab=GD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 300 0 0 {name=MDC
l=2u
w=600u
ng=30
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 300 0 0 {name=l7 lab=GATE}
C {lab_pin.sym} 120 270 0 0 {name=l8 lab=GD}
C {lab_pin.sym} 120 300 0 0 {name=l9 lab=GD}
C {lab_pin.sym} 120 330 0 0 {name=l10 lab=GD}
