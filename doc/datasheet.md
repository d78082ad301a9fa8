# brace-rail datasheet

brace-rail is a 1.2 V, 5 mA low-dropout regulator hard macro for IHP SG13G2. It needs no off-chip capacitor, and it is meant to supply a PLL and CDR from the 1.8 V rail that they share with SerDes logic. Its main figure is supply rejection. The input offset of its error amplifier is trimmed once at the tester by a 5-bit current DAC that balances the first-stage mirror, under the control of a successive-approximation controller (trim_sar) on the 1.2 V logic rail.

Every figure on this page says which view it comes from and which run made it. "Extracted" means all nine leaves drawn and extracted (C only) inside the whole regulator, in ngspice 45. "Full run" is `signoff run signoff/brace_rail.toml` in the clean-clone CI run at commit 34efed5, at the five corners of the lock, with ten fixed-seed mismatch samples at each corner on the trim rows. That run had trim_lshift extracted too, and it missed the ripple row with it, so the regulator benches now take trim_lshift's schematic, and the ripple figure comes from a `signoff sim` run after that change. The noise and model tables come from an earlier full run with three leaves extracted, and they say so. The undervoltage lock-out in ldo_inmux came after the full run, and the rows that it moves name the clean-clone CI run at commit 02e0aea, which ran the same configuration on the circuit with the lock-out. Each small-signal and transient figure is the worse of a resistor load and a current-sink load of the same current, and the current sink is how the PLL and CDR load the regulator.

## Pins

The macro:

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | input supply |
| VSS | ground | | ground |
| VOUT | output | 1.200 V | regulated output, 0.1 to 5 mA |
| VREF | input | 0.400 V | reference, from a source of up to 10 kOhm |
| IBIAS | bias | | 10 uA bias current, which the bench sinks from this pin |
| VDDL | supply | 1.08 to 1.32 V | logic rail for the trim level shifters and the comparator output |
| TRIM_CLK | input | VDDL | 1 MHz trim clock, also taken by trim_sar |
| TRIM | input | VDDL | trim mode, from trim_sar |
| CODE[4:0] | input | VDDL | DAC code, from trim_sar |
| DOUT | output | VDDL | comparator decision, to trim_sar COMP |

The controller trim_sar, on VDDL:

| Pin | Direction | Function |
|---|---|---|
| CLK | input | TRIM_CLK |
| RST_N | input | asynchronous reset, active low |
| START | input | a rise seen at a CLK rising edge while idle starts a search |
| COMP | input | DOUT of the macro, 1 keeps the trial bit |
| PCODE[4:0] | input | production code, driven by the tester or by fuses |
| TRIM | output | high during a search |
| DONE | output | high from the end of a search until the next START or reset |
| CODE[4:0] | output | trial code during a search, PCODE otherwise |
| RESULT[4:0] | output | code found by the last search, held until the next START or reset |

## Modes

In run mode (TRIM low) the regulator holds VOUT at three times the voltage on INP, which follows VREF through a soft-start RC. The DAC takes its code from PCODE through trim_sar. Without VDDL the level shifter rests in run mode and the DAC sinks are off, so the regulator still starts and regulates, untrimmed.

While VIN is below the undervoltage lock-out's threshold the soft-start capacitor is held empty, so VOUT rises through the soft start whenever VIN returns, whatever the length of the outage. The lock-out lets go at 0.96 V (ff_hot_wcs) to 1.35 V (ss_cold) of VIN and has no hysteresis (extracted ldo_inmux alone, `signoff run signoff/ldo_inmux.toml`). Below it VOUT is not regulated.

In trim mode (TRIM high) the pass gate is parked at VIN, so VOUT falls and the load must tolerate that. Both amplifier inputs sit on VREF, and the first stage works open loop as the preamplifier of the comparator.

## Trim at the tester

The trim is run once, at the temperature of use, with the load at 0.1 mA or less.

