# brace-rail datasheet

brace-rail is a 1.2 V, 5 mA low-dropout regulator hard macro for IHP SG13G2. It needs no off-chip capacitor, and it is meant to supply a PLL and CDR from the 1.8 V rail that they share with SerDes logic. Its main figure is supply rejection. The input offset of its error amplifier is trimmed once at the tester by a 5-bit current DAC that balances the first-stage mirror, under the control of a successive-approximation controller (trim_sar) on the 1.2 V logic rail.

Every figure on this page says which view it comes from and which run made it. "Extracted" means the drawn ldo_core as extracted (C only) inside the whole regulator, with the other blocks as xschem schematics with estimated wire loads, in ngspice 45. "Full run" is the clean-clone CI run of `signoff run signoff/brace_rail.toml` at commit c9a2d66, with ten fixed-seed mismatch samples at each corner on the trim rows. Each small-signal and transient figure is the worse of a resistor load and a current-sink load of the same current, and the current sink is how the PLL and CDR load the regulator.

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

In trim mode (TRIM high) the pass gate is parked at VIN, so VOUT falls and the load must tolerate that. Both amplifier inputs sit on VREF, and the first stage works open loop as the preamplifier of the comparator.

## Trim at the tester

The trim is run once, at the temperature of use, with the load at 0.1 mA or less.

1. Apply VIN, VDDL, VREF and IBIAS. Hold RST_N low for at least one TRIM_CLK period, then release it. Drive PCODE[4:0] to 10000.
2. Run TRIM_CLK at 1 MHz with a 50% duty cycle. Change START, PCODE and RST_N at most 100 ns after a falling clock edge, which is how the controller's flow constrains them.
3. Raise START. The next rising edge takes it and TRIM rises, one set-up cycle follows, and five decision cycles set the code MSB first. DONE rises on the sixth rising edge after the one that took START, so 7.5 us after the start of a trim bench run whose START rises at 1.2 us (trim, full run).
4. When DONE is high, read RESULT[4:0] after the next falling edge and drive it on PCODE[4:0]. Lower START. TRIM_CLK may then stop.
5. Leaving trim mode restarts the regulator through its soft start. VOUT rises to 1.200 V without overshoot (peak 1.198 V) and is within 2.7 mV of it at the end of the 56 us run (startup_exit, full run).

A second search needs START to fall and rise again. Holding START high past DONE starts nothing.

## Electrical characteristics

Corners: tt (typical, 1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, worst-case passives) and ff_hot (ff, 1.98 V, 105 C, best-case passives). Offsets are input-referred, and each is marked before trim (code 10000 on PCODE) or after trim (RESULT on PCODE).

