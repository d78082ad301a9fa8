# brace-rail

brace-rail is a capacitor-less, trimmed 1.2 V LDO hard macro for IHP SG13G2. It feeds the PLL and CDR of an optical-link transceiver from the 1.8 V rail (1.62 to 1.98 V) at 0.1 to 5 mA, and its main figure is supply rejection. All compensation and the 200 pF output capacitor are on chip.

The error amplifier is a two-stage Miller OTA on sg13_hv devices. Its offset is removed at the tester by load-balance trim: a 5-bit current DAC sinks current from one side or the other of the first-stage mirror until the two branch currents balance. During the search the pass gate is parked and both OTA inputs sit on VREF, the first stage acts as the preamplifier, a level shifter and a StrongARM comparator read the sign, and a successive-approximation controller in SystemVerilog sets the code MSB first. The tester reads the result and applies it on the production code pins.

```
              VIN 1.8 V
                |
   IBIAS --> ldo_bias --PB NB NT--> ldo_core ------ GATE ----> ldo_pass ----+---- VOUT 1.2 V
                |  ^ ISNS            OTA, trim DAC,                         |
                |  +------------------------------------- sense copy --+    +-- ldo_divider -- FB
   VREF --> ldo_inmux --INP INN-->   Cc Rz Cff,                             +-- ldo_cout 200 pF
            soft start   ^ FB        equalizer
                              N1 NA |        ^ CODE[4:0]
                          trim_lshift        |
                                |            |
   TRIM_CLK ----------->  trim_comp --DOUT--> trim_sar (VDDL 1.2 V) <-- START, PCODE[4:0]
                                             |  TRIM, DONE, RESULT[4:0]
                          level_up <---------+  TRIM (VDDL) to TRIMH, TRIMH_B (VIN)
```

## Normal operation

In run mode the OTA compares FB (VOUT/3) with INP, which follows VREF (0.4 V) through the soft-start RC, and drives the gate of the pass PMOS. The OTA tail has a fixed 30 uA part and a part that grows with the load, taken from a 1/1800 sense copy of the pass device, so the loop crossover moves from about 1.4 MHz at 0.1 mA to about 6 MHz at 5 mA at tt. A 25 pF Cff from VIN into the mirror makes the gate follow VIN above the loop bandwidth. The DAC code comes from PCODE[4:0].

## Trim

| Step | What happens |
|---|---|
| START rises | The controller takes it on a rising TRIM_CLK edge (1 MHz) while idle. TRIM rises, the pass gate is parked at VIN and both OTA inputs go to VREF. |
| set-up cycle | The parked regulator and the preamplifier settle. |
| five decisions | MSB first. After each rising clock edge N1 is equalized to NA for about 100 ns, and the comparator decides on the falling edge. One extra DAC unit during the search shifts the trial levels by half a step, so the result rounds. |
| DONE rises | TRIM falls, RESULT[4:0] holds the code until the next START or reset, and the regulator restarts through the soft start. |
| tester | Reads RESULT and drives it on PCODE. START must fall before another search. |

One code step is about 1.25 mV at the OTA input at 27 C, and the span is about +/-19 mV. The trim is done at the temperature of use. The controller ports are in rtl/trim_sar.sv.

## Pins

| Pin | Domain | Function |
|---|---|---|
| VIN, VSS | 1.8 V | supply and ground |
| VOUT | 1.2 V | regulated output, 0.1 to 5 mA |
| VREF | 0.4 V | reference, from a 10 kOhm source |
| IBIAS | | 10 uA sunk by the bench |
| VDDL | 1.2 V | logic rail of the controller and the trim pins |
| TRIM_CLK | VDDL | 1 MHz trim clock |
| TRIM, CODE[4:0] | VDDL | from trim_sar: trim mode and the DAC code (trial code in trim, PCODE otherwise) |
| DOUT | VDDL | comparator decision to trim_sar |

## Results

All figures come from the schematics of the leaf cells with estimated wire loads, simulated in ngspice 45 with the IHP SG13G2 models. ldo_core is now drawn (see Layout below), but these figures were taken before that, on its schematic with estimated wire loads, and no figure is extracted yet. "Full run" is `signoff run signoff/brace_rail.toml` on this circuit: three corners, with ten fixed-seed mismatch samples at each corner for the trim rows. The datasheet (doc/datasheet.md) has every corner, the trim steps for the tester and the main curves.

