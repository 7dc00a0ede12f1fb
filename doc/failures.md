# Design failures

Each entry is a failure met while building the macro, with its cause and the fix that was made, or its state
where it is still open. Figures come from the schematic with estimated wire loads, in the bench or block bench
that each entry names.

## Calibration logic library named `.so`
`ngspice vlnggen` given only `.sv` sources wrote a hidden file `.so` and a folder `_obj_dir`. The script takes the
library's name from an argument ending in `.v`. The Makefile now copies the wrapper to `build/cosim/rr_cal_cosim.v`
and passes it with `--top-module rr_cal_cosim`.

## Failed Verilator builds reported as success
`vlnggen` exits 0 when Verilator fails. The recipe removes `build/cosim` first and ends by testing that the library
exists, so a broken RTL source stops the build.

## Logic outputs stuck at zero in a second analysis
A second `tran` in one ngspice run left every d_cosim output at 0, because the shim keeps its output history in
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

## Calibration trip away from the regulating level
The first replica was a W 10 um, L 0.15 um follower at 0.09 uA with no level shift. Its trip sat 0.1 V below the
OTA's regulating level at 1 mA at tt and 0.35 V below at ss_cold. At ff_hot the follower's leakage exceeded its
bias, and the trip sat 0.26 V above the level, so the ff_hot trim samples reached 14.8 mV. The replica now copies
rr_buffer's follower, pull-ups and level shift at 1/10 of their currents, and trips within 25 mV of the level at
every corner from 1.6 V to 1.98 V.

## Replica follower starved by the shift return
A replica with the follower at 1/5 and the level shift at full current failed at ss_cold. The shift's return mirror
delivers about 2 uA less than its sink there, as in rr_buffer, and at 1/5 that deficit exceeded the follower's own
bias, so the trip moved 0.14 V. Every branch of the replica is now at the same 1/10 scale, so the deficit scales too.

## Narrow copy of the steering device
A W 0.8 um copy of the W 4 um steering device carried 40% more than a fifth of its current, because of its narrow
finger. The replica keeps the full W 4 um device and divides its current by ten in the NMOS mirror.

## Switch in the steering path at ss_cold
A W 0.42 um NMOS switch between the steering device and its mirror dropped 0.9 V at ss_cold and 1.6 V, because its
source sits at the mirror's VGS, and the shift collapsed. The switch is now W 10 um.

## Replica bias on vbp
Switching the gates of the replica's PMOS sources between vin and vbp dumped their charge onto vbp at the start of
cal, lifting it from 0.43 V to 0.65 V at ss_cold, and the DAC reference took 2.5 us to recover. With the 30 limit
units tied to vbp instead, their 60 um2 of gate delayed the bias start at ss_cold, so vbp settled at 16.2 us
instead of 13.9 us after the VIN ramp began. The DAC reference was still at 0.07 V when the co-simulated search
decided its MSB, and the search found 48 where the deck found 31. The limit units now hang on a local diode fed by
one vbp unit, switched off outside cal.

## Replica gates on the OTA output in regulation
With the replica's follower and steering gates tied to the OTA output, their 0.2 pF stayed on it after cal, and the
function bench at tt read 1.31 mV at 1 mA where it had read 0.23 mV with the same code. A transmission gate now
connects them only in cal and ties them to vin otherwise.

## Heavy replica follower on the OTA output
With a W 500 um replica follower the OTA output was still 0.25 V from its final value 0.9 us after a code step at
tt, too slow for two clock cycles a bit. The follower is now W 100 um.

## Search truncating the trim code
The search keeps the last code whose decision is high, and the DAC's half-LSB offset acts in calibration and in
regulation alike, so the code found was truncated and the trimmed error carried up to one LSB (1.5 mV) of bias. One
more DAC unit now sinks from d2 in calibration only, so the search rounds.

## Loop phase margin at 0.1 ohm ESR (first recorded attempt, since closed)
The stability bench gave 10 to 42 deg at 1 and 20 mA with 0.1 ohm at every corner, while the 1 ohm points met
45 deg. Block responses taken inside the loop bench at tt show why. The OTA output pole sits at 45 kHz at 20 mA and
112 kHz at 1 mA, far below the planned 0.6 MHz, because the level shift and the load-proportional pull-up hold the
follower's source, so its 0.7 pF of gate capacitance is not bootstrapped. The level shift, steered directly by the
OTA output, gives the buffer a gain step of about 3 with up to 35 deg of lag between 30 and 300 kHz, where the loop
crosses over. A fit of the measured responses shows that a crossover above the 1.6 MHz ESR zero would need about
300 MHz of OTA gain-bandwidth.