| Parameter | Condition | tt | ss_cold | ff_hot | Limit | View, run |
|---|---|---|---|---|---|---|
| output error, after trim | 0.1 and 5 mA, 1.62 and 1.98 V, 10 samples | 2.48 mV | 2.05 mV | 2.94 mV | at most 10 mV | extracted, trim, full run |
| input offset, after trim | 10 samples | 0.85 mV | 0.71 mV | 1.00 mV | at most 1.5 mV | extracted, trim, full run |
| input offset, before trim, sigma | 10 samples | 0.81 mV | 0.77 mV | 0.84 mV | reported | extracted, trim, full run |
| input offset, before trim, sigma | 30 samples, ldo_core alone in DC | 1.13 mV | | | reported | schematic, core_trim, `make records` |
| input offset, after trim, ldo_core alone | 10 samples a corner | 0.81 mV worst of all corners | | | at most 1.5 mV | extracted, core_trim, `signoff run signoff/ldo_core.toml` in the full run |
| DC loop gain | 5 mA | 74.4 dB | 74.1 dB | 72.8 dB | at least 60 dB | extracted, stability, full run |
| phase margin | 5 mA | 49.8 deg | 45.2 deg | 54.4 deg | at least 45 deg | extracted, stability, full run |
| phase margin | 0.1 mA | 58.4 deg | 62.1 deg | 52.1 deg | at least 45 deg | extracted, stability, full run |
| loop crossover | 5 mA / 0.1 mA | 6.1 / 1.3 MHz | 7.2 / 1.7 MHz | 4.9 / 1.1 MHz | | extracted, stability, full run |
| PSRR | 5 mA, 10 kHz | 59.3 dB | 57.8 dB | 58.4 dB | at least 46 dB | extracted, psrr, full run |
| PSRR | 5 mA, 100 kHz | 39.4 dB | 39.6 dB | 38.4 dB | at least 26 dB | extracted, psrr, full run |
| PSRR | 5 mA, 1 MHz | 13.9 dB | 16.2 dB | 12.1 dB | at least 12 dB | extracted, psrr, full run |
| PSRR, lowest from 10 Hz to 100 MHz | 5 mA | -4.6 dB | -5.1 dB | -4.1 dB | at least 0 dB, missed | extracted, psrr, full run |
| PSRR | 0.1 mA, 10 kHz / 100 kHz / 1 MHz | 60.3 / 45.2 / 10.4 dB | 60.1 / 44.6 / 12.3 dB | 59.1 / 42.9 / 8.7 dB | reported | extracted, psrr, full run |
| PSRR, lowest from 10 Hz to 100 MHz | 0.1 mA | 6.2 dB | 5.3 dB | 6.7 dB | at least 0 dB | extracted, psrr, full run |
| load step undershoot | 0.5 to 5 mA, 1 us edges | 69.3 mV | 56.8 mV | 88.8 mV | at most 100 mV | extracted, load_step, full run |
| start-up peak | 10 us VIN ramp | 1.198 V | 1.198 V | 1.198 V | at most 1.30 V | extracted, startup, full run |
| start-up peak, VDDL 20 us late or absent | 0.1 and 5 mA | 1.200 V | 1.200 V | 1.201 V | at most 1.30 V | extracted, startup_vddl, full run |
| quiescent current | 0.1 mA, run mode | 98.8 uA | 96.6 uA | 100.5 uA | at most 120 uA at tt | extracted, iq, full run (tt) and `signoff sim ... iq` at b2f5465 |
| ground current | 5 mA, run mode | 129.5 uA | 127.1 uA | 131.6 uA | reported | extracted, iq, `signoff sim ... iq` at b2f5465 |
| VOUT ripple, TRIM_CLK running | 5 mA, 3 samples | 0.23 mV | | | at most 2 mV | extracted, eq_ripple, full run |

The ground current at 5 mA is the quiescent current plus the load-proportional part of the amplifier bias: 10.7 uA more in the tail, 14.6 uA more in the second stage, 2.3 uA more in the bias lines and 3.1 uA in the sense copy of the pass device (ground_trace at tt, schematic). The iq bench of the full run read 152.8 uA at tt, because its operating point had left the comparator at its balanced, unstable state. The bench now starts the comparator latch resolved, as the design notes explain.

The supply rejection turns into a gain of up to 5 dB near 10 MHz at 5 mA, where the closed loop peaks near its crossover. This misses the project's own row that ripple is never amplified, and the three attempts to lift it are recorded in the design notes.

## Trim DAC and residual

| Parameter | tt | ss_cold | ff_hot | View, run |
|---|---|---|---|---|
| code step in run mode, 5 mA | 1.43 mV | 1.22 mV | 1.71 mV | extracted, model bench, full run |
| code step in trim mode, over the step in run mode | 0.914 | 0.905 | 0.920 | extracted, model bench, full run |
| shift of the trial levels by the extra unit | 0.530 step | 0.542 step | 0.527 step | extracted, model bench, full run |
| temperature drift of the step | +2530 ppm/K | +2750 ppm/K | +2260 ppm/K | extracted, model bench, full run |
| DAC unit current | 232 nA | 227 nA | 236 nA | extracted, model bench, full run |
| worst offset after trim over one step, planted | | | 0.89 mV (0.567 step) | extracted, trim_step_sweep, full run |

The search rounds, so an offset is left with at most about half a step, which is 0.85 mV at 105 C. The records below were made on the real-number model with trim_sar, with the model's parameters from the model bench at each corner (`make records` at commit 4ec7289, on the extracted ldo_core).

| Record | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest offset after trim, planted offsets from -20 to +20 mV in 0.05 mV steps | 2.60 mV | 2.38 mV | 2.53 mV |
| planted offsets whose residual stays within 1.5 mV | +/-9.1 mV | +/-8.8 mV | +/-7.8 mV |
| yield within 1.5 mV, 1000 offsets drawn with the 1.13 mV sigma | 1000 of 1000, worst 0.95 mV | | |

