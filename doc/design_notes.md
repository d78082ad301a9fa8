# Design notes

Each design failure met while building brace-rail, with its cause and the fix, and each attempt at a row that is still missed. Figures name the run that made them and come from schematics unless marked otherwise. Block benches are the decks in benches/blocks, run with `tools/ngrun CORNER DECK`; whole-circuit runs are `signoff sim signoff/brace_rail.toml BENCH --corner C --schematic`.

## Regulation loop (ldo_bias, ldo_core, ldo_pass)

- **The adaptive tail cut the loop gain.** The first sense copy fed a large share of the pass current into the tail, and the local loop through the sense copy, the tail and the gate pulled the gain of the first stage down. The sense copy is now 1/1800 of the pass device, so the load-proportional part adds only about 28% to the 30 uA tail at 5 mA (benches/blocks/loop_run.sp at tt).
- **Phase margin at 0.1 mA with Cff alone.** Cff from VIN into NA added a zero-pole pair close to crossover. A 6 kOhm resistor in series with the 25 pF Cff moved the pair above crossover, and the margin at 0.1 mA rose to 54.5 degrees at tt (stability bench, tt).
- **Load step undershoot.** With a 20 uA fixed tail the gate slewed too slowly for a 1 us edge. The fixed tail is 30 uA, which gave 71 mV at tt in benches/blocks/loop_run.sp.
- **Phase margin at 0.1 mA and undershoot at ff_hot.** The first full `signoff run` (schematic, Rz 15 kOhm, Cm 12 pF) missed two rows at ff_hot: 40.9 degrees at 0.1 mA and 109 mV of undershoot. At 105 C the 0.1 mA crossover falls to 0.89 MHz, and the Rz zero (about 0.5 MHz) gave too little phase there. We tried three settings, each with the stability, load_step and psrr benches at the three corners (`signoff sim ... --schematic --samples 0`):
  1. Rz 20 kOhm: 51.4 degrees and 84 mV at ff_hot, but the 5 mA margin at ss_cold fell to 39.7 degrees, because the crossover there rose to 8.9 MHz.
  2. Cm 15 pF with Rz 19 kOhm: every row met, with 47.1 degrees at ff_hot and 0.1 mA, 48.9 degrees at ss_cold and 5 mA, 89 mV, and the 1 MHz PSRR at ss_cold down to 12.7 dB against 12.
  3. Rz 17.5 kOhm with Cm 12 pF, which is built: 47.1 degrees at ff_hot and 0.1 mA, 46.2 degrees at ss_cold and 5 mA, 94.5 mV at ff_hot, and at least 14.2 dB at 1 MHz.
  The margins are thin, and the 55 degrees that the plan keeps for extraction is not reached at either corner. rppd makes Rz move against gm2 over the corners (high at ss_cold, low at ff_hot), so the next step is an Rz that tracks 1/gm2, such as a triode device biased from the second stage.
