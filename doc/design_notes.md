# Design notes

Each design failure met while building brace-rail, with its cause and the fix, and each attempt at a row that is still missed. Figures name the run that made them and come from schematics unless marked otherwise. Block benches are the decks in benches/blocks, run with `tools/ngrun CORNER DECK`; whole-circuit runs are `signoff sim signoff/brace_rail.toml BENCH --corner C --schematic`.

## Regulation loop (ldo_bias, ldo_core, ldo_pass)

The first entries record the Miller compensation (Cm from the gate to VOUT, Cc with Rz across the second stage, and Cff from VIN into NA), which held the three first corners. The cascode compensation in "Gate drive and compensation at five corners" below replaced it. "The local loop through Cm" then added a gate damper, split Cm into two units, cut Cc to 58 pF and moved the VC bypass onto gate oxide, and its figures are the ones that hold now.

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
- **Start-up from VIN at 0 V.** The startup bench's operating point at t = 0 failed in gmin and source stepping and went through the transient fallback. With VREF present and VIN at 0 V, the soft-start chain and INP and INN hang between inmux switches that are all off. With VREF also at 0 V the operating point converges at once, and with only VDDL and IBIAS at 0 V it still fails. The ramps therefore start from uic, with every node discharged, as at the first power-up of a die. A chip whose supply goes away keeps its charge, so the bench also runs an outage of VIN from the running regulator (Input mux below).
- **Operating points that fail quietly.** Some exploration variants (an ideal resistor for Rz, seven tail units) stopped gmin and source stepping at 0.1 mA and ss_cold and left VOUT at 0.978 V, and ngspice printed that state without an error. The operating-point gate in tools/measure.py caught each of them. The built netlists converge at every corner and load.
- **Load release overshoot.** The load_step bench now steps from the base load to 5 mA and back 30 us later, with 1 us edges, from 0.5 mA and from 0.1 mA, on both base loads. With the extracted ldo_core of the earlier compensation (Cm and Cc on the gate, Cff, `signoff sim ... load_step --samples 0`), the release from 5 to 0.5 mA overshot by 104.4, 83.7, 133.4, 129.2 and 118.7 mV (tt, ss_cold, ss_hot, ff_hot, ff_hot_wcs, current sink worse everywhere), with VOUT up to 1.331 V at ss_hot. We probed the input pair on the schematic at tt with the 0.5 mA sink. The pair never slews: 16 mV of error at FB left MIP at 20.4 uA and MIN at 15.9 uA, and the error grew to 35 mV at the end of the edge. The gate has to rise by about 0.24 V within the edge, and the first stage gives it only gm1 times the error into Cc, so VOUT carries three times Cc r/gm1 plus the lag. At ss_hot on the schematic without a boost the gate reached 0.55 V/us near the end of the edge, so Cc r was 16.5 uA against 32.1 uA in the pair (0.51 of the tail), and the pair stood at 20.1 against 11.9 uA. The exploration runs below used a short deck with the release alone on the 0.5 mA sink (not kept), and the boost was checked with the load_step bench.
  1. A tail boost, a PMOS pair mirroring 1:4 into TAIL, turned on by a sense pair with a 1.5 mirror, read 108 mV on the schematic at tt. It turned on at about 22 mV of error, which is too late. Sized for 90 uA it read 115 mV. The step in tail current lifted TAIL and the common mode of the pair, N1 rose by 50 mV and MS2 drew 62 uA for a moment, so the gate first moved the wrong way, and VOUT then fell 60 mV below its level when the boost let go.
  2. The same detector driving an NMOS sink on N1 instead, with a 1.1 mirror and 20 kOhm at its source, read 40.0, 33.6, 50.7, 50.6 and 47.4 mV on the schematic at the five corners. Without the resistor the boost ran from a few uA at ss_hot (90 mV) to a chattering 40 uA at tt.
  3. Drawn as it was, the extraction read 106 mV at tt. BY carried 101 fF of wiring and rises on a fraction of a microampere, so it took 0.8 us to reach the threshold of MBD. With the boost devices at the start of their rows (shorter tracks to the trunks) BY fell to 61 fF, and with half-length devices the load_step bench read 56.5 mV at tt and 79.4 mV at ss_hot on the extraction. That core failed core_trim in `signoff run signoff/ldo_core.toml`, though: 6 of 30 mismatch samples read more than 1.5 mV of trimmed offset, worst 6.40 mV at ss_cold. The 4u/1u sense pair and 1u/1u mirror fingers had too much offset for a dead zone of about 10 mV, so in some samples MBD conducted at rest and pulled the run-mode balance away from the trimmed one.
  4. The sense pair at 8u/2u and the mirror at 4 um length keep their W/L and BY's widths and reach the matching through area. Drawn with five mirror fingers, the switch row grew to 310 um and BY's track with it, and the extraction read 135 mV at ss_hot (load_step bench). With one finger each and a 1.15 mirror BY carries 38.5 fF and the short deck read 108 mV at ss_hot on the extraction, and with a 1.1 mirror 84.4 mV. core_trim then read at most 0.96 mV over its 30 samples (ff_hot sample 4).
- **The release boost on the earlier compensation.** MXP and MXN were a sense pair on INP and INN with 1/40 of the input pair's W/L, so they share TAIL and take 2.4% of it, about 0.37 uA each, and no supply current. MXN feeds the diode MXD, which MXM mirrors with a ratio of 1.1 into BY against MXP. At balance MXM wants more than MXP gives, so BY sits near 90 mV and MBD is off, leaking well under a picoampere into N1. When INN (FB) leads INP by about 10 mV, BY rises and MBD sinks a few microamperes from N1, which pulls MS2 down and lets the gate rise. RBD (20 kOhm of rppd) in MBD's source keeps that current from running away at the fast corners, and MBS opens the path in trim mode. The boost acts only on a release, where FB is above INP, so the load step itself is left to the linear loop. Nothing of it goes through PB or NT, and the quiescent current at tt does not move (iq bench, extracted). The price is the share of the tail, which lowers gm1 by 2.4%. The undershoot grows by 1.1 to 2.3 mV, the 0.1 mA phase margin falls by up to 0.8 degrees (tt and ff_hot), the 5 mA margin rises by up to 0.5 degrees, and the 10 kHz PSRR falls by 0.3 to 0.5 dB. The table compares the extracted ldo_core before and after the boost, with the worse of both base loads and no mismatch (load_step, stability and iq benches, `signoff sim ... --samples 0`).

  | Corner | Release overshoot, mV | VOUT peak, V | 0.1 mA step: undershoot / overshoot, mV | 0.1 mA peak, V | Undershoot, mV | Phase margin 5 / 0.1 mA, deg |
  |---|---|---|---|---|---|---|
  | tt | 104.4 to 63.9 | 1.302 to 1.262 | 111.6 / 160.1 to 114.4 / 71.7 | 1.358 to 1.269 | 69.1 to 70.7 | 50.2 / 59.0 to 50.4 / 58.2 |
  | ss_cold | 83.7 to 59.0 | 1.282 to 1.257 | 85.8 / 124.4 to 87.7 / 63.5 | 1.323 to 1.262 | 56.7 to 57.8 | 45.8 / 61.5 to 46.3 / 61.0 |
  | ss_hot | 133.4 to 84.3 | 1.331 to 1.281 | 133.3 / 199.6 to 137.0 / 106.8 | 1.397 to 1.304 | 85.8 to 87.8 | 46.9 / 61.0 to 47.2 / 60.4 |
  | ff_hot | 129.2 to 66.1 | 1.327 to 1.263 | 152.4 / 201.6 to 157.1 / 95.4 | 1.399 to 1.293 | 88.4 to 90.7 | 54.9 / 53.1 to 54.5 / 52.3 |
  | ff_hot_wcs | 118.7 to 68.9 | 1.316 to 1.266 | 120.0 / 180.0 to 123.2 / 95.2 | 1.377 to 1.292 | 75.9 to 77.7 | 42.6 / 61.2 to 43.0 / 60.6 |

  At the 0.5 mA end of the edge the gate now rises at 0.60 V/us at ss_hot and 0.57 V/us at ff_hot_wcs, so Cc r is 18.0 and 17.0 uA against a tail of about 31 uA, and MBD adds 5.5 and 5.4 uA at its peak (short deck on the extraction). With MBD's gate tied off the same deck reads 0.55 V/us and 136.6 mV at ss_hot. So the boost hardly changes Cc r/I_tail at the 0.5 mA end. It helps because it comes in once the error reaches about 10 mV, where the linear loop alone lets the error grow to 35 mV before the gate catches up.

  The quiescent current at tt reads 98.784 uA before and 98.785 uA after. The release rows are met at every corner. From 0.1 mA the peak stays above 1.30 V at ss_hot (1.304 V), and the undershoot of 157 mV at ff_hot is the linear loop's, since the boost does not act on a step up. Those figures are reported rows. Leaving trim (startup_exit at tt) still peaks at 1.198 V and settles within 2.42 mV.
- **The release without a boost.** The cascode compensation below returns Cc into SX, which the cascode holds still, so the first stage no longer has to carry Cc r while the gate rises, and the pass device turns off at the speed of the second stage into Cg. On the merged circuit without the boost the release from 5 to 0.5 mA overshoots by 11.5 to 12.8 mV and VOUT peaks at 1.209 V, and the release to 0.1 mA by at most 25.7 mV (load_step bench at ss_hot, ff_hot and ff_hot_wcs, extracted ldo_core, `signoff sim ... --samples 0`, worse of both loads). The boost would add a sense pair on the inputs, a tail share and a dead zone whose offset the trim does not see, for a row that is met eight times over, so it is not built. The four attempts above stay as the record for the transient-boost mode, where load edges of 100 ns need more than the linear loop.

### Gate drive and compensation at five corners

With Cm from the gate to VOUT the pass stage is a local Miller loop, and with the main loop open its supply gain stays near 0 dB up to fL = gmp a/(2 pi Cout), a = Cm/(Cg + Cm). We took the operating points of the built circuit (14 pF Cm on the gate, 30 pF Cc with 17.5 kOhm Rz, 30 pF Cff) from `.op` on the schematic with the current sink (`tools/ngrun` with a small deck that prints the PSP operating values of MP, MS2 and the input pair). Cout is 175 pF at tt and 192 pF at ss_hot (wcs), and Cm scales with it.

| Corner, load | gmp | Cg (cgg of MP) | gm2 | fL | p2 = fL + gm2/(2 pi (Cg + Cm)) | gm2 + gmp Cm/Cout |
|---|---|---|---|---|---|---|
| tt, 5 mA | 31.5 mS | 2.69 pF | 0.51 mS | 24.0 MHz | 28.9 MHz | 3.0 mS |
| tt, 0.1 mA | 2.24 mS | 1.67 pF | 0.43 mS | 1.8 MHz | 6.2 MHz | 0.60 mS |
| ss_hot, 5 mA | 26.3 mS | 2.64 pF | 0.42 mS | 18.6 MHz | 22.3 MHz | 2.5 mS |
| ss_hot, 0.1 mA | 1.78 mS | 1.59 pF | 0.35 mS | 1.3 MHz | 4.7 MHz | 0.49 mS |

The 5 mA crossover of that circuit (5 to 7 MHz) sits inside the band up to fL, so the PSRR floor is the loop's own peaking. We looked at two ways out.

1. A conductance from the gate to VIN that exceeds the last column above about a third of the crossover. Any device that does this carries its current from VIN into the gate, and the second stage must sink it. At gm/Id of 20 to 25, the best that weak inversion gives at 105 and 27 C, 3 mS costs 120 to 150 uA at 5 mA, and the 0.49 to 0.60 mS needed at 0.1 mA costs 20 to 30 uA at light load. The ground current at 0.1 mA was 98.8 uA at tt, so the iq row (120 uA) would be lost before any high-pass network or trim switch was added.
2. Cm taken off the gate and returned into the source of an NMOS cascode (MC) between MS2 and the gate. The gate then sees only Cg, and nearly all of Cg goes to the source and the well of MP, both on VIN, so the gate follows VIN through the pass device's own capacitance. The only capacitance from the gate to VOUT is MP's Cgd, 0.29 to 0.35 pF with its overlap, which puts fL at 2.4 to 2.8 MHz at 5 mA and 0.2 to 0.3 MHz at 0.1 mA (an earlier version of this note read the operating value cgd alone, a few tens of fF, and put fL below 0.5 MHz everywhere; see "The local loop through Cm"). Below the crossover the pass stage becomes an integrator 1/(s Cm) driven by the second-stage current, which is held by the local loop through Cm and MC with the same gmp Cm/Cout as above but with no current of its own. Its poles are the local unity gain gmp Cm/(2 pi Cout Cg), 147 and 17 MHz at tt (5 and 0.1 mA), 125 and 14 MHz at ss_hot, and the cascode pole gmc/(2 pi Cm), 10.8 and 10.5 MHz at tt and 8.0 and 7.7 MHz at ss_hot with gmc of 0.94 to 0.73 mS at 44 uA. At ss_hot and 5 mA the gate sits at 0.695 V and SX at 0.38 V, with 0.31 V across MC against a saturation voltage of 0.15 V.

We built the second, because it needs no current and removes Cm from the gate instead of fighting it. The same argument moves Cc. A Miller Cc from N1 to a gate that follows VIN injects the supply into N1, so Cc (with Rz) now also returns into SX, which is held to ground through MC and MS2. Its zero then comes from Rz less 1/gm2, because the current through Cc enters SX against that of MS2. Cff was there to cancel the supply on N1 through the mirror, and with nothing left to cancel it only injected, so Cff, Rff and MFF are gone.

| Device | Size | Note |
|---|---|---|
| MC | 120u/0.5u, 12 fingers | cascode, gm/Id near 20 |
| MCL, MCD | 16u/1u PB unit, 2u/4u diode | cascode bias, VC 1.08 V at tt |
| MS2 | 63u/2u, 6 fingers | at the mirror density (48u while the bias loop was mended, see below) |
| MXH, MXT | 4u/2u on NB, 2u/0.5u switch on TRIMH | 4.7 uA through MC in trim mode at tt, so SX stays near its run-mode level (0.43 V) (added after the first full run, below) |
| Cm (ldo_pass) | 96 um, 14 pF | VOUT to SX |
| Cc | 230 um, 80 pF | CC to SX |
| Rz | rsil 0.5u x 670u, 9 kOhm | CZ to CC |
| MS (ldo_pass) | 10u/0.5u, one finger | 1/180 of MP, one finger of the array (was 1u/0.5u) |
| MNS, MNSM (ldo_bias) | 12u/1u in 12 fingers, 1u/10u | 1/150 of the sense current into PB at tt (was 4u/1u and 1u/4u, about 1/16 of a 1/1604 copy) |

In trim mode MS2S turns the second stage off, the park device MK holds the gate at VIN, and MC carries no current. SX is held by MC one threshold below VC, so the plates of Cm and Cc there do not follow VOUT, and Cc is cut from N1 by the transmission gate as before. Nothing from VOUT or VIN reaches N1, NA or CZ in trim mode.

The failures on the way, all from `signoff sim ... --samples 0 --schematic` at the corner named unless marked:

