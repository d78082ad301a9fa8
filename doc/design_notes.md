# Design notes

Each design failure met while building brace-rail, with its cause and the fix, and each attempt at a row that is still missed. Figures name the run that made them and come from schematics unless marked otherwise.

## Controller and co-simulation

- **The co-simulation library did not build.** A comment in the d_cosim wrapper began with the tool's own name, and Verilator read it as a pragma (BADVLTPRAGMA). The comment was reworded.
- **vlnggen built an executable instead of a library.** It names its output after the first `.v` file on its command line, and with only `.sv` sources it found none. The wrapper is now `benches/cosim/trim_sar_cosim.v`.
- **The controller test passed codes through unsigned arithmetic.** The ideal comparator in the Icarus test mixed a 5-bit code with a negative target, so the comparison wrapped and code 0 failed. The test now converts the code to `int` first.
