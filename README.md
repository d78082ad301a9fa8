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

In run mode the OTA compares FB (VOUT/3) with INP, which follows VREF (0.4 V) through the soft-start RC, and drives the gate of the pass PMOS. The OTA tail has a fixed 30 uA part and a part that grows with the load, taken from a 1/1800 sense copy of the pass device, so the loop crossover moves from about 1.4 MHz at 0.1 mA to about 6 MHz at 5 mA at tt. A 30 pF Cff from VIN into the mirror makes the gate follow VIN above the loop bandwidth, and it is opened in trim mode. The DAC code comes from PCODE[4:0].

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

ldo_core is drawn, and every regulator bench simulates its extraction (C only) with the other blocks as xschem schematics with estimated wire loads, in ngspice 45 with the IHP SG13G2 models. The "extracted ldo_core" column comes from the full run, `signoff run signoff/brace_rail.toml` at three corners with ten fixed-seed mismatch samples at each corner on the trim rows, except where a run is named. The "schematic" column is `signoff sim signoff/brace_rail.toml stability psrr load_step iq --corner tt,ss_cold,ff_hot --schematic --samples 0` on the same circuit. Each cell gives the worst corner, and the worse of the resistor and current-sink loads.

| Figure | Limit | Schematic | Extracted ldo_core | Run (extracted) |
|---|---|---|---|---|
| output error after trim, over 0.1/5 mA and 1.62/1.98 V | at most 10 mV | | 2.95 mV (ff_hot sample 8) | trim, full run |
| input offset after trim | at most 1.5 mV | | 1.00 mV (ff_hot sample 8) | trim, full run |
| input offset before trim (code 10000), sigma | reported | | 0.81 mV (tt) | trim, full run |
| input offset after trim, ldo_core alone | at most 1.5 mV | | 0.81 mV (tt sample 8) | core_trim, `signoff run signoff/ldo_core.toml` |
| DC loop gain at 5 mA | at least 60 dB | 72.8 dB (ff_hot) | 72.8 dB (ff_hot) | stability, full run |
| phase margin at 5 mA | at least 45 deg | 51.8 deg (ss_cold) | 45.2 deg (ss_cold) | stability, full run |
| phase margin at 0.1 mA | at least 45 deg | 51.3 deg (ff_hot) | 52.1 deg (ff_hot) | stability, full run |
| PSRR at 5 mA, 10 kHz | at least 46 dB | 57.3 dB (ss_cold) | 57.8 dB (ss_cold) | psrr, full run |
| PSRR at 5 mA, 100 kHz | at least 26 dB | 38.5 dB (ff_hot) | 38.4 dB (ff_hot) | psrr, full run |
| PSRR at 5 mA, 1 MHz | at least 12 dB | 12.7 dB (ff_hot) | 12.1 dB (ff_hot) | psrr, full run |
| lowest PSRR, 10 Hz to 100 MHz, 5 mA | at least 0 dB (own row) | -3.8 dB (ss_cold), missed | -5.1 dB (ss_cold), missed | psrr, full run |
| lowest PSRR, 10 Hz to 100 MHz, 0.1 mA | at least 0 dB (own row) | 6.1 dB (ss_cold) | 5.3 dB (ss_cold) | psrr, full run |
| load step 0.5 to 5 mA, undershoot | at most 100 mV | 91.3 mV (ff_hot) | 88.8 mV (ff_hot) | load_step, full run (tt: 69.3 mV, clean-clone CI run) |
| start-up peak, 10 us VIN ramp | at most 1.30 V | | 1.198 V | startup, full run |
| start-up with VDDL 20 us late or absent, peak | at most 1.30 V (own row) | | 1.200 V | startup_vddl, full run (ff_hot: 1.2006 V, clean-clone CI run) |
| quiescent current at 0.1 mA | at most 120 uA at tt | 98.8 uA (tt) | 98.8 uA (tt) | iq, full run |
| ground current at 5 mA | reported | 152.8 uA (tt), 186.9 uA (ff_hot) | | iq, schematic column |
| VOUT ripple at 5 mA with TRIM_CLK running | at most 2 mV (own row) | | 0.23 mV, worst of 3 samples at tt | eq_ripple, full run |
| wrong trim decisions, six steps at +/-0.3 mV | 0 (own row) | | 0 at every corner | trim_decide, full run |
| trimmed offset with MIP shifted by -8.8 mV | at most 1.5 mV (own row) | | 0.43 mV (tt) | trim_input_shift, full run |
| worst residual over one trim step | at most 0.6 step (own row) | | 0.567 step, 0.89 mV (ff_hot) | trim_step_sweep, full run |

The first full run was made before the exit from trim became a bench of its own and before `rshunt` entered the ngspice options, and in it the load_step run at tt and the startup_vddl run at ff_hot stopped on their operating points. The clean-clone `.ci/run` on the final circuit then ran every row in one run (about 32 minutes on 8 cores, SIGNOFF OPEN for the regulator with only pending rows failing, SIGNOFF PASS for ldo_core). It repeated the figures above to the third digit and added 1.198 V and 2.69 mV for the exit from trim (startup_exit). Every locked row that has a bench is met. The margins at ss_cold and 5 mA (45.2 degrees) and at ff_hot for the 1 MHz PSRR (12.1 dB) are thin. What is missed or not built yet (the lowest PSRR at 5 mA, the model, the controller's own benches and flow, two planted faults) is listed in signoff/pending, which CI prints. The design's failures and the attempts at missed rows are in doc/design_notes.md, and the review findings with the runs that cover them are in doc/design_review.rst.

## Layout

ldo_core, the error amplifier with its trim DAC, is the one drawn block. `make gds` draws it from its netlist into build/gds/ldo_core.gds with the kit's KLayout PCells, `make rulecheck` measures the latch-up tie distance and the wide-metal spacing on it, and `signoff run signoff/ldo_core.toml` runs DRC, LVS and the extraction. It measures 263 x 356 um (93,729 um2, from the LVS check of `signoff run signoff/ldo_core.toml`). The design notes explain the placement and how to add a device.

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
| xschem | leaf cells as xschem schematics. gen_loop.py types out ldo_core and gen_regular.py types out ldo_divider and ldo_cout, the cells with long regular rows, and their outputs say so. ldo_bias, ldo_pass and the other cells are hand-drawn |
| spice | brace_rail.spice, the hand-written top level |
| rtl | trim_sar.sv |
| benches | regulator benches (ngspice decks, trim.py for the co-simulated trim, trim_decide.sp for the search steps, core_trim.py for the DC search on the core alone and the step sweep), block benches in benches/blocks, the d_cosim wrapper in benches/cosim, and the controller's Icarus benches in benches/sar (sar_bench against the real-number model, sar_reset), which `make sar` runs |
| tools | measure.py (loop gain, PSRR, Iq, peaks, ripple from the benches' data), ngrun (one block bench at one corner), crossings (the block benches at the crossings of the ranges) and rulecheck.py (LU.b and wide-metal spacing on a GDS) |
| tests | tests of the measurement scripts, the rule check and the controller, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff | the sign-off configurations (brace_rail.toml for the regulator, ldo_core.toml for the drawn core alone), the copies of the locked limits, and the pending list |
| doc | design notes and the review table |