The residual grows toward the ends of the span because the step in trim mode is about 9% smaller than in run mode at 5 mA. With the pass gate parked the amplifier tail carries no load share, so each code moves the balance less during the search than it moves the offset when the regulator runs at 5 mA. Up to about +/-8 mV of untrimmed offset, which is seven sigma of the mismatch run, the trimmed offset stays inside the 1.5 mV limit at every corner.

![Offset after trim over the planted offset at the three corners, model](img/trim_residual.png)

![Offset before and after trim over 1000 draws at tt, model](img/trim_histogram.png)

## Real-number model

rtl/brace_rail_model.sv carries the input offset and the trim DAC, the DC loop gain, the supply rejection as the poles and zeros of the loop gain and of the supply gain with the loop open, and the output impedance for the load step. The model bench makes its parameters at each corner from the regulator with the loop opened at the amplifier input and from ldo_core in DC, and compares its PSRR with the transistors at 100 kHz and 5 mA.

| Figure | tt | ss_cold | ff_hot | Limit | Run |
|---|---|---|---|---|---|
| model PSRR at 100 kHz, 5 mA | 38.9 dB | 38.5 dB | 37.9 dB | at least 26 dB | model bench, full run |
| transistor PSRR at 100 kHz, 5 mA, same run | 39.4 dB | 39.6 dB | 38.4 dB | | model bench, full run, extracted |
| model against transistors at 100 kHz | 0.56 dB | 1.12 dB | 0.50 dB | at most 3 dB | model bench, full run |
| model PSRR at 1 MHz against transistors | 15.6 / 13.9 dB | 18.0 / 16.2 dB | 13.6 / 12.1 dB | | model bench, full run |
| first PSRR pole | 1.09 kHz | 0.99 kHz | 1.51 kHz | | model bench, full run |
| model DC loop gain, current-sink load | 96.7 dB | 91.1 dB | 98.0 dB | | model bench, full run |
| model load step, small-signal | 37.6 mV | 32.7 mV | 45.4 mV | | model bench, full run |

The model's load step has no slew limit, so it reads about half the transistor figure. The DC loop gain of the model is taken with the current-sink load, which gives no conductance at the output, and it is higher than the loop gain in the table above, which is the worse of both loads.

## Controller

| Figure | Value | Limit | Run |
|---|---|---|---|
| sar_bench failures, checks | 0 of 1031 | 0 failures, at least 32 checks | sar_bench (Icarus, against the model), full run |
| unknown outputs after reset, outputs checked | 0 of 12 | 0, at least 7 | sar_reset (Icarus), full run |
| routed DRC and antenna violations | 0 and 0 | 0 | sar_flow (OpenROAD flow, ihp-sg13g2), full run |
| setup / hold slack, slow corner, 5% derate | 98.4 / 0.372 ns | at least 0 | sar_flow, full run |
| setup / hold slack, fast corner, 5% derate | 99.3 / 0.153 ns | at least 0 | sar_flow, full run |

## Area

ldo_core is 263 x 356 um (93,729 um2), from the LVS check of `signoff run signoff/ldo_core.toml`. The other blocks are not drawn. Their device area is 158,400 um2, of which 149,900 um2 is cap_cmim (the 200 pF output capacitor alone is 133,100 um2). With cap_cmim packed at 1.15 times its area and the other devices at 2.2 times, which is the ratio of drawn area to device area in ldo_core, the rest of the macro is an estimated 191,000 um2, so the whole macro is an estimated 0.28 mm2. The total cap_cmim area of the macro is 189,700 um2, of which ldo_core holds 39,800 um2 (Cc and Cff). The device areas were summed from the netlists of this commit.

![ldo_core layout](img/ldo_core_layout.png)

## Curves

The curves come from the full run with the current-sink load, and the trim curves above come from the records on the model.

![Supply rejection at 5 mA at the three corners, extracted](img/psrr.png)

![Loop gain at FB by Tian's method, 5 and 0.1 mA, extracted](img/loop_gain.png)

![VOUT during the 0.5 to 5 mA load step, extracted](img/load_step.png)

![VOUT for the VIN ramp and for the exit from trim, extracted](img/startup.png)
