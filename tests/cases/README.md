# Test cases

Inputs typed out for the measurement tests, in the form that the benches write with ngspice's wrdata or echo or with Icarus's $display.

| Case | What it stands for |
|---|---|
| parked | the regulator with its pass gate parked at VIN: VOUT near 0 and the load current gone, with the high but meaningless supply rejection that the drain junction gives (design review R9) |
| garbled | a truncated operating-point row and a sweep with a non-number, which must stop the measurement |
| start_level.patch | a deliberate test bug for the controller: START taken as a level, so a START held high past DONE starts another search. tests/test_sar_bench.py applies it to a copy, and sar_bench must fail |
| sar/result_not_reset.patch | a deliberate test bug for the controller: RESULT left out of the reset, which the reset test must report as five unknown outputs |
| sar/passing.log, sar/failing.log | controller bench output with no failure and with two, each failure on its own FAIL line |
| sar/garbled.log, sar/missing.log, sar/fail_count.log, sar/twice.log | controller bench output with a count that is not a number, a missing figure, a failure count that disagrees with its FAIL lines, and a figure printed twice, all of which must stop the runner |
| sar/garbled_bench.sv, sar/silent_bench.sv, sar/broken_bench.sv | stand-ins for sar_bench that print a garbled figure, print nothing, and do not compile |
| core_trim/trim.log | the marks of one core_trim run (tt, mismatch sample 8, schematic) |
| core_trim/sweep_truncating.log | a search that truncates instead of rounding, so one planted offset is left a whole step from its level |
| core_trim/garbled.log | a core_trim run cut off in the middle of a mark |
| input_pair | two excerpts of ldo_core, as xschem writes it and as a flat extraction writes it, from which the trim bench finds every finger of the INP device to plant an input shift |
| sar_flow/known | the reports of a finished controller flow run, as the flow and its sign-off sessions write them, with two DRC violations, one antenna violation and a negative hold slack at the fast corner |
| sar_flow/drc_cut.rpt | a detailed-route DRC report cut off in the middle of a line |
| sar_flow/slow_garbled.log, sar_flow/fast_cut.log | a slow-corner log with a slack that is not a number, and a fast-corner log that ends before its hold slack |
| sar_flow/fast_unconstrained.log | a fast-corner log in which OpenSTA timed no path (slack INF) |
| model/rc_impedance.dat | a parallel RC of 1 kOhm with its corner at 1 kHz, as wrdata prints an impedance; typed out by model/make_cases.py |
| model/garbled.dat | the same with a row cut short and a non-number in it |
| model/resonance.dat | a supply gain with a pole pair at 1.5 kHz (q 0.6), a zero pair at 6 MHz (q 0.5) and a resonance at 37 MHz (q 2), as wrdata prints a transfer, which the pair factors of the fit must recover; typed out by model/make_cases.py |
| records/tt_sample_N | ten mismatch-sample logs of core_trim whose untrimmed offsets alternate between -1 and +1 mV, so their sigma is sqrt(10/9) mV |
| records/parameters_garbled.txt | a model parameter file with a name and no value |
| plots/trim_span_tt.csv | a model record of five trim searches with known offsets, codes and residuals |
| plots/garbled.csv, plots/cut.csv, plots/swapped.csv, plots/code_32.csv, plots/header_only.csv | model records with a code that is not a number, a row cut off, the code and residual columns swapped, a code outside the 5-bit range, and no rows, all of which must stop the plots |
| plots/extracted, plots/schematic | the start of a bench's cells.spice with ldo_core extracted by Magic and with every cell from the schematic, from which the plot titles name the netlist |