1. Apply VIN, VDDL, VREF and IBIAS. Hold RST_N low for at least one TRIM_CLK period, then release it. Drive PCODE[4:0] to 10000.
2. Run TRIM_CLK at 1 MHz with a 50% duty cycle. Change START, PCODE and RST_N at most 100 ns after a falling clock edge, which is how the controller's flow constrains them.
3. Raise START. The next rising edge takes it and TRIM rises, one set-up cycle follows, and five decision cycles set the code MSB first. DONE rises on the sixth rising edge after the one that took START, so 7.5 us after the start of a trim bench run whose START rises at 1.2 us (trim, full run).
4. When DONE is high, read RESULT[4:0] after the next falling edge and drive it on PCODE[4:0]. Lower START. TRIM_CLK may then stop.
5. Leaving trim mode restarts the regulator through its soft start. VOUT rises to 1.200 V without overshoot (peak 1.198 V) and is within 3.1 mV of it at the end of the 56 us run (startup_exit, CI run at 02e0aea).

A second search needs START to fall and rise again. Holding START high past DONE starts nothing.

## Electrical characteristics

Corners: tt (typical, 1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, worst-case passives), ss_hot (ss, 1.62 V, 105 C, worst-case passives), ff_hot (ff, 1.98 V, 105 C, best-case passives) and ff_hot_wcs (ff, 1.98 V, 105 C, worst-case passives). Offsets are input-referred, and each is marked before trim (code 10000 on PCODE) or after trim (RESULT on PCODE). Every figure is extracted and from the full run unless the last column says otherwise.

| Parameter | Condition | tt | ss_cold | ss_hot | ff_hot | ff_hot_wcs | Limit | Run |
|---|---|---|---|---|---|---|---|---|
| output error, after trim | 0.1 and 5 mA, 1.62 and 1.98 V, 10 samples | 2.02 mV | 1.65 mV | 2.41 mV | 2.43 mV | 2.41 mV | at most 10 mV | trim |
| input offset, after trim | 10 samples | 0.64 mV | 0.55 mV | 0.77 mV | 0.78 mV | 0.78 mV | at most 1.5 mV | trim |
| input offset, before trim, sigma | 10 samples | 1.21 mV | 1.15 mV | 1.24 mV | 1.25 mV | 1.25 mV | reported | trim |
| DC loop gain | 5 mA | 93.6 dB | 96.6 dB | 87.8 dB | 89.9 dB | 89.9 dB | at least 60 dB | stability |
| phase margin at FB | 5 mA | 72.8 deg | 71.8 deg | 72.2 deg | 69.7 deg | 71.9 deg | at least 45 deg | stability |
| phase margin at FB | 0.1 mA | 54.7 deg | 54.3 deg | 54.7 deg | 50.4 deg | 54.5 deg | at least 45 deg | stability |
| gain margin at FB | 5 mA | 16.1 dB | 13.7 dB | 14.0 dB | 17.6 dB | 14.2 dB | reported, aim 10 dB | stability |
| gain margin at FB | 0.1 mA | 14.1 dB | 11.7 dB | 12.0 dB | 15.6 dB | 12.1 dB | reported, aim 10 dB | stability |
| phase margin at the gate | 5 mA | 57.7 deg | 56.6 deg | 56.5 deg | 59.2 deg | 54.8 deg | at least 45 deg | stability_gate |
| phase margin at the gate | 0.1 mA | 65.7 deg | 57.3 deg | 59.5 deg | 70.0 deg | 58.7 deg | at least 45 deg | stability_gate |
| output impedance over the output capacitor's, 1 to 300 MHz | 5 mA | 2.04 dB | 2.03 dB | 1.99 dB | 1.99 dB | 2.15 dB | at most 3 dB | zout |
| output impedance over the output capacitor's, 1 to 300 MHz | 0.1 mA | 1.04 dB | 1.18 dB | 1.05 dB | 0.89 dB | 1.09 dB | at most 3 dB | zout |
| PSRR | 5 mA, 10 kHz | 57.2 dB | 56.1 dB | 52.4 dB | 57.4 dB | 55.7 dB | at least 46 dB | psrr |
| PSRR | 5 mA, 100 kHz | 39.2 dB | 38.5 dB | 34.2 dB | 39.2 dB | 37.9 dB | at least 26 dB (30 dB stretch) | psrr |
| PSRR | 5 mA, 1 MHz | 25.1 dB | 27.5 dB | 26.0 dB | 23.5 dB | 27.3 dB | at least 12 dB | psrr |
| PSRR, lowest from 10 Hz to 100 MHz | 5 mA | 21.6 dB | 21.0 dB | 19.6 dB | 21.2 dB | 22.3 dB | at least 0 dB | psrr |
| PSRR, lowest from 10 Hz to 100 MHz | 0.1 mA | 23.8 dB | 24.9 dB | 25.4 dB | 21.6 dB | 26.0 dB | at least 0 dB | psrr |
| VOUT excursion, VIN step of 100 mV in 10 ns and back | 0.1 and 5 mA | 5.2 mV | 5.0 mV | 6.5 mV | 6.1 mV | 4.7 mV | at most 50 mV | line_step |
| load step undershoot, either window | 0.5 to 5 mA, 1 us edges | 15.1 mV | 10.1 mV | 17.4 mV | 22.3 mV | 16.2 mV | at most 100 mV | load_step |
| load release overshoot | 5 to 0.5 mA, 1 us edges | 10.9 mV | 8.2 mV | 15.8 mV | 14.9 mV | 14.0 mV | at most 100 mV | load_step |
| load release peak | 5 to 0.5 mA | 1.209 V | 1.206 V | 1.213 V | 1.212 V | 1.211 V | at most 1.30 V | load_step |
| load step from 0.1 mA, undershoot | 0.1 to 5 mA and back | 26.1 mV | 17.4 mV | 30.8 mV | 39.0 mV | 28.6 mV | reported | load_step |
| load step from 0.1 mA, overshoot | 0.1 to 5 mA and back | 21.4 mV | 15.5 mV | 28.8 mV | 29.8 mV | 26.2 mV | reported | load_step |
| start-up peak | 10 us VIN ramp, every node empty | 1.198 V | 1.198 V | 1.197 V | 1.197 V | 1.197 V | at most 1.30 V | startup, CI run at 02e0aea |
| start-up peak, return of VIN | 15 us at 0 V, then the 10 us ramp | 1.198 V | 1.198 V | 1.197 V | 1.197 V | 1.197 V | at most 1.30 V | startup, CI run at 02e0aea |
| VOUT error at the end of the start-up runs | 50 us after the ramp, 34 us after the return | 3.2 mV | 3.8 mV | 5.3 mV | 3.2 mV | 4.5 mV | at most 10 mV | startup, CI run at 02e0aea |
| exit from trim, peak | 0.1 and 5 mA | 1.198 V | 1.198 V | 1.197 V | 1.197 V | 1.197 V | at most 1.30 V | startup_exit, CI run at 02e0aea |
| quiescent current | 0.1 mA, run mode | 103.5 uA | | | | | at most 120 uA at tt | iq, CI run at 02e0aea |
| ground current | 5 mA, run mode | 133.5 uA | | | | | reported | iq, CI run at 02e0aea |
| VOUT ripple, TRIM_CLK running | 5 mA, 3 samples | 0.24 mV | | | | | at most 2 mV | eq_ripple, `signoff sim` at tt with trim_lshift as schematic |