In a trial copy of rr_buffer, MSTEER saw the OTA output through a 1 kHz low-pass (5 Mohm, 30 pF to VIN), a
parallel steering device driven by the unfiltered output carried the shift in start-up, a series 0.8 Mohm and
3.5 pF loaded the OTA output above 15 kHz, and the follower grew to 1400 um. The worst margin became 48.3 deg, but
the series RC is a compensation network on the OTA output, which the specification excludes, the load step at ff_hot
rose from 18 to 39 mV, PSR at ss_cold fell to 40.6 dB, and start-up at ff_hot with 20 mA missed 60 us. The trial was
not taken into the design. The row was closed later by the loop revision recorded in the entries below.

## Decks copied out of signoff
A run.sp copied out of a bench folder and run by hand gave a different operating point (PM 35 deg against 22 deg at
ss_cold, 20 mA) and different mismatch draws, because signoff starts ngspice with `set ngbehavior=hsa` from its own
`.spiceinit`. Copies are run with SPICE_USERINIT_DIR set to the bench's `spice` folder.

## Replica drawing current while EN is low
The replica was first switched by cal, which the logic holds high in reset. With EN held low and the OTA output
low, the replica's copy of the load-proportional pull-up (1/11 of the replica pass device) and its 1.5x mirror
carried about 40 and 60 uA at ff_hot, and the limit copy 30 uA, so the VIN current with EN low reached 219 uA. The
logic now has its own output sense_en, low in reset and high only through settling and the search, and the
replica is switched by it. The VIN current with EN low is now 30 uA at ff_hot. Adding the two logic drivers
reordered the mismatch draws, so the trim samples after this change are new draws.

## Trim margin set by resistor mismatch
With the divider and halving resistors at four times their first area, one trim sample at tt still reached 5.90 mV
against the 6 mV limit, and 6.05 mV at VIN 1.98 V. Its divider ratio and halved reference alone gave 5.88 mV,
which calibration cannot see because it ties both OTA inputs to the halved reference. The halving units are now
W 0.5 um, L 298 um, the same value with about twice the area. A first try at L 285 um came out 4.5 % low, because
the kit narrows res_high_po below W 0.69 um and its head resistance depends on width, and it shortened the
soft-start time constant by 0.3 us. Larger divider units were tried as well, but their
capacitance at fb took the stability bench at tt, 20 mA, 1 ohm from 45.4 to 40.1 deg (W 2 um, L 180 um) and 43.7
deg (W 1.4 um, L 126 um), so the divider stays at W 1 um, L 90 um in groups of four.

## Follower gate charge on the OTA output
With the load-proportional pull-up and the shift steering filtered in a trial copy of rr_buffer (ideal filters,
trial only), the 1000 um follower was bootstrapped and the OTA pole inside the loop rose to 266 kHz, but the
stability bench at tt, 20 mA, 1 ohm fell to -11 deg. The follower's gate charge, with the pass gate loading its
source, gives the OTA output a conductance of -3.7 uS at 3 MHz at 20 mA (and -1.2 uS at 1 MHz at 1 mA), as large
as the output capacitance's own susceptance there, so the OTA's response had a second pole pair near 3 MHz. The
follower is now 250 um at three times the load-proportional current. In a trial with output mirrors of B = 5,
that moved the OTA's -135 deg point inside the loop from 2.7 to 5.0 MHz and the margin at tt, 20 mA, 0.1 ohm from
34.7 to 70.4 deg.

## OTA bandwidth against the 1 ohm crossover
Above the 160 kHz ESR zero at 1 ohm the loop gain stays flat at G times the ESR, so the crossover there sits near
G times the OTA pole. With output mirrors of B = 5 and the follower freed, that was 5.5 to 6.8 MHz at 20 mA, where
the OTA's mirror pole and the follower's own response took the phase: -1 deg at tt, 20 mA, 1 ohm in the loop bench
on a trial copy. The output mirrors are now 1:1 (W 4 um, L 2 um against W 24 um, L 4 um), which cuts the OTA's
gain-bandwidth and the gate area on d1 and d2, and a 3.1 pF feed-forward capacitor across the divider's top
90 kohm adds a zero near 570 kHz, which restores the phase at 0.1 ohm where the OTA pole now sits below the
crossover. The 1 ohm crossover at 20 mA is 4.1 MHz at ss_cold with 71 deg.