- **Miller branch in trim mode at ss_cold.** An NMOS-only switch in series with Cc did not open fully at ss_cold and 1.62 V, so the second stage loaded N1 during the search. The switch is now a transmission gate driven by TRIMH and TRIMH_B.
- **DAC switch matching.** Sharing one switch between the units of a bit put the switch resistance in series with a different number of units per bit. Each unit now has its own source switch, so every unit sees the same degeneration.
- **A loop netlist with a right-half-plane pole.** One intermediate ldo_core netlist gave a Tian loop gain whose phase showed positive feedback at low frequency. The loop-gain script refuses such a loop instead of printing a margin, which is how it was found, and the netlist was corrected before the stability figures above were taken.
- **The resistor load hid the weakest margins.** The PLL and CDR draw a nearly constant current, but the benches loaded VOUT with a resistor of 1.2 V/I, which damps the output pole by 1/R. With a current sink of the same current the Rz 17.5 kOhm (rppd) circuit read 38.7 degrees at ss_cold and 5 mA (gain margin 7.9 dB) and 44.1 degrees at ff_hot and 0.1 mA, and the PSRR at 5 mA fell to -6.1 dB at ss_cold (stability and psrr benches, schematic). The stability, psrr, load_step and startup benches now run every case on both loads and print the worse figure. The sink is a bench B-source of I tanh(V/50 mV), so it lets go of VOUT near 0 V and the ramps converge.
- **Rz against the corners.** We swept an ideal resistor in place of Rz at the three corners (stability bench on the schematic, exploration runs not kept). ss_cold wanted about 12 kOhm and tt about 16 kOhm, while ff_hot gave no more than about 52 degrees at both currents with any value (53.4 and 51.1 degrees at 20 kOhm). No fixed value held 55 degrees at every corner: 15 kOhm gave 50.5 degrees at ss_cold and 5 mA and 41.3 degrees at ff_hot and 0.1 mA. At 5 mA the crossover goes as gm1 Rz gm2/Cm, and at ss_cold gm1, gm2 and rppd are all high, while at 0.1 mA the zero 1/(Rz Cc) must sit well below a crossover of about 1 MHz at ff_hot. rppd runs the wrong way (19.2, 17.6 and 16.1 kOhm at ss_cold, tt and ff_hot for 17.6 kOhm at tt).
- **A triode Rz has no headroom.** We tried an hv NMOS in triode between CZ and CC, its gate at N1 plus one VGS from a diode stack fed by a PB unit. Its source sits at N1 (0.65 to 0.87 V), so its gate needs about 1.8 V at ss_cold. The stack ran into VIN (gate at 1.61 V with VIN at 1.62 V) and the device read 182 MOhm. A PMOS has the same problem towards ground, so we dropped the triode device.
- **Large Cc and Cm cost supply rejection.** With rppd Rz, Cc and Cff of 55 pF, Cm of 30 pF and Rz of 20 kOhm gave at least 54.7 degrees, but the 1 MHz PSRR fell to 6.2 dB at ff_hot and the 100 kHz PSRR to 24.8 dB at ss_cold. Cm carries the gate ripple into VOUT, and a large Cc lowers the first-stage bandwidth. Cff must stay equal to Cc: with Cc at 40 pF, Cm at 18 pF and Cff left at 25 pF the 10 kHz PSRR fell to 37.4 dB at ff_hot.
- **Rz of rsil.** Silicided poly rises with temperature (0.90, 1.00 and 1.07 of its tt value at ss_cold, tt and ff_hot), close to what Rz needs. With 16 kOhm of rsil, Cc and Cff of 40 pF and Cm of 14 pF the schematic reached 56.1, 59.8 and 62.8 degrees at 5 mA and 65.9, 61.3 and 54.8 degrees at 0.1 mA (ss_cold, tt, ff_hot), with 12.8 dB at 1 MHz at ff_hot. The load step then reached 113.4 mV at ff_hot, because the tail slews the larger Cc at I/Cc.
- **A larger tail drove the bias loop towards positive feedback.** Eight tail units instead of six, with Cc of 30 pF and 14.5 kOhm of rsil, brought the undershoot down to 82 mV at ff_hot, but the 5 mA loop gain at ff_hot read 90.8 dB with -177 degrees at 10 Hz, so the loop-gain script refused it. The sense copy, PB, the tail and the second-stage load form a local loop whose gain grows with the tail. The tail stays at six units.
- **Built compensation.** Rz is 17.5 kOhm of rsil (0.5 um by 1300 um), Cc and Cff are 30 pF and Cm is 14 pF. On the schematic with the worse of both loads the margins are 51.4, 55.0 and 58.2 degrees at 5 mA and 62.0, 57.7 and 51.2 degrees at 0.1 mA (ss_cold, tt, ff_hot), and the undershoot is 71.5, 71.0 and 91.4 mV (stability and load_step benches). The 55 degrees of the plan are missed at ss_cold and 5 mA and at ff_hot and 0.1 mA, and the 80 mV aim for the undershoot at ff_hot. Both need either a larger tail without the local loop above, or an Rz that tracks gm1 as well as gm2.
- **The Miller gate PMOS cannot sit in a VIN well.** With MCP's well on VIN its body effect keeps it off at every corner, and MCN alone is off at ss_cold, where N1 sits at 0.84 to 0.87 V: the gate read 877 kOhm at 5 mA and 525 kOhm at 0.1 mA, and the loop gain made no sense. With its well on N1, a floating CZ in trim mode can forward-bias the drain junction into N1. MCP's well (net TGW) is therefore switched: MWV ties it to VIN in trim mode and MWN to N1 in run mode, where the gate carries no current.
- **Supply rejection near 10 MHz.** At 5 mA the PSRR dips between 9 and 13 MHz at every corner. At ss_cold on the current sink at 12.6 MHz the gate swings 1.5 times and N1 4 times the VIN ripple, which is the closed loop peaking near its crossover. Rff of 12 or 17.6 kOhm instead of 6 kOhm did not move the dip (-6.0 and -5.9 dB at ss_cold), and an ideal 12 kOhm Rz with 59.5 degrees at ss_cold still left -2.0 dB. With the built compensation the floor at 5 mA is -3.9, -3.6 and -3.1 dB (ss_cold, tt, ff_hot), so the own row psrr_floor is missed. At 0.1 mA the floor is at least 6.0 dB.
- **Start-up from VIN at 0 V.** The startup bench's operating point at t = 0 failed in gmin and source stepping and went through the transient fallback. With VREF present and VIN at 0 V, the soft-start chain and INP and INN hang between inmux switches that are all off. With VREF also at 0 V the operating point converges at once, and with only VDDL and IBIAS at 0 V it still fails. The ramps therefore start from uic, with every node discharged, as on a chip whose supply was off.
- **Operating points that fail quietly.** Some exploration variants (an ideal resistor for Rz, seven tail units) stopped gmin and source stepping at 0.1 mA and ss_cold and left VOUT at 0.978 V, and ngspice printed that state without an error. The operating-point gate in tools/measure.py caught each of them. The built netlists converge at every corner and load.

