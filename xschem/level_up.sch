v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=IN}
C {opin.sym} -380 160 0 0 {name=p5 lab=OUT}
C {opin.sym} -380 200 0 0 {name=p6 lab=OUT_B}
T {input inverter, VDDL domain} 0 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=VDDL}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=IN_B}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=IN_B}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {drives only the M4 gate} 60 -40 0 0 0.2 0.2 {}
T {cross-coupled shifter} 300 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 100 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 320 70 0 1 {name=l10 lab=X}
C {lab_pin.sym} 320 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 100 0 0 {name=l13 lab=IN_B}
C {lab_pin.sym} 620 70 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 620 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l16 lab=VSS}
T {pull-downs 8x stronger per square than the pull-ups,
so VDDL = 1.08 V overrides VIN = 1.98 V} 300 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=M5
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -100 0 0 {name=l17 lab=Y}
C {lab_pin.sym} 320 -130 0 1 {name=l18 lab=VIN}
C {lab_pin.sym} 320 -70 0 1 {name=l19 lab=X}
C {lab_pin.sym} 320 -100 0 1 {name=l20 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=M6
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -100 0 0 {name=l21 lab=X}
C {lab_pin.sym} 620 -130 0 1 {name=l22 lab=VIN}
C {lab_pin.sym} 620 -70 0 1 {name=l23 lab=Y}
C {lab_pin.sym} 620 -100 0 1 {name=l24 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MC1
l=5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 -100 0 0 {name=lc1g lab=X}
C {lab_pin.sym} 920 -130 0 1 {name=lc1t lab=VIN}
C {lab_pin.sym} 920 -70 0 1 {name=lc1b lab=VIN}
C {lab_pin.sym} 920 -100 0 1 {name=lc1m lab=VIN}
T {default state} 900 -180 0 0 0.3 0.3 {}
T {MOS capacitors, no MIM. About 37 fF each
at power-up, where X sits at VIN and Y at VSS} 900 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=MC2
l=5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1080 -100 0 0 {name=lc2g lab=Y}
C {lab_pin.sym} 1120 -130 0 1 {name=lc2t lab=VSS}
C {lab_pin.sym} 1120 -70 0 1 {name=lc2b lab=VSS}
C {lab_pin.sym} 1120 -100 0 1 {name=lc2m lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=M7
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 100 0 0 {name=l29 lab=X}
C {lab_pin.sym} 920 70 0 1 {name=l30 lab=Y}
C {lab_pin.sym} 920 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l32 lab=VSS}
T {Without VDDL both pull-downs are off. MC1 lifts X with VIN
and MC2 holds Y down, so the latch wakes in run mode,
and the weak keeper M7 holds Y low afterwards.} 900 180 0 0 0.2 0.2 {}
T {output drivers, 200 fF loads} 1400 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=M8
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -100 0 0 {name=l33 lab=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l34 lab=VIN}
C {lab_pin.sym} 1420 -70 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 1420 -100 0 1 {name=l36 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M9
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 0 0 0 {name=l37 lab=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l38 lab=OUT}
C {lab_pin.sym} 1420 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -100 0 0 {name=M10
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -100 0 0 {name=l41 lab=Y}
C {lab_pin.sym} 1720 -130 0 1 {name=l42 lab=VIN}
C {lab_pin.sym} 1720 -70 0 1 {name=l43 lab=OUT_B}
C {lab_pin.sym} 1720 -100 0 1 {name=l44 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=M11
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 0 0 0 {name=l45 lab=Y}
C {lab_pin.sym} 1720 -30 0 1 {name=l46 lab=OUT_B}
C {lab_pin.sym} 1720 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l48 lab=VSS}
T {about 2 ns into 200 fF} 1400 60 0 0 0.2 0.2 {}