## Level-shift step filtered at 20 kHz
A first-order filter at 20 kHz on the shift current, ahead of RSHIFT and CBYPASS (whose own pole is near 50 kHz),
made the buffer's gain step second order. At light load the step is largest (a low-frequency gain of 4.5 at
ss_cold, 0.1 mA) and the light-load crossover falls inside it, so the buffer lagged 63 deg at 50 kHz and the
margin at ss_cold, 0.1 mA, 0.1 ohm was 35 deg (trial copy of the loop bench). The filter is now at 4 kHz
(2.5 Mohm of res_high_po and 16 pF of MIM), and 7 kohm in the steering device's source holds the step near 2 to 3
at every load. Margin at ss_cold, 0.1 mA, 0.1 ohm: 65 deg.

## Level-shift limit at ss_cold
With a 30 uA limit the steering saturated at ss_cold and 20 mA, the buffer's gain below the step fell to 1.08, the
loop gain at 10 kHz to 41.9 dB, and the psr bench read 38.6 dB at ss_cold (trial copy). The limit is now 45 bias
units, so the shift stays steered there: 46.5 dB.

## Load step at ss_cold with the whole shift filtered
With all of the shift current behind the 4 kHz filter, the load_step bench at ss_cold, 0.1 ohm read 79.6 mV. At
the step the OTA output went to 0.02 V and the pass gate only reached 0.57 V, above the 0.537 V that 20 mA needs,
until the filter caught up about 10 us later. One finger of the five in the gate sink and in the return mirror now
takes its gate straight from the steering diode, so a fifth of the shift follows at once: 28.0 mV.

## Start-up with the filter node at zero
During calibration the steering carries no current, so the filter node starts at 0 V and needed about 40 us after
release. The startup bench at ss_cold with 20 mA still read VOUT 1.187 V at 80 us, with the OTA output at its
lower rail. MFAST now shorts the filter resistor until ss_byp goes high at the end of the soft-start: 54.7 us.

## Load-proportional pull-up filtered
Filtering the pull-up's mirror gate (1 Mohm and 5 pF in a trial copy) bootstraps the follower at every load, but it
also raises the buffer's gain above 100 kHz at 20 mA from 0.53 to 0.81, and with it the 1 ohm crossover. The
stability bench gave 29 deg at ss_cold, 20 mA, 1 ohm against 105 deg without the filter (both with a 1.2 pF
feed-forward capacitor), so the pull-up stays
unfiltered and its local loop through the pass device sets the buffer's high-frequency gain at heavy load.


## Core layout drawn at nf times the width
The first core layout passed each device's total W to the PDK's Magic generator, which takes the width of one
finger, so every multi-finger device came out nf times too wide. Magic's full DRC flagged N-diffusion more than
15 um from a substrate tap (LU.2). The layout script now divides W by the units and the fingers.

## Vias one grid short
Vias placed at centres off the 5 nm grid were snapped edge by edge, and some came out one grid short, which Magic's
DRC reported as a via1 under its width and metal3 short of its overlap of via2. The via procedures now snap the
centre first.

## Regulator deck without the leaf cells
In the core's configuration of kind analog, signoff supplies rr_core and the kit cells only, and the regulator's
load-step deck, which includes just the top level, stopped with an unknown subcircuit rr_bias. The core's
configuration uses a copy of the deck that also includes the other leaf netlists.

## Operating point lost at ss with a narrow long NMOS
The detector's integrator tail was first a W 0.42 um, L 20 um NMOS. At the ss process every operating point of
the regulator failed with NaN node voltages, at 27 C as well as at -40 C, and removing that one device cured it.
The tail is now a W 1 um, L 16 um device, the DAC unit's size, fed from a 36:1 NMOS divider.

## Detector's far end out of headroom at ss_cold
The integrator first drove the far end of the detector resistor through an NMOS follower. At ss_cold and VIN 1.6 V
the follower needed its gate 0.7 V above the resistor, and the integrator output reached its upper limit with z
still 9 mV off its reference (tb/trim.spice conditions, code 32). The integrator now has a PMOS second stage with
a Miller capacitor, which swings to within 0.15 V of either rail, and its offset fell from 5 mV to under 0.3 mV.

## Comparator output idling near the pair's tail
The charge comparator's output first idled low, at the pair's common source. At ff_hot that node sat at 0.62 V,
0.3 V under the NAND's threshold, and the output crossed it along the pair's triode edge, so one trim sample
turned on at 19.3 mV against 13 to 15 mV for the others (trim bench, ff_hot, 5 samples). Both comparator outputs
now idle high at VIN and fall on a trip.