The ground current at 5 mA is 29.9 uA above the quiescent current at tt, and most of it is the sense copy's own 28 uA, which flows to ground through the bias block. Only about 1/150 of it reaches the bias line PB, so the amplifier's tail grows by about 3% from 0.1 to 5 mA.

## Output noise

The noise bench runs `.noise` at VOUT on the current-sink load, with the bench's reference ideal behind its 10 kOhm, so the noise of the reference itself is not included. The divider sets most of the noise above 10 kHz, and the flicker noise of the amplifier's input pair and mirror most of it below. The figures below come from the earlier full run with ldo_core, ldo_divider and ldo_cout extracted and the other leaves as schematics.

| Parameter | Condition | tt | ss_cold | ss_hot | ff_hot | ff_hot_wcs | Run |
|---|---|---|---|---|---|---|---|
| noise density | 5 mA, 1 kHz / 100 kHz / 1 MHz | 406 / 139 / 126 nV/rtHz | 361 / 119 / 100 nV/rtHz | 492 / 164 / 138 nV/rtHz | 450 / 164 / 158 nV/rtHz | 472 / 158 / 134 nV/rtHz | noise, earlier full run |
| noise density | 0.1 mA, 1 kHz / 100 kHz / 1 MHz | 406 / 140 / 135 nV/rtHz | 361 / 119 / 104 nV/rtHz | 493 / 165 / 148 nV/rtHz | 450 / 165 / 175 nV/rtHz | 473 / 159 / 143 nV/rtHz | noise, earlier full run |
| integrated noise | 5 mA, 10 Hz to 100 kHz / to 1 MHz | 69 / 141 uV | 60 / 118 uV | 80 / 163 uV | 79 / 169 uV | 78 / 157 uV | noise, earlier full run |
| integrated noise | 0.1 mA, 10 Hz to 100 kHz / to 1 MHz | 70 / 146 uV | 60 / 119 uV | 81 / 168 uV | 79 / 177 uV | 78 / 162 uV | noise, earlier full run |
| divider's share of the density | 5 mA, 100 kHz | 90 nV/rtHz | 83 nV/rtHz | 107 nV/rtHz | 97 nV/rtHz | 107 nV/rtHz | noise, earlier full run |

