v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 160 0 0 {name=p5 lab=INN}
C {ipin.sym} -400 200 0 0 {name=p6 lab=CLK}
C {opin.sym} -380 240 0 0 {name=p7 lab=EQ}
C {opin.sym} -380 280 0 0 {name=p8 lab=DOUT}
T {clock inverter, VDDL domain} 0 -180 0 0 0.3 0.3 {}
T {drives only the M4 gate} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=VDDL}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=CLK_B}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=CLK_B}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {clock level-up, the level_up circuit} 300 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 100 0 0 {name=l9 lab=CLK}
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
C {lab_pin.sym} 580 100 0 0 {name=l13 lab=CLK_B}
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
T {MOS capacitors, no MIM, about 37 fF each at power-up} 900 -240 0 0 0.2 0.2 {}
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
T {Without VDDL the shifter wakes as if CLK were low,
so the comparator sits latched and draws nothing.} 900 180 0 0 0.2 0.2 {}
T {CK follows CLK, STROBE is its complement} 1400 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=M8
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -100 0 0 {name=l33 lab=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l34 lab=VIN}
C {lab_pin.sym} 1420 -70 0 1 {name=l35 lab=CK}
C {lab_pin.sym} 1420 -100 0 1 {name=l36 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M9
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 0 0 0 {name=l37 lab=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l38 lab=CK}
C {lab_pin.sym} 1420 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l40 lab=VSS}
T {drives the RC and one NAND input} 1400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -100 0 0 {name=M10
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -100 0 0 {name=l41 lab=Y}
C {lab_pin.sym} 1720 -130 0 1 {name=l42 lab=VIN}
C {lab_pin.sym} 1720 -70 0 1 {name=l43 lab=STROBE}
C {lab_pin.sym} 1720 -100 0 1 {name=l44 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=M11
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 0 0 0 {name=l45 lab=Y}
C {lab_pin.sym} 1720 -30 0 1 {name=l46 lab=STROBE}
C {lab_pin.sym} 1720 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l48 lab=VSS}
T {about 1 ns into the tail and four reset gates} 1700 60 0 0 0.2 0.2 {}
T {StrongARM, resets while CLK is high} 300 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=M12
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 500 0 0 {name=l49 lab=ON}
C {lab_pin.sym} 320 470 0 1 {name=l50 lab=VIN}
C {lab_pin.sym} 320 530 0 1 {name=l51 lab=OP}
C {lab_pin.sym} 320 500 0 1 {name=l52 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=M13
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 500 0 0 {name=l53 lab=OP}
C {lab_pin.sym} 620 470 0 1 {name=l54 lab=VIN}
C {lab_pin.sym} 620 530 0 1 {name=l55 lab=ON}
C {lab_pin.sym} 620 500 0 1 {name=l56 lab=VIN}
T {latch pairs at 4 um2, their offset
is divided by the input pair gain} 300 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 700 0 0 {name=M14
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 700 0 0 {name=l57 lab=ON}
C {lab_pin.sym} 320 670 0 1 {name=l58 lab=OP}
C {lab_pin.sym} 320 730 0 1 {name=l59 lab=DP}
C {lab_pin.sym} 320 700 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=M15
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 700 0 0 {name=l61 lab=OP}
C {lab_pin.sym} 620 670 0 1 {name=l62 lab=ON}
C {lab_pin.sym} 620 730 0 1 {name=l63 lab=DN}
C {lab_pin.sym} 620 700 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 900 0 0 {name=M16
l=0.5u
w=32u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 900 0 0 {name=l65 lab=INP}
C {lab_pin.sym} 320 870 0 1 {name=l66 lab=DP}
C {lab_pin.sym} 320 930 0 1 {name=l67 lab=TAIL}
C {lab_pin.sym} 320 900 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=M17
l=0.5u
w=32u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 900 0 0 {name=l69 lab=INN}
C {lab_pin.sym} 620 870 0 1 {name=l70 lab=DN}
C {lab_pin.sym} 620 930 0 1 {name=l71 lab=TAIL}
C {lab_pin.sym} 620 900 0 1 {name=l72 lab=VSS}
T {input pair 16 um2 each, Pelgrom 7 mV um for hv NMOS:
sigma(dVth) = 1.41 x 7 / sqrt(16) = 2.5 mV. The kit's 3 nm
length mismatch at about 0.9 V overdrive adds about 4 mV,
and the latch about 3 mV, so about 6 mV against 10 mV allowed.} 300 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 1100 0 0 {name=M18
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 430 1100 0 0 {name=l73 lab=STROBE}
C {lab_pin.sym} 470 1070 0 1 {name=l74 lab=TAIL}
C {lab_pin.sym} 470 1130 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 470 1100 0 1 {name=l76 lab=VSS}
T {tail 2 um, evaluates while STROBE is high and
brings DP and DN down in about 2 ns} 450 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=M19
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 500 0 0 {name=l77 lab=STROBE}
C {lab_pin.sym} 920 470 0 1 {name=l78 lab=VIN}
C {lab_pin.sym} 920 530 0 1 {name=l79 lab=OP}
C {lab_pin.sym} 920 500 0 1 {name=l80 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 500 0 0 {name=M20
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 500 0 0 {name=l81 lab=STROBE}
C {lab_pin.sym} 1120 470 0 1 {name=l82 lab=VIN}
C {lab_pin.sym} 1120 530 0 1 {name=l83 lab=ON}
C {lab_pin.sym} 1120 500 0 1 {name=l84 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 500 0 0 {name=M21
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 500 0 0 {name=l85 lab=STROBE}
C {lab_pin.sym} 1320 470 0 1 {name=l86 lab=VIN}
C {lab_pin.sym} 1320 530 0 1 {name=l87 lab=DP}
C {lab_pin.sym} 1320 500 0 1 {name=l88 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 500 0 0 {name=M22
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 500 0 0 {name=l89 lab=STROBE}
C {lab_pin.sym} 1520 470 0 1 {name=l90 lab=VIN}
C {lab_pin.sym} 1520 530 0 1 {name=l91 lab=DN}
C {lab_pin.sym} 1520 500 0 1 {name=l92 lab=VIN}
T {1 um resets each node to VIN within a few ns. DP and DN
are cleared as well, so no charge is left from the last decision.} 900 560 0 0 0.2 0.2 {}
T {output buffers, equal loads on OP and ON} 300 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1400 0 0 {name=M23
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1400 0 0 {name=l93 lab=OP}
C {lab_pin.sym} 320 1370 0 1 {name=l94 lab=VIN}
C {lab_pin.sym} 320 1430 0 1 {name=l95 lab=SET}
C {lab_pin.sym} 320 1400 0 1 {name=l96 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1500 0 0 {name=M24
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1500 0 0 {name=l97 lab=OP}
C {lab_pin.sym} 320 1470 0 1 {name=l98 lab=SET}
C {lab_pin.sym} 320 1530 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 320 1500 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1400 0 0 {name=M25
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 1400 0 0 {name=l101 lab=ON}
C {lab_pin.sym} 520 1370 0 1 {name=l102 lab=VIN}
C {lab_pin.sym} 520 1430 0 1 {name=l103 lab=RESET}
C {lab_pin.sym} 520 1400 0 1 {name=l104 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1500 0 0 {name=M26
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 1500 0 0 {name=l105 lab=ON}
C {lab_pin.sym} 520 1470 0 1 {name=l106 lab=RESET}
C {lab_pin.sym} 520 1530 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 520 1500 0 1 {name=l108 lab=VSS}
T {Both buffers sit in the same state at every strobe. A gate on
OP and ON whose channel depends on the held decision
gives the StrongARM a memory larger than 1 mV.} 300 1560 0 0 0.2 0.2 {}
T {NOR latch, holds the decision through reset} 800 1300 0 0 0.3 0.3 {}
T {small gates, each drives one gate pair} 800 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1400 0 0 {name=M27
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 1400 0 0 {name=l109 lab=RESET}
C {lab_pin.sym} 820 1370 0 1 {name=l110 lab=VIN}
C {lab_pin.sym} 820 1430 0 1 {name=l111 lab=Q_PULL}
C {lab_pin.sym} 820 1400 0 1 {name=l112 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1500 0 0 {name=M28
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 1500 0 0 {name=l113 lab=Q_B}
C {lab_pin.sym} 820 1470 0 1 {name=l114 lab=Q_PULL}
C {lab_pin.sym} 820 1530 0 1 {name=l115 lab=Q}
C {lab_pin.sym} 820 1500 0 1 {name=l116 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1600 0 0 {name=M29
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 1600 0 0 {name=l117 lab=RESET}
C {lab_pin.sym} 820 1570 0 1 {name=l118 lab=Q}
C {lab_pin.sym} 820 1630 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 820 1600 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1700 0 0 {name=M30
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 1700 0 0 {name=l121 lab=Q_B}
C {lab_pin.sym} 820 1670 0 1 {name=l122 lab=Q}
C {lab_pin.sym} 820 1730 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 820 1700 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1400 0 0 {name=M31
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 1400 0 0 {name=l125 lab=SET}
C {lab_pin.sym} 1020 1370 0 1 {name=l126 lab=VIN}
C {lab_pin.sym} 1020 1430 0 1 {name=l127 lab=QB_PULL}
C {lab_pin.sym} 1020 1400 0 1 {name=l128 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1500 0 0 {name=M32
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 1500 0 0 {name=l129 lab=Q}
C {lab_pin.sym} 1020 1470 0 1 {name=l130 lab=QB_PULL}
C {lab_pin.sym} 1020 1530 0 1 {name=l131 lab=Q_B}
C {lab_pin.sym} 1020 1500 0 1 {name=l132 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1600 0 0 {name=M33
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1600 0 0 {name=l133 lab=SET}
C {lab_pin.sym} 1020 1570 0 1 {name=l134 lab=Q_B}
C {lab_pin.sym} 1020 1630 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1020 1600 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1700 0 0 {name=M34
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1700 0 0 {name=l137 lab=Q}
C {lab_pin.sym} 1020 1670 0 1 {name=l138 lab=Q_B}
C {lab_pin.sym} 1020 1730 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1020 1700 0 1 {name=l140 lab=VSS}
T {DOUT down to VDDL} 1300 1300 0 0 0.3 0.3 {}
T {one standard-cell input and 10 fF of wire} 1300 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1400 0 0 {name=M35
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1400 0 0 {name=l141 lab=Q_B}
C {lab_pin.sym} 1320 1370 0 1 {name=l142 lab=VDDL}
C {lab_pin.sym} 1320 1430 0 1 {name=l143 lab=DOUT}
C {lab_pin.sym} 1320 1400 0 1 {name=l144 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1500 0 0 {name=M36
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1500 0 0 {name=l145 lab=Q_B}
C {lab_pin.sym} 1320 1470 0 1 {name=l146 lab=DOUT}
C {lab_pin.sym} 1320 1530 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1320 1500 0 1 {name=l148 lab=VSS}
T {A VIN-level gate turns the VDDL PMOS fully off,
so the inverter alone shifts down without static current.} 1300 1560 0 0 0.2 0.2 {}
T {EQ one-shot, about 100 ns after CK rises} 300 2100 0 0 0.3 0.3 {}
T {minimum NAND, drives the EQ inverter} 1100 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2200 0 0 {name=R1
w=0.5e-6
l=220e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 2170 0 1 {name=l149 lab=CK}
C {lab_pin.sym} 300 2230 0 1 {name=l150 lab=DELAY_MID}
C {sg13g2_pr/rppd.sym} 300 2300 0 0 {name=R2
w=0.5e-6
l=220e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 2270 0 1 {name=l151 lab=DELAY_MID}
C {lab_pin.sym} 300 2330 0 1 {name=l152 lab=DELAY}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2300 0 0 {name=MC3
l=15.5u
w=15.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 2300 0 0 {name=lc3g lab=DELAY}
C {lab_pin.sym} 520 2270 0 1 {name=lc3t lab=VSS}
C {lab_pin.sym} 520 2330 0 1 {name=lc3b lab=VSS}
C {lab_pin.sym} 520 2300 0 1 {name=lc3m lab=VSS}
T {220 kOhm into an NMOS capacitor of 240 um2, crossed near
VIN/2 after about 100 ns. Its capacitance rises from 0.3 pF
below threshold to 0.9 pF, so the pulse is 100 to 120 ns over
the corners, against 91 (ff_hot) and 110 ns (tt) with 0.6 pF of MIM} 300 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2500 0 0 {name=M37
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 2500 0 0 {name=l155 lab=STROBE}
C {lab_pin.sym} 520 2470 0 1 {name=l156 lab=DELAY}
C {lab_pin.sym} 520 2530 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 520 2500 0 1 {name=l158 lab=VSS}
T {Clears DELAY while CLK is low. Through the resistors alone
about 6 % is left after 500 ns at ss_cold, which shortens
every pulse after the first.} 500 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2200 0 0 {name=M38
l=2u
w=0.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 2200 0 0 {name=l159 lab=DELAY}
C {lab_pin.sym} 820 2170 0 1 {name=l160 lab=VIN}
C {lab_pin.sym} 820 2230 0 1 {name=l161 lab=DELAY_B}
C {lab_pin.sym} 820 2200 0 1 {name=l162 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2300 0 0 {name=M39
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 2300 0 0 {name=l163 lab=DELAY}
C {lab_pin.sym} 820 2270 0 1 {name=l164 lab=DELAY_B}
C {lab_pin.sym} 820 2330 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 820 2300 0 1 {name=l166 lab=VSS}
T {long and narrow, threshold near VIN/2 and
little crowbar current on the slow ramp} 800 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2200 0 0 {name=M40
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 2200 0 0 {name=l167 lab=CK}
C {lab_pin.sym} 1120 2170 0 1 {name=l168 lab=VIN}
C {lab_pin.sym} 1120 2230 0 1 {name=l169 lab=EQ_B}
C {lab_pin.sym} 1120 2200 0 1 {name=l170 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2200 0 0 {name=M41
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 2200 0 0 {name=l171 lab=DELAY_B}
C {lab_pin.sym} 1320 2170 0 1 {name=l172 lab=VIN}
C {lab_pin.sym} 1320 2230 0 1 {name=l173 lab=EQ_B}
C {lab_pin.sym} 1320 2200 0 1 {name=l174 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2300 0 0 {name=M42
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1080 2300 0 0 {name=l175 lab=CK}
C {lab_pin.sym} 1120 2270 0 1 {name=l176 lab=EQ_B}
C {lab_pin.sym} 1120 2330 0 1 {name=l177 lab=EQ_MID}
C {lab_pin.sym} 1120 2300 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2400 0 0 {name=M43
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1080 2400 0 0 {name=l179 lab=DELAY_B}
C {lab_pin.sym} 1120 2370 0 1 {name=l180 lab=EQ_MID}
C {lab_pin.sym} 1120 2430 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 1120 2400 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2200 0 0 {name=M44
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 2200 0 0 {name=l183 lab=EQ_B}
C {lab_pin.sym} 1620 2170 0 1 {name=l184 lab=VIN}
C {lab_pin.sym} 1620 2230 0 1 {name=l185 lab=EQ}
C {lab_pin.sym} 1620 2200 0 1 {name=l186 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2300 0 0 {name=M45
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 2300 0 0 {name=l187 lab=EQ_B}
C {lab_pin.sym} 1620 2270 0 1 {name=l188 lab=EQ}
C {lab_pin.sym} 1620 2330 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 1620 2300 0 1 {name=l190 lab=VSS}
T {drives 20 fF of switch gates and the route to the OTA} 1600 2360 0 0 0.2 0.2 {}