## Discharge device ringing with the ESR
With MDIS at 50 uA the load step at tt and 1 ohm rang for about 1 us after the 0 to 20 mA edge: the accelerator
turned on 0.15 us after VOUT fell, the pass current and the ESR lifted VOUT past the threshold, MDIS turned off
0.15 us later, and the cycle repeated (load_step bench, tt, 1 ohm; return to 1 % in 0.85 us against 0.34 us without
the accelerator). MDIS now carries about 20 uA, and the same step returns in 0.31 us with one pulse.

## Detector bias line load delaying the calibration
The divider feeding the integrator tail was first a W 2 um, L 20 um PMOS on vbp. With the soft-start's new
devices also on vbp, vbp settled about 1.5 us later at ss_cold, the DAC reference was still below 0.45 V of its
0.57 V when the MSB was decided, and the co-simulated search found code 15 where the deck found 31 (function bench, ss_cold). The
divider source is now W 2 um, L 4 um, and both searches find 31.

## Inrush at the soft-start release
The RC soft-start was steepest at its start, and the peak VIN current after release reached 298 mA at tt (startup
bench, first build). A linear ramp that starts at release still drew 156 mA at tt and 252 mA at ff_hot, because
the OTA output was still on its way down from VIN when ref began to move. The ramp is now parked by a diode just
below the follower's conduction and pulled about 70 mV lower by a capacitor at release, so ref waits about 3 us
while the loop closes at VOUT = 0.

## Ramp speed from the bias current
A ramp charged from the bias line ran 2.3 times faster at ff_hot than at ss_cold, so no size met both the 150 mA
peak at ff_hot and the 60 us start-up at ss_cold (ss_cold reached ready with ref at 0.247 V, and the bypass step
drew 147 mA). The ramp current is now copied from vrefh over a 1 Mohm res_high_po resistor, whose current is 0.28
to 0.31 uA from ss_cold to ff_hot (operating point with the converter on, schematic).

## Ramp coupling into the halved reference
A W 1 um, L 20 um follower kept rising with the ramp after ref had arrived, and its gate-drain capacitance pushed
about 3 nA into vrefh, 0.66 mV high in the soft-start block bench at tt. The follower is now W 1 um, L 4 um and two
stacked diodes stop the ramp once ref is done. The same bench now reads -20 uV at tt.

## Switch leakage speeding the ramp at ff_hot
The precharge switch at L 0.15 um leaked enough at 125 C to raise the ramp current by about half (startup bench,
ff_hot, 130 mA peak at 20 mA). Both ramp switches are now L 0.5 um, and the peak is 109 mA.

## Detector and soft-start costing loop margin
The first detector copied each diode load twice. The stability bench at tt, 20 mA, 1 ohm fell from 46.1 deg to
44.4 deg, under the 45 deg row. Replacing parts of the circuit in copies of that run showed 2.8 deg from the copies'
gate capacitance on d1 and d2 and 1.3 deg from ref, which the new soft-start had left on 2.5 pF where the old one
had 10.8 pF. The copies now load d1 twice and d2 once, as the first accelerator did, with the detector resistor
doubled to 2 Mohm to keep the gain, and a 6 pF capacitor on vrefh holds ref once the bypass closes. The same point
reads 46.4 deg, and 9.7 deg against 10.0 deg at 0.1 ohm.

