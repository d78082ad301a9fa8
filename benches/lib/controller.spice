* trim_sar on the bench's VDDL rail, co-simulated through d_cosim
* The tester raises START at tstart and holds it high, and PCODE sits on its pins.

.param tstart=1
Vrst   RSTS   0 pwl(0 0 0.2u 0 0.21u {vddl})
Vstart STARTS 0 pwl(0 0 {tstart} 0 {tstart+5n} {vddl})
Vp4 P4 0 {pc4*vddl}
Vp3 P3 0 {pc3*vddl}
Vp2 P2 0 {pc2*vddl}
Vp1 P1 0 {pc1*vddl}
Vp0 P0 0 {pc0*vddl}

asar_in  [TRIM_CLK RSTS STARTS DOUT P4 P3 P2 P1 P0]
+        [d_clk d_rst d_start d_comp d_p4 d_p3 d_p2 d_p1 d_p0] sar_in
asar     [d_clk d_rst d_start d_comp d_p4 d_p3 d_p2 d_p1 d_p0]
+        [d_trim d_done d_c4 d_c3 d_c2 d_c1 d_c0 d_r4 d_r3 d_r2 d_r1 d_r0] sar_logic
asar_out [d_trim d_done d_c4 d_c3 d_c2 d_c1 d_c0 d_r4 d_r3 d_r2 d_r1 d_r0]
+        [TRIM DONE CODE4 CODE3 CODE2 CODE1 CODE0 R4 R3 R2 R1 R0] sar_out

.model sar_in    adc_bridge in_low={0.3*vddl} in_high={0.7*vddl} rise_delay=1n fall_delay=1n
* The shim sends an output only when it changes, so a bit that is still low at
* the start stays undefined: out_undef puts it at 0, where the logic holds it.
.model sar_out   dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise=2n t_fall=2n