## Equalizer and comparator (trim_comp, level_up)

- **The SR latch held the previous decision.** With unequal loads on the two StrongARM outputs, the NAND latch kept its state when both outputs returned high. Equal buffers on both outputs and a NOR latch on their complements fixed it (benches/blocks/comp_decide.sp).
- **The EQ one-shot did not re-arm.** Its RC node was only partly discharged between clock edges. The node is now cleared while CLK is low.
- **Comparator offset.** A ten-sample mismatch run of benches/blocks/comp_offset.sp at tt gave 6.3 mV sigma at the comparator inputs, inside the 10 mV budget.
- **Equalizer ripple in run mode.** A TRIM_CLK that keeps running after the search would fire EQ every 1 us and short N1 to NA in run mode. ldo_core closes the equalizer only when EQ and TRIMH are both high, through two series NMOS devices. The first order of the pair put the EQ-driven device on N1, and its gate overlap kicked N1 on every clock edge even with TRIMH low: the eq_ripple bench read 2.25 mV peak-to-peak at 5 mA (tt, no mismatch), over the 2 mV of the own row eq_ripple_run. With the TRIMH device on N1 and the EQ device on NA, which is the low-impedance diode side, it reads 0.99 mV, and 1.10 to 1.12 mV over the row's three mismatch samples.
- **Timestep too small in the ripple bench.** One of the three mismatch samples of eq_ripple stopped at 12.6 us with 'timestep too small' at VIN when the deck's largest step was 20 ns. The same sample runs with a 10 ns largest step, so the deck now asks for `tran 10n`.

## Input mux and level shifter (ldo_inmux, trim_lshift)

- **The shifter's tail switch leaked in run mode.** A gate-switched tail left a few nA through the pair. The tail is now switched at its source.
- **VREF loaded by the soft-start capacitor in trim mode.** The discharge switch and the INP switch shared a node, so the bench's 10 kOhm source saw the capacitor. An extra series switch disconnects VREF from the soft-start RC while TRIMH is high.

## Controller and co-simulation

- **The co-simulation library did not build.** A comment in the d_cosim wrapper began with the tool's own name, and Verilator read it as a pragma (BADVLTPRAGMA). The comment was reworded.
- **vlnggen built an executable instead of a library.** It names its output after the first `.v` file on its command line, and with only `.sv` sources it found none. The wrapper is now `benches/cosim/trim_sar_cosim.v`.
- **The controller test passed codes through unsigned arithmetic.** The ideal comparator in the Icarus test mixed a 5-bit code with a negative target, so the comparison wrapped and code 0 failed. The test now converts the code to `int` first.
- **Undefined CODE bits at the start of a run.** The d_cosim shim sends an output only when it changes, so a bit that stays low never reaches the bridge. The output bridges set `out_undef=0`, which is the level the logic holds after reset.
- **CODE stayed at 00000 after a reset between analyses.** The trim bench first read 67 mV of output error and 22 mV of offset (trim bench, tt), all from code 00000 in the regulation transients that follow the search. Keeping TRIM_CLK running did not help. The cause is in the Verilator shim: it keeps the outputs it last sent in a static table that outlives `reset`, and sends a bit only when it differs from that table, while XSPICE restarts every output at 0. A code equal to the last one sent (RESULT 10000 on PCODE 10000) therefore never reached the DAC. The co-simulation wrapper now holds its outputs at 0 while RST_N is low, and every bench holds RST_N low for the first 0.2 us, so each high bit is sent again. The trim bench then read 2.29 mV at tt.
- **Runs with the clock kept running were slow.** With TRIM_CLK running through every transient, one trim run took 7.9 minutes and a start-up run 6.5. The benches now stop the clock a few cycles after DONE (ngspice's pulse count), which gave 1.2 and 3.5 minutes and a whole `signoff run` of about 7 minutes. The eq_ripple bench keeps the clock running, because that is the case it measures.
- **A comparison in a `let` was always true.** `let x = a > b` in an ngspice control block does not give a 0/1 result. The trim bench reads each RESULT bit with `meas ... find` and sets the bit with `if`.
- **START held high restarted the search.** With START sampled as a level, a tester holding START past DONE started a second search and lost RESULT. The controller now starts only on a sampled 0-to-1 change of START while idle. The Icarus test holds START high past DONE for every code (128 checks pass, and a level-sampled controller fails 32 of them).
