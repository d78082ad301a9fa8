v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=VREF}
C {ipin.sym} -300 40 0 0 {name=p2 lab=FB}
C {opin.sym} -240 80 0 0 {name=p3 lab=INP}
C {opin.sym} -240 120 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 160 0 0 {name=p5 lab=TRIMH}
C {ipin.sym} -300 200 0 0 {name=p6 lab=TRIMH_B}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VIN}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VSS}

T {inverting input} 0 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=TRIMH_B}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=FB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {run: FB to INN. NMOS alone, because the
inputs stay below 0.7 V, where a PMOS half
adds capacitance on FB and no conductance.
Under 3 kOhm against the 53 kOhm of FB.} 60 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=TRIMH}
C {lab_pin.sym} 20 170 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {trim: VREF to INN} 60 160 0 0 0.2 0.2 {}

T {non-inverting input} 600 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=TRIMH}
C {lab_pin.sym} 620 -30 0 0 {name=l12 lab=VREF}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=VSS}
T {trim: VREF to INP, same as M2
so both inputs see one switch} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 200 0 0 {name=l15 lab=TRIMH_B}
C {lab_pin.sym} 620 170 0 0 {name=l16 lab=SOFT}
C {lab_pin.sym} 620 230 0 0 {name=l17 lab=INP}
C {lab_pin.sym} 620 200 0 0 {name=l18 lab=VSS}
T {run: soft-start node to INP. Off in trim,
so INP settles on VREF without the capacitor} 660 140 0 0 0.2 0.2 {}