| Figure | Limit | tt | Worst corner | Run |
|---|---|---|---|---|
| output error after trim, worst of 0.1/5 mA and 1.62/1.98 V | at most 10 mV | 2.29 mV | 2.86 mV (tt sample 1) | trim, full run |
| input offset after trim | at most 1.5 mV | 0.76 mV | 0.94 mV (ff_hot sample 5) | trim, full run |
| input offset before trim (code 10000), sigma | reported | 1.18 mV | 1.22 mV (ff_hot) | trim, full run |
| DC loop gain at 5 mA | at least 60 dB | 74.4 dB | 72.8 dB (ff_hot) | stability, full run |
| phase margin at 5 mA | at least 45 deg | 60.3 deg | 46.2 deg (ss_cold) | stability, full run |
| phase margin at 0.1 mA | at least 45 deg | 58.4 deg | 47.1 deg (ff_hot) | stability, full run |
| PSRR at 5 mA, 10 kHz / 100 kHz / 1 MHz | at least 46 / 26 / 12 dB | 59.6 / 41.2 / 16.4 dB | 58.0 / 36.8 / 14.2 dB (ss_cold) | psrr, full run |
| load step 0.5 to 5 mA, undershoot | at most 100 mV | 63.9 mV | 94.5 mV (ff_hot) | load_step, full run |
| start-up peak, VIN ramp and trim exit | at most 1.30 V | 1.198 V | 1.198 V | startup, full run |
| quiescent current at 0.1 mA | at most 120 uA | 98.8 uA | tt only | iq, full run |
| VOUT ripple at 5 mA with TRIM_CLK running | at most 2 mV (own row) | 1.12 mV, worst of 3 samples | tt only | eq_ripple, `signoff sim ... eq_ripple --corner tt --schematic` |

Every locked row that has a bench is met on the schematic. What is not built yet (the ldo_core layout and everything extracted, the model, the controller's own benches and flow, the planted faults) is listed in signoff/pending, which CI prints. The design's failures and the attempts at missed rows are in doc/design_notes.md, and the review findings with the runs that cover them are in doc/design_review.rst.

## Layout

ldo_core, the error amplifier with its trim DAC, is the one drawn block. `make gds` draws it from its netlist into build/gds/ldo_core.gds with the kit's KLayout PCells, `make rulecheck` measures the latch-up tie distance and the wide-metal spacing on it, and `signoff run signoff/ldo_core.toml` runs DRC, LVS and the extraction. It measures 249 x 310 um. The design notes explain the placement and how to add a device.

![ldo_core layout, drawn by layout/ldo_core.py](doc/img/ldo_core_layout.png)

## Setting up

The project needs the IHP SG13G2 kit under $PDK_ROOT, ngspice 45 with its XSPICE code models and vlnggen, xschem, Verilator, Icarus Verilog, Python 3 with NumPy, pytest and the klayout module, KLayout 0.30, and `signoff`, the project's sign-off command. The sign-off verdict is the last line that `signoff run` prints, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is not a sign-off.

Run the whole circuit at the typical corner and print its figures:

    make

Run what CI runs (build from source, the tests, `signoff run` on every configuration in signoff/, and the pending list):

    make test

`.ci/run` installs what CI needs and then calls `make test`. The datasheet curves are drawn by `python3 tools/plots.py` after a full run, which also needs matplotlib.

## Layout of the repository

| Folder | Contents |
|---|---|
| layout | ldo_core.py, which draws ldo_core, and snapshot.py, which renders the layout image |
| xschem | leaf cells as xschem schematics; gen_loop.py and gen_regular.py type out the ones with long regular rows, and their outputs say so |
| spice | brace_rail.spice, the hand-written top level |
| rtl | trim_sar.sv |
| benches | regulator benches (ngspice decks, trim.py for the co-simulated trim, trim_decide.sp for the search steps, core_trim.py for the DC search on the core alone and the step sweep), block benches in benches/blocks, the d_cosim wrapper in benches/cosim |
| tools | measure.py (loop gain, PSRR, Iq, peaks, ripple from the benches' data), ngrun (one block bench at one corner), crossings (the block benches at the crossings of the ranges) and rulecheck.py (LU.b and wide-metal spacing on a GDS) |
| tests | tests of the measurement scripts, the rule check and the controller, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff | the sign-off configurations (brace_rail.toml for the regulator, ldo_core.toml for the drawn core alone), the copies of the locked limits, and the pending list |
| doc | design notes and the review table |