## Snake length on an odd 5 nm step
The first RF snakes had 20 fingers of 25.085 um, solved from Magic's extraction of a snake for a 500 um resistor,
and they extracted at 501.76 um (signoff extract of the core's configuration). A finger length on the odd 5 nm
step came out about 0.09 um longer a finger. The layout script keeps finger lengths on a 10 nm grid, and RF1 to
RF4 now extract at 499.91 um.

## Capacitor's top-plate via near the bottom plate
The top plate of CI first reached metal3 through a via3 1 um left of the bottom plate. KLayout's deck flagged
capm.2b_a (1.2 um from the bottom plate to other metal3) and Magic capm.11 (1.34 um from the capacitor to
unrelated metal3), in the drc check of the core's configuration. The via now sits 2 um left of the bottom plate.

## Flipped snakes breaking the resistor implant
The resistor snakes were flipped upside down once, so that their ends would face the channel. KLayout's deck then
found 14 rpm.1a (width) and 14 rpm.2 (spacing) errors where the resistor implants of neighbouring snakes met at
their turns, and lifting the row 1 um off its ring moved the errors with it. The snakes are drawn unflipped, with
both ends at the bottom, and the stubs of the ends cross the snakes on metal3.

## Level-shift limit on vbp slowing the bias start
MLIMIT, the level shift's current limit in rr_buffer, first took its gate from vbp. Its gate area slowed vbp's
rise at ss_cold, the replica and the DAC reference were still settling when the search decided its first bits,
and the co-simulated search found code 48 where the deck found 32 (function bench, ss_cold). MLIMIT now has its
own diode (MLIMITB, MLIMITN, MLIMITM, MLIMITD), and both searches agree at every corner. The bias start bench
loads vbp with the regulator's present gate area.

## Start-up kick too weak for the gate area on vbp
The accelerator's timer source MTS (32 um2) and integrator bias MWB (16 um2) raised the gate area on vbp outside
rr_bias from 62 to 110 um2. The bias start bench still loaded vbp with 62 um2 and read 100 % at every corner, but
in the regulator vbp settled 6 us after the VIN ramp at ss_cold, the search decided its MSB before the replica was
biased, and the co-simulated search found code 48 where the deck found 32. VOUT sat 20.8 mV high, and the whole run
of the previous revision missed start-up (80 us), its overshoot (20.8 mV), restart (99 us) and the function code
at ss_cold. Loaded with the true 110 um2, the bias start bench read 4 % at ss_cold. Cause: the start-up kick MS3
drained vbp into vbn, so its VGS was the start node less vbn, about 0.7 V at ss and -40 C. It stopped pushing
once vbn reached 0.53 V, short of its 0.72 V, and the self-biased loop crawled the rest of the way. This is the
third failure of this kind after the two above (a PMOS divider source and MLIMIT on vbp), each mended by taking
gate area off vbp. MS3 now pulls vbp to vss (W 0.42 um, L 2 um for little leakage when hot), so its VGS is the
whole start node, and MS2 still turns it off once vbn is up. The bias start bench carries the present 110 um2 and
45 um2, summed from the cells' netlists, and reads 100 % at all three corners and both ramps; the startup bench at
ss_cold reads 52.7 us with 2.0 mV of overshoot.

## Calibration bit too short for a small residual
With mismatch at ss_cold, the co-simulated search on the sample with the largest positive raw offset (seed 14)
found code 15 where the operating-point search found 17 (function_mismatch bench, whole sign-off run on a clean
clone). Its waveforms show the cause. At code 32 the residual was 13 LSB, so the OTA output went to 0.058 V, near
its low rail. At code 16 the residual was 1.8 LSB, and the output climbed at about 0.35 V/us toward the
inverter's trip at 0.56 V. The decision came 1 us after the DAC step, with the output at 0.40 V, so bit 4 was
cleared and the search could not reach 17. Held by sources, with a set current at the OTA output, the output
needs 1.27 us from the low rail and 1.34 us from the high rail to resolve one LSB at ss_cold, and 1.35 us on
seed 14. The same deck with 5, 20 and 2 ns time steps gave code 15 each time.
rr_cal now decides each bit on the third clock edge (1.5 us), and the co-simulated search on the same sample
finds 17, as the operating-point search does (function_mismatch, ss_cold, signoff sim). The search takes 3 us
more, and the startup bench reads 55.6 us at ss_cold with 20 mA against 60 us (startup, ss_cold, signoff sim).
The function bench now applies its load from 60 us, the start-up row's limit, because its regulation window had
begun at 55 us, before the soft-start ends at ss_cold. A residual that follows a decision with a large residual
of the other sign can still be decided wrongly when it is under 0.6 to 0.7 LSB at ss_cold, or under about 1.2 LSB
at ss, 125 C and VIN 1.6 V (design review, RV-1, listed in signoff/pending).

## Co-simulated search off once at tt (open)
One whole sign-off run on a clean clone of an earlier revision (after the bias start-up change, with two-cycle
bits) found code 45 at tt on seed 14, where the operating-point search found 19. VOUT stood at 28 mV during the
search and the bench saw no release edge. The same deck gave 19 in three reruns in separate folders, in a
`signoff sim` run of the bench and in the next whole run. The cause is not known. Reading ngspice's Verilator
shim as installed (verilator_shim.cpp) shows that Cosim_setup deletes its VerilatedContext on return while the
model keeps a pointer to it, but whether that bears on this run was not tested. The run folder was not kept.

## Saves cleared by the shared search
The trim bench listed its saved vectors before sourcing the shared search (tb/sar_search.ctl). The `source`
command clears the save list, so the vectors that the later analyses read were missing. The saves now follow the
`source` line.

## Device probes on the extracted core
The core block bench and the first load-step and trim benches read the accelerator's currents as device probes
(@m.xcore.xmdis and @m.xcore.xmchg). The extracted core names its devices by number, and ngspice stopped with "no
such device" once rr_core was simulated from its layout. Every bench now meters the accelerator pin (acc, the
core's pass-gate output) with a voltage source, positive for the charge device and negative for the discharge
device.

## Wiring on the OTA output
With rr_core simulated from its extraction, the stability bench fell from 56.0 deg to 41.1 deg at tt, 20 mA and
0.1 ohm. The OTA output carries little besides the follower's bootstrapped gate, so the 75 fF of wiring to ground
on ota and out, and 19 fF from ota to the mirror node mid, moved the OTA pole inside the loop from 133 kHz to
58 kHz and its second pole from 7.9 MHz to 2.8 MHz (loop_blocks bench, tt, 20 mA). Copies of that run with the
core's wiring capacitors removed group by group showed that those on ota and out set the first pole. Placing
supplies, biases and vss shields between moving nets in the channels cut mid to ota to 7.5 fF but added wiring
to ground, and the margin fell to 35.9 deg. The output mirrors are now B = 2 (MN3 and MN4 W 8 um L 2 um, MP3 and
MP4 W 8.4 um L 0.7 um), which doubles the OTA's transconductance into the same wiring. The worst stability point
on the extracted core is then 51.1 deg (tt, 20 mA, 0.1 ohm), and the OTA pole is 141 kHz.

## Bias spread setting the loop's speed
rr_bias was built from single units (MN1 and MN2A to MN2D at W 1 um, L 1 um, MP1 and MP2 at W 2 um, L 1 um). Over
20 mismatch samples at tt its degeneration voltage spread from 49.1 to 72.0 mV (nominal 63.0 mV) and the OTA tail
from 2.74 to 4.72 uA (operating point at 5 mA, schematic). The OTA pole and gain follow the tail, so the new
loop_trim bench at tt, 5 mA, 0.1 ohm read 43.3 deg in one of five samples, and 33.6 deg at ff_cold_low_rh (extracted
core). Each device of the delta-VGS pair and both PMOS mirrors is now a stack of four series levels of W 2 um or
W 1 um, L 1 um units, four units a level (sixteen a level in MN2), so each has one unit's W/L at 16 times its area.
The degeneration voltage's sigma fell from 6.3 to 2.0 mV over the same 20 samples.

## Stacked diodes moving the bias lines
A stack needs more VGS than a single unit for the same current, because only its top unit sees the full
drain voltage. With the first stacks the bias start bench read units 18 % (vbp) and 24 % (vbn) above their old
values at tt. Lengthening R1 from 62 um to 70 um brought vbp back, but vbn stayed 7 % high at tt and 10 % high at
ss_cold, which took current from the OTA's diode loads through the split sinks. MN1 and MN2 now have a fifth unit
in their source level (16 in MN2 became 20), which lowers the vbn stack's VGS by about 5 %.

## OTA mismatch left after the bias fix
With the bias spread gone, 20 samples at tt, 5 mA, 0.1 ohm still read 43.7 to 52.0 deg (a copy of the loop_trim
bench that also writes the block responses, extracted core). The margin followed the OTA pole (correlation 0.93)
and hardly the degeneration voltage (0.29). The pole spread is the OTA's own: its output current is the tail's half less a split sink, so the mismatch of the tail units and the sinks is
amplified in the difference. R1 is now 64 um, so the units carry about 1.1 uA at tt, and the nominal margin at that
point rose from 47.8 to 50.8 deg. The same 20 samples read 46.7 to 55.0 deg at tt and 49.0 to 60.1 deg at ss_cold,
and the quiescent current at tt rose from 49.6 to 52.8 uA.

## Accelerator comparators out of headroom at VIN 1.6 V
The comparators' PMOS loads were first drawn at W 4 um, L 4 um. At ss_cold they needed a VSG of 1.23 V at a
quarter microampere, so at VIN 1.55 V the diode node sat 9 mV above the pair's common source (kcm 0.333 V against
kct 0.324 V) and 48 mV on the discharge side, both pairs in triode (operating point, trim bench conditions, mid
code, schematic). The turn-on points then moved with VIN, and at ss_cold one of five samples turned on at 7.3 mV
at 1.55 V (trim bench, ss_cold, samples 1 to 5, extracted core). The loads are now W 16 um, L 0.25 um (VSG
0.92 V at ss_cold and 1 uA), the tails carry 2 uA, and both pairs keep at least 0.3 V across them at 1.55 V
(same operating point).
The turn-on points no longer depend on VIN (trim bench, every corner, samples 1 to 5 at the corner's own VIN
and at 1.55 V, extracted core).

