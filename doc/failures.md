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


## Bias start-up device too slow at ss
The start-up device of rr_bias was first drawn at W 0.42 um, L 20 um. At ss it did not inject enough current, and
the long narrow device also gave a channel-length-modulation model error. It is now L 15 um.

## Narrow PMOS current sources
The DAC reference and the bias copies were first drawn at W 0.42 um. Narrow-width effects gave four times the
intended current in the DAC reference and a poor match to the bias line at ff. Every PMOS current source is now at
least W 2 um, with a longer L to set the current.

## Accelerator charge device leaking at ff_hot
The accelerator's charge device at L 0.15 um leaked 0.8 uA onto the pass gate at ff_hot, enough to move the idle
gate. It is now W 40 um, L 0.25 um.

## Trim DAC DNL
Units of W 0.42 um, L 8 um gave an MSB DNL of 0.82 LSB in the mismatch samples, against 0.5 LSB allowed. Units of
W 1 um, L 16 um give 0.31 LSB.

## Offset of the current-splitting loads
Single split sinks added an input-referred offset comparable to the trim range. Each sink is now two by two units in
series and parallel, which doubles its area without changing its current.

## DC feedback in the core bench
A 1 Gohm DC feedback resistor in the core's open-loop bench leaked enough to move the measured offset. The bench
closes the DC loop with 1 Mohm and a 1 kF capacitor.

## Buffer follower leaking at ff_hot
A follower at L 0.15 um leaked more than its bias at ff_hot, so the pass gate stuck near 1.69 V and VOUT rose at zero
load. The follower is now L 0.18 um.

## Level shift too small at ss_cold
With the follower at L 0.18 um, the pass gate could not reach its 20 mA level at ss_cold. The level shift was raised
from 0.45 V to 0.6 V.

## Follower starved at zero load
The follower's load-proportional pull-up was its only bias, so at zero load it carried almost nothing and the gate
pole fell. A fixed part now returns through a mirror.

## Slow gate step at ss_cold
The level-shift resistor first carried too little current, so the pass gate took 4.4 us to step at ss_cold. It is
now 20 kohm at 30 uA.

## Leakage bleed too strong at ff_hot
The bleed copying the pass device's off-current drew 3.7 times the leakage at ff_hot. Its mirror ratio is now 500.

## Trim DAC reference too slow for the search
The DAC reference was a diode of 29 units at 6 nA each, carrying 0.18 uA into about 13 pF of unit gates. Its node
took more than 30 us to charge after power-up, so in the co-simulated search the DAC carried almost no current while
the upper bits were decided, and the logic found code 7 where the operating-point search found 30. The reference is
now a W 56 um, L 4 um diode at 2 uA, sized for the unit's VGS at 6 nA, and the node settles in about 3 us. The
co-simulated and deck searches then agree at tt.

## Netlists losing the wrapped subcircuit line
xschem comments out the top cell's `.subckt` line and its continuation lines. The Makefile restored only the first
line, so cells with many ports lost the rest. It now restores the continuation lines too.

## Results lost between operating points
In the dropout and trim benches each `op` starts a new plot, and vectors made with `let` after the first one were no
longer found. The benches now carry such results in string variables.

## Deck figures rounded to seven digits
Inside a `.control` block, `meas` results are rounded to the seven digits that ngspice prints before `let`
arithmetic uses them, about 1 uV at 1.2 V. The settling time, load-step deviation, phase margin and regulation
error are now computed by tb/measure.py from `wrdata` files, which hold nine to eleven digits.
