Design review
=============

The plan of brace-rail was reviewed before any circuit was designed, and again later by a second reading of the plan and the specification. Neither of those reviews simulated anything. The first cut of the circuit was then reviewed by running its own benches under other bench conditions and by reading its netlists, benches and a trim waveform. The tables keep each failing case that held, its severity, the fix as it is built, and the test or run that covers it today. "Schematic" means the leaf cells as xschem schematics. ldo_core is drawn, and every regulator bench in signoff/brace_rail.toml simulates its extraction, while the other blocks stay schematics with estimated wire loads.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - Cm cannot split the poles while Cc holds the gate, so a 4 MHz crossover at 0.1 mA leaves about 23 degrees of phase margin.
     - breaks phase_margin_0p1ma
     - The OTA tail has a fixed part (30 uA) and a load-proportional part from a 1/1800 sense copy of the pass device, so the crossover is 1.2 MHz at 0.1 mA and 5.3 MHz at 5 mA at tt. Cc with Rz across the second stage, Cm across the pass device.
     - stability bench at 0.1 and 5 mA at every corner (schematic). The lowest margins are 46 to 47 degrees (ss_cold at 5 mA, ff_hot at 0.1 mA), short of the 55 degrees that the plan keeps for extraction.
   * - R2
     - gm1 does not reach 300 uS in a 20 uA tail at 105 C, so the 1 MHz PSRR falls to 8 or 9 dB.
     - breaks psrr_1m at ff_hot
     - Adaptive tail (R1), and Cff (25 pF cap_cmim with 6 kOhm rppd in series) from VIN into NA, so the gate follows VIN. Cff was removed with the cascode compensation (W2), which makes the gate follow VIN through the pass device's own capacitance.
     - psrr bench at every corner, extracted (rows psrr_1m and psrr_floor). gm1 is not printed by the bench.
   * - R3
     - Five sign decisions truncate, so the residual offset can reach a whole step at 105 C.
     - breaks vos_trimmed
     - One extra DAC unit is switched in during the search only, which shifts every trial level by half a step, so the search rounds.
     - trim bench, vos_trimmed over ten mismatch samples at every corner (extracted), trim_step_sweep at the three hot corners, where 11 offsets planted across one step leave at most 0.566 of a step (ss_hot, own row trim_step_rounding, at most 0.6), and the records on the model over the whole span at three corners (`make records`), which leave at most 1.25 mV at tt and ff_hot, and up to 2.6 mV at ss_cold, where planted offsets beyond about +/-19 mV lie outside the DAC's span.
   * - R4
     - After the MSB trial drives N1 to a rail, a small residual cannot pull N1 back inside the 450 ns window.
     - breaks vos_trimmed at tt
     - N1 is equalized to NA for about 100 ns after each rising TRIM_CLK edge by the one-shot in trim_comp, through a transmission gate in ldo_core whose PMOS has its bulk on NA, so it conducts at every corner. Cff is disconnected in trim mode, so no charge stored on it pulls N1 after EQ.
     - trim_decide, six search steps 0.3 mV from the balance with N1 starting from the previous trial, no wrong decision at every corner (own row trim_wrong_decisions, schematic), and trim_input_shift, the co-simulated search with MIP shifted by -8.8 mV at tt (0.43 mV after trim, own row trim_input_shift_vos).
   * - R5
     - A PMOS source-follower shifter has no headroom at ss_cold, and the comparator decides on its own offset.
     - breaks the trim at ss_cold
     - trim_lshift is an NMOS pair with rppd loads below VIN, read by an NMOS-input StrongARM.
     - benches/blocks/lshift_dc.sp at the three corners, and the trim bench at ss_cold (schematic).
   * - R6
     - The code mux returns to PCODE when DONE rises, so the tester never sees the result.
     - breaks function
     - RESULT[4:0] holds the code from DONE until the next START or reset, and CODE = TRIM ? trial : PCODE.
     - sar_bench (Icarus, against the model's comparator decision) checks RESULT for all 32 codes at three places in each code's bin with PCODE at the complement, and CODE = PCODE after TRIM falls.
   * - R7
     - Leaving trim with VOUT near 0 slews the gate and VOUT peaks near VIN, or the loop never starts.
     - breaks function
     - Soft start in ldo_inmux. INP comes from VREF through an RC whose capacitor is discharged in trim mode.
     - startup bench (VIN ramp and return of VIN) and startup_exit bench (exit from a search) at every corner, on the extraction.
   * - R8
     - Without VDDL, level_up settles on mismatch and can park the pass device.
     - breaks function
     - level_up rests in run mode without VDDL (benches/blocks/levelup_ramp.sp), and the DAC sinks are then off.
     - The start-up runs with VDDL late and VDDL absent are not built and are listed in signoff/pending.
   * - R9
     - A parked or dead regulator passes the PSRR and Iq rows through the drain junction.
     - risk, main figure
     - Every small-signal and current figure is printed only when VOUT is within 30 mV of 1.200 V and the load current within 2%.
     - tests/test_measure.py with the parked case in tests/cases/parked, for which the PSRR and Iq measurements fail.
   * - R10
     - FB has 53 kOhm into the INN capacitance, a pole at 6 to 10 MHz that a series injection at FB hides.
     - breaks the phase margin rows
     - Speed-up capacitor (0.5 pF) across the upper divider, and loop gain by Tian's method at FB.
     - tests/test_measure.py, the known-answer case of 53 kOhm into 0.5 pF.
   * - R11
     - The output error budget left out divider mismatch, line regulation and the trim-to-run shift.
     - risk to vout_trimmed
     - rppd 2 um wide in the divider, second stage at the mirror's current density, and every term in the budget.
     - vout_trimmed over ten mismatch samples at every corner (schematic).
   * - R12
     - A DAC unit from a fixed bias does not follow the load-dependent tail.
     - breaks vos_trimmed at load
     - The unit current is a fixed fraction of the tail (line NT).
     - vos_trim_0p1ma_mv and vos_trim_5ma_mv printed by the trim bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - S1
     - TRIM_CLK keeps running in run mode, so the equalizer would short N1 to NA every 1 us and, with second-stage mismatch, put 1 MHz ripple on VOUT.
     - risk to the PLL supply
     - ldo_core closes the equalizer only when EQ and TRIMH are both high, through a transmission gate driven by EQ AND TRIMH, so its gates are static in run mode and no EQ edge reaches N1.
     - The project's own row eq_ripple_run: VOUT peak-to-peak at 5 mA with TRIM_CLK running, three mismatch samples at tt, at most 2 mV.
   * - S2
     - The trim is found with the tail at its light-load value, and the mirror's input-referred offset shrinks at 5 mA, so a trimmed sample is overcorrected there.
     - risk to vout_trimmed
     - The load-proportional part of the tail is small (it adds about 28% to the tail at 5 mA, not a factor of four), which limits the shift. The measured shift is a term of the output error budget in the datasheet.
     - The trim bench prints the trimmed offset at 0.1 and 5 mA over the mismatch samples, and vout_trimmed includes the 5 mA error.
   * - S3
     - The regulator rows that must hold after extraction pass on the schematic, because nothing says which ldo_core netlist the benches include.
     - hides a failing row
     - ldo_core has its layout key in signoff/brace_rail.toml, so every regulator bench (trim, stability, PSRR, load step, start-up and the rest) includes the ldo_core netlist that signoff extracts from the GDS built in the same run. A missing or broken GDS fails the run.
     - signoff run signoff/brace_rail.toml, whose report names the extracted ldo_core. The model bench compares the model's PSRR at 100 kHz with the extracted transistors at each corner (model_psrr).
   * - S4
     - With START sampled as a level, a tester that holds START high past DONE restarts the search and loses RESULT.
     - breaks function
     - A search starts only on a sampled 0-to-1 change of START while idle, so START must fall before another search.
     - sar_bench holds START high past DONE after every search (a level-sampled controller fails at least 32 of its checks, tests/test_sar_bench.py).

Review of the first cut
-----------------------

The first cut (every block on the schematic, three corners, ten mismatch samples on the trim rows) was reviewed by running its own benches under other bench conditions, and by reading its netlists, benches and a trim waveform. The failing cases are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - V1
     - With a current sink of the same current in place of the bench resistor, the phase margin was 38.7 degrees at ss_cold and 5 mA (gain margin 7.9 dB) and 44.1 degrees at ff_hot and 0.1 mA. The resistor adds 1/R of damping at the output pole that the PLL and CDR do not give.
     - breaks phase_margin_5ma and phase_margin_0p1ma
     - Every stability, PSRR, load-step and start-up bench runs both base loads (resistor, and a sink of I tanh(V/50 mV)) and prints the worse. Rz is 17.5 kOhm of rsil, which rises with temperature as 1/gm2 does, Cc and Cff are 30 pF and Cm is 14 pF. The 55 degrees that the plan keeps for extraction are not reached at ss_cold and 5 mA, and the margin there is thin on the extracted core (see signoff/pending).
     - stability bench with both loads at every corner, on the extracted ldo_core (rows phase_margin_5ma and phase_margin_0p1ma).
   * - V2
     - The NMOS-only equalizer did not turn on at ss_cold with N1 above NA (NA near 0.85 V): from 00000 to 10000 at -0.3 mV of residual, N1 - NA was +24.6 mV, the wrong sign, at the strobe.
     - wrong trim decisions at ss_cold
     - One transmission gate from N1 to NA, its PMOS bulk on NA so that it has no body effect, driven by EQ AND TRIMH from a NAND and an inverter on VIN inside ldo_core.
     - own row trim_wrong_decisions at every corner.
   * - V3
     - Cff stayed on NA in trim mode, and the charge stored on it during EQ relaxed through the mirror against the residual: from 10000 to 01000 at +0.3 mV, N1 - NA was -9.5 mV (wrong) at the strobe at tt.
     - wrong trim decisions near a step
     - MFF, a PMOS driven by TRIMH, opens the top plate of Cff in trim mode. Its on-resistance is part of Rff in run mode. Cff and MFF were later removed (W2).
     - own row trim_wrong_decisions at every corner, and the PSRR rows, which show that MFF is fully on in run mode.
   * - V4
     - The block bench's settling cases did not start from the opposite side of the balance, and the ten-sample trim run rarely makes a large code change next to a small residual, so neither could show V2 or V3.
     - hides V2 and V3
     - benches/trim_decide.sp counts wrong comparator decisions over six real search steps (10000 to 01000 and to 11000 at +/-0.3 mV, and a last-bit step), with the previous trial held first, through the real equalizer, shifter and StrongARM. trim_input_shift and trim_step_sweep are built.
     - own rows trim_wrong_decisions (every corner), trim_input_shift_vos (tt) and trim_step_rounding (ss_hot, ff_hot, ff_hot_wcs), and the planted fault strobe_from_x, which trim_wrong_decisions must catch.
   * - V5
     - The load-step undershoot was 94.5 mV at ff_hot against 100 mV, before any wiring was extracted.
     - thin margin
     - Cc of 30 pF with Rz of rsil at first, which missed the 80 mV aim at ff_hot. With the cascode compensation (W2) the gate no longer slews Cc, and the undershoot is far inside the aim.
     - load_step bench with both base loads at every corner on the extracted core (row load_step_undershoot).
   * - V6
     - The PSRR at 5 mA dipped to -4.3 dB near 10 MHz at ss_cold, so supply ripple there would reach the PLL amplified.
     - harms the PLL supply
     - The dip was the pass stage's local Miller loop through Cm on the gate (P1), which three attempts on Rff and Rz did not touch. The cascode compensation (W2) lifts it above 0 dB at every corner.
     - own rows psrr_floor and psrr_floor_0p1ma, 10 Hz to 100 MHz with both loads, at every corner.
   * - V7
     - The startup bench's operating point converged only through the transient fallback, and both start-up events ran at 0.1 mA only.
     - start-up not shown at load
     - With VIN at 0 V the soft-start chain hangs between inmux switches that are all off, so no operating point exists. The VIN ramps start from every node discharged (uic), and each start-up event runs at 0.1 and 5 mA with both loads. startup_vddl runs VDDL 20 us late and VDDL absent.
     - rows startup_peak and startup_settles, and own rows startup_vddl_peak and startup_vddl_settles, at every corner.
   * - V8
     - MCP had its bulk on N1. A block bench printed a DAC leakage of 1147 nA. The ground current at 5 mA was not stated.
     - lesser
     - With its well on VIN, MCP is off at ss_cold, where N1 sits at 0.84 to 0.87 V, so its well (TGW) is switched: on VIN in trim mode, when CZ floats, and on N1 in run mode. The leakage figure was in nA of a value near 1e-6, about 1 fA, and loop_trim.sp now prints it in fA. The iq bench reports the ground current at 5 mA (iq_5ma_ua).
     - iq bench, loop_trim.sp, and the datasheet.

Review of the extracted core
----------------------------

The design with ldo_core drawn and extracted was reviewed by running its own benches at points inside the specification's ranges that the three locked corners did not reach, by decks of the same form for events that no bench covered, and by reading its netlists, benches and scripts. A second reading of the revised plan followed (P1 to P5 below). The fixes changed the compensation, so every figure in the last column comes from the circuit as it is built now: the cascode second stage, with ldo_core, ldo_divider and ldo_cout extracted (full run, `signoff run signoff/brace_rail.toml`, five corners, worse of both base loads).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - W1
     - With wcs resistors and capacitors at 105 C, which the three first corners never combined, the 1 MHz PSRR fell to 8.8 dB (ff, 1.98 V) and 9.1 dB (ss, 1.62 V), and the 5 mA phase margin to 41.9 degrees. rsil Rz rose to about 26 kOhm there.
     - breaks psrr_1m and phase_margin_5ma inside the ranges
     - The lock names five corners (ss_hot and ff_hot_wcs added). The compensation changed (W2), and with Cc returning into the cascode's source the zero is set by Rz less 1/gm2 of a 9 kOhm rsil Rz, so its sheet spread moves the margin by a few degrees only.
     - every row at five corners. Worst figures: 75.1 degrees at 5 mA (ff_hot), 53.3 degrees at 0.1 mA (ss_cold) and 24.4 dB at 1 MHz (ff_hot).
   * - W2
     - A 100 mV VIN step in 10 ns moved VOUT by 77 to 83 mV at 5 mA, and the PSRR turned into gain near 10 MHz (down to -6.5 dB), because Cm and Cc held the gate to VOUT and to N1 above the crossover.
     - harms the PLL supply
     - The gate drive of P1, candidate (b): an NMOS cascode MC between MS2 and the gate, with Cm (from VOUT) and Cc (from N1, through Rz) both returned into its source SX, so only the pass device's own capacitance ties the gate, mostly to VIN. Cff is removed, and a 4 pF bypass holds the cascode bias VC. The analysis of both candidates is in the design notes.
     - own rows line_step (at most 50 mV, both ways, 0.1 and 5 mA, both loads) and psrr_floor, psrr_floor_0p1ma at every corner. Worst figures: 9.9 mV of line step (ss_hot), and a PSRR floor of 12.3 dB at 5 mA (ss_hot) and 23.3 dB at 0.1 mA (ss_cold).
   * - W3
     - The load step was benched rising only. A release from 5 to 0.5 mA overshot by up to 133 mV, with VOUT up to 1.33 V.
     - exceeds the output ceiling
     - The load_step bench steps up and back down, from 0.5 and from 0.1 mA. With Cc no longer on the gate the first stage does not slew Cc on a release (P3), and the rows are met without a boost. The four attempts at an error-driven boost on the earlier compensation are recorded in the design notes.
     - own rows load_release_overshoot (at most 100 mV) and load_release_peak (at most 1.30 V) at every corner, and the reported rows of the 0.1 mA steps. Worst figures: 11.6 mV of overshoot and a peak of 1.209 V (ss_hot), and 24.0 mV after the release to 0.1 mA (ff_hot).
   * - W4
     - The record of the crossings said that every locked row held at every crossing, but the passives crossing had run block benches only, with a resistor load and no PSRR.
     - a claim not backed by its run
     - `make crossings` runs the stability, psrr, load_step and line_step benches on the extracted core with both loads at ss 1.98 V -40 C, ff 1.62 V 105 C and ss -40 C with bcs passives (tools/crossings.toml), beside the block benches. The design notes say what ran and replace the old sentence.
     - make crossings, recorded in the design notes.
   * - W5
     - No bench reported output noise, about 133 nV/rtHz at 100 kHz and 5 mA, most of it from the divider.
     - risk to the PLL's phase noise, unreported
     - A noise bench at 0.1 and 5 mA on the current sink, with the divider's share. The divider's share at 100 kHz agrees with 4kTR of its 53 kOhm at FB within 0.2% at tt, so the poly resistors make noise in the models.
     - reported rows at every corner (noise_1k, noise_100k, noise_1m, noise_rms_100k, noise_rms_1m, their 0.1 mA rows and noise_divider_100k), and the datasheet.
   * - W6
     - `make` on a fresh clone stopped after the psrr bench, because `signoff sim` exits non-zero on a missed own row.
     - the README's main command fails
     - Replaced after L6 below: `make` runs every bench at tt in one `signoff sim` call and exits with its status, so a missed row fails it.
     - `make` on a fresh clone.

Review of the revision
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - P1
     - With Cm on the gate the pass stage passes supply ripple at 0 dB up to fL, about 22 MHz at 5 mA, above the crossover, so no tie to VIN that keeps Cm on the gate could lift the floor.
     - floor and line step out of reach
     - Cm taken off the gate (W2). From the operating point at tt and ss_hot, a conductance to VIN large enough (2.5 to 3 mS at 5 mA) costs 120 to 150 uA at 5 mA and 20 to 30 uA at 0.1 mA, which breaks the Iq row, while the cascode needs no current and puts fL below 0.5 MHz. p2 and the local loop through Cm and MC are given for both candidates in the design notes.
     - psrr_floor, line_step and stability at five corners.
   * - P2
     - A passive gate-to-VIN capacitor is more gate capacitance and moves p2 below the crossover.
     - breaks the phase margin rows
     - Not built.
     - stability at five corners.
   * - P3
     - The release overshoot is set by the first stage's slew into Cc at the light-load end.
     - release budget out of reach by linear means
     - Cc returns into SX, which the cascode holds, so Cc r no longer loads the first stage when the gate rises. The boost of the plan was built and drawn on the earlier compensation (84 mV at ss_hot, extracted), and it is left out of the built core because the rows are met by a wide margin without it.
     - release rows at five corners, iq, trim rows.
   * - P4
     - A capacitor into a first-stage node carries C dVOUT/dt in trim mode, when VOUT decays, against a quarter-step residual of 78 nA.
     - breaks vos_trimmed
     - Cff is gone, and Cc and Cm both end on SX, in the second stage, which is off in trim mode. SX is held in trim mode through the cascode by a 4.7 uA sink (MXH, switched by MXT), near its run-mode level, because the first full run showed a decaying VOUT dragging SX through Cm and reaching N1 through MS2 (one wrong decision at tt). CZ, Cc's plate on the OTA side, floats in trim mode behind the Miller transmission gate, as before, rather than being held. trim_decide takes the two last-bit steps again with VOUT falling through the divider alone and through 12 kOhm.
     - trim_wrong_decisions at every corner (ten steps, no wrong decision, least margin 13.7 mV at ff_hot), trim, startup_exit.
   * - P5
     - An MOS Rz has no headroom, and rsil already tracks 1/gm2 over temperature.
     - sends the design to a dead end
     - MOS Rz dropped. The rsil Rz stays, with its spread reached by the bcs and wcs corners at 105 C, and the zero now comes from Rz less 1/gm2 (W1).
     - stability at five corners.

Review of the built regulator
-----------------------------

The regulator with the cascode compensation and ldo_core, ldo_divider and ldo_cout extracted was reviewed by reading its netlists, benches and scripts, by decks of the benches' form that break the loop at the gate and measure the closed-loop output impedance, and by reading a 10 ns load step as a waveform. The last column names the rows and runs that cover each case in the circuit as built now, with all nine leaves drawn and every leaf but trim_lshift extracted in the regulator benches.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - L1
     - VOUT, Cm, SX, the cascode MC, the gate and the pass device form a loop that never crosses FB. Broken at the gate it had 32 degrees at 5 mA near 27 to 35 MHz, and the closed-loop output impedance at 5 mA peaked at 1.8 to 2.0 times the output capacitor's own near 35 to 40 MHz.
     - an underdamped pole pair on the PLL supply, unmeasured
     - A gate damper in ldo_pass: a triode PMOS of the pass device's finger geometry (MDR) from VIN in series with a MOS capacitor (MDC) to the gate. Both follow the pass device's overdrive, so the damper is strong at 5 mA, where the local loop is fast, and nearly absent at 0.1 mA. Cm stays 14 pF, and Cc is 58 pF. The attempts with more cascode current, a smaller Cm and a resistor in the Cm branch are in the design notes.
     - rows gate_pm_5ma and gate_pm_0p1ma (stability_gate bench, loop broken at the gate), zout_peak_5ma and zout_peak_0p1ma (zout bench), both base loads, five corners, extracted.
   * - L2
     - The loop-gain script checked the phase at the first frequency only, took 180 degrees plus the phase with no upper bound, and read the first 0 dB crossing only. A loop with a right-half-plane pole read 187.4 degrees.
     - a measurement that can pass an unstable loop
     - tools/measure.py refuses a phase that rises above +10 degrees before the last crossover and any margin above 180 degrees, and takes the least margin over every 0 dB crossing.
     - tests/test_measure.py: the review's unstable loop must fail, a margin of 185 degrees must fail, and a loop that crosses 0 dB three times reads the margin of its worst crossing.
   * - L3
     - The sense copy was one 1 um finger against 10 um fingers and ran at 1/1604, and the documents described a tail that grows with load, which it hardly does.
     - documents wrong, ratio off by the narrow-width difference
     - The sense copy is one finger of the array's own geometry inside the array, with a cascode (MSC) gated from SX that holds its drain near the pass drain, so it is 1/180 at both loads. MNSM keeps the bias loop's share, since the 1/8 share of the device table turned the bias loop positive. The README and the design notes say that the tail is the fixed 30 uA with about 3% that grows with the load.
     - rows pass_sense_ratio_0p1ma and pass_sense_ratio_5ma in signoff/ldo_pass.toml (ten samples, five corners, extracted ldo_pass).
   * - L4
     - Cm was one 96 um cap_cmim, larger than MIM.g allows, and the design notes put the pass device's gate-to-VOUT capacitance at a few tens of fF, leaving out the 0.3 pF of overlap.
     - DRC once drawn, a design note wrong by ten times
     - Cm is two 68 um units. The design notes give the gate-to-drain capacitance with its overlap and the pass stage's own supply corner from it.
     - DRC of ldo_pass in signoff/ldo_pass.toml.
   * - L5
     - The load-step measure read only the dip after a step and the rise after a release, so the dip that follows a release to 0.1 mA went unread.
     - a measurement blind to half of each window
     - tools/measure.py reads each window both ways: the undershoot is the deeper dip after the step or the release, and the overshoot the higher rise.
     - load_step rows at five corners; tests/test_measure.py with a rebound after the step and a dip after the release, in both orders.
   * - L6
     - `make` ran tools/typical.py, which parsed the sign-off's row lines and judged them against signoff/pending, with a test of that judgment.
     - a judge of the sign-off's verdicts inside the product
     - `make` runs every bench of the regulator at tt in one `signoff sim` call and exits with its status. tools/typical.py, its test and its cases are gone.
     - `make` on a fresh clone.
   * - L7
     - VIN returning after an outage found SOFT still charged, so VOUT peaked at 1.45 to 1.55 V.
     - breaks startup_peak
     - An undervoltage lock-out in ldo_inmux empties SOFT while VIN is low.
     - startup bench outage cases, five corners; row inmux_uvlo_release.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - B4
     - The kit's DRC includes MIM.gR, at most 174,800 um2 of MIM a chip, and the macro held 188,900 um2, so the assembled macro's DRC would fail and leave an integrator no MIM.
     - the macro cannot pass as planned
     - Capacitors that need no MIM are MOS capacitors: the VC bypass in ldo_core, the soft-start capacitor in ldo_inmux and the small capacitors of level_up and trim_comp. Cc is 58 pF instead of 80 pF. The total by block is in the README and the datasheet.
     - the MIM total of the drawn leaves in the README, and the macro's DRC once it is assembled.