T {soft start} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 500 0 0 {name=l21 lab=TRIMH_B}
C {lab_pin.sym} 20 470 0 0 {name=l22 lab=VREF}
C {lab_pin.sym} 20 530 0 0 {name=l23 lab=RTOP}
C {lab_pin.sym} 20 500 0 0 {name=l24 lab=VSS}
T {opens in trim, so the discharged capacitor
draws no current through the 10 kOhm of VREF} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=R1
w=0.5e-6
l=119e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 570 0 0 {name=l25 lab=RTOP}
C {lab_pin.sym} 200 630 0 0 {name=l26 lab=r1}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=R2
w=0.5e-6
l=119e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 570 0 0 {name=l27 lab=r1}
C {lab_pin.sym} 300 630 0 0 {name=l28 lab=r2}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R3
w=0.5e-6
l=119e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 570 0 0 {name=l29 lab=r2}
C {lab_pin.sym} 400 630 0 0 {name=l30 lab=r3}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=R4
w=0.5e-6
l=119e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 570 0 0 {name=l31 lab=r3}
C {lab_pin.sym} 500 630 0 0 {name=l32 lab=r4}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R5
w=0.5e-6
l=119e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 570 0 0 {name=l33 lab=r4}
C {lab_pin.sym} 600 630 0 0 {name=l34 lab=r5}
C {sg13g2_pr/rppd.sym} 700 600 0 0 {name=R6
w=0.5e-6
l=119e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 570 0 0 {name=l35 lab=r5}
C {lab_pin.sym} 700 630 0 0 {name=l36 lab=r6}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R7
w=0.5e-6
l=119e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 570 0 0 {name=l37 lab=r6}
C {lab_pin.sym} 800 630 0 0 {name=l38 lab=r7}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R8
w=0.5e-6
l=119e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 570 0 0 {name=l39 lab=r7}
C {lab_pin.sym} 900 630 0 0 {name=l40 lab=SOFT}
T {8 x 60 kOhm, with 10 pF and the 10 kOhm
of VREF a time constant of 5 us} 200 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 600 0 0 {name=MC1
l=10u
w=480u
ng=24
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 600 0 0 {name=lc1g lab=SOFT}
C {lab_pin.sym} 1120 570 0 1 {name=lc1t lab=VSS}
C {lab_pin.sym} 1120 630 0 1 {name=lc1b lab=VSS}
C {lab_pin.sym} 1120 600 0 1 {name=lc1m lab=VSS}
T {10.3 pF at 0.4 V. A PMOS with its well on VSS
is depleted there at 2.1 fF/um2 (1.8 at 0 V), flat over
the corners and free of gate leakage, where an NMOS
sits below threshold and a thin-oxide device leaks
1.6 nA (tt) into the 0.5 MOhm} 1140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=M6
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 600 0 0 {name=l43 lab=TRIMH}
C {lab_pin.sym} 1320 570 0 0 {name=l44 lab=SOFT}
C {lab_pin.sym} 1320 630 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1320 600 0 0 {name=l46 lab=VSS}
T {discharge in trim. L = 1 um keeps its
leakage into 490 kOhm far below 0.1 mV at 105 C} 1360 540 0 0 0.2 0.2 {}

T {undervoltage lock-out} 0 850 0 0 0.3 0.3 {}
T {Holds SOFT empty while VIN is low. SOFT keeps its charge
while VIN is away, and a return of VIN with INP already at
VREF overshoots VOUT to about 1.5 V.} 0 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1050 0 0 {name=R9
w=0.5e-6
l=238e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1020 0 0 {name=l50 lab=VIN}
C {lab_pin.sym} 0 1080 0 0 {name=l51 lab=DET}
C {sg13g2_pr/rhigh.sym} 100 1050 0 0 {name=R10
w=0.5e-6
l=297.5e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 1020 0 0 {name=l52 lab=DET}
C {lab_pin.sym} 100 1080 0 0 {name=l53 lab=VSS}
T {8 : 10 units of 29.75 um, so DET is 0.56 VIN,
1.6 MOhm and 1.1 uA at 1.8 V} 0 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1050 0 0 {name=M7
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1050 0 0 {name=l56 lab=DET}
C {lab_pin.sym} 420 1020 0 0 {name=l57 lab=UVD}
C {lab_pin.sym} 420 1080 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 420 1050 0 0 {name=l59 lab=VSS}
C {sg13g2_pr/rhigh.sym} 500 1050 0 0 {name=R12
w=0.5e-6
l=357e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 1020 0 0 {name=l60 lab=VIN}
C {lab_pin.sym} 500 1080 0 0 {name=l61 lab=UVD}
T {VIN good above 0.96 V (ff_hot_wcs) to 1.35 V
(ss_cold). 4 um2 for matching. R12 gives it
about 1.7 uA once VIN is good} 400 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1000 0 0 {name=M8
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 1000 0 0 {name=l62 lab=UVD}
C {lab_pin.sym} 720 970 0 1 {name=l63 lab=VIN}
C {lab_pin.sym} 720 1030 0 1 {name=l64 lab=VOK}
C {lab_pin.sym} 720 1000 0 1 {name=l65 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1100 0 0 {name=M9
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 1100 0 0 {name=l66 lab=UVD}
C {lab_pin.sym} 720 1070 0 1 {name=l67 lab=VOK}
C {lab_pin.sym} 720 1130 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 720 1100 0 1 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=M10
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 1000 0 0 {name=l70 lab=VOK}
C {lab_pin.sym} 920 970 0 1 {name=l71 lab=VIN}
C {lab_pin.sym} 920 1030 0 1 {name=l72 lab=UVLO}
C {lab_pin.sym} 920 1000 0 1 {name=l73 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1100 0 0 {name=M11
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 1100 0 0 {name=l74 lab=VOK}
C {lab_pin.sym} 920 1070 0 1 {name=l75 lab=UVLO}
C {lab_pin.sym} 920 1130 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 920 1100 0 1 {name=l77 lab=VSS}
T {two inverters, so UVLO is at VSS with VIN good
and at VIN below the threshold. No hysteresis:
with it the regulator's operating point failed at
ss_cold, and ngspice's transient fallback left SOFT
part charged} 700 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1050 0 0 {name=M13
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1050 0 0 {name=l82 lab=UVLO}
C {lab_pin.sym} 1320 1020 0 0 {name=l83 lab=SOFT}
C {lab_pin.sym} 1320 1080 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1320 1050 0 0 {name=l85 lab=VSS}
T {discharge below the threshold. W/L of 4
leaves SOFT at 3 mV or less on a 10 us ramp,
and L = 1 um keeps its leakage at 105 C to
about 9 uV at INP} 1360 1000 0 0 0.2 0.2 {}
