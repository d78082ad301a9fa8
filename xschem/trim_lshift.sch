v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=N1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=NA}
C {opin.sym} -240 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} -240 200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 240 0 0 {name=p7 lab=NB}
C {ipin.sym} -300 280 0 0 {name=p8 lab=TRIMH}

T {loads} 0 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R1
w=1e-6
l=252e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -270 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} 0 -210 0 0 {name=l2 lab=rn}
C {sg13g2_pr/rppd.sym} 0 -140 0 0 {name=R2
w=1e-6
l=252e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -170 0 0 {name=l3 lab=rn}
C {lab_pin.sym} 0 -110 0 0 {name=l4 lab=OUTN}
C {sg13g2_pr/rppd.sym} 300 -240 0 0 {name=R3
w=1e-6
l=252e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -270 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} 300 -210 0 0 {name=l6 lab=rp}
C {sg13g2_pr/rppd.sym} 300 -140 0 0 {name=R4
w=1e-6
l=252e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -170 0 0 {name=l7 lab=rp}
C {lab_pin.sym} 300 -110 0 0 {name=l8 lab=OUTP}
T {2 x 65 kOhm a side, 0.3 V drop at 2.3 uA,
1 um wide for matching} 360 -260 0 0 0.2 0.2 {}

T {input pair} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=M1
l=0.45u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 40 0 0 {name=l9 lab=N1}
C {lab_pin.sym} 20 10 0 0 {name=l10 lab=OUTN}
C {lab_pin.sym} 20 70 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 40 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 40 0 0 {name=M2
l=0.45u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 40 0 0 {name=l13 lab=NA}
C {lab_pin.sym} 320 10 0 0 {name=l14 lab=OUTP}
C {lab_pin.sym} 320 70 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 320 40 0 0 {name=l16 lab=VSS}
T {N1 drives OUTN, so OUTP - OUTN follows N1 - NA.
Wide and short for a low VGS, which leaves the tail
0.16 V at ss_cold. N1 sees about 18 fF with Miller} 360 0 0 0 0.2 0.2 {}

T {tail, 2 x 2.5 uA from NB} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M3
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 240 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 20 210 0 0 {name=l18 lab=TAIL}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=TAILS}
C {lab_pin.sym} 20 240 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 0 {name=M4
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 240 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 320 210 0 0 {name=l22 lab=TAIL}
C {lab_pin.sym} 320 270 0 0 {name=l23 lab=TAILS}
C {lab_pin.sym} 320 240 0 0 {name=l24 lab=VSS}
T {copies of the NB diode} 360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 340 0 0 {name=M5
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 340 0 0 {name=l25 lab=TRIMH}
C {lab_pin.sym} 320 310 0 0 {name=l26 lab=TAILS}
C {lab_pin.sym} 320 370 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 320 340 0 0 {name=l28 lab=VSS}
T {Tail on in trim only. The switch sits in the sources with
the full VIN on its gate and drops under 3 mV. A switch
between NB and the tail gates would pass NB = 0.9 V with
under 0.9 V of drive at ss_cold, near cut-off, and the tail
gates would hold every kick from the tail node.} 360 320 0 0 0.2 0.2 {}

