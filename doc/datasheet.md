# brace-rail datasheet (preliminary)

brace-rail is a 1.2 V, 5 mA LDO hard macro for IHP SG13G2 with on-chip compensation and output capacitance and a tester-trimmed error amplifier. It is meant for a PLL and CDR supplied from a shared 1.8 V rail.

Every figure on this page comes from the schematics of the leaf cells with estimated wire loads, simulated in ngspice. Nothing is extracted yet. The run that made each figure is named beside it. "Full run" is `signoff run signoff/brace_rail.toml` at the commit that carries this page, with ten fixed-seed mismatch samples at each corner for the trim rows.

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
| output error after trim, worst | 0.1 and 5 mA, 1.62 and 1.98 V, 10 samples | 2.86 mV | 1.95 mV | 2.59 mV | at most 10 mV | trim, full run |
| input offset after trim, worst | 10 samples | 0.88 mV | 0.59 mV | 0.94 mV | at most 1.5 mV | trim, full run |
| input offset before trim, sigma | code 10000, 10 samples | 1.18 mV | 1.13 mV | 1.22 mV | reported | trim, full run |
| DC loop gain | 5 mA | 74.4 dB | 74.1 dB | 72.8 dB | at least 60 dB | stability, full run |
| phase margin | 5 mA | 60.3 deg | 46.2 deg | 71.5 deg | at least 45 deg | stability, full run |
| phase margin | 0.1 mA | 58.4 deg | 60.5 deg | 47.1 deg | at least 45 deg | stability, full run |
| PSRR | 5 mA, 10 kHz | 59.6 dB | 58.0 dB | 59.0 dB | at least 46 dB | psrr, full run |
| PSRR | 5 mA, 100 kHz | 41.2 dB | 36.8 dB | 42.1 dB | at least 26 dB | psrr, full run |
| PSRR | 5 mA, 1 MHz | 16.4 dB | 14.2 dB | 17.1 dB | at least 12 dB | psrr, full run |
| PSRR | 0.1 mA, 10 kHz | 60.6 dB | 59.9 dB | 59.7 dB | reported | psrr, full run |
| PSRR | 0.1 mA, 100 kHz | 44.8 dB | 37.9 dB | 40.2 dB | reported | psrr, full run |
| PSRR | 0.1 mA, 1 MHz | 12.2 dB | 12.0 dB | 8.1 dB | reported | psrr, full run |
| load step undershoot | 0.5 to 5 mA, 1 us edges | 63.9 mV | 45.9 mV | 94.5 mV | at most 100 mV | load_step, full run |
| start-up peak | VIN ramp of 10 us, and trim exit | 1.198 V | 1.198 V | 1.198 V | at most 1.30 V | startup, full run |
| output error at the end of start-up | | 2.09 mV | 2.12 mV | 2.38 mV | at most 10 mV | startup, full run |
| quiescent current | 0.1 mA, run mode | 98.8 uA | | | at most 120 uA | iq, full run |
| VOUT ripple with TRIM_CLK running | 5 mA, 3 samples | 1.12 mV | | | at most 2 mV (own row) | eq_ripple, sim tt with its three samples |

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

## Curves

![Supply rejection at 5 and 0.1 mA at the three corners](img/psrr.png)

![Loop gain at FB by Tian's method](img/loop_gain.png)

![VOUT for the VIN ramp and for the exit from trim](img/startup.png)

The curves are drawn by tools/plots.py from the data of the full run.