- **Cascode in triode.** With MCD at 1u/4u, VC was 1.45 V and SX 0.56 V at ss_hot and 5 mA, which left 0.14 V across MC. MCD is 2u/4u.
- **Smaller Cm raised the crossover.** With Cm returned into SX the 5 mA crossover goes as gm1 Rz gm2/Cm. Cm of 3, 5 and 7 pF (Cc still on the gate) gave 17.0, 13.3 and 10.0 MHz and -15.4, 14.4 and 36.1 degrees at ss_hot. At 14 pF the 5 mA margin was 59.4 degrees, but the 0.1 mA gain margin was 2.4 dB and the 0.1 mA floor -11.5 dB at ss_hot, a resonance near 10 MHz of the local loop through Cm, whose cascode pole gmc/Cm was close to its unity gain.
- **Cc on the gate.** With Cm (7 pF) on SX and Cc still a Miller capacitor to the gate, the 1 MHz PSRR was 9.4 dB at ss_hot and 3.1 dB at ff_hot (Rz 8.75 kOhm). An Rff of 8 kOhm to match the Cc branch made it 6.8 and 1.8 dB.
- **Cff without Cc on the gate.** With Cc into SX and the 30 pF Cff kept, the 10 kHz PSRR fell to 32.8 dB at ss_hot. With Cff at 0.15 pF the same circuit read 57.1, 40.2 and 28.6 dB at 10 kHz, 100 kHz and 1 MHz, so Cff was removed.
- **The adaptive bias loop turned positive.** The sense copy feeds PB, which sets both the tail and the second-stage load ML. Behind the cascode the gate has about five times the resistance it had, and at ff_hot and 5 mA the loop gain's phase rose from 0 to +139 degrees at 10 kHz, a right-half-plane pole, which the loop-gain script turned into a margin above 400 degrees. With MNSM's gate tied to ground the same run was a normal loop. A smaller MS2 (48u) fixed ff_hot but not ss_hot, and 40u did not fix ss_hot and cut the loop gain to 56.8 dB. MNSM at 1/8 of the sense current fixed both (80.7 dB at ss_hot). The load-step rows hold with it (below).
- **Rz close to 1/gm2.** With Cc into SX, Rz of 5.3 kOhm left only about 2 kOhm above 1/gm2, and the 0.1 mA margin at ff_hot was 30.5 degrees with 50 pF and 38.3 degrees with 70 pF. Rz of 9 kOhm with 80 pF and Cm at 14 pF gave 61.5 degrees.
- **Cc to ground.** The same Cc and an Rz of 5.7 kOhm to VSS instead of SX held 67 to 86 degrees, but the 5 mA floor was -1.4 dB at ff_hot and -2.4 dB at ss_hot, so Cc stays on SX.
- **Clock edges on the cascode gate.** The first drawing read 4.68 mV peak-to-peak at VOUT in eq_ripple (tt, extracted, no mismatch) against 0.11 mV on the schematic, one spike at every rising TRIM_CLK edge. The extraction put 8.9 fF from TRIMH_B and 6.3 fF from VDDL onto VC, which is a diode node of about 25 kOhm, and a step on VC moves the cascode current and so the gate. CB, 4 pF from VC to VSS, brings it to 0.49 mV (0.487 to 0.493 mV over the row's three samples). CB also holds VC against VIN, which it had followed through MCL, and the cascode no longer carries the supply to the gate: the lowest PSRR at 5 mA rose from 1.3 to 12.6 dB (worst corners, extracted) and the line step fell from 35 to 10.6 mV.

| Device | Size | Note |
|---|---|---|
| CB | 52 um, 4 pF | VC to VSS |

The built circuit, after the two trim fixes below (full run, `signoff run signoff/brace_rail.toml`, extracted ldo_core, ldo_divider and ldo_cout, worse of both loads, no mismatch on these rows):

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_wcs |
|---|---|---|---|---|---|
| loop gain, 5 mA (dB) | 91.7 | 92.5 | 86.7 | 89.0 | 89.0 |
| phase margin, 5 / 0.1 mA (deg) | 77.4 / 58.6 | 75.5 / 53.3 | 76.0 / 54.7 | 75.1 / 56.6 | 75.8 / 53.5 |
| crossover, 5 / 0.1 mA (MHz) | 3.23 / 2.78 | 4.40 / 3.94 | 3.09 / 2.68 | 2.57 / 2.17 | 3.36 / 2.82 |
| PSRR 10 kHz / 100 kHz / 1 MHz, 5 mA (dB) | 54.9 / 36.8 / 26.4 | 54.0 / 36.2 / 28.8 | 50.0 / 32.1 / 27.3 | 55.1 / 36.6 / 24.4 | 53.5 / 35.8 / 29.1 |
| lowest PSRR, 5 / 0.1 mA (dB) | 13.8 / 25.9 | 13.5 / 23.3 | 12.3 / 25.1 | 13.4 / 23.5 | 13.8 / 25.1 |
| line step (mV) | 8.1 | 7.8 | 9.9 | 9.2 | 8.2 |
| load step undershoot / release overshoot (mV) | 7.8 / 8.3 | 5.2 / 6.1 | 8.7 / 11.6 | 11.8 / 11.4 | 8.3 / 10.4 |
| start-up peak (V) | 1.198 | 1.198 | 1.197 | 1.197 | 1.197 |

At tt the ground current is 103.6 uA at 0.1 mA and 110.9 uA at 5 mA (iq bench), against 98.8 and 129.5 uA before, because the cascode bias adds one PB unit and the smaller sense share lowers PB at 5 mA. The exit from trim peaks at 1.1973 V and settles within 2.76 mV (startup_exit), and the trim without mismatch ends at code 15 with 0.45 mV of trimmed offset and 1.33 mV of output error (trim bench), both at tt. `signoff run signoff/ldo_core.toml` passes DRC, LVS and core_trim (0.68 mV at tt, 1.13 mV at the corners).

The first full run of the merged circuit (`signoff run signoff/brace_rail.toml`, five corners, the release boost left out) missed two trim rows, which the gate-drive runs at one corner had not reached.

- **A decaying VOUT reached N1 through SX.** trim_decide read one wrong decision at tt, in the last-bit step from 10010 to 10001 with VOUT falling through 12 kOhm: N1 - NA was -41.4 mV at the strobe where +34.7 mV is right. In trim mode the second stage is off, so MC carries no current and SX floats. VOUT fell 0.46 V in the first microsecond and dragged SX with it through Cm, from 0.82 V down to 0.43 V (a copy of the deck with SX, GATE, PB and NT probed), and SX reached N1 through the gate capacitance of MS2, whose channel follows SX while MS2S leaves its source open. We now hold SX in trim mode: MXH sinks 4.7 uA from SX on NB through MXT, a switch on TRIMH (tt, one operating point on the schematic), so MC conducts and holds SX one VGS below VC, near its run-mode level, and Cm draws its current from the parked gate through MC. The same step then reads +35 mV and trim_decide makes no wrong decision at tt (`signoff sim ... trim_decide --corner tt`, 26.8 mV least margin). In run mode MXT is off and the two devices add only their junctions to SX.
- **MS2 off the mirror density.** trim_step_rounding read 0.752 of a step at ff_hot against 0.6. The search switched from code 15 to 16 about 0.45 mV away from where the run-mode offset crosses zero, because MS2 had been narrowed to 48u while the bias loop was mended, so in run mode N1 sat away from NA and the trim no longer carried over. The 1/8 sense share had already mended the bias loop, so MS2 is back at 63u, the mirror's density, and the sweep reads 0.549 of a step (trim_step_sweep at ff_hot, extracted). With 63u the phase margins are 75.1 / 56.6, 76.0 / 54.7 and 75.5 / 53.3 degrees at 5 / 0.1 mA (ff_hot, ss_hot, ss_cold, stability bench, extracted), against about 80 / 60 with 48u, and the loop gain at 5 mA rises to 86.7 to 92.5 dB. A 56u width that we tried first is off the 5 nm grid in six fingers, and the layout script refused it.
- **The sense copy and the load-proportional tail.** The sense copy MS was one 1 um finger against the pass device's 10 um fingers. The narrow-width difference and its drain at 0.81 V against the pass device's 0.42 V made it 1/1604 of MP rather than 1/1800, and MNSM (1u/4u against MNS at 4u/1u) passed 1/16 of the sense current into PB, not the 1/8 that the device table gave. MS is now one finger of MP's own geometry (10u/0.5u) inside the array, so it is 1/180 of MP, and the layout puts it between the array's own fingers (layout section below). With the drain held at 1.2 V the ratio is exactly 180 at both loads on the schematic. Loaded by the MNS diode it reads 170.6 to 171.3 at 0.1 mA and 174.0 to 176.9 at 5 mA (benches/ldo_pass_ratio.sp, `tools/ngrun` at tt, ss_cold, ss_hot and ff_hot), because the sense drain sits at 0.43 to 0.66 V at 0.1 mA and 0.71 to 0.84 V at 5 mA. We first sized MNS at 8u/1u in eight fingers and MNSM at 1u/8u, which passes 1/83 of the sense current into PB at tt, the 1/8 share of a 1/1800 copy that the table meant. The 5 mA loop gain with the resistor load then rose from 0 to +175 degrees of phase by 16 kHz at tt (stability bench, schematic), the positive-feedback bias loop of the entry "The adaptive bias loop turned positive" below, so the share that the built circuit had is kept: MNS is 12u/1u in twelve fingers and MNSM 1u/10u, which passes 1/150 of the sense current at tt (1/213 at ss_cold, 1/121 at ss_hot, 1/119 at ff_hot, ldo_bias alone with 27.8 uA into ISNS). That is 3.8e-5 of the load at tt, the same as before. The load-proportional part of the tail therefore stays small. At tt the tail is 30.6 uA at 0.1 mA and 31.6 uA at 5 mA (benches/blocks/ground_trace.sp, `tools/ngrun tt`, schematic), against 30.9 and 32.2 uA before, and PB carries 0.18 to 0.19 uA more at 5 mA than with no load at tt and 0.13 to 0.24 uA over the five corners (benches/ldo_bias_mirror.sp with 27.8 uA into ISNS, extracted ldo_bias, ten samples a corner). The tail is essentially the fixed 30 uA, and the part that grows with the load adds 3%. The sense current itself now flows to ground through MNS, 0.6 uA at 0.1 mA and 28 uA at 5 mA, so the ground current at 5 mA rises from 110.9 to 131.7 uA, while the quiescent current at 0.1 mA falls from 103.6 to 101.0 uA, because MPI is now drawn in four fingers of MPNB's size and NB and PB came down by about 3% (iq bench at tt, ldo_pass and ldo_bias extracted). With both cells extracted the margins are 78.5 / 63.6, 77.3 / 60.0 and 75.8 / 61.1 degrees at 5 / 0.1 mA at tt, ss_hot and ff_hot (stability bench, `signoff sim ... --samples 0`), and the phase at 5 mA falls from 0 degrees at every corner. The PSRR at tt reads 54.8, 36.6 and 25.4 dB at 10 kHz, 100 kHz and 1 MHz and 5 mA, with floors of 13.0 and 23.7 dB at 5 and 0.1 mA (psrr bench, same cells extracted), against 54.9, 36.8, 26.4, 13.8 and 25.9 dB in the full run with both cells as schematics. At tt the load step reads 6.6 mV of undershoot and 7.6 mV of release overshoot, and the line step 6.1 mV (load_step and line_step benches, same cells extracted), against 7.8, 8.3 and 8.1 mV in the full run.

### The local loop through Cm

VOUT, Cm, SX, the cascode MC, the gate and the pass device form a loop that never crosses FB, so the stability bench could not see it. The stability_gate bench breaks the loop at the pass device's gate by Tian's method (ports GATEC and GATE of brace_rail_loop), and the zout bench drives 1 A of ac current into VOUT of the closed loop and into a second ldo_cout in the same deck, so their ratio is the output impedance against the drawn capacitor's own at the same corner. On the built circuit with the 1 um sense copy these read 32.2 degrees at 5 mA and 47.9 degrees at 0.1 mA at the gate, with a peak of 5.94 dB (1.98 times) near 35 MHz at 5 mA (tt, extracted ldo_core, current sink).

With the gate held and a current-sink load, SX, Cm, VOUT, FB, the OTA and MS2 form a positive loop of their own, so the return ratio at the gate starts near -180 degrees with one slow right-half-plane pole (a few hundred Hz) and rises towards -90 degrees before it falls. The FB reading refuses such a loop, rightly for FB. The gate reading (`measure.py gateloop`) takes 180 degrees plus the phase unwrapped from that start at every 0 dB crossing, and refuses a rise of more than the one pole's 90 degrees. With the resistor load the same ratio starts near 0 degrees.

**Hand analysis.** Broken at the gate, the local loop is T = gmp gmc Cm / (s Cout Cg (gmc + s Cm)), an integrator on Cout, an integrator on Cg and the cascode pole gmc/Cm. Closed, it is a pair at f0 = sqrt(gmp gmc/(Cout Cg))/(2 pi) with Q = Cm sqrt(gmp/(gmc Cout Cg)). The pair's frequency does not depend on Cm. With the operating points in the table above, f0 is 40 MHz at 5 mA and 13.5 MHz at 0.1 mA at tt, and Q is 3.7 and 1.3. The Cc branch on SX damps it further than the formula shows (the gate reading's 32 degrees is a Q near 2), but the formula shows the levers:

- a smaller Cm lowers Q in proportion, but the main loop's crossover goes as gm1 (Rz - 1/gm2) gm2/Cm, and at 0.1 mA the main loop loses the phase fc/fu, where fu = gmp Cm/(2 pi Cout Cg) is the local loop's unity gain, about 17 MHz at 14 pF;
- more cascode current lowers Q only as 1/sqrt(gmc), and the iq row leaves about 16 uA;
- a resistor Rm in series with Cm moves the cascode pole down to 1/(2 pi Cm (Rm + 1/gmc)) and puts no zero into the loop;
- a conductance G from the gate to VIN adds G/(2 pi f0 Cg) to 1/Q, 0.68 mS for one unit at tt and 5 mA. It must not load the gate at DC, or the second stage loses its gain, and it must not act at 0.1 mA, where the relevant frequencies are near 5 MHz and any added gate capacitance lowers fu.

**Attempts.** Each row is one run of `signoff sim signoff/brace_rail.toml stability stability_gate zout --corner tt --samples 0 --schematic` (with psrr where a figure is given) on netlists edited by hand, worse of both loads. The rows above the line in the middle ran before the sense copy became one 10 um finger, the rows below after it.

| Attempt | Gate margin, 5 / 0.1 mA (deg) | FB margin, 5 / 0.1 mA (deg) | Zout over Zcap, 5 / 0.1 mA (dB) | PSRR 1 MHz / lowest, 5 mA (dB) |
|---|---|---|---|---|
| built circuit | 32.4 / 51.7 | 79.3 / 61.3 | 5.86 / 1.69 | 27.1 / 14.9 |
| Cm 10 pF | 41.9 / 44.8 | 75.2 / 49.3 | 4.29 / 2.11 | |
| Cm 7 pF | 53.9 / 34.9 | 67.3 / 36.8 | 2.87 / 4.08 | |
| Cm 10 pF, Rz 6.9 kOhm | 42.5 / 54.3 | 78.1 / 56.1 | 4.21 / 1.01 | |
| Cm 8.5 pF, Rz 6.3 kOhm | 48.0 / 53.7 | 77.1 / 52.8 | 3.54 / 0.93 | |
| Cm 7 pF, Rz 5.5 kOhm | 55.5 / 52.4 | 75.4 / 48.1 | 2.77 / 0.96 | |
| Cm 7 pF, Rz 5 kOhm | 55.9 / 55.9 | 73.9 / 47.5 | 2.75 / 0.59 | 20.4 / 17.1 |
| Cm 7 pF, Rz 5.5 kOhm, Cc 60 pF | 55.5 / 51.2 | 72.4 / 43.8 | 2.77 / 1.04 | 22.0 / 17.0 |
| 2 kOhm in series with Cm | 3.3 / 22.7 | 106.9 / 69.5 | 22.3 / 8.3 | |
| ten ML units instead of eight | 34.7 / 50.7 | 78.2 / 57.8 | 5.46 / 1.47 | |
| 1 kOhm and 4 pF from the gate to VIN | 53.1 / 43.6 | 76.9 / 44.4 | 2.19 / 2.09 | |
| 1 pF from the gate to VOUT | 45.9 / 52.8 | 78.8 / 58.6 | 3.64 / 1.37 | 24.5 / 8.5 |
| 2 pF from the gate to VOUT | 57.7 / 53.9 | 78.4 / 56.7 | 2.39 / 1.16 | 21.4 / 6.4 |
| diode-connected 1/90 copy of MP on the gate | 61.4 / 63.2 | 75.8 / 65.8 | 2.65 / 1.18 | 24.4 / 21.8 |
| built circuit, 10 um sense copy | 32.1 / 51.9 | 79.5 / 61.8 | 5.94 / 1.71 | 27.9 / 14.1 |
| MDR 30u/0.5u with an ideal 4 pF | 55.2 / 70.4 | 77.0 / 57.8 | 2.12 / 0.91 | 27.8 / 19.5 |
| MDR with a 1000 um2 MOS capacitor, bulk on VIN | 49.3 / 48.5 | 77.0 / 51.7 | 3.10 / 1.48 | 27.8 / 18.6 |
| MDR with MDC, 1200 um2 in its own well | 59.6 / 66.2 | 76.5 / 56.7 | 1.86 / 0.92 | 27.7 / 20.1 |
| the same with Cc at 60 pF | 59.5 / 66.0 | 74.9 / 54.6 | 1.87 / 0.92 | 27.7 / 20.1 |