![Output noise density at the five corners, extracted](img/noise.png)

## Trim DAC and residual

| Parameter | tt | ss_cold | ss_hot | ff_hot | ff_hot_wcs | View, run |
|---|---|---|---|---|---|---|
| code step in run mode, 5 mA | 1.34 mV | 1.12 mV | 1.62 mV | 1.60 mV | 1.60 mV | extracted, model bench, full run |
| code step in trim mode, over the step in run mode | 0.981 | 0.981 | 0.981 | 0.980 | 0.980 | extracted, model bench, full run |
| shift of the trial levels by the extra unit | 0.540 step | 0.547 step | 0.559 step | 0.542 step | 0.542 step | extracted, model bench, full run |
| temperature drift of the step | +2530 ppm/K | +2750 ppm/K | +2290 ppm/K | +2260 ppm/K | +2260 ppm/K | extracted, model bench, full run |
| DAC unit current | 178 nA | 172 nA | 173 nA | 182 nA | 182 nA | extracted, model bench, full run |
| worst offset after trim over one step, planted | | | 0.90 mV (0.566 step) | 0.86 mV (0.549 step) | 0.86 mV (0.549 step) | extracted, trim_step_sweep, full run (ff_hot) and `signoff sim` at ss_hot and ff_hot_wcs |

The search rounds, so an offset is left with at most about half a step, which is 0.81 mV at 105 C. The records below were made on the real-number model with trim_sar, with the model's parameters from the model bench at each corner (`make records` at commit ba0d544, on the extracted blocks).

| Record | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest offset after trim, planted offsets from -20 to +20 mV in 0.05 mV steps | 1.10 mV | 2.62 mV | 1.25 mV |
| planted offsets whose residual stays within 1.5 mV | the whole span | +/-18.9 mV | the whole span |
| yield within 1.5 mV, 1000 offsets drawn with the 1.10 mV sigma | 1000 of 1000, worst 0.76 mV | | |

With the cascode compensation the step in trim mode is within 2% of the step in run mode, so the search lands on the nearest code over the whole span at tt and ff_hot. At -40 C the step is 1.12 mV, and the DAC spans only about +/-17.5 mV, so planted offsets beyond about +/-19 mV are left outside its reach. That is more than fifteen sigma of the mismatch run.

![Offset after trim over the planted offset at the three corners, model](img/trim_residual.png)

![Offset before and after trim over 1000 draws at tt, model](img/trim_histogram.png)

## Real-number model

rtl/brace_rail_model.sv carries the input offset and the trim DAC, the DC loop gain, the supply rejection as the poles and zeros of the loop gain and of the supply gain with the loop open, and the output impedance for the load step. The model bench makes its parameters at each corner from the regulator with the loop opened at the amplifier input and from ldo_core in DC, and compares its PSRR with the transistors at 100 kHz and 5 mA. The figures below come from the earlier full run with ldo_core, ldo_divider and ldo_cout extracted and the other leaves as schematics. In the latest model bench runs (`signoff sim signoff/brace_rail.toml model --samples 0` at the five corners) model_psrr reads 1.34 to 2.38 dB, worst at tt.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_wcs | Limit | Run |
|---|---|---|---|---|---|---|---|
| model PSRR at 100 kHz, 5 mA | 35.2 dB | 34.9 dB | 31.3 dB | 34.9 dB | 34.3 dB | at least 26 dB | model bench, earlier full run |
| transistor PSRR at 100 kHz, 5 mA, same run | 36.8 dB | 36.2 dB | 32.1 dB | 36.6 dB | 35.8 dB | | model bench, earlier full run, extracted |
| model against transistors at 100 kHz | 1.64 dB | 1.31 dB | 0.81 dB | 1.74 dB | 1.55 dB | at most 3 dB | model bench, earlier full run |
| model PSRR at 1 MHz against transistors | 26.7 / 26.4 dB | 28.3 / 28.8 dB | 27.1 / 27.3 dB | 25.5 / 24.4 dB | 29.4 / 29.1 dB | model at least 12 dB | model bench, earlier full run |
| model DC loop gain, current-sink load | 114.0 dB | 109.5 dB | 101.2 dB | 114.3 dB | 114.3 dB | | model bench, earlier full run |
| model load step, small-signal | 3.4 mV | 2.5 mV | 4.6 mV | 4.9 mV | 4.0 mV | | model bench, earlier full run |

