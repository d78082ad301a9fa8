# Test cases

Inputs typed out for the measurement tests, in the form that the benches write with ngspice's wrdata.

| Case | What it stands for |
|---|---|
| parked | the regulator with its pass gate parked at VIN: VOUT near 0 and the load current gone, with the high but meaningless supply rejection that the drain junction gives (design review R9) |
| garbled | a truncated operating-point row and a sweep with a non-number, which must stop the measurement |
| start_level.patch | a deliberate test bug for the controller: START taken as a level, so a START held high past DONE starts another search. tests/test_trim_sar.py applies it to a copy, and the Icarus bench must fail |