A smaller Cm damps the pair at 5 mA, as the hand analysis says, but at Cm 7 pF the FB margin at 0.1 mA was 45.7 degrees and the gate margin at 0.1 mA 42.1 degrees at ss_cold (same kind of run), and a smaller Rz cannot win that back, because it pushes the zero of Cc towards the crossover. The series resistor made the pair far worse, as expected. Capacitance from the gate to VOUT damps well but returns the gate to VOUT, and the lowest PSRR at 5 mA fell to 6 to 8 dB. The diode-connected copy damped best of all, but as a DC conductance on the gate it cut the 5 mA loop gain to 54.0 dB, below the 60 dB row.

**The gate damper.** MDR is a PMOS of three 10 um fingers of MP's geometry, with its gate on GATE, its source on VIN and its drain on an internal node GD. MDC is a PMOS used as a capacitor, 30 fingers of 20u/2u with its gate on GATE and drain, source and bulk on GD in its own NWell. No DC current flows, so GD sits at VIN and MDR is in deep triode with the pass device's own gate drive. At 5 mA MP, MDR and MDC are all well on, so the gate sees MDC in series with MDR's channel, a damper to VIN that acts near the pair. At 0.1 mA MP is in weak inversion, and so are MDR and MDC, so the damper is nearly open and the gate keeps the capacitance that the main loop was built with. Both devices return to VIN, so the gate follows VIN as before, and the lowest PSRR at 5 mA rises. In trim mode MK parks the gate at VIN, MDR is off and GD drifts on its junction leakage, and MDR pulls it back to VIN as the gate comes down after the search. Cm stays at 14 pF, drawn as two cap_cmim units of 68 um (rule MIM.g). With Cm at 14 pF and the damper, Cc could drop from 80 to 60 pF at a cost of 2 degrees of FB margin at 0.1 mA (last two rows above), and it is built at 58 pF (196 um), which brings the macro's MIM below MIM.gR (table below).

The figures of the built circuit with ldo_core extracted (after `make netlist gds` and `signoff run signoff/ldo_core.toml`, which ends SIGNOFF PASS with 0.74 mV of trimmed offset at tt and 1.01 mV at the corners), each from `signoff sim signoff/brace_rail.toml BENCH --corner C --samples 0 -j 2`, worse of both loads:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_wcs |
|---|---|---|---|---|---|
| gate margin, 5 / 0.1 mA (deg) | 59.4 / 62.2 | 57.8 / 53.7 | 58.0 / 56.6 | 61.4 / 66.5 | 56.2 / 55.6 |
| gate crossover, 5 / 0.1 mA (MHz) | 23.1 / 5.1 | 23.5 / 6.2 | 18.0 / 4.3 | 21.7 / 4.1 | 19.4 / 4.4 |
| Zout over Zcap, 1 to 300 MHz, 5 / 0.1 mA (dB) | 1.89 / 0.89 | 1.90 / 1.11 | 1.84 / 0.95 | 1.82 / 0.74 | 2.01 / 0.98 |
| FB margin, 5 / 0.1 mA (deg) | 72.8 / 52.7 | 71.3 / 51.9 | 72.1 / 52.8 | 70.1 / 48.7 | 71.6 / 52.2 |
| FB gain margin, 5 / 0.1 mA (dB) | 15.5 / 13.8 | 13.1 / 11.3 | 13.5 / 11.8 | 17.1 / 15.4 | 13.6 / 11.8 |
| loop gain at 5 mA (dB) | 93.4 | 96.1 | 87.1 | 89.7 | 89.7 |
| PSRR 10 kHz / 100 kHz / 1 MHz, 5 mA (dB) | 57.2 / 39.5 / 27.4 | 56.2 / 38.8 / 29.7 | 52.4 / 34.4 / 27.5 | 57.3 / 39.2 / 25.7 | 55.8 / 38.2 / 30.0 |
| lowest PSRR, 5 / 0.1 mA (dB) | 20.0 / 26.7 | 18.9 / 26.7 | 17.6 / 27.6 | 19.7 / 24.4 | 20.4 / 27.8 |
| line step (mV) | 7.2 | | 9.1 | 7.9 | |
| load step 0.5 to 5 mA, dip / rise (mV) | 16.0 / 11.4 | | 18.7 / 16.6 | 24.0 / 15.8 | |
| load step from 0.1 mA, dip (mV) | 27.7 | | 32.8 | 41.8 | |

The quiescent current at 0.1 mA is 104.05 uA at tt (iq bench, 134.8 uA at 5 mA with the 10 um sense copy), the same as without the damper. At tt the VOUT ripple with TRIM_CLK running reads 0.21 mV (eq_ripple, no mismatch), the start-up and the exit from trim peak at 1.198 V and settle within 2.2 mV (startup and startup_exit, run before MCB moved to the end of its row). The price is the load step: the 0.5 to 5 mA dip at tt grew from 8.0 to 16.0 mV (the schematic read 8.0 mV before, both with the two-way reading of each window), because MDC adds its inverted gate capacitance to the gate while it moves. It stays far inside the 100 mV row. The FB margin at 0.1 mA fell from 53.3 to 48.7 degrees at the worst corner.

- **The VC bypass in the middle of the switch row.** MCB was first placed beside MCD in ldo_core's switch row. Its ten 10 um fingers pushed MCN and the equalizer about 107 um along the row, and the N1 and NA trunks with them, and the least margin at the trim strobe fell from 15.05 to 6.39 mV at ss_hot, and by 8 to 13 mV at tt, ss_cold and ff_hot_wcs (trim_decide, extracted). On the schematic MCB and the MIM bypass read the same (27.0 mV at ss_hot), and with CB as MIM in the drawn core the margin came back to 15.4 mV, so the cause was the placement. MCB now sits at the far end of the switch row, and trim_decide reads 25.3, 27.2, 15.4, 14.1 and 19.6 mV at tt, ss_cold, ss_hot, ff_hot and ff_hot_wcs, with no wrong decision (`signoff sim ... trim_decide --corner C --samples 0 -j 2`, extracted).
- **The VC bypass in a row of its own.** At the far end of the switch row MCB sets the row's length, which pushes Cc to the right, and ldo_core grew from 125,426 to 154,820 um2 (`signoff run signoff/ldo_core.toml`). We tried MCB in a row of its own below Rz, which brings the block to 129,310 um2 (366 x 353 um). DRC, LVS and core_trim passed, and trim_decide at ss_hot read 16.5 mV with no wrong decision, but the VOUT ripple with TRIM_CLK running read 3.70 to 3.75 mV over the three samples of eq_ripple_run at tt (limit 2 mV), because VC's trunk then runs down past the DAC rows and the equalizer's drivers to the bottom of the block and picks up their edges (`signoff sim ... eq_ripple stability_gate --corner tt`, extracted). MCB stays at the end of the switch row, where VC's trunk is short, and the area is the price.

**The model.** The model's structures still fit the damped circuit. The local-loop pair comes out at 33.0, 24.3 and 31.8 MHz with q 0.93, 0.95 and 0.88 in T (tt, ss_hot, ff_hot), against 37 to 40 MHz and q 1.5 to 2.3 before, and the fit errors are at most 1.93 dB on T, 0.97 dB on Hs and 0.09 dB on Zo, except 9.1 dB on Zo at ff_hot at the notch near 10 kHz, as before. model_psrr reads 1.88, 1.14 and 1.76 dB (at most 3), model_psrr_100k 37.6, 33.3 and 37.5 dB, and model_psrr_1m 26.4, 26.4 and 25.3 dB (model bench, `signoff sim signoff/brace_rail.toml model --corner C --samples 0 -j 2`, extracted ldo_core). The planted fault cm_on_gate still fails model_psrr_1m with the damper in place (7.2 dB at tt, on a patched copy, before MCB moved to the end of its row).