The loop gain, the supply gain and the output impedance are fitted with fixed sets of poles, zeros and pairs that follow the cascode compensation: a slow pole pair near 2 kHz for N1 with Cc and the pass stage with Cm, and a pair near 30 to 40 MHz for the local loop through Cm and the cascode, which shows in all three. The design notes list each factor. The model's load step has no slew limit and is taken at 5 mA, so it reads about half the transistor figure. The DC loop gain of the model is taken with the current-sink load, which gives no conductance at the output, and it is higher than the loop gain in the table above, which is the worse of both loads.

## Controller

| Figure | Value | Limit | Run |
|---|---|---|---|
| sar_bench failures, checks | 0 of 1031 | 0 failures, at least 32 checks | sar_bench (Icarus, against the model), full run |
| unknown outputs after reset, outputs checked | 0 of 12 | 0, at least 7 | sar_reset (Icarus), full run |
| routed DRC and antenna violations | 0 and 0 | 0 | sar_flow (OpenROAD flow, ihp-sg13g2), full run |
| setup / hold slack, slow corner, 5% derate | 98.4 / 0.372 ns | at least 0 | sar_flow, full run |
| setup / hold slack, fast corner, 5% derate | 99.3 / 0.153 ns | at least 0 | sar_flow, full run |

## Area

Every leaf is drawn. The sizes are the bounding boxes of the layouts that the clean-clone CI run at commit 34efed5 drew and checked, and ldo_inmux's, with the undervoltage lock-out, that of the clean-clone CI run at commit 02e0aea. The macro is not assembled yet, so no total outline is given.

| Block | Size | Area |
|---|---|---|
| ldo_bias | 65 x 54 um | 3,482 um2 |
| ldo_core | 457 x 339 um | 154,817 um2 |
| ldo_pass | 234 x 141 um | 32,880 um2 |
| ldo_inmux | 111 x 173 um | 19,208 um2 |
| ldo_divider | 72 x 221 um | 15,964 um2 |
| ldo_cout | 460 x 269 um | 123,621 um2 |
| trim_lshift | 64 x 94 um | 5,996 um2 |
| trim_comp | 75 x 198 um | 14,832 um2 |
| level_up | 37 x 30 um | 1,091 um2 |
| sum of the leaves | | 371,891 um2 |

The macro holds 164,475 um2 of cap_cmim: ldo_cout 116,487, Cc in ldo_core 38,416, Cm in ldo_pass 9,248 and the divider's speed-up capacitor 324. The kit recommends at most 174,800 um2 of MIM on a chip (rule MIM.gR), so about 10,000 um2 remain for the rest of the chip, such as a PLL loop filter. The VC bypass, the soft-start capacitor, the gate damper's capacitor and the small capacitors of the comparator and the level shifter are MOS capacitors.

![The nine leaves side by side](img/leaves_layout.png)

## Curves

The curves come from the full run with the current-sink load, and the trim curves above come from the records on the model.

![Supply rejection at 5 mA at the five corners, extracted](img/psrr.png)

![Loop gain at FB by Tian's method, 5 and 0.1 mA, extracted](img/loop_gain.png)

![VOUT during the 0.5 to 5 mA load step and the release, extracted](img/load_step.png)

![VOUT for the VIN ramp and for the exit from trim, extracted](img/startup.png)
