* Controller idle: TRIM low, and the production code PCODE on the CODE pins

Vtrim TRIMS 0 0
Rtrim TRIMS TRIM 1k
Vc4 C4S 0 {pc4*vddl}
Vc3 C3S 0 {pc3*vddl}
Vc2 C2S 0 {pc2*vddl}
Vc1 C1S 0 {pc1*vddl}
Vc0 C0S 0 {pc0*vddl}
Rc4 C4S CODE4 1k
Rc3 C3S CODE3 1k
Rc2 C2S CODE2 1k
Rc1 C1S CODE1 1k
Rc0 C0S CODE0 1k
Cdout DOUT 0 5f