**Gate-to-VOUT capacitance of the pass device.** The PSP operating value cgd leaves out the overlap cgdol, and the note above took the gate-to-VOUT capacitance from cgd alone. An operating point of the regulator into its current sink (`tools/ngrun` with a small deck printing MP's cgg, cgd, cgdol, cgs and cgsol, schematic) gives:

| Corner, load | cgd | cgdol | gate to VOUT | whole gate (cgg + cgdol + cgsol) | gmp | fL |
|---|---|---|---|---|---|---|
| tt, 5 mA | 10.6 fF | 307 fF | 0.318 pF | 3.30 pF | 31.5 mS | 2.76 MHz |
| tt, 0.1 mA | -4.8 fF | 307 fF | 0.302 pF | 2.29 pF | 2.24 mS | 0.27 MHz |
| ss_hot, 5 mA | 59.2 fF | 295 fF | 0.354 pF | 3.23 pF | 26.3 mS | 2.39 MHz |
| ss_hot, 0.1 mA | -4.1 fF | 295 fF | 0.291 pF | 2.18 pF | 1.78 mS | 0.20 MHz |

Here fL = gmp a/(2 pi Cout) with a the gate-to-VOUT share of the whole gate, and Cout 175 pF at tt and 192 pF at ss_hot. So at 5 mA the pass stage's own supply corner is 2.4 to 2.8 MHz, not below 0.5 MHz, and it sits close to the main crossover (about 3 MHz). The cascode still removed the 14 pF of Cm from the gate, which is what moved the 5 mA floor, but the argument that the gate follows VIN up to well past the crossover holds only at light load. The damper adds MDC to the gate's capacitance to VIN below its corner (MDC 4.75 pF and MDR 1.28 kOhm at tt and 5 mA, a corner near 26 MHz), which brings a down to 0.04 and fL to about 1.1 MHz at tt and 5 mA. At 0.1 mA MDR reads 18.7 kOhm and MDC 2.36 pF.

**MIM of the macro.** The kit recommends at most 174,800 um2 of MIM on a chip (MIM.gR). The VC bypass is now 4 pF of hv NMOS gate oxide (MCB, 100u/10u in ten fingers, 4.06 pF at tt and 3.87 pF at ss_hot in the operating point), and Cc is 58 pF.

| Capacitor | Before, um2 | Now, um2 |
|---|---|---|
| ldo_cout | 116,487 | 116,487 |
| Cc in ldo_core | 52,900 | 38,416 |
| CB in ldo_core | 2,704 | 0 (MCB, gate oxide) |
| Cm in ldo_pass | 9,216 | 9,248 (two units) |
| soft-start capacitor in ldo_inmux | 6,724 | 6,724 |
| trim_comp and level_up | 500 | 500 |
| divider speed-up capacitor | 324 | 324 |
| total | 188,855 | 171,699 |

The total now passes MIM.gR with 3,101 um2 to spare. With the soft-start capacitor and the small ones in trim_comp and level_up moved to MOS capacitors as well (7,224 um2), it falls to 164,475 um2, below the 165,000 um2 that we aim for, which leaves an integrator about 10,000 um2.

## Equalizer and comparator (trim_comp, level_up)

- **The SR latch held the previous decision.** With unequal loads on the two StrongARM outputs, the NAND latch kept its state when both outputs returned high. Equal buffers on both outputs and a NOR latch on their complements fixed it (benches/blocks/comp_decide.sp).
- **The EQ one-shot did not re-arm.** Its RC node was only partly discharged between clock edges. The node is now cleared while CLK is low.
- **Comparator offset.** A ten-sample mismatch run of benches/blocks/comp_offset.sp at tt gave 6.3 mV sigma at the comparator inputs, inside the 10 mV budget.
- **Equalizer ripple in run mode.** A TRIM_CLK that keeps running after the search would fire EQ every 1 us and short N1 to NA in run mode. ldo_core closes the equalizer only when EQ and TRIMH are both high, through two series NMOS devices. The first order of the pair put the EQ-driven device on N1, and its gate overlap kicked N1 on every clock edge even with TRIMH low: the eq_ripple bench read 2.25 mV peak-to-peak at 5 mA (tt, no mismatch), over the 2 mV of the own row eq_ripple_run. With the TRIMH device on N1 and the EQ device on NA, which is the low-impedance diode side, it reads 0.99 mV, and 1.10 to 1.12 mV over the row's three mismatch samples. The equalizer is now a transmission gate whose gates stay static while TRIMH is low (see Trim search below), and the row reads 0.21 to 0.22 mV.
- **Timestep too small in the ripple bench.** One of the three mismatch samples of eq_ripple stopped at 12.6 us with 'timestep too small' at VIN when the deck's largest step was 20 ns. The same sample runs with a 10 ns largest step, so the deck now asks for `tran 10n`.

## Trim search (ldo_core equalizer and Cff, trim benches)

The trim rows are judged by benches/trim_decide.sp, which takes the real equalizer, shifter and StrongARM through ten search steps (10000 to 01000 and 10000 to 11000 at 0.3 mV above and below the balance of the new code, and the last-bit steps 10010 to 10001 and 10010 to 10011, the last two once with VOUT held at 0 V and twice more with VOUT falling from 1.2 V). The previous trial is held at DC before the step, so in most steps N1 starts at the rail on the wrong side, and the bench counts the decisions at DOUT that disagree with the sign of the residual. Figures in this section come from that bench on the schematic unless another run is named.

- **The equalizer was off at ss_cold.** MEQ1 and MEQ2 were NMOS only, and with NA near 0.85 V at ss_cold and 1.62 V on their gates neither turns on once N1 is above NA. From 10000 to 11000 at 0.3 mV below the balance, N1 - NA read +24.5 mV at the strobe (wrong) at ss_cold, against -38.4 mV at tt.
  We first added a series PMOS pair with its bulk at VIN beside the NMOS pair. trim_decide then made no wrong decision, but its least margin at ss_cold was only 16.8 mV, and with an ideal 95 ns EQ pulse N1 - NA was still +91 mV when EQ fell (from +336 mV, ss_cold). Near 0.85 V the NMOS sees about 0.8 V of gate drive and the PMOS about 0.9 V with 0.8 V of back bias, so both sit near threshold. Four times the width only brought the 91 mV down to 59 mV.
  The equalizer is now one transmission gate between N1 and NA (MEQ1, NMOS 4u/0.5u, and MEQ2, PMOS 4u/0.5u with its bulk on NA), driven by EQ AND TRIMH from a NAND and an inverter on VIN (MEQG1 to MEQG6). With its bulk on NA the PMOS has no body effect, and the same pulse leaves 0.35 mV. While TRIMH is low both gates are static, so EQ edges in run mode reach neither N1 nor NA. In trim mode the drain junction of MEQ2 into the NA well would clamp N1 about 0.5 V above NA. The trim_decide steps take N1 at most 0.32 V above NA, and their starting levels did not move with the change. The least margin at the strobe is now 32.6, 37.8 and 25.3 mV at tt, ss_cold and ff_hot.
- **Cff undid the equalization.** Cff and Rff stayed on NA in trim mode. During EQ the imbalance of N1 was dumped into NA and stored on the 25 pF, which then relaxed through the mirror against the residual. From 10000 to 01000 at 0.3 mV above the balance, N1 - NA read -6.5 mV (wrong) at tt and -24.0 mV at ss_cold. MFF, a PMOS switch of 20u/0.45u between VIN and the top plate of Cff with its gate on TRIMH, now leaves the top plate floating in trim mode. In run mode its gate sits at 0 V, so it is fully on at every corner with 440, 520 and 400 ohm at tt, ss_cold and ff_hot (one operating point each). Rff was shortened from 46 um to 43 um so that the branch keeps about 6 kOhm. With both fixes the step reads +37.9 mV at tt and +43.0 mV at ss_cold, and the psrr bench still gives 14.4 dB at 1 MHz and 58.0 dB at 10 kHz at ss_cold, and 17.1 dB at 1 MHz at ff_hot.
- **Operating points fell back to transient ones.** With the Miller branch and Cff open, the plates of Cc and Cff have no DC path in trim mode, and the operating points of the trim decks often ended in ngspice's transient fallback. One such run at tt read +179 mV at the strobe (a wrong decision) in a step that reads -34.5 mV from a converged operating point, and a DC sweep that started from a failed point lost its vectors, so its measure read a stale sweep (a balance of 3.27 mV where the sweep shows 3.93 mV). The trim decks now set `rshunt=1e12`, which gives every node a 1 TOhm path and moves the balance by less than 1 uV. The balance is taken from one continuous sweep in 0.25 mV steps.
- **compose with negative values.** `compose v values 1 -1 -1` did not give the listed signs (its first element read -1), so the first residuals of trim_decide were planted on the wrong side. The bench lists the steps with 0 and 1 only.
- **The block bench's settling cases started on the right side.** In benches/blocks/loop_trim.sp the case at +0.3 mV came from 00000 and the case at -0.3 mV from 11111, so N1 already sat on the side of the answer, and both residuals were taken from 0 V rather than from the balance of 10000. The cases now come from 11111 and 00000 respectively, at 0.3 mV from the balance found by the bench's own DC sweep. N1 - NA reads +34.3 and -40.5 mV 400 ns after EQ at tt, and +42.1 and -47.9 mV at ss_cold. Without rshunt the case below the balance read +3.1 mV (wrong) at ss_cold. Its operating point left the floating plate of Cc near the previous trial's N1, and MCP, whose bulk is on N1 (first-cut review V8), then fed that charge into N1 after EQ. With MCP's bulk at VIN the same deck read -50.4 mV, so the bulk change of V8 matters to the trim too.
- **The DAC off current was misread.** The block bench printed the leakage of the DAC switches with VDDL absent in nA, and at ss_cold its value of 1.14743E-06 (1.1 fA) was taken for 1147 nA. It now prints the off current of the switches alone in fA, 0.29 fA in total and 0.074 fA for the worst switch at ss_cold, and 1.9 pA and 0.48 pA at tt.
- **Rounding over one step.** trim_step_sweep plants 11 offsets across one step at ff_hot, centred on the decision between codes 15 and 16, and runs a DC search and the run-mode offset at 0.1 and 5 mA for each. The step is 1.571 mV, codes 15 and 16 are both found, and the worst residual is 0.890 mV, 0.566 of a step. The part above half a step is the shift between the light-load trim and the 5 mA reading (second review, S2), which is also why the 0.8 mV stretch goal is missed at a few samples.
- **A shifted input device.** trim_input_shift runs the co-simulated trim with the threshold of MIP moved by -8.8 mV. At tt the untrimmed offset is -9.59 mV, the search ends at 01001, and the trimmed offset is 0.43 mV with 1.29 mV of output error.
- **The whole trim after these changes.** The trim bench over ten mismatch samples at each corner (`signoff sim ... trim --schematic`) gives at most 3.04 mV of output error and 0.92 mV of trimmed offset (both ff_hot sample 3), and 2.29, 1.96 and 2.77 mV of output error without mismatch at tt, ss_cold and ff_hot. The 0.8 mV stretch goal is missed at one sample of 30, against three before.
- **The drawn core alone.** core_trim in signoff/ldo_core.toml searches on v(N1) - v(NA) in five operating points and reads |FB - VREF| in run mode with the schematic ldo_bias, ldo_inmux, ldo_pass and ldo_divider around the core. On the schematic at tt over ten mismatch samples, the worst trimmed offset is 0.77 mV (sample 8, untrimmed -1.90 mV, code 01110).
- **VOUT falling during the search.** In trim mode the gate is parked and VOUT decays from where the regulator left it, through the divider alone (about 26 mV/us at first) or through the trim bench's 12 kOhm (2.4 us). trim_decide now has ldo_cout on VOUT and runs the two last-bit steps twice more, with VOUT held at 1.2 V in the operating point and let go at the start of the run. On the earlier core the falling VOUT moved N1 - NA at the strobe by at most 0.03 mV. On the cascode core it first made one wrong decision, until SX was held in trim mode (Gate drive, above). Now every decision is right at the five corners, and the least margin over the ten steps is 24.98, 26.73, 15.05, 13.74 and 19.21 mV at tt, ss_cold, ss_hot, ff_hot and ff_hot_wcs (full run, extracted ldo_core, ldo_divider and ldo_cout).
- **Paths into N1 and NA in trim mode.** Cff, Rff and MFF are gone with the cascode compensation, so no capacitor reaches NA from VIN. CZ, the OTA-side plate of Cc, is cut from N1 by MCN and MCP in trim mode, and both Cc and Cm return into SX, which MC holds one threshold below VC while the second stage is off. On the earlier core, with Cff's top plate floated by MFF, a 10 mV, 1 MHz sine on VIN moved N1 - NA at the strobe by 0.15 mV at most in the last-bit steps at tt, against about 110 mV per millivolt of residual (a copy of trim_decide on the extracted ldo_core, not kept).

## Input mux and level shifter (ldo_inmux, trim_lshift)

- **The shifter's tail switch leaked in run mode.** A gate-switched tail left a few nA through the pair. The tail is now switched at its source.
- **VREF loaded by the soft-start capacitor in trim mode.** The discharge switch and the INP switch shared a node, so the bench's 10 kOhm source saw the capacitor. An extra series switch disconnects VREF from the soft-start RC while TRIMH is high.
- **The soft start kept its charge through an outage of VIN.** SOFT sits at VREF in run mode. When VIN went away, M5 and M4 turned off with level_up's outputs, and M6 discharges SOFT only in trim mode, so nothing but leakage emptied MC1. When VIN came back, INP was at the full reference at once, the loop started saturated with the gate low, and VOUT followed VIN up through the pass device until the gate took over. The ramp cases of the startup bench missed this, because they start from every node discharged, and that is the one state in which SOFT is empty. The bench now also takes VIN from the running regulator to 0 V in 1 us, holds it there for 15 us and brings it back on the 10 us ramp, with VREF, VDDL and IBIAS present, at 0.1 and 5 mA on both loads. Without a lock-out it read a peak of 1.498 V at tt (5 mA on the current sink, `signoff sim signoff/brace_rail.toml startup --corner tt`, extracted), against at most 1.30 V.
  An undervoltage lock-out in ldo_inmux now holds SOFT empty while VIN is low. A divider of rhigh (R9 and R10, 8 and 10 units of 29.75 um) puts DET at 0.56 VIN. The detector M7 pulls UVD down against R12 once DET passes its threshold, and two inverters on VIN turn UVD into UVLO, which is at VIN below the threshold and at VSS above it and drives M13 to empty SOFT. We tried three other detectors first. The first two ran in a block bench of ldo_inmux and level_up with VIN taken away and brought back on the 10 us ramp at the five corners (schematic, not kept):
  1. UVD drove M13 directly, with no inverters. The detector's gain against its 1 MOhm pull-up was low, so UVD fell over about 0.2 V of VIN and still sat at 25 to 58 mV in run mode. With M13 at 4u/1u its leakage raised the offset bench's figure from 2.3 to 19.7 uV at ff_hot, and at 2u/2u, which leaks less, it left 0.10 V on SOFT at ff_hot_wcs, where UVD rose only to 0.72 V.
  2. A long PMOS (0.5u/20u) as the pull-up, with the two inverters. At ff_hot the detector's subthreshold current exceeded the PMOS current at low VIN, so UVD never rose above 50 mV and SOFT was not emptied.
  3. The rhigh pull-up and the two inverters, with M12 shorting one more unit at the foot of the divider while UVLO was high, for 42 to 58 mV of hysteresis. In the clean-clone CI run at commit 4bef812, which was stopped in the planted faults, its outage case met startup_peak at the five corners (1.197 to 1.198 V), but the positive feedback left the whole regulator without an operating point at ss_cold. Gmin and source stepping failed in every deck that starts from one, and ngspice's transient fallback ended with SOFT at 0.340 V and VOUT at 1.017 V, so psrr, stability, stability_gate and zout failed their operating-point gate at 5 mA on the resistor, and line_step read 40.6 mV of soft start still rising. With M12's gate tied to VSS in a copy of that run's psrr deck, the same operating point converged in dynamic gmin stepping.
  4. The same without M12 and its unit, which is built. The supply stays at least 0.27 V above the threshold at the corners of the lock and 0.2 V with ss devices, bcs passives and -40 C at 1.62 V (the ss_bcs_cold crossing, Crossings of the ranges), so the lock-out needs no hysteresis. Extracted alone (`signoff run signoff/ldo_inmux.toml`) it lets go at 0.963 V (ff_hot_wcs) to 1.347 V (ss_cold), M13's leakage raises the offset to 11.4 uV at ff_hot_wcs, and in the block bench SOFT is left with at most 3.2 mV when VIN returns. In the clean-clone CI run at 02e0aea, with every leaf extracted, VOUT peaks at 1.197 to 1.198 V after the return of VIN and ends within 5.3 mV of 1.200 V (ss_hot) at the five corners, the first power-up and the exit from trim peak at 1.197 to 1.198 V as well, and the quiescent current at tt is 103.5 uA.
- **The outage case first read the operating point's code.** In the first cut VIN fell at 1 us. The operating point holds CODE at 00000 until the controller's reset ends at 0.2 us, so VOUT started at 1.261 V, and the case read a peak of 1.262 V that had nothing to do with the outage. VIN now falls at 10 us and the data start at 5 us, as in startup_exit.

## Controller and co-simulation

- **The co-simulation library did not build.** A comment in the d_cosim wrapper began with the tool's own name, and Verilator read it as a pragma (BADVLTPRAGMA). The comment was reworded.
- **vlnggen built an executable instead of a library.** It names its output after the first `.v` file on its command line, and with only `.sv` sources it found none. The wrapper is now `benches/cosim/trim_sar_cosim.v`.
- **The controller test passed codes through unsigned arithmetic.** The ideal comparator in the Icarus test mixed a 5-bit code with a negative target, so the comparison wrapped and code 0 failed. The test now converts the code to `int` first.
- **Undefined CODE bits at the start of a run.** The d_cosim shim sends an output only when it changes, so a bit that stays low never reaches the bridge. The output bridges set `out_undef=0`, which is the level the logic holds after reset.
- **CODE stayed at 00000 after a reset between analyses.** The trim bench first read 67 mV of output error and 22 mV of offset (trim bench, tt), all from code 00000 in the regulation transients that follow the search. Keeping TRIM_CLK running did not help. The cause is in the Verilator shim: it keeps the outputs it last sent in a static table that outlives `reset`, and sends a bit only when it differs from that table, while XSPICE restarts every output at 0. A code equal to the last one sent (RESULT 10000 on PCODE 10000) therefore never reached the DAC. The co-simulation wrapper now holds its outputs at 0 while RST_N is low, and every bench holds RST_N low for the first 0.2 us, so each high bit is sent again. The trim bench then read 2.29 mV at tt.
- **Runs with the clock kept running were slow.** With TRIM_CLK running through every transient, one trim run took 7.9 minutes and a start-up run 6.5. The benches now stop the clock a few cycles after DONE (ngspice's pulse count), which gave 1.2 and 3.5 minutes and a whole `signoff run` of about 7 minutes. The eq_ripple bench keeps the clock running, because that is the case it measures.
- **A comparison in a `let` was always true.** `let x = a > b` in an ngspice control block does not give a 0/1 result. The trim bench reads each RESULT bit with `meas ... find` and sets the bit with `if`.
- **START held high restarted the search.** With START sampled as a level, a tester holding START past DONE started a second search and lost RESULT. The controller now starts only on a sampled 0-to-1 change of START while idle. sar_bench holds START high past DONE after every search, and a level-sampled controller (tests/cases/start_level.patch) fails at least 32 of its checks.
- **A decision on the wrong clock edge went unseen.** In the first cut of sar_bench, COMP came straight from the model, so a controller clocked on the falling edge still read the right decision and passed. The comparator strobes on the falling edge and its latch holds the decision until the next one, so the bench now updates COMP from the model only at falling edges. The planted falling-edge fault (tests/faults/sar_falling_edge.patch) then fails 755 checks.
- **Icarus reads `$isunknown` of a bit picked by a variable index as 1.** sar_reset compares each output bit with both levels instead.

## Real-number model

The model (rtl/brace_rail_model.sv) takes its parameters from runs that the model bench makes at the same corner: the regulator at 5 mA into its current sink with the loop opened at FBI (FBI holds the DC of FBD through 1 GH and takes the test signal through 1 F), and ldo_core with its leaves in DC at four codes in both modes. The loop gain T, the supply gain Hs and the output impedance Zo with the loop open are each fitted over 10 Hz to 100 MHz (71 points, ten a decade) as a gain times a fixed set of real poles and zeros and of pairs 1 + s/(q w0) + s^2/w0^2. The closed loop then gives PSRR = |1 + T| / |Hs| and the load-step response.

The three transfers are responses of one open-loop circuit, so they share its natural modes. Two of them show in all three fits at nearly the same place, and we give them the same names:

| Parameters | Factor | Fitted at the five corners | What we read it as |
|---|---|---|---|
| T_F1, HS_F1, ZO_F1 | pole pair | 1.3 to 2.5 kHz, q 0.32 to 0.70 | the two slow modes, N1 with Cc and the pass stage with Cm, which SX couples |
| T_FL, HS_FL, ZO_FL | pole pair | 29.5 to 40.6 MHz, q 1.5 to 2.3 | the local loop through Cm and MC |
| T_Z1 | zero | 157 to 307 kHz | Cc with Rz less 1/gm2 |
| T_Z2, T_P2 | zero, pole | 2.2 to 3.6 MHz, 4.0 to 6.0 MHz | phase lift near the crossover |
| T_P3, T_Z3 | pole, right-half-plane zero | 10 to 18 MHz, 52 to 77 MHz | phase beyond the local loop |
| HS_Z1 | zero | 137 to 522 Hz | |
| HS_W2 | zero pair | 5.1 to 6.7 MHz, q 0.43 to 0.51 | the dip of Hs near 6 MHz |
| ZO_W1 | zero pair | 8.2 to 14 kHz, q 0.75 to 3.5 | the notch of the output impedance |
| ZO_P2, ZO_Z2, ZO_P3, ZO_Z3 | two doublets | 26 to 38 and 71 to 115 kHz, 0.69 to 0.92 and 1.27 to 1.58 MHz | the slow fall of Zo between 30 kHz and 4 MHz |
| ZO_Z4 | zero | 13 to 18 MHz | the rise of Zo into the local-loop peak |

The local-loop pair sits where the operating points in "Gate drive and compensation at five corners" put it. The loop through Cm and MC has its unity gain at gmp Cm/(2 pi Cout Cg) and a pole at gmc/(2 pi Cm), so it closes into a pair at their geometric mean, 40 MHz at tt and 32 MHz at ss_hot, against 37 to 40 and 29.5 to 31.4 MHz fitted. Its q of 1.5 to 2.3 lifts the transfers 3.3 to 7.2 dB over their asymptotes there. The table's last column is our reading of where a factor comes from. Rows with no reading are shape that the fit needs and that no single device gives.

The fit errors are the largest |model/transistors| in dB over the 71 points (model bench, `signoff sim signoff/brace_rail.toml model --corner C --samples 0`, extracted ldo_core, ldo_divider and ldo_cout). The last column sets the model's undershoot beside the load_step bench's, the worse of both loads from `signoff sim ... load_step --corner C --samples 0`:

| Corner | T | Hs | Zo | PSRR at 100 kHz, model / transistors | PSRR at 1 MHz, model / transistors | Load step, model / load_step bench |
|---|---|---|---|---|---|---|
| tt | 0.58 dB | 1.82 dB | 3.66 dB | 35.2 / 36.8 dB | 26.7 / 26.4 dB | 3.4 / 7.8 mV |
| ss_cold | 0.71 dB | 1.91 dB | 0.19 dB | 34.9 / 36.2 dB | 28.3 / 28.8 dB | 2.5 / 5.2 mV |
| ss_hot | 1.29 dB | 1.36 dB | 0.20 dB | 31.3 / 32.1 dB | 27.1 / 27.3 dB | 4.6 / 8.7 mV |
| ff_hot | 0.91 dB | 2.08 dB | 9.07 dB | 34.9 / 36.6 dB | 25.5 / 24.4 dB | 4.9 / 11.8 mV |
| ff_hot_wcs | 0.88 dB | 1.60 dB | 8.25 dB | 34.3 / 35.8 dB | 29.4 / 29.1 dB | 4.0 / 8.3 mV |

The table is from the full run (`signoff run signoff/brace_rail.toml`) with the SX hold and MS2 at 63u. The fitting runs before those two changes read at most 1.33, 1.11 and 0.19 dB for T, Hs and Zo at every corner. With MS2 wider the output impedance at ff_hot and ff_hot_wcs fits within 8 to 9 dB only, at a point of its notch near 10 kHz, which the load step of the model reads but no row does. The PSRR rows model_psrr (at most 3 dB apart at 100 kHz), model_psrr_100k and model_psrr_1m are met at every corner, with 0.81 to 1.74 dB between the model and the transistors at 100 kHz.

- **A general rational fit did not converge on the loop gain.** A Sanathanan-Koerner fit found the supply gain and the output impedance within 0.25 and 1.6 dB, but on the loop gain, with 98 dB at DC and a phase that falls past -300 degrees by 100 MHz, it gave a negative DC gain and poles in the right half plane at every order tried. The fit is a damped least-squares fit in the logarithms of a fixed set of corners, started from three scalings of one set of starting corners.
- **The structures of the Miller compensation missed the cascode.** The first structures (for T two poles, a zero, a right-half-plane zero, a pole pair and a far pole, and real poles and zeros only for Hs and Zo) were chosen with Cm on the gate. With Cm and Cc returned into SX they missed Hs by 7.4 to 9.0 dB and Zo by 4.4 to 14.4 dB at the five corners, and T by up to 2.2 dB (the first structures on the model bench's ac runs at the five corners, 36 points). Hs and Zo peak near 30 to 40 MHz, where the local loop through Cm and MC rings, and Zo has a notch near 10 kHz, and neither shape can be made of real roots. The two low poles also ran together in every fit, because they are a pair. The structures above fit within 1.33 dB at every corner from the same starting values. The ac runs now take ten points a decade instead of five, so that the pairs near 40 MHz have points on both flanks.
- **Opening the loop at FBI reproduces the closed loop.** With the Miller compensation the PSRR from the open-loop runs, before any fit, was within 0.3 dB of the psrr bench at 100 kHz at ff_hot, so the break point loads nothing that matters, and the fitted model was within 0.56, 1.12 and 0.50 dB at tt, ss_cold and ff_hot (model bench, `signoff sim ... model` at each corner). With the cascode compensation the open-loop PSRR reads 0.46 to 0.76 dB below the closed loop at 100 kHz at the five corners, about half of the model's error in the table above.
- **Icarus limits shaped the model.** It has no unpacked structs, no unpacked array parameters, and functions may not take output arguments, and local unpacked arrays in an automatic task crashed vvp. The complex arithmetic is written as tasks on real pairs, the mode states are module arrays, and the parameters are scalars that the bench passes with `-P`. `inside` and `within` are keywords, which cost two compile errors in the records bench.
- **The trim-mode step is 9% smaller than the run-mode step.** With the pass gate parked the tail carries no load share, so the DAC step read through the N1-NA balance is 0.905 to 0.920 of the step in run mode at 5 mA (model bench at the three corners). The search therefore lands off by up to two codes at the ends of the span, and the records on the model show a residual of up to about 2.6 mV at 5 mA there. Within the offsets that the mismatch run gives (sigma 1.13 mV, schematic), the residual stays inside half a step. The model carries the ratio as TRIM_STEP_RATIO, and the shift of the trial levels (0.53 to 0.54 steps instead of 0.5) as HALF_STEPS. With the cascode compensation the ratio is 0.978 to 0.980 and the shift 0.66 to 0.76 steps (model bench at the five corners). With the cascode compensation and the 1/8 sense share the ratio is 0.980 to 0.981, and the shift of the trial levels is 0.54 to 0.56 steps (model bench, full run).
- **The model's load step is small-signal.** It takes T and Zo at 5 mA for a step from 0.5 to 5 mA in 1 us, and it has no slew limit. With the Miller compensation it gave 33 to 45 mV against 57 to 89 mV on the transistors. With the cascode compensation it gives 2.8 to 5.2 mV against 5.7 to 12.7 mV on the load_step bench (table above), because below 1 MHz the closed-loop output impedance is inductive (0.32 ohm at 100 kHz at tt) and the step starts at 0.5 mA, where gmp is lower than at the 5 mA of the fit. It is printed by the model bench and gates nothing.
- **Cff at half size.** With Cff drawn 100 um square (about 15 pF), the gate stops following VIN and the PSRR at 100 kHz falls from 38 to 20 to 22 dB at the three corners, on the transistors and in the model alike (model bench on a patched copy). The model's first PSRR pole moves from 1.0 to 1.5 kHz down to 140 to 200 Hz. This slip is the planted fault cff_half, caught by the model's own PSRR row at 100 kHz.
- **Cm on the gate.** With the cascode compensation Cff is gone, and with it the cff_half fault. The circuit slip that the model must show is now cm_on_gate: the Cm port of ldo_pass wired to GATE in the top level instead of SX. At tt with the extracted ldo_core the transistors then read 6.3 dB at 1 MHz and a PSRR floor of -0.7 dB, and the model reads 6.7 dB at 1 MHz against 26.7 dB without the slip, while the 100 kHz figure moves only from 35.6 to 32.2 dB (model and psrr benches, `signoff sim ... --corner tt` on a patched copy, with the pair structures above, which fit the patched circuit within 0.25, 0.79 and 0.01 dB). With the first structures the model read 7.5 dB. The own row model_psrr_1m holds the model to the specification's 12 dB at 1 MHz, as model_psrr_100k holds it to 26 dB at 100 kHz, and catches the slip.

## Layout (ldo_core)

ldo_core is drawn by layout/ldo_core.py, a KLayout script that reads every device's type, nets and sizes from build/netlist/ldo_core.spice, so `make gds` redraws build/gds/ldo_core.gds after any schematic change. Each device is placed by name in the placement table at the top of the script, which gives its row and, in the pair and mirror rows, its letter in the pattern. The script stops when a netlist device has no entry or an entry matches no device. A new device is one line in the table, for example `("MRZ", "switch", None)`. Every device is drawn as one-finger kit PCells (nmosHV and pmosHV give sg13_hv_nmos and sg13_hv_pmos with ThickGateOx), and LVS merges the parallel fingers again.

| Row | Contents |
|---|---|
| load | tail units MT1 to MT6 and second-stage loads ML1 to ML8, in one NWell on VIN |
| pair (two rows) | MIP (A) and MIN (B) as ABBAABBA over BAABBAAB, one dummy at each end, NWell on TAIL |
| pmos | MCP with MWN in an NWell on TGW, MWV and the cascode bias unit MCL on VIN, the equalizer PMOS in an NWell on NA, the five VDDL inverter PMOS |
| mirror | MMA (A), MMB (B) and MS2 (S) interleaved as SABSSSSBAS with a dummy at each end |
| switch | MS2S, the cascode MC and its diode MCD, the SX hold MXH with its switch MXT, MCN, the equalizer and the inverter NMOS |
| dac (eight rows and a dummy row above and below) | each unit beside its own 2u switch finger, eight units a row, a dummy at each row end |
| res | Rz as rsil segments of at most 66 um |
| caps, right of the rows | Cc, a 4 x 4 array of 57.5 um cap_cmim units, and the 52 um VC bypass CB below it |

Every source and drain strip runs up to Metal2 tracks above its row, and every gate runs down to tracks below it, one track a net. Nets that leave a row, and every port, go through Metal3 trunks left of the rows, and the ports are labelled on Metal3 at the top edge. Well and substrate ties are put at the start of each well and at most 14 um apart along a row. The capacitor plates come out on Metal4 lines below each capacitor.

The figures below are from `signoff run signoff/ldo_core.toml` on the drawn block as it now stands, with the cascode compensation and the SX hold, and from `make rulecheck`.

| Check | Result |
|---|---|
| DRC, kit deck | no violation |
| LVS | 124 devices and 20 ports match |
| area | 125,426 um2 (370 x 339 um) |
| extracted wiring | 2969 fF in all |
| LU.b and wide-metal spacing, tools/rulecheck.py | no violation |

The first cut of the layout (112 devices, 77,136 um2) gave the wire loads in the table, and the first stability runs below were taken on it. The wire loads on N1 and NA were seven to eight times the 20 fF that the schematic assumed, mostly to VSS from the DAC tracks and the port trunks. We ran the stability bench with the extracted ldo_core in place of its schematic (`signoff sim` on a copy of the regulator's configuration with ldo_core's layout key set, the other blocks as schematics) and against the schematic without wire estimates (`--schematic`).

| Corner | Schematic, 5 mA / 0.1 mA | Extracted ldo_core, 5 mA / 0.1 mA |
|---|---|---|
| tt | 60.8 / 58.5 deg | 55.3 / 58.9 deg |
| ss_cold | 46.8 / 60.8 deg | 39.4 / 59.9 deg |
| ff_hot | 71.9 / 47.2 deg | 69.0 / 47.6 deg |

The 45 degree row at 5 mA is missed at ss_cold on the extraction. To find the node that costs the margin we added one capacitor at a time to the schematic at ss_cold. 215 fF on N1 took the 5 mA margin from 46.8 to 42.1 degrees, 55 fF on CZ with 75 fF on CC took it to 45.6, and 250 fF on NA, 130 fF on TAIL, 180 fF on CF or 230 fF on OUT each moved it by less than 0.7 degrees. All of them together gave 40.6 degrees. N1 is therefore the node to keep short, and the layout alone cannot recover the margin, because the schematic has only 1.8 degrees to spare there. The extra margin has to come from the compensation.

The trim still works on the extraction. The trim bench with the extracted ldo_core at tt without mismatch (`signoff sim ... trim --corner tt --samples 0`) found code 10000 and read 0.76 mV of trimmed offset and 2.29 mV of output error, the same as the schematic.

Failures met while drawing, with their fixes:

- **Ideal capacitors in the schematic.** The script refused the netlist because of the wire estimate capacitors CW1 to CW4, which are not kit devices. They are removed from the schematic, since the extraction now gives the real loads.
- **A port with no device.** NB is a port of ldo_core that no device uses. Its trunk is drawn as a short labelled stub, and LVS matches it as an unconnected port.
- **pSD.b, 39 violations.** The pSD of neighbouring PMOS PCells stood 0.24 um apart (0.31 um is the minimum). One pSD rectangle now covers each run of PMOS fingers.
- **EXTB.b, EXTB.c and Sal.b between Rz and Rff.** The two resistors were 0.6 um apart, so their EXTBlock and SalBlock layers came too close. Resistors are now 2 um apart.
- **MIM.g.** A 129 um square cap_cmim is 16,641 um2, and the kit allows 5625 um2 a device. Each capacitor is now drawn as a 2 x 2 array of 64.5 um units, which LVS merges into one device of the same area. The extra perimeter adds about 21 fF (40 aF/um in the kit's model) to each 25 pF capacitor, which is below 0.1%.
- **A 136 um tall resistor row.** Rz stood taller than everything else. It is drawn as a meander of equal segments in series, which LVS merges. Each segment brings its own contact ends, so the series string reads 17,715 Ohm against 17,610 Ohm for one 136 um piece (ngspice operating point, res_typ), which is 0.6% more, and Rff gains the same share.
- **124 fF from N1 to NA.** The first cut sorted the tracks of a row by name and the trunks in port order, so N1 and NA ran side by side along every DAC row and the whole trunk. That capacitance sits across the very difference that the trim search resolves. N1 and NA now take the outer tracks of each row, and the VSS trunk runs between theirs, which leaves 3 fF between them.
- **Phase margin at ss_cold and 5 mA on the extraction.** With N1 at 214 fF the extracted block gave 38.1 degrees (stability bench, ss_cold). An empty track beside the N1 and NA tracks of every row and an empty trunk position beside their trunks took N1 to 148 fF and NA to 164 fF and the margin to 39.4 degrees, for 6% more area. The row is still missed, as the table above shows.
- **Off-grid shapes and a shorted well in a trial netlist.** We drew a trial netlist with the changes expected for the equalizer (a transmission gate with its inverter), a switch in series with Rff, a triode device with a 100 um Rz and a 110 um Cc. A 100 um Rz split in three left the segments off the 5 nm grid, and two NWell segments with the same bulk in one row were joined across the NMOS devices between them, which shorted VIN to VSS and NA. Segment and unit sizes are now chosen on the grid, and a well joins only adjacent slots. The trial then passed DRC and LVS with two lines added to the placement table.

## Layout (ldo_divider)

ldo_divider is drawn by layout/ldo_divider.py, which follows the string in build/netlist/ldo_divider.spice from VOUT to FB and from FB to VSS, so the unit count and size come from the schematic. The three layout scripts share layout/kit.py, which holds the layer table, the netlist reader, PCell placement and the via helpers, and `make gds` draws all three blocks. Every unit is one straight rppd PCell, and the twelve units stand side by side with 2 um between them and a dummy at each end. The upper units (A) and the lower units (B) are spread evenly over each half of the row and mirrored, which gives ABAABA ABAABA, so both strings have their centroid in the middle of the row and a linear gradient cancels in the ratio. The upper string runs from the left and the lower string comes back from the right, so FB joins two neighbouring columns and its track is short.

| Part | Drawing |
|---|---|
| units | 8 + 4 rppd of 2.5 x 192.5 um (20 kOhm each), b = 0, 4.5 um pitch |
| dummies | one rppd of the same size at each end, both ends on VSS, which LVS drops |
| substrate ties | a ptap1 strip of the unit's length beside each dummy, on VSS |
| wiring | each end strip goes up on Metal1 to its own Metal2 track above or below the row; FB takes the track nearest the row, VOUT and VSS the outer ones |
| speed-up capacitor | one 18 um cap_cmim above the tracks, bottom plate (Metal5) on FB through a Metal3 riser, top plate (TopMetal1) on VOUT |
| pins | VOUT on TopMetal1 right of the capacitor, FB on the Metal3 riser, VSS on a Metal3 riser at the left edge |

The figures below are from `signoff run signoff/ldo_divider.toml` on the drawn block and from `make rulecheck`.

| Check | Result |
|---|---|
| DRC, kit deck | no violation |
| LVS | 13 devices and 3 ports match |
| area | 15,964 um2 (72 x 221 um) |
| FB wiring | 6.6 fF to VSS and 2.2 fF to VOUT, against the 20 fF that the schematic assumed |
| LU.b and wide-metal spacing, tools/rulecheck.py | no violation |
| divider_vout_error: mean and 3 sigma of 3 FB - VOUT at 1.2 V, 10 samples | -0.93 to +0.75 mV at every corner (limit +/-1.4 mV) |

The row's figure hardly moves between corners, because the samples use the same seeds and the sheet spread and temperature scale every unit alike. Over 100 samples at tt (`signoff sim ... --samples 100`, extracted) the sigma is 0.35 mV, so 3 sigma is 1.04 mV.

Failures met while drawing, with their fixes:

- **The FB wire estimate.** The script refused the netlist because of C2, the 20 fF wire estimate on FB, which is not a kit device. It is removed from the schematic, since the extraction now gives the FB load.
- **2 um units missed the divider's share.** With the 2 x 154 um units of the first schematic, the ten samples gave a mean of -0.49 mV and a sigma of 0.47 mV, so the row read -1.89 mV against +/-1.4 mV at every corner. Over 100 samples the sigma was 0.469 mV, and 3 sigma 1.41 mV, which is the budget with nothing to spare, so the ten-sample row cannot hold it. The units are now 2.5 um wide and 192.5 um long, the same 20 kOhm, and the rppd mismatch falls with the width and the length together. The block grew from 11,906 to 15,964 um2.
- **A signed figure with a lone max.** signoff refuses a row whose figure could meet its only bound by being negative. The row now has both a min and a max, and the 3 sigma statistic checks the mean plus and minus 3 sigma against both.

The wider units carry more of rppd's own capacitance, which moves the loop a little. The stability and psrr benches with the three drawn blocks extracted (`signoff sim signoff/brace_rail.toml BENCH --corner C --samples 0`) are compared below with the same benches on ldo_divider's 2 um schematic with C2 and ldo_cout's schematic, both with the extracted ldo_core. Phase margins are the worse of both loads, given at 5 mA / 0.1 mA.

| Bench, corner | Schematic divider and ldo_cout | Drawn, 2.5 um units |
|---|---|---|
| stability, tt | 50.2 / 59.0 deg | 53.1 / 56.3 deg |
| stability, ff_hot | 54.9 / 53.1 deg | 55.5 / 50.7 deg |
| stability, ff_hot_wcs | 42.6 / 61.2 deg | 45.9 / 58.9 deg |
| stability, ss_cold and ss_hot | not run | 49.9 / 59.6 and 49.8 / 58.7 deg |
| psrr, tt: floor at 5 mA, 1 MHz | -4.76 dB, 13.89 dB | -4.19 dB, 13.68 dB |
| psrr, ss_hot: floor at 5 mA, 1 MHz | -5.85 dB, 9.10 dB | -5.35 dB, 8.83 dB |

The drawn divider with 2 um units gave 50.4 / 59.2 degrees at tt, so the shift comes from the unit size and not from the wiring. The 5 mA margin gains up to 3 degrees and the 0.1 mA margin loses 2 to 3, and the 1 MHz PSRR at ss_hot, which was below its 12 dB row before the blocks were drawn, loses 0.26 dB. Note that ff_hot_wcs at 5 mA read 42.6 degrees before and 45.9 degrees with the drawn blocks.

## Layout (ldo_cout)

ldo_cout is drawn by layout/ldo_cout.py from build/netlist/ldo_cout.spice. The 28 cap_cmim units of 64.5 um (4160 um2 each, under the 5625 um2 of MIM.g) are placed as the squarest grid they fill, 7 x 4, with 1.2 um between MIM edges, where the PCells' Metal5 plates abut. Both plates are strapped as whole sheets: the top plate (VOUT) is one TopMetal1 sheet over the array and the bottom plate (VSS) one Metal5 sheet under it, which runs on 6 um beyond the bottom row as the VSS strap. VOUT is labelled on TopMetal1 along the top edge and VSS on the Metal5 strap. Under the strap, 15 ptap1 strips of 20 um are stacked up to Metal5, so the substrate under the array is tied to VSS in the extraction.

| Check | Result (`signoff run signoff/ldo_cout.toml`, extracted with parasitics = "rc") |
|---|---|
| DRC, kit deck | no violation |
| LVS | 28 devices and 2 ports match |
| area | 123,620 um2 (460 x 269 um) |
| cout_max, capacitance at 1 MHz | 175.3 pF tt, 192.7 ss_cold, 192.8 ss_hot, 157.8 ff_hot, 192.8 ff_hot_wcs (limit 200 pF) |
| cout_esr, series resistance at 1 MHz | 59.7 mOhm at every corner, reported |
| LU.b and wide-metal spacing, tools/rulecheck.py | no violation |

Of the 59.7 mOhm, 2 mOhm is the kit model's 55 mOhm a unit, 28 in parallel, and the rest is the extracted wiring of the two sheets, mostly on the Metal5 side. At 200 pF this puts the capacitor's zero near 13 GHz.

The macro's MIM, drawn or in the schematics, is 173,013 um2: ldo_cout 116,487, Cc and Cff in ldo_core 39,762, Cm in ldo_pass 9,216, the soft-start capacitor in ldo_inmux 6,724, trim_comp and level_up 500, and the divider's speed-up capacitor 324. The kit recommends at most 174,800 um2 of MIM on a chip (MIM.gR), so the macro alone takes 99% of it, and a larger capacitor anywhere in the macro would pass it.

One failure was met while drawing. The first TopMetal1 sheet kept 0.18 um inside the outer MIM edges, as the 18 um PCell does, but the 64.5 um PCell keeps 0.12 um, so every gap between units left a 0.06 um notch at the sheet's edge (18 TM1.b violations). The script now reads the inset from the placed PCell.

## Layout (ldo_pass)

ldo_pass is drawn by layout/ldo_pass.py from build/netlist/ldo_pass.spice. The script finds the pass device, the sense copy and the park device by their nets, checks that the sense copy is exactly one finger of the pass device, and splits the pass device's fingers over five rows. Every finger is its own one-finger pmosHV PCell at a pitch of 1.78 um, with the source strip on the left and the drain strip on the right, and LVS merges the 180 fingers back into MP. The sense finger stands in the middle of the middle row, with 18 pass fingers on each side and pass fingers above and below it, so it sees the same neighbours, orientation and wiring as the fingers that it copies. Cm is drawn last, from the same netlist, so a change of its size follows at the next `make gds`.

| Part | Drawing |
|---|---|
| MP | 180 fingers of 10u/0.5u in five rows of 36 |
| MS | one 10u/0.5u finger in the middle of the middle row, its drain on its own Metal1 strip down to the ISNS track below the row |
| MK | one 4u/0.5u finger at the end of the bottom row, drain to the GATE track, gate to the TRIMH_B track |
| gate | a Metal2 track below each row, joined by a Metal2 trunk at the left edge, GATE pin at its top |
| VIN (sources) | a band on Metal2 to Metal4 over the lower half of each row and one over the well tie strip, four Via1 a finger, out to an 8 um bus on Metal3 to TopMetal1 at the left edge, which carries the VIN pin |
| VOUT (drains) | a band on Metal2 to Metal4 over the upper half of each row, four Via1 a finger, stacked up to a stripe of Metal5 and TopMetal1 over each row; the stripes join an 8 um spine at the right, which carries the VOUT pin on TopMetal1 |
| well | one NWell on VIN over the rows, an ntap1 strip along each row |
| Cm | equal cap_cmim units within MIM.g in the squarest grid right of the spine, today 2 x 2 units of 48 um (2304 um2 each), top plates (SX) joined on TopMetal1 with the SX pin at the far right, bottom plates on the spine's Metal5 |
| gate damper, when the netlist has one | the triode PMOS from VIN into the inner damper net as further fingers of the pass geometry at the end of the top row, its drains on their own track; the MOS capacitor on that net in rows above the array in an NWell of its own, its fingers no taller than 10 um, joined to the damper drains by a Metal3 riser |
| MSC | four 10u/0.5u fingers in a row of their own below the array, in the array's well, sources on a Metal2 band that the sense drain reaches by a Metal3 riser, drains on a band to the ISNS riser, gates on a Metal2 track that runs right to SX |
| ISNS, TRIMH_B | Metal3 risers right of the array, pins at the bottom edge |
| SX | a TopMetal1 tab from Cm's top plates down past the bottom plates' Metal5 sheet, a stack to Metal2 and the track to MSC's gates, with the SX pin on the tab below Cm |

The VIN band lies next to every gate track and the VOUT band away from it, so the wiring adds 200 fF from GATE to VIN and 51.5 fF from GATE to VOUT (extraction of `signoff run signoff/ldo_pass.toml`). With the bands the other way round it was 186 and 64.5 fF. SX carries 47.0 fF of wiring with MSC's track, 17.5 fF of it to VOUT at the capacitor's edge and 2.7 fF to VIN, and it leaves the block below Cm, away from VIN and from the clock (extraction with the damper and MSC).

| Check | Result (`signoff run signoff/ldo_pass.toml`, extracted with parasitics = "rc") |
|---|---|
| DRC, kit deck | no violation |
| LVS | circuits match uniquely, 6 nets |
| area | 32,880 um2 (234 x 141 um) with the gate damper and MSC (18,702 um2 before either) |
| extracted wiring | 1,376 fF in all (1,040 fF before the damper and MSC) |
| LU.b and wide-metal spacing, tools/rulecheck.py | no violation |
| pass_sense_ratio_5ma, ten samples a corner | 177.2 to 190.0, worst at ss_cold (at least 162, at most 198), with MSC |
| pass_sense_ratio_0p1ma, ten samples a corner | 167.0 to 186.7, worst at ss_cold (at least 162, at most 198), with MSC (below) |

The ratio bench (benches/ldo_pass_ratio.sp) holds the pass drain at 1.2 V, sweeps the gate from off to on in 20 mV steps, and reads the sense current through a diode of MNS's size where the pass device carries 0.1 and 5 mA. It interpolates on the logarithm of both currents, which gives the same ratio as a 0.5 mV sweep within 0.05 (`tools/ngrun` at ss_cold and ff_hot) and cut a run on the rc extraction from 187 s to 29 s.

- **The sense drain sat far below the pass drain.** With MS's drain straight on ISNS, the 0.1 mA row read 156.4 to 177.7 over ten samples a corner (extracted, worst at ss_cold) and was missed at every corner. The sense drain sat on the MNS diode at 0.43 to 0.66 V, while the pass drain is at 1.2 V, so in weak inversion the sense finger's larger drain voltage lowered its threshold and the ratio fell to 171 on the schematic (180 exactly with the sense drain also held at 1.2 V, `tools/ngrun` at tt and ss_cold), and to a mean of 167.6 to 169.3 on the extraction. No size of the diode helps, because any diode that lifts the drain towards 1.2 V at 0.6 uA pushes MS out of saturation at 28 uA. MSC, a PMOS cascode between MS and ISNS with its gate on SX, now holds the sense drain one source-gate voltage above SX, which stays near 0.4 V in run mode. The sense drain then sits at 1.10 to 1.23 V at 0.1 mA and 1.28 to 1.36 V at 5 mA over tt, ss_cold, ss_hot and ff_hot, close to the pass drain (schematic, a scratch deck of the ratio bench with MSC's width swept, `tools/ngrun`). One 10 um finger for MSC needs so much source-gate voltage at 28 uA that the sense drain reached 1.46 V at ss_cold, where VIN is 1.62 V, and MS left saturation (ratio 209 at 5 mA). Four fingers of the array's geometry put it at 1.36 V and the ratio at 188 there. MSC adds about 60 fF of gate capacitance to SX, against the 14 pF of Cm. With MSC the rows read 167.0 to 186.7 at 0.1 mA and 177.2 to 190.0 at 5 mA over ten samples at each of the five corners, both worst at ss_cold (`signoff run signoff/ldo_pass.toml`, extracted).

**Strap resistance.** The straps must carry 5 mA from the array to the VOUT pin with at most 0.2 Ohm. With the kit's sheet resistances (0.103 Ohm/sq for Metal2 to Metal5, 0.021 Ohm/sq for TopMetal1, upper values) the VOUT band and its stripe give a sheet of 0.0174 Ohm/sq over 11.9 um and 0.034 Ohm/sq over 4.5 um along each row, so a 70 um row is 0.08 Ohm end to end. Each row carries 1 mA spread evenly along it, so its far finger sits 0.04 mV above the spine, which is 0.008 Ohm referred to the full 5 mA. The spine carries the VOUT pin over its whole height. The four Via1 of a finger (20 Ohm each at the kit's upper value) and its 29 contacts add 6 Ohm a finger, or 0.03 Ohm for 180 fingers in parallel, so the drain side is about 0.04 Ohm by hand. The VIN side is Metal2 to Metal4 only, 0.034 Ohm/sq over 6.2 um, about 0.4 Ohm along a row, which gives about 0.04 Ohm referred to 5 mA, plus 0.03 Ohm of vias. On the extraction with resistance (the netlist of `signoff run signoff/ldo_pass.toml`, an operating point with the gate set for 5 mA at tt and at ss_hot), the worst drain node is 0.216 mV above the VOUT pin at 4.98 mA, or 0.043 Ohm, and the worst source node 0.683 mV below the VIN pin, or 0.137 Ohm. Both are below 0.2 Ohm, and their sum is 0.18 Ohm.

The script also draws the gate damper and the Cm of several units that are planned to damp the local loop through Cm: a triode PMOS MDR (30u/0.5u in three fingers) from VIN into an inner net GD, a MOS capacitor MDC (600u/2u in 30 fingers, gate on GATE, the rest on GD) and Cm as two 68 um units. We netlisted that schematic apart from this tree and drew it, and `signoff run --only drc,lvs` on it found no DRC violation and matching circuits, with an area of 28,759 um2 (234 x 123 um). Its rows and the regulator benches were not run on it.

Failures met while drawing, with their fixes:

- **LU.a in the MOS capacitor.** Drawn as its 20 um fingers with a tie strip above each row, the lower part of every finger lay more than 20 um from a tie (30 violations). Each finger is now drawn as two of 10 um, which LVS merges.
- **Slt.c on Metal5 and TopMetal1.** The first drawing strapped VOUT with one Metal5 and TopMetal1 sheet over the whole array. The kit asks for slits in any metal wider than 30 um outside a MIM, so VOUT is now a stripe over each row (11.9 um) and a spine of 8 um.
- **M1.b at the park device.** The park device's gate runs to the track below the GATE track, and its 0.26 um Metal1 strap passed 0.16 um from the drain's Via1 pad on the GATE track. Below the contact every gate strap is now 0.16 um wide.
- **The gate next to VOUT.** With the VOUT band over the lower half of the fingers, next to the gate tracks, the wiring put 64.5 fF between GATE and VOUT, a fifth of the pass device's own gate-to-drain overlap. The bands were swapped, which left 51.5 fF.

## Layout (ldo_bias)

ldo_bias is drawn by layout/ldo_bias.py from build/netlist/ldo_bias.spice, in five rows with Metal2 tracks and Metal3 trunks as in ldo_core. The placement table at the top of the script gives each row as a pattern of fingers, and a device's width is shared evenly among its fingers in the pattern. Each mirror is centred on its reference and closed by dummies of its neighbour's size, tied to VIN or VSS.

| Row | Pattern | Purpose |
|---|---|---|
| 1 | D MPI MPI MPNB MPI MPI D, 2u/2u fingers | 10 uA IBIAS diode and its 1/4 copy into NB |
| 2 | D MPB MPT D | PB diode, one 16u/1u finger like the tail units of ldo_core that mirror it, and its 1/4 copy into NT |
| 3 | D MNF1 MNB MNF2 D, 2u/2u | NB diode and the fixed 5 uA into PB |
| 4 | D MNS x 6 MNSM MNS x 6 D, 1u/1u fingers and MNSM 1u/10u | sense diode and its 1/150 copy into PB |
| 5 | D MNT x 8 D, 1u/4u fingers | NT diode, eight units of the DAC's size |

Ties stand at both ends of each row, and in the middle of the rows longer than 28 um, so the MPI pattern stays whole. The row bench (benches/ldo_bias_mirror.sp) sinks 10 uA from IBIAS and reads one tail unit of ldo_core (16u/1u) on PB with its drain at the tail's 1.2 V, and one DAC unit (1u/4u) on NT with its drain at 0.8 V.

| Check | Result (`signoff run signoff/ldo_bias.toml`, extracted) |
|---|---|
| DRC, kit deck | no violation |
| LVS | circuits match uniquely, 7 nets |
| area | 3,482 um2 (65 x 54 um) |
| extracted wiring | 132 fF in all, 35.5 fF on PB and 40.7 fF on NT (the schematic assumed 30 and 20 fF) |
| LU.b and wide-metal spacing, tools/rulecheck.py | no violation |
| bias_pb_unit: tail unit against 5 uA, ten samples a corner | -10.7 to +10.2% (limit +/-15%), worst at ss_cold |
| bias_nt_unit: DAC unit against 5/32 uA, ten samples a corner | -6.1 to +14.4% (limit +/-25%), worst at ff_hot |

The spread comes from the single 16u/1u PB diode against a single tail unit (sigma 4.1 to 5.3% over a corner's ten samples), which the layout cannot improve. The tail itself is six units, so its own spread is smaller. At 5 mA, with 27.8 uA into ISNS, PB carries 0.13 to 0.24 uA more than with no load over the five corners.

Failures met while drawing, with their fixes:

- **Wire estimates.** CW1 and CW2 on PB and NT are removed from the schematic, since the extraction now gives those loads.
- **MPI against MPNB.** MPI (8u/2u) was one finger in the schematic, and the layout draws it as four fingers of MPNB's 2u/2u so that the two interleave. The narrow-width difference moved the tail by about 3% between the two (31.7 and 30.6 uA at 0.1 mA, benches/blocks/ground_trace.sp at tt), so the schematic now gives MPI four fingers too. The quiescent current at tt went from 104.0 to 101.0 uA (iq bench).
- **PB in four fingers.** A first pattern split MPB into four 4u fingers around MPT. That put a narrow-width difference between PB and the 16 um tail units in ldo_core, which matter far more than NT, so MPB stays one 16 um finger.
- **A tie inside the MPI pattern.** A tie every 14 um put one between the third and fourth fingers of the 23 um MPI row. Ties now go in the middle only where a row is longer than 28 um.

## Layout of the small leaves (level_up, trim_lshift, ldo_inmux, trim_comp)

The four small leaves are drawn by layout/level_up.py, layout/trim_lshift.py, layout/ldo_inmux.py and layout/trim_comp.py, each from its own netlist in build/netlist. They follow the scheme of ldo_core at a smaller scale. A table at the top of each script lists the rows from top to bottom, and each entry is one finger of a netlist device, so `M16` written four times takes four of M16's eight fingers, and `d:M16` is a dummy of M16's size with every terminal on its body net. The script stops when a device has fingers left over or an entry names no device. Every finger is one HV PCell with its gate brought down to a contact (kit.py's `hv_finger`), every source and drain strip runs up on Metal1 to a Metal2 track above its row, and every gate down to a track below it. Nets that join several tracks, and every port, run on Metal3 trunks left of the rows, and the ports are labelled on Metal3 at the top of their trunks. A tie starts every well and follows at most every 14 um along a row. Resistors are drawn as a meander of equal rppd segments, one column a segment with a dummy at each end and a substrate tie strip beside each dummy, and each link between segments takes its own Metal2 track, packed into levels where the spans do not overlap.

| Block | Rows | Matching |
|---|---|---|
| level_up | PMOS row (drivers M8 and M10, cross-coupled loads M5 and M6, MC1, and M1 in a well on VDDL), NMOS row (M9, M3, M4, M11, keeper M7, MC2, M2) | M5 and M6 side by side between dummies, mirrored by M3 and M4 below, with the two output drivers outside them |
| trim_lshift | load meander above, pair row, tail row | the loads cut into four 63 um segments each and interleaved ABBA over 16 columns, so both sides share one centroid; the pair as M1 M2 M2 M1 between dummies |
| ldo_inmux | soft-start meander (8 units in 32 segments of 29.75 um), switch row, three rows of 8 fingers of MC1 in a well on VSS | none needed |
| trim_comp | latch PMOS with the reset devices, latch NMOS, two input-pair rows, tail row, the logic rows, MC3, and the one-shot's meander at the bottom | M12 and M13 and M14 and M15 mirrored between dummies, with the reset devices of OP and ON, then DP and DN, mirrored outside them; M16 and M17 as ABBAABBA over BAABBAAB with dummies at the row ends |

In trim_comp the StrongARM sits at the top and everything clocked below it. The tail M18 has a row of its own below the input pair, so the STROBE track lies under the tail and not beside the INP and INN tracks, and the clock level-up, the buffers, the NOR latch and the EQ one-shot come further down. INP and INN leave on two trunks right of the rows, where no other trunk runs. The comparator's own nodes (OP, DP, INP, TAIL, INN, DN, ON) are mirrored about the middle of every track stack, one empty track apart and between two tracks of the row's static net, and their tracks run the whole row, so each side sees the same wiring. Their trunks are mirrored the same way, with a VSS trunk on either side, and STROBE and the logic nets stay outside the shields. In trim_lshift the trunks are ordered so that a static net runs between N1 and NA (VSS) and between OUTP and OUTN (VIN).

The figures below come from `signoff run signoff/CELL.toml` on each drawn block (extracted, C only) and from `python3 tools/rulecheck.py build/gds/CELL.gds`.

| Check | level_up | trim_lshift | ldo_inmux | trim_comp |
|---|---|---|---|---|
| DRC, kit deck | no violation | no violation | no violation | no violation |
| LVS | 13 devices, 6 ports | 9 devices, 8 ports | 15 devices, 8 ports | 50 devices, 8 ports |
| area | 1,091 um2 (36.6 x 29.8 um) | 5,996 um2 (63.6 x 94.2 um) | 13,132 um2 (107.7 x 122.0 um) | 14,832 um2 (75.0 x 197.7 um) |
| extracted wiring | 95 fF | 333 fF | 758 fF | 863 fF |
| LU.b and wide-metal spacing | no violation | no violation | no violation | no violation |

The own row of each block, at the five corners, on the extraction:

| Block | Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| level_up | slowest output edge to within 50 mV of its rail, 1.08 V VDDL, 1.98 V VIN, 240 fF loads | at most 50 ns | 24.3 | 25.3 | 33.8 | 24.8 | 24.8 |
| trim_lshift | gain from N1 - NA to OUTP - OUTN at the first stage's level | at least 3 | 5.99 | 7.63 | 3.82 | 4.44 | 5.30 |
| ldo_inmux | largest of the run-mode INP and INN errors and the trim-mode INP - INN, in uV | at most 50 | 0.005 | 0.0003 | 0.46 | 2.29 | 2.78 |
| trim_comp | input offset sigma of 10 samples, in mV | at most 10 | 3.10 | 2.53 | 2.83 | 3.71 | 3.71 |

The comparator's ten samples have means of +9.4, +7.8, +7.0, +8.8 and +8.8 mV at the five corners, against -1 mV on the schematic without mismatch, which is what its wiring still adds (see the failures below). Divided by the shifter's least gain of 3.82 it is at most 2.5 mV at N1 - NA, against the least trim margin of 13.7 mV there.

The reported rows give for trim_lshift an output common mode of 213 to 318 mV below VIN and an input-referred offset sigma of 3.63 mV (10 samples at tt), and for level_up held outputs within 0.2 uV of their rails, and for ldo_inmux a soft-start time constant of 4.77, 5.06, 5.43, 4.51 and 5.47 us at tt, ss_cold, ss_hot, ff_hot and ff_hot_wcs.

The extraction replaces the wire estimates that the schematics carried (10 fF on INP and INN in ldo_inmux, on OUTP and OUTN in trim_lshift and on INP, INN and DOUT in trim_comp, 20 fF on EQ and on level_up's outputs, 5 fF on STROBE). Inside the blocks the largest loads are now INP 11.9 fF and INN 13.1 fF in ldo_inmux, of which 5.2 fF is between them, OUTP 28.7 fF and OUTN 30.0 fF in trim_lshift, and in trim_comp OP 43.9 fF, ON 43.4 fF, INP 21.2 fF and INN 22.3 fF. The wire estimates between the blocks stay in spice/brace_rail.spice until the macro is drawn.

Failures met while drawing, with their fixes:

- **VIN shorted to OUTP and OUTN in trim_lshift.** The load tracks packed nets into levels by their spans, but the tracks of VIN, OUTP and OUTN then ran on to their trunks at the left across the spans of other nets on the same level. LVS found the ports shorted. The tracks of every net that leaves the meander now start at the left edge when the levels are packed.
- **The soft-start string shorted in ldo_inmux.** The same fault, for RTOP and SOFT, which leave the meander for the switches and MC1 but are not ports. LVS found no rppd and one net for RTOP and SOFT, and the soft-start time constant read 0.12 us. Every net that a transistor also uses now counts as leaving.
- **Two strings from VIN.** The string follower of ldo_divider stops where a net has two resistors, and both load strings of trim_lshift start at VIN. The scripts now search for the string that ends at the named net.
- **An L-shaped ldo_inmux.** With one 119 um column a unit, the meander stood 130 um tall above 90 um wide rows, and the block was 107.7 x 210.6 um (22,676 um2). Cut into four 29.75 um segments a unit, the meander is as wide as the rows, and the block is 107.7 x 122.0 um (13,132 um2). Each segment adds two contact ends, which the time constant already includes.
- **N1 to NA in trim_lshift.** With the trunks in port order, N1 and NA, and OUTP and OUTN, ran side by side over the block's height, with 6.9 fF between N1 and NA and 16.1 fF between OUTP and OUTN. The trunk order puts VSS and VIN between them, which leaves under 0.3 fF between N1 and NA and 9.1 fF between OUTP and OUTN.
- **A 30 mV comparator offset from the wiring.** In the first cut of trim_comp the trunks stood in port order and then by name, and the tracks of each row by name. The extraction put 13.4 fF from OP to Q, 13.2 fF from ON to EQ_B, 4.6 fF from OP to STROBE and 12.9 fF from DP to TAIL against 4.2 fF from DN to TAIL. The ten-sample run found no decision change between -30 and +30 mV at tt and ss_cold, and benches/trim_comp_offset.sp on the extraction without mismatch (tools/ngrun at tt, the extracted netlist included in a copy of the deck) kept DOUT low over the whole ramp, where the schematic reads -1 mV. We mirrored OP, DP, INP, TAIL, INN, DN and ON about the middle of every track stack and of the trunks, one empty track apart and between two tracks of a static net, which gave -17 mV. Running the mirrored tracks over the full row and drawing both shield tracks even where no pin uses them gave -11 mV, with 38.2 fF on OP against 43.1 fF on ON, because VIN flanked OP's trunk and VSS flanked ON's. A second VSS trunk on the inner side now flanks both, OP and ON carry 43.6 and 43.2 fF, and the same run reads +7 mV. After the DOUT change below it reads +9 mV at tt and +7 mV at ss_cold. DN still carries 3 fF more than DP, because its strips cross more tracks on their way up.
- **EQ beside DOUT.** The same first cut put the EQ and DOUT trunks side by side, with 26.0 fF between them and 14.5 fF from DELAY_B to DOUT. EQ fires a few ns after the rising clock edge, which is when the controller samples DOUT. DOUT now runs between the VIN and VDDL trunks and keeps an empty track on each side in its rows, which leaves 5.0 and 4.3 fF.
- **The first decision of the offset bench.** The ten-sample run with the wiring above gave no value in 10 of its 50 runs, all at ss_cold and ss_hot. Each of them read DOUT high at the first strobe, at -30 mV, and then low until the real transition, so the search took the first decision for the answer. That decision can still show the latch's power-up state. The ramp now starts one cycle earlier, and the search begins at the second decision.
- **A port that no device uses.** VIN is a port of ldo_inmux for the level above, and no device inside uses it. Its trunk is a short labelled stub, as NB in ldo_core.
- **A corner parameter.** The shifter's bench set the N1 and NA level from the deck's temperature parameter, which `signoff` does not define, so every run stopped. The level is now a corner parameter (cm) in signoff/trim_lshift.toml.

## MOS capacitors in place of MIM

The kit's DRC includes the recommended rule MIM.gR, at most 174,800 um2 of MIM a chip, so every capacitor that needs no MIM is now a MOS capacitor. In these four leaves that is 7,224 um2 of cap_cmim: the 82 um soft-start capacitor of ldo_inmux (6,724 um2), the power-up capacitors of level_up and trim_comp (4 x 25 um2) and the one-shot's capacitor in trim_comp (400 um2). The macro's total falls from 188,900 to about 181,700 um2, which is still 4% over MIM.gR. The rest is in ldo_cout, ldo_core and ldo_pass.

The soft-start capacitor was the hard one. SOFT sits at VREF (0.4 V) in run mode, and a capacitor to VIN or VOUT would carry the supply or the output into INP, so it must go to VSS. We compared the kit's devices at 0.4 V by the small-signal capacitance per um2 of gate (benches/blocks/moscap_cv.sp, AC at 100 kHz, `tools/ngrun CORNER`):

| Device, gate on SOFT | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| sg13_hv_pmos, source, drain and well on VSS | 2.14 | 2.07 | 2.19 | 2.23 |
| sg13_hv_nmos, below threshold | 1.28 | 1.18 | 1.52 | 2.32 |
| sg13_hv_svaricap, well on VSS | 4.55 | 4.48 | 4.31 | 4.62 |
| sg13_lv_nmos | 10.8 | 10.3 | 10.2 | 11.3 |
| cap_cmim, for comparison | 1.50 | 1.65 | 1.65 | 1.35 |

The thin-oxide NMOS is the densest, but at 0.4 V a 1000 um2 device leaks 1.6 nA at tt and 13.6 nA at ff_hot through its gate, which would put 0.8 to 6.8 mV on INP through the 0.5 MOhm string, and it falls to 1.6 fF/um2 at 0 V. The varactor is flat and dense, but the sign-off's LVS cannot extract the kit's varactors. The HV NMOS changes by a factor of two over the corners. The HV PMOS with its well on VSS is depleted at 0.4 V and gives 1.8 fF/um2 at 0 V and 2.14 fF/um2 at 0.4 V (tt), 2.07 to 2.23 fF/um2 over the corners, and with no gate leakage, so MC1 is a 480u/10u PMOS in 24 fingers of 20 um, 10.3 pF at 0.4 V against 10.1 pF of MIM at tt.

The soft-start time constant (benches/blocks/inmux_modes.sp with tools/ngrun, INP to 63% of VREF after trim, schematic) is now narrower over the corners than with the MIM, whose spread follows the capacitor corners:

| Corner | tt | ss_cold | ss_hot | ff_hot | ff_hot_wcs |
|---|---|---|---|---|---|
| MIM, 10.1 pF | 5.06 us | 6.05 us | 6.24 us | 4.18 us | 6.19 us |
| MOS, MC1 | 4.56 us | 4.83 us | 5.20 us | 4.32 us | 5.25 us |

The power-up capacitors of level_up and trim_comp keep their function. X must follow VIN while VDDL is absent and Y must stay at VSS, so MC1 is a 4u/5u PMOS with its gate on X and its source, drain and well on VIN, and MC2 a 5u/5u NMOS with its gate on Y. At power-up both sit at zero bias, where they give 37 fF against the 38 fF of the 5 um MIM. The one-shot's capacitor MC3 is a 15.5u/15.5u NMOS from DELAY to VSS. Its capacitance rises from about 0.3 pF below threshold to 0.9 pF, so it was sized for the EQ width at tt (benches/blocks/comp_decide.sp, schematic): 108.2 ns at tt, 100.2 ns at ss_cold and 120.1 ns at ff_hot, against 109.6 and 91.3 ns at tt and ff_hot with the MIM. The comparator made every decision right at all three.

Without VDDL, level_up with its MOS capacitors still wakes in run mode. benches/blocks/levelup_ramp.sp (tools/ngrun, schematic) reads OUT at most 4.0 mV and OUT_B within 0.2 mV of VIN at the five corners while VIN ramps over 10 us.

The start-up rows hold on the leaves' schematics with the MOS capacitors (`signoff sim signoff/brace_rail.toml startup --corner tt --samples 0` and startup_exit at ss_hot): peak 1.1979 V and 2.17 mV settling error at tt, and 1.1971 V and 2.94 mV after the trim exit at ss_hot. With the four leaves extracted as well, the startup bench at tt reads 1.1978 V and 2.22 mV, startup_exit at ss_hot 1.1970 V and 3.07 mV, the iq bench at tt 103.56 uA at 0.1 mA and 110.87 uA at 5 mA (the figures of the full run, so the latch's initial condition on OP and ON still takes effect on the extraction), and trim_decide at tt (`signoff sim signoff/brace_rail.toml trim_decide --corner tt --samples 0`) makes no wrong decision, with a least margin of 26.34 mV at the strobe against 24.98 mV in the full run with three drawn blocks. ldo_bias and ldo_pass were simulated from their schematics in these runs. The trim and startup_vddl benches, and the other corners, were not run with the four leaves extracted.

## Regulator benches on the extracted ldo_core

- **The model bench lost its DAC unit probe.** With ldo_bias extracted the model bench read no DAC unit current at any corner ("garbled mark"), because it probed MNT by its schematic name, and the extraction carries MNT's eight fingers as devices of their own. The bench now finds every finger with drain and gate on NT in the netlist it is given and sums their currents. model_psrr then reads 1.34 to 2.38 dB at the five corners, worst at tt (`signoff sim signoff/brace_rail.toml model --samples 0`, extracted).
- **The flow inherited a job server.** In the same CI run sar_flow stopped in the stock flow's make with "No rule to make target 2_1_floorplan.sdc". The signoff target had started the regulator's and the blocks' runs through a sub-make with -j2, and GNU make 4.4 passes its job server on through MAKEFLAGS, so the flow's own make ran steps in parallel that it cannot. The flow script now drops MAKEFLAGS, MFLAGS and MAKELEVEL, and the signoff target runs the regulator in the background of one shell instead of a sub-make. `make -j2 sar-flow` then ends with 99.3 ns and 0.153 ns of setup and hold slack at the fast corner.
- **startup_vddl at ss_cold.** With trim_lshift extracted the case with VDDL absent at 5 mA stopped at 6.89 us on a time step too small at VIN. The same deck finished with KLU and with a 10 ns largest step (copies of the deck), and with trim_lshift as schematic it finishes as it is, with a peak of 1.200 V and 1.91 mV of error at the end (`signoff sim ... startup_vddl --corner ss_cold --samples 0`), so the deck is left unchanged.
- **CI time.** The clean-clone CI run at 34efed5 was stopped after 108 minutes in the planted faults, its regulator benches done. The regulator's sign-off had taken 5 cores beside the blocks' 3 and ran most of that time, against about 30 minutes with three leaves extracted. The trim bench alone took 55 runs of 4 to 6 minutes. The 45-minute aim is missed. What was done about it is in the two entries above on the trim runs and the comparator's offset bench, and a KLU solver took only 9% off a whole trim run at tt (283 against 310 s, the same figures to six digits), so it was not adopted. Drawing the pass device as multi-finger devices would cut ldo_pass's 253 devices in the extraction, which cost the most.
- **VOUT ripple with trim_lshift extracted.** The first full run with all nine leaves extracted (clean-clone CI at 34efed5) missed eq_ripple_run: 3.71 to 3.74 mV peak-to-peak at 5 mA over its three samples at tt (limit 2 mV), where the earlier run with three leaves extracted read 0.21 to 0.22 mV. Every period looked the same, a rise of about 1.7 mV some 25 ns after each rising TRIM_CLK edge and a dip of about 0.9 mV after each falling edge. We swapped one extracted leaf at a time for its schematic in a copy of the bench's deck (first sample, tt): trim_comp, level_up, ldo_inmux, ldo_pass, ldo_bias and ldo_core each left 3.6 to 4.2 mV, trim_lshift alone brought it to 0.24 mV, and every leaf but the divider and ldo_cout as schematics read 0.07 mV. The shifter is off in run mode, and the StrongARM's kickback onto SHP and SHN reaches N1 and NA only through the shifter's pair, so the drawn shifter passes it on more strongly than its schematic does. Its extraction has at most 0.12 fF from OUTP or OUTN to N1 or NA, but 6.8 fF from N1 to NB, whose trunk runs beside N1's, and 6.8 fF from NA to TRIMH. NB is a diode-connected bias line that also sets the shifter's tail and the fixed part of PB, so a kick that reaches NB through the shifter's idle tail would move both N1 and the OTA's bias. That path is our reading of the extraction and has not been confirmed by a run. A trunk order with NB away from N1 and from the outputs leaves no static trunk to keep N1 from NA, so the script needs another shield trunk first. The regulator benches take trim_lshift's schematic for now (pending row trim_lshift_extracted), and signoff/trim_lshift.toml still checks the drawn block alone.
- **Nine extracted leaves doubled the trim runs.** The search transient of the trim bench (50 us, tt) took 162 s with all nine leaves extracted and 73 s with ldo_pass, ldo_bias, ldo_inmux, trim_lshift, trim_comp and level_up as schematics, and a 30 us regulation transient 20 s against 10 s (ngspice on a copy of the bench's deck from the clean-clone CI run at 34efed5, same timepoints within 8%). The extracted leaves carry their fingers and resistor segments as separate devices, and each costs a model evaluation at every iteration. ldo_pass adds the most (7 s of the 10), then trim_lshift and ldo_inmux. The time-outs of the trim, startup, startup_exit, trim_input_shift and model benches were raised so that a slow corner cannot time out.
- **CI ran past two hours.** With the lock-out in ldo_inmux, CI did not finish within its two hours. A clean-clone run at 8db1e47 on this machine (with other runs beside it for its first minutes) spent its first 64 minutes on the 55 trim runs alone, 7.9 to 10.6 minutes each on seven cores, and had not reached the own rows' benches at 96 minutes. Three causes were found on copies of the trim bench's deck from that run at tt:
  1. The operating point of each regulation run had CODE at 00000. The co-simulated controller drives its pins only once a transient runs, so every regulation run began with VOUT at 1.2606 V, took the code at 0.21 us, and settled through the soft-start RC for 25 us before its window (1.19787 V at 25 to 30 us, still rising by 12 uV). The regulation runs now go in a second deck with the controller idle and the code on its pins (benches/lib/pins_idle.spice), whose operating point is the settled state: 1.2017485 V and 0.5983 mV at 1.62 V and 12 kOhm, against 1.201743 V and 0.5988 mV at 25 to 30 us in the old run, and a 10 us transient from it does not move VOUT. The untrimmed offset is read the same way at code 10000, and the search transient no longer runs on through the exit to 50 us (it ends at 10 us here, and at 8 us after the second round below). trim at ss_cold with the 10 us search gives the same code (01111), output errors within 8 uV and offsets within 0.4 uV of that CI run, in 5 minutes against 8.5 (`signoff sim ... trim --corner ss_cold --samples 0`). The trim exit, which the search run also read, is judged by the startup_exit bench.
  2. The lock-out's resistor strings. The extraction carries ldo_inmux's resistors as 66 segments, against 34 before the lock-out and 11 devices on the schematic, and a 30 us regulation transient took 37.8 s with the extracted ldo_inmux against 30.4 s with its schematic. The layout is left as it is.
  3. Order and cores. The benches started in the order of their first rows, so the 20-minute startup_exit runs came last. The own rows of the longest benches now come first, the regulator's sign-off takes every core, and the blocks' runs go beside it on two more. load_step steps at 5 us instead of 20 us, since its operating point is settled already.

  With these changes the clean-clone run at 02e0aea exited 0 in 124 minutes on this machine, with nothing beside it: the 55 trim runs took 7.0 minutes on average, load_step 20 minutes a corner, startup 16, startup_exit 21, and 13 minutes of planted faults after 109 minutes of benches. That is still too close to two hours, so two more changes followed. RESULT holds the code from DONE on, so the search transient ends at 8 us, and the run fails if DONE has not risen by 7.9 us; trim at ss_cold gives the same code and figures as with the 10 us search. load_step took a 5 ns largest step, four times that of the start-up benches, and with their 20 ns it reads its six figures at ff_hot within 0.33 mV of that run (22.67 against 22.35 mV undershoot, 14.88 against 14.92 mV overshoot) in 3.8 minutes beside two other runs, against 14.9 minutes in that run beside nine. The clean-clone run at 32a1ede with both changes exited 0 in 102 minutes with nothing beside it (85 minutes of benches, 15 of planted faults, every configuration SIGNOFF PASS). That is still far above the specification's 30-minute aim.
- **The comparator's offset bench ran at a 0.5 ns largest step.** trim_comp_offset asked for `tran 0.5n 32u`, so ngspice took at least 64,000 steps, and the ten samples at five corners took 22 minutes of the blocks' sign-off. With a 5 ns largest step it reads the same ten offsets at ss_hot (3 to 11 mV) in a fifth of the time.
- **Operating points that failed on the extraction.** With ldo_core's layout key set, the first full `signoff run signoff/brace_rail.toml` lost the load_step run at tt ("Transient op failed, timestep too small", after a singular matrix at an inner node of the Rz meander) and the startup_vddl run at ff_hot (timestep too small at 3.3 us, at node VIN). Both had converged on the schematic. Every regulator run now has `rshunt=1e12` in the configuration's ngspice options, which the trim decks already used for the floating plates of Cc and Cff. With it the same two runs converge (load_step at tt: 69.3 mV, startup_vddl at ff_hot: 1.2006 V and 2.68 mV, `signoff sim` on the extraction). 1e12 Ohm draws 1 pA at 1 V, far below every current that the rows read.
- **The trim exit made the start-up bench the slowest run.** On the extraction one start-up run with all eight transients took more than 20 minutes at ss_cold, of which the four exits from trim took 16, and it finished last in a 40 minute sign-off. The exit from trim is now its own bench (startup_exit, rows startup_exit_peak and startup_exit_settles), so it runs on its own core beside the VIN ramps.
- **Phase margin on the extraction.** The Miller compensation gave 45.2 degrees at ss_cold and 5 mA and 52.1 degrees at ff_hot and 0.1 mA with the extracted ldo_core and the worse of both loads, against 51.4 and 51.2 on the schematic. The cascode compensation gives at least 75.1 and 53.3 degrees at the five corners (full run), above the 50 degrees of the revised plan.

## Output noise

The noise bench (benches/noise.sp) runs `.noise` at VOUT with the current-sink load at 0.1 and 5 mA. The reference is the bench's ideal 0.4 V source behind its 10 kOhm, so the noise of VREF itself is left out, and the soft-start RC filters the resistor's share. ngspice writes every device's share with one summary point a sweep, and tools/measure.py adds up the shares of the divider's devices.

The poly resistors do make noise in the kit's models. At tt and 5 mA (full run, extracted ldo_core, ldo_divider and ldo_cout) the output reads 138.9 nV/rtHz at 100 kHz, of which the divider gives 90.0 nV/rtHz. By hand, the divider's 160 kOhm and 80 kOhm give 53.3 kOhm at FB, and 4kTR at 300 K is 29.7 nV/rtHz there, or 89.2 nV/rtHz at VOUT through 1/F = 3 inside the loop's bandwidth. The two agree within 1%, so the rppd devices carry their thermal noise into `.noise`. At ss_hot and ff_hot_wcs (105 C, wcs resistors) the divider's share rises to 107.4 and 107.2 nV/rtHz. At 1 kHz the output is 406 nV/rtHz at tt, and there the flicker noise of the OTA's input pair and mirror dominates. From 10 Hz to 1 MHz the output carries 141 uV rms at tt and up to 169 uV at ff_hot.

Since the divider sets most of the noise above 10 kHz, a lower-resistance divider would lower it at the cost of quiescent current (5 uA at 240 kOhm). The speed-up capacitor across the upper part brings the noise gain from 3 down to 1 above its corner, about 2 MHz with today's 0.5 pF, and a corner near 100 kHz would need about 10 pF, which moves a zero and a pole of the loop. Neither is done, and the figures are reported as measured.

## Ground current

- **The ground current at 5 mA depended on the operating point that ngspice found.** Two runs on nearly the same circuit read 129.5 and 152.8 uA at tt. benches/blocks/ground_trace.sp splits the current at 5 mA (tools/ngrun on the schematic): divider 5.0, tail 42.6, second stage 57.0, bias 21.6 and sense copy 3.2 uA, which add up to 129.5 uA, and the rest was 23.3 uA at tt and 55.9 uA at ff_hot, all in trim_comp. With TRIM_CLK parked low the StrongARM stays strobed, its inputs both sit at VIN because the shifter is off, and the operating point can land on the balanced, unstable state of the latch, where both sides conduct. A real comparator leaves that state within nanoseconds, and the resolved latch draws nothing. The iq bench now starts the latch resolved with an initial condition, and the same run at ff_hot then reads 131.6 uA at 5 mA instead of 186.9 uA. The quiescent current at 0.1 mA did not change (98.8 uA at tt), because its operating point had found the resolved state already. Parking the comparator in reset outside trim mode would remove the hazard in the circuit, but it needs a TRIMH input on trim_comp, which changes the cell's ports, and it is not done here.

## Crossings of the ranges

`make crossings` (tools/crossings) runs the regulator benches and the block benches once, outside CI, at crossings that the specification's ranges allow and the lock does not name. The regulator benches (stability, psrr, load_step both ways and line_step) run through tools/crossings.toml, which adds three corners to the regulator's configuration: ss_cold_1v98 (ss, -40 C, 1.98 V, wcs passives), ff_hot_1v62 (ff, 105 C, 1.62 V, bcs passives) and ss_bcs_cold_1v62 (ss devices with bcs passives at -40 C and 1.62 V). They simulate the extracted ldo_core, ldo_divider and ldo_cout with both base loads, with the worse printed, and no mismatch. The block benches run with `tools/ngrun` on the schematics at four crossings (the first two above, ff_wcs_hot: ff devices with wcs passives at 105 C and 1.8 V, and ss_bcs_cold: ss devices with bcs passives at -40 C and 1.8 V). The figures below come from one run of `make crossings` on the circuit of commit ba0d544.

| Figure | ss_cold_1v98 | ff_hot_1v62 | ss_bcs_cold_1v62 | Limit |
|---|---|---|---|---|
| loop gain at 5 mA | 93.8 dB | 87.1 dB | 92.5 dB | at least 60 dB |
| phase margin, 5 / 0.1 mA | 79.0 / 60.3 deg | 74.7 / 56.4 deg | 75.3 / 57.2 deg | at least 45 deg |
| PSRR at 5 mA, 10 kHz / 100 kHz / 1 MHz | 56.0 / 38.3 / 28.3 dB | 53.4 / 34.8 / 23.4 dB | 55.6 / 37.3 / 25.1 dB | 46 / 26 / 12 dB |
| lowest PSRR, 5 / 0.1 mA | 14.5 / 25.8 dB | 12.0 / 23.1 dB | 13.1 / 24.8 dB | at least 0 dB |
| line step | 6.9 mV | 11.0 mV | 8.7 mV | at most 50 mV |
| load step undershoot, release overshoot | 5.7, 6.3 mV | 12.1, 12.0 mV | 6.9, 6.4 mV | at most 100 mV |
| release peak | 1.204 V | 1.209 V | 1.205 V | at most 1.30 V |

Every row that these four benches print holds at the three crossings. The trim, start-up, iq and model benches were not run there.

| Block bench | Figure | ss_cold_1v98 | ff_hot_1v62 | ff_wcs_hot | ss_bcs_cold |
|---|---|---|---|---|---|
| comp_decide | correct decisions at +/-1 mV, of 10 | 10 | 10 | 10 | 10 |
| comp_decide | decision delay to DOUT | 6.2 ns | 7.2 ns | 6.0 ns | 8.0 ns |
| comp_decide | EQ pulse width | 124.0 ns | 95.8 ns | 132.6 ns | 90.6 ns |
| lshift_dc | gain at 1 mV, tail drain-source voltage | 7.72, 169 mV | 4.36, 184 mV | 5.25, 186 mV | 6.48, 166 mV |
| loop_run (resistor load) | phase margin, 5 / 0.1 mA | 81.0 / 63.2 deg | 77.0 / 58.8 deg | 79.7 / 58.3 deg | 76.8 / 60.7 deg |
| loop_run (resistor load) | undershoot | 5.9 mV | 12.3 mV | 8.7 mV | 7.6 mV |

The other block benches (divider_op, inmux_modes, levelup_switch, levelup_ramp, lshift_settle) ran too, and none of them stopped working. After the undervoltage lock-out was added to ldo_inmux, its own bench (benches/ldo_inmux_offset.sp, `tools/ngrun` on the schematic) ran at the four crossings: the lock-out lets go at 0.96 to 1.42 V (highest at ss_bcs_cold), and the offset stays at most 11.3 uV (ff_wcs_hot). The earlier record of the crossings said that every locked row held at every crossing, but at the passives crossing only block benches had run, with a resistor load and no PSRR. That sentence was wrong for what had been run, and it is replaced by the tables above.

One bench failure was found in the first crossings run, before the cascode compensation. lshift_dc and lshift_settle chose the shifter's input common mode from the supply, as a stand-in for the corner, so at ss_cold_1v98 they fed 0.7 V where NA sits near 0.9 V at -40 C, and the tail read 35 mV with a gain of 3.8. The common mode now follows the temperature that ngrun passes (temp_c). A second run of `make crossings` read its own summary file as an input, and the script now writes the summary after the runs are read.