## Detector average wound up by a restart
EN held low for 1 us with VOUT charged lets the soft-start ramp the reference up from zero under a charged
output. The first stage sat at its rail for the whole ramp, the integrator drove the far end of RF to ground, and
at ready z was far below aref_lo with the integrator on its slow tail. The discharge device then held the pass
gate down and VOUT rose to 54 mV above 1.2 V, still outside 1 % when the run ended 93 us after EN rose (restart
bench with EN low from 56 to 57 us, ss_cold, extracted core, before the fix). The devices are now armed only
once acc_en is high and z has stayed between the thresholds for a timer's charge time (a 30 to 110 nA source on
vbp into a 0.3 pF MIM capacitor, reset while z is outside), and the integrator keeps its 0.2 uA tail until then. The same restart now leaves
VOUT within 2.1 mV of 1.2 V (restart bench, EN low from 70 to 71 us, ss_cold, extracted core).

## Fast integrator loop ringing with a weak second stage
The first NMOS second stage of the integrator (W 0.42 um, L 8 um on a 0.4 uA bias) had so little
transconductance that the Miller capacitor's right-half-plane zero fell below the unity gain of the integrator on
its 0.2 uA tail. Before arming z then swung between 0.5 and 1.36 V and never stayed between the thresholds, so the devices
never armed (ss_byp stepped at 5 us in a copy of the load_step deck, ss_cold, extracted core). The restart bench
found it first, as a missing arming edge. The stage is now W 1.68 um, L 8 um on a 1.6 uA bias, and the devices arm 6.8 to
23 us after ready (restart bench, every corner, extracted core), the longest at ss_cold, where the average first
recovers from its rail.

