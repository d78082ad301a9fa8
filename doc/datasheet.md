# brace-rail datasheet (preliminary)

brace-rail is a 1.2 V, 5 mA LDO hard macro for IHP SG13G2 with on-chip compensation and output capacitance and a tester-trimmed error amplifier. It is meant for a PLL and CDR supplied from a shared 1.8 V rail.

The error amplifier and trim DAC (ldo_core) are drawn, and every figure on this page comes from its extracted netlist (C only) inside the regulator, with the other blocks as schematics with estimated wire loads, simulated in ngspice, unless the row says otherwise. The run that made each figure is named beside it. "Full run" is `signoff run signoff/brace_rail.toml` with ten fixed-seed mismatch samples at each corner for the trim rows. Each small-signal and transient figure is the worse of a resistor load and a current-sink load of the same current.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 1.62 | 1.80 | 1.98 | V |
| VDDL (trim logic) | 1.08 | 1.20 | 1.32 | V |
| load current | 0.1 | | 5 | mA |
| temperature | -40 | 27 | 105 | C |
| VREF | | 0.400 | | V |
| IBIAS (sunk) | | 10 | | uA |
| TRIM_CLK | | 1 | | MHz |

Corners: tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, worst-case passives) and ff_hot (ff, 1.98 V, 105 C, best-case passives).

## Electrical characteristics

| Parameter | Condition | tt | ss_cold | ff_hot | Limit | Run |
|---|---|---|---|---|---|---|
| output error after trim, worst | 0.1 and 5 mA, 1.62 and 1.98 V, 10 samples | 2.49 mV | 2.06 mV | 2.95 mV | at most 10 mV | trim, full run |
| input offset after trim, worst | 10 samples | 0.85 mV | 0.71 mV | 1.00 mV | at most 1.5 mV | trim, full run |
| input offset before trim, sigma | code 10000, 10 samples | 0.81 mV | 0.77 mV | 0.84 mV | reported | trim, full run |
| input offset after trim, ldo_core alone | 10 samples a corner | 0.81 mV (worst of all corners) | | | at most 1.5 mV | core_trim, `signoff run signoff/ldo_core.toml` |
| DC loop gain | 5 mA | 74.4 dB | 74.1 dB | 72.8 dB | at least 60 dB | stability, full run |
| phase margin | 5 mA | 49.8 deg | 45.2 deg | 54.4 deg | at least 45 deg | stability, full run |
| phase margin | 0.1 mA | 58.4 deg | 62.1 deg | 52.1 deg | at least 45 deg | stability, full run |
| PSRR | 5 mA, 10 kHz | 59.3 dB | 57.8 dB | 58.4 dB | at least 46 dB | psrr, full run |
| PSRR | 5 mA, 100 kHz | 39.4 dB | 39.6 dB | 38.4 dB | at least 26 dB | psrr, full run |
| PSRR | 5 mA, 1 MHz | 13.9 dB | 16.2 dB | 12.1 dB | at least 12 dB | psrr, full run |
| PSRR, lowest from 10 Hz to 100 MHz | 5 mA | -4.6 dB | -5.1 dB | -4.1 dB | at least 0 dB (own row, missed) | psrr, full run |
| PSRR | 0.1 mA, 10 kHz | 60.3 dB | 60.1 dB | 59.1 dB | reported | psrr, full run |
| PSRR | 0.1 mA, 100 kHz | 45.2 dB | 44.6 dB | 42.9 dB | reported | psrr, full run |
| PSRR | 0.1 mA, 1 MHz | 10.4 dB | 12.3 dB | 8.7 dB | reported | psrr, full run |
| PSRR, lowest from 10 Hz to 100 MHz | 0.1 mA | 6.2 dB | 5.3 dB | 6.7 dB | at least 0 dB (own row) | psrr, full run |
| load step undershoot | 0.5 to 5 mA, 1 us edges | 69.3 mV | 56.8 mV | 88.8 mV | at most 100 mV | load_step, full run (tt: clean-clone CI run) |
| start-up peak | 10 us VIN ramp and trim exit | 1.198 V | 1.198 V | 1.198 V | at most 1.30 V | startup, full run |
| output error at the end of start-up | | 2.33 mV | 2.34 mV | 2.68 mV | at most 10 mV | startup, full run |
| start-up peak, VDDL 20 us late or absent | 0.1 and 5 mA | 1.200 V | 1.200 V | 1.201 V | at most 1.30 V (own row) | startup_vddl, full run (ff_hot: clean-clone CI run) |
| quiescent current | 0.1 mA, run mode | 98.8 uA | | | at most 120 uA | iq, full run |
| ground current | 5 mA, run mode | 152.8 uA | 127.1 uA | 186.9 uA | reported | iq, schematic (`signoff sim ... iq --schematic` at the three corners) |
| VOUT ripple with TRIM_CLK running | 5 mA, 3 samples | 0.23 mV | | | at most 2 mV (own row) | eq_ripple, full run |

The ground current at 5 mA is well above the quiescent current at 0.1 mA. The load-proportional part of the OTA bias explains part of the difference, and the rest has not been traced yet. Two schematic runs at tt on nearly the same circuit during the compensation work read 129.5 and 152.8 uA.

## Trim at the tester

The offset trim is run once, at the temperature of use, with the regulator unloaded or lightly loaded.

1. Apply VIN, VDDL and IBIAS, hold RST_N low, then release it. Put the production code 10000 on PCODE[4:0].
2. Run TRIM_CLK at 1 MHz and raise START. The search takes the next rising clock edge, one set-up cycle and five decision cycles, so DONE rises about 7 us after START.
3. Read RESULT[4:0] once DONE is high, drive it on PCODE[4:0], and lower START. TRIM_CLK may then stop.
4. The regulator restarts through its soft start and is back within 2 mV after about 40 us.

A second search needs START to fall and rise again. The offsets in the table are marked "before trim" (code 10000 on PCODE) or "after trim" (RESULT on PCODE).

## Output error budget

The budget below gives the worst case at VOUT, which is three times the error at the OTA input.

| Term | At VOUT | Basis |
|---|---|---|
| trimmed offset at 0.1 mA | 2.4 mV | half of a 1.57 mV step at 105 C, because the search rounds |
| shift of the trimmed offset from 0.1 to 5 mA | 0.75 mV | up to 0.25 mV at the input between vos_trim_0p1ma_mv and vos_trim_5ma_mv over the 30 samples of the trim bench (full run, tt sample 1) |
| static gain error | 1.2 mV | 60 dB of loop gain |
| line, 1.62 to 1.98 V | 1.3 mV | |
| load, 0.1 to 5 mA | 1.0 mV | |
| divider mismatch | 1.4 mV | three sigma of rppd 2 um wide |
| total | 8.05 mV | limit 10 mV |

The trim bench measures the total directly, and its worst over the full run is given in the table above.

## Area

ldo_core is 263 x 356 um (93,729 um2), from the LVS check of `signoff run signoff/ldo_core.toml`. Nearly half of it is Cc and Cff, two 30 pF cap_cmim arrays. The other blocks are not drawn yet.

![ldo_core layout](img/ldo_core_layout.png)

## Curves

![Supply rejection at 5 and 0.1 mA at the three corners](img/psrr.png)

![Loop gain at FB by Tian's method](img/loop_gain.png)

![VOUT for the VIN ramp and for the exit from trim](img/startup.png)

The curves are drawn by tools/plots.py from the data of the first full run on the schematic, before the compensation and trim changes, and have not been redrawn since.
