# Design failures

Each entry is a failure met while building the macro, with its cause and the fix that was made.

## Calibration logic library named `.so`
`ngspice vlnggen` given only `.sv` sources wrote a hidden file `.so` and a folder `_obj_dir`. The script takes the
library's name from an argument ending in `.v`. The Makefile now copies the wrapper to `build/cosim/rr_cal_cosim.v`
and passes it with `--top-module rr_cal_cosim`.

## Failed Verilator builds reported as success
`vlnggen` exits 0 when Verilator fails. The recipe removes `build/cosim` first and ends by testing that the library
exists, so a broken RTL source stops the build.

## Logic outputs stuck at zero in a second analysis
A second `tran` in one ngspice session left every d_cosim output at 0, because the shim keeps its output history in
a static array. Decks that run more than one analysis with the logic in circuit `reset` before the transient.