## Integrator output following VIN
The integrator's second stage was a PMOS from VIN with its Miller capacitor to the far end of RF. A VIN step
moved its gate and drain together, so w and z rose with VIN, z crossed aref_hi, and the charge device fired at
87 uA on a 1.6 to 1.98 V step in 1 us at 20 mA (line_step bench, tt, 1 ohm, extracted core, 20.7 mV peak
deviation). The second stage is now an NMOS on avg with a PMOS bias from vbp, so w and the charge on CI are held
against ground, and the accelerator stays idle through the same step.

## DAC taps beside the comparator outputs
With the new comparators the extracted core turned the charge device on 2.8 mV later than the discharge device at
tt (15.1 against 12.3 mV, trim bench, tt, nominal), while the schematic gave 10.4 and 10.2 mV. Copies of the run
with the core's coupling capacitors moved to ground net by net traced the shift to 16 fF between kc and the DAC
taps tap1 and tap2. The layout script counted the taps as quiet nets, but each tap follows d1 or d2 and moves with
VOUT, so it held kc up as the charge comparator tried to fall. The taps are now routed as moving nets, and both
devices turn on within 0.5 mV of each other at every corner (trim bench, nominal, extracted core).

## Discharge device pulsing on the 20 mA plateau
At ff_hot VOUT settles about 11 mV below its zero-load value after the 0 to 20 mA step, and the detector's
average takes over 15 us to follow it. Until then the discharge device pulsed 19 times at 19 uA and VOUT rang
9.5 mV peak to peak (load_step bench, ff_hot, 1 ohm, extracted core). While either comparator fires, the
integrator now gets a 0.1 uA tail (MITB through MITD or MITC), so the average follows such a deviation within a
few microseconds. The plateau now shows no pulse and at most 1.8 mV of ripple from 25 to 45 us (load_step bench,
every corner, both ESR ends, extracted core).

## Meter ringing in the load-step decks
The load-step decks integrated with the trapezoidal rule, and the pin meter could ring by about 1 uA at each
2 ns step after the release edge, which the bench then printed as the discharge device's peak on release. Both
decks, and the line-step deck, now use gear integration.

## DAC tap wiring on the diode nodes at -40 C
With the loop bench extended to -40 C at VIN 1.8 and 1.98 V, the margin read 40.97 deg at ss, 1.98 V, 20 mA,
ESR 1 ohm (loop bench, extracted core). The extracted DAC taps carry 58 to 273 fF of wiring each, and the
steering switches tied them straight to d1 and d2. Those switches' gates come from VIN, so their resistance falls
as VIN rises and the taps load the diode nodes harder: at ss and -40 C the OTA's phase at 4 MHz went from -133 to
-142 deg between VIN 1.6 and 1.98 V. The same core without the tap wiring showed no such shift. Each bit now has
an NMOS cascode on vbn between its tap and its switch pair (MDK5 to MDK0), which took the shift from 13.5 to
3 deg, and a 15 kohm resistor (RFF) in series with the divider's feed-forward capacitor trades about 1 deg at
ESR 0.1 ohm for 4 deg at 1 ohm. Under the cascodes the units carry 3 to 6 % less, so the DAC reference MDB went
from 2 to 2.1 uA to keep the LSB.

## Charge device fired by a VIN step
With the tap cascodes on vbn, a 1.6 to 1.98 V step in 1 us moved vbn by about 8 mV, and the taps' wiring pushed
unequal charge into d1 and d2. The detector's z, which already rose about 100 mV on the step against a threshold
83 mV away, then crossed it for longer, and line_step at ss_cold read 12.20 mV against 11 mV. A filter on the
cascode gates met the row but tipped the function bench's marginal operating points at ss_cold into a failed DC
sweep, and was taken out again. Most of z's rise came through the output conductance of the detector's PMOS
mirror into its 2 Mohm resistor, so MAP1 and MAP2 went to L 4 um at twice the width. The charge device now stays
idle through the step (line_step bench, every corner, extracted core).

## VOUT move between 1 and 20 mA at ff_hot (open)
The trim bench at ff_hot reads VOUT 3.0 to 4.5 mV lower at 20 mA than at 1 mA over its samples, against the 2 mV
of the load_move row. On sample 3 (operating points, VIN 1.8 V) the pass gate moves 254 mV between the two loads,
the OTA output 143 mV (the buffer's DC gain is 1.77) and fb 0.93 mV, so the OTA's DC gain is about 154 (43.8 dB)
at 125 C, and VOUT moves four times fb. MN4 and MP4 share the OTA's output conductance about equally, and about a
quarter of it comes from elsewhere.
- Attempt 1: both output mirrors at twice L and W (MN3, MN4 at L 4 um, MP3, MP4 at L 1.4 um). The same sample
  read 2.30 mV, still above 2 mV, and the PMOS mirror's gate area grows four times, which lowers the OTA's second
  pole in the loop. Not kept.
- Attempt 2: NMOS cascodes under MN3 and MN4 (trial copy of an earlier revision, with B = 2 and before the
  accelerator's last changes, ideal cascode bias at 0.7 V), with the two leaking switches MHOLDIN in rr_buffer
  and MRIP in rr_replica at L 0.5 um (at L 0.15 um MHOLDIN carried 23 to 31 nA into the OTA output at ff_hot).
  ff_hot samples 3 and 11 read 1.32 and 1.42 mV, but the stability bench fell to 38.1 deg at tt, 20 mA,
  0.1 ohm and to 37.2 deg at ff_hot. More output resistance lowers the OTA pole inside the loop while the
  crossover stays where the OTA's transconductance puts it, so DC gain in the OTA costs that phase. Not kept.
- Attempt 3: more gain in the level shift below its step, where the loop does not cross over (trial copies of
  the same revision). Three times the slow sink fingers behind the existing 4 kHz filter gave 1.85 mV on
  sample 3, but the margin at ss_cold, 0.1 mA, 0.1 ohm fell from 62.9 to 47.2 deg, because the light-load
  crossover lay inside the larger step. Nineteen slow fingers behind one 48 pF filter, shorted during the
  soft-start, made the whole shift fast in the soft-start: the startup bench read 187 mA of VIN current and
  81 mV of overshoot at tt with 20 mA. Fed from the slow node instead, the late fingers drained it after
  release, and start-up at ss_cold with 20 mA took 78 us. A late node with a filter of its own (5 Mohm and
  32 pF, fifteen sink and fifteen return fingers, RDEGEN 2.3 kohm, output mirrors at B = 2.5 to bring the
  crossover back) needs about 0.5 ms after each load change, so the function bench's reading 9 us after its
  step to 1 mA found the OTA output 84 mV short of its level, and the row's reading at tt rose from 1.70 to
  2.76 mV. That form was not finished or run over the trim samples, and was not taken into the design.
The row stays open in signoff/pending with its figure on the present design: 3.01 mV at ff_hot, the worst of
the trim row's 20 samples a corner (whole CI run of the regulator's configuration on a clean clone, 60 values
from 1.03 to 3.01 mV over the three corners). The analysis above leaves one route: DC gain below the level
shift's step that is fast enough for the function bench's settling, which the plan's DC accuracy section budgets
at about 2.5 and the built buffer gives at 1.77.
