Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases
through it and reported only faults they could show. A second review of the plan added five cases (SR-1 to
SR-5). The tables below keep each finding, its severity, what was done about it and the run that covers it.
The first three tables keep the figures of the first build, from the schematic with estimated wire loads, where
their rows do not say otherwise. The review of the first build, further down, gives the present figures, with
rr_core simulated from its extracted layout.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - DR-1
     - Dropout at ss_cold, VIN 1.55 V, 20 mA. The OTA floor plus the follower's VSG leaves the pass gate near
       0.85 V, while the pass device needs 0.45 V or lower.
     - serious
     - Pass device at L 0.18 um, 11 mm. rr_buffer shifts the pass gate below the follower's source as the OTA
       output falls (0.6 V at most), through a res_high_po resistor bypassed by MIM.
     - dropout bench at every corner: at most 0.11 % (ss_cold), pass gate at 0.485 V with the OTA output at
       0.16 V. Met. rr_buffer block bench (tb/rr_buffer_tb.spice, run once outside CI at each process corner
       with its temperature and VIN): pass gate range 0.338 to 1.800 V (tt), 0.469 to 1.600 V (ss, -40 C,
       1.6 V), 0.154 to 1.969 V (ff, 125 C, 1.98 V). At VIN 1.55 V the lowest gate carries 36 mA at ss.
   * - DR-2
     - OTA input pair at a 0.6 V common mode puts the tail above a 1.55 V supply.
     - serious
     - Common mode 0.3 V. rr_softstart halves VREF and rr_divider taps VOUT/4, so input errors count four
       times at VOUT.
     - rr_core block bench (tb/rr_core_tb.spice) at VIN 1.55 V: tail VSD 0.371 V (tt), 0.215 V (ss, -40 C),
       0.581 V (ff, 125 C). Run once outside CI with the process corner and temperature set in the deck.
   * - DR-3
     - Gate pole at 20 mA. A 10 uA follower on 10 to 17 pF puts the gate pole at 2.6 to 4.8 MHz and the worst
       margin near 44 degrees.
     - serious
     - Follower pull-up with a part proportional to the pass current from the sense copy in rr_pass.
     - rr_buffer block bench, same runs as DR-1: gate pole 2.9/2.5/4.0 MHz at zero load and 17/19/16 MHz at
       20 mA (tt/ss/ff), follower current 7.7 uA at zero load and 40 uA at 20 mA (tt). stability bench, every
       corner, 20 mA: 10.5 to 22.0 degrees at 0.1 ohm, 45.4 to 51.4 degrees at 1 ohm, in the first build.
       Now met at every locked point (BR-1).
   * - DR-4
     - Phase margin at 20 mA and 1 ohm. A fast OTA puts the crossover past the gate pole. The DC loop gain is
       bounded near an A beta of 100.
     - serious
     - OTA pole near 0.6 MHz from its output current and the follower's input capacitance, A_OTA 52 to 55 dB,
       no compensation capacitor.
     - rr_core block bench: A_OTA 53.3/53.1/54.0 dB (tt/ss/ff), OTA pole with the follower load 253/288/179 kHz,
       below the planned 0.6 MHz, and 45 to 112 kHz inside the loop at tt because the level shift holds the
       follower's source. stability bench: 1 ohm points met, 0.1 ohm points at 1 and 20 mA missed (10.5
       degrees worst, tt 20 mA). One recorded attempt reached 48 degrees only with a series RC on the OTA
       output, which the specification excludes (Design failures). Now met at every locked point (BR-1).
   * - DR-5
     - Pass leakage at ff_hot and zero load drives VOUT toward VIN.
     - serious
     - Pass device at L 0.18 um and a bleed on VOUT copying a 1/N replica's off-current, times N.
     - load_step bench prints the VOUT it starts from at zero load: 1.2112 V at ff_hot (untrimmed code 32),
       1.2022 V at ss_cold, 1.2041 V at tt. function bench at ff_hot starts at zero load and meets 0.89 %.
   * - DR-6
     - Start-up. A 5 us soft-start asks for 240 mA into 1 uF, and the pass device limits near 30 to 42 mA at
       ss_cold. A zero-load overshoot drains at about 100 us per mV.
     - serious
     - Start-up budgeted by charge with the pass gate pulled down, soft-start time constant 6.5 us.
     - startup bench, every corner, zero load and 20 mA, printing peak pass current and overshoot: settling
       46.0 to 54.6 us (worst ss_cold, 20 mA), overshoot at most 2.8 mV (ff_hot, zero load). The peak VIN
       current after release is 298 mA (tt), 682 mA (ss_cold) and 533 mA (ff_hot): the RC soft-start is
       steepest at its start, and the pass device catches up late. No row bounds it; a current-limited start
       is open.
   * - DR-7
     - Reset and calibration. With both OTA inputs on the reference the OTA output sits at a rail, so either
       the pass gate falls during calibration or the regulator draws about 10 mA with EN low.
     - serious
     - Isolation switches between the OTA output and the follower during reset and calibration, with the
       follower's input tied to VIN.
     - startup bench prints the peak VOUT before release: at most 0.24 mV (ff_hot, zero load). en_low bench
       (project row en_low, at most 60 uA): VOUT stays at 0.4 mV or less and the VIN current is 16.6 uA
       (tt), 12.8 uA (ss_cold) and 30.5 uA (ff_hot). The calibration replica is switched by its own logic
       output, low in reset, after it first drew up to 219 uA with EN low (Design failures).
   * - DR-8
     - SAR timing. The OTA output recovers too slowly for a 1 us bit, and the MSB is read before the bias
       has started.
     - moderate
     - Isolation brings the OTA output's time constant down. Ten settle cycles before the MSB and three cycles
       a bit. Two cycles a bit left a one-LSB residual unresolved from a rail at ss_cold with mismatch (design
       failures).
     - function bench prints the co-simulated code beside the code that the deck finds from operating points on a
       second instance (project row function_code, at most 1 LSB): equal at every corner, 30, 32 and 30 at tt,
       ss_cold and ff_hot (CI run). It also prints the kit inverter's trip point (0.798 V at tt) and the OTA output
       at the end of the search (0.894 V) beside its regulating level at 1 mA (0.852 V). function_mismatch_code on
       the samples with the largest raw offset of each sign: equal on both samples at every corner (20 and 52 at tt,
       18 and 62 at ss_cold, 22 and 45 at ff_hot) (CI run).
   * - DR-9
     - Trim range. A 24 mV span called four sigma is two sigma each side, and the MSB unit's DNL is near
       0.4 LSB.
     - serious
     - Span of about plus and minus 12 mV at the input, units sized for DNL under 0.5 LSB.
     - rr_core block bench: offset from -11.2 to +12.5 mV over codes 0 to 63 at tt. trim bench: raw error
       -16.8 to +22.1 mV at VOUT over 60 samples, codes found 14 to 46, none at an end code. The model's
       500-sample yield is not built yet (listed).
   * - DR-10
     - Trim bench. A co-simulated sequence never regulates at code 100000, and 60 co-simulated runs of 60 us
       may not fit CI.
     - moderate
     - Short calibration bench on rowan_rail with the logic static, one ngspice run a sample: raw error at
       code 100000, the SAR from operating points, the trimmed error at the code found.
     - trim bench, 20 samples at each corner, in the sign-off run. One sample takes about 2 s (signoff sim,
       tt, timed once).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - SR-1
     - At ss_cold, VIN 1.6 V and zero load the level shift is absent, and a shift control filtered at 10 kHz
       would take about 15 us to reach the 20 mA gate level.
     - serious for the plan
     - The built rr_buffer's shift settles in 2.2 to 2.7 us (20 kohm at 30 uA, bypassed by MIM), with the
       accelerator acting meanwhile.
     - load_step bench at ss_cold (VIN 1.6 V, from zero load): 17.6 mV at 0.1 ohm and 23.5 mV at 1 ohm,
       within 50 mV.
   * - SR-2
     - The OTA's regulating level differs from the calibration decision point by corner, so one DAC offset
       cannot cancel both.
     - serious
     - The inverter reads a scaled replica of the follower and pass device biased for 1 mA.
     - The first replica (a small follower and a 1/100 pass copy, no level shift) missed: the function bench
       read 15.9 mV at 1 mA at ss_cold and 8.4 mV at ff_hot, and the trim bench 14.8 mV at ff_hot. The
       replica now copies rr_buffer's follower, pull-ups and level shift at 1/10 of their currents, and one
       DAC unit active only in calibration makes the search round (Design failures). function bench: 0.22,
       0.28 and 1.04 mV at 1 mA (tt/ss_cold/ff_hot), OTA output at the end of the search 0.793/0.426/1.574 V
       against 0.878/0.396/1.460 V in regulation. trim bench, met at every corner: 2.89 mV worst (tt), 1.98
       mV (ss_cold), 2.53 mV (ff_hot), after the divider and halving resistors were enlarged (CR-1).
   * - SR-3
     - Trimming unbalances the first stage that the accelerator reads, so with mismatch one accelerator
       device may conduct at steady state or act late.
     - moderate
     - None needed for the built circuit. Its accelerator trips far from the operating point: after trim, in
       every sample, the nearest turn-on is 40 mV from the regulated VOUT, so no device conducts at rest. The
       same margin means the accelerator does not act within the load-step row's 50 mV, which the linear loop
       meets alone.
     - trim bench, after trim, each sample: idle current of both devices, and the VOUT deviation at which each
       device's gate crosses half of VIN with the loop opened at fb. Over 20 samples at each corner: idle at
       most 6.0 nA (ff_hot), discharge at 117 to 268 mV below, charge at 40 to 241 mV above (40 mV at
       ss_cold is the nearest).
   * - SR-4
     - The load step is never run with the extracted core inside the regulator.
     - serious
     - rr_core is drawn (layout/rr_core.tcl). Its configuration of kind analog runs load_step on rowan_rail
       with the extracted core at every corner and both ESR ends, and every bench of rowan_rail simulates the
       extracted core too.
     - signoff/rr_core.toml: DRC, LVS, extraction and the locked load-step row. Before the accelerator's
       last changes: 19.92/25.50 mV (tt), 20.94/25.03 mV (ss_cold), 23.07/25.97 mV (ff_hot) at 0.1/1 ohm
       (doc/rr_core_layout.md).
   * - SR-5
     - The real calibration search is never held to the trimmed-accuracy limit.
     - moderate
     - The function bench fails when the co-simulated code is more than one LSB from the deck's code on the
       same devices (project row function_code).
     - function bench, every corner: difference 0. function_mismatch bench (project rows
       function_mismatch_code and function_mismatch_error): co-simulated runs of the samples with the largest
       raw offset of each sign, at every corner. Before rr_bias and the accelerator were last changed, the
       difference was 1 LSB at tt and ff_hot and 2 LSB at ss_cold (sample 16, 48 against 50), with the error
       at 1 mA within 2.5 mV. After rr_bias's unit stacks it was 3 LSB at ss_cold (sample 1, 18 against 15),
       with 3.31 mV of error at 1 mA (function_mismatch, ss_cold). Missed, listed in signoff/pending.

Review of the design changes
----------------------------

Three changes were made after the plan, each for a failure recorded in doc/failures.md: the trim DAC's
reference became a short wide diode at 2 uA, the calibration replica became a 1/10 copy of rr_buffer's follower,
pull-ups and level shift with a rounding unit in the DAC, and the divider and halving resistors were made of
four units each. They were reviewed by a reviewer who had no part in them, with its own runs. Two later changes
were checked only by the benches, not reviewed: the replica's own enable from the logic (sense_en) and the second
enlargement of the halving resistors (CR-1). A second reviewer, who had no part in either, then reviewed those
two (CR-4 and CR-5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - CR-1
     - One trim sample at tt reached 5.90 mV against 6 mV at VIN 1.8 V, and 6.05 mV at VIN 1.98 V. Its
       divider ratio and halved reference gave 5.88 mV, which calibration cannot see.
     - moderate
     - Halving units W 0.5 um, L 298 um, the same value with about twice the area. The divider keeps its units,
       because larger ones cost the loop up to 5 degrees at 20 mA and 1 ohm (Design failures).
     - trim bench, 20 samples at each corner: 2.89 mV (tt), 1.98 mV (ss_cold), 2.53 mV (ff_hot). Before the
       second enlargement and on other draws the worst was 5.90 mV.
   * - CR-2
     - The rounding unit acts as about 0.41 LSB at ff_hot, because the replica trips 15.6 mV below the
       regulating level there, so the search keeps code 29 (-1.03 mV) where 30 gives +0.84 mV.
     - low
     - None. The residual is 0.1 mV beyond half an LSB.
     - function bench at ff_hot: 1.04 mV at 1 mA.
   * - CR-3
     - The lowest code found at ss_cold leaves 10 codes of range, and the codes spread with a sigma of 10
       around 28.8, so the low side is 2.9 sigma where the plan asks for 4.
     - low
     - None yet. The model's 500-sample yield record is to confirm it (listed).
     - trim bench codes at ss_cold: 14 to 46 over 20 samples.
   * - CR-4
     - The enlarged halving unit at W 0.5 um, L 285 um came out 4.5 % below the old unit's value in the kit
       model (191 against 200 kohm at tt), shortening the soft-start time constant from 6.49 to 6.20 us.
     - low
     - Unit length 298 um, which gives 199.6 kohm at tt.
     - startup bench at every corner, and the reviewer's single-unit operating points at each corner.
   * - CR-5
     - While ss_rel is low the soft-start discharge grounds ref, and the filter resistors load the halving
       divider, so calibration runs with both OTA inputs at 0.2 V instead of 0.3 V.
     - information
     - None. A search with the discharge disabled (0.3 V) finds the same code at ff_hot, and the trim bench
       searches at the same 0.2 V as the chip.
     - reviewer's trim search at ff_hot without mismatch: code 29 in both cases.

The reviewer also found sound, with its own runs: the replica trips within 22 mV of the OTA's regulating level at
every corner and at VIN 1.6, 1.8 and 1.98 V (at most 0.5 mV at VOUT with mismatch); the LSB is 1.15 to 1.87 mV at
VOUT with DNL at most 0.03 LSB; the DAC reference settles at ss_cold 1.45 us before bit 4 is decided (the MSB
decision at code 32 does not depend on it); the OTA output settles within 0.07 LSB of its final value at each
decision edge; no replica branch draws current outside calibration. It did not check charge injection at release
or stability, load step and PSR after the changes, which the sign-off run covers.

The second reviewer found sound, with its own runs: sense_en is never high while cal is low, in any state of
rr_cal or after a second reset (Icarus, 285 cycles); at ss_cold the replica settles as it did when it was always
on, with the OTA output 9.7 mV (about 0.1 LSB) from its final value when the MSB is decided, the thin margin being
set by the bias start; a second reset in the co-simulated run at ss_cold finds the same code; the sense node is
clamped and cmp is at VIN in reset once VIN is up; every bench ties the new port as intended. It did not check
mismatch samples for the MSB settling margin, nor EN rising before VIN has settled.

Review of the first build
-------------------------

The first build met every row but stability. Its review (BR-1 to BR-4) and the review of the revised loop plan
(RR-1 to RR-5) asked for the changes below. Each row names its bench or project row, which CI's sign-off
run judges at every corner, and gives figures from the runs it names, with rr_core simulated from its extracted
layout. "CI run" is the whole sign-off run of the regulator's configuration in ``.ci/run`` on a clean clone of the
present revision.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - BR-1
     - Stability at ESR 0.1 ohm: 10.5 degrees at tt, 20 mA, and under 45 degrees at 1 and 20 mA at every
       corner. The OTA pole inside the loop sat at 45 kHz and G was 17 to 27 S above 300 kHz.
     - serious
     - Follower of 250 um with a 1:3 load-proportional pull-up, the level shift steered by the OTA output with four
       fifths of its current through a 4 kHz filter, OTA output mirrors at B = 2, and a 3.1 pF feed-forward capacitor
       in series with 15 kohm across the divider's top. No capacitor on the OTA. The plan's window is met in part:
       the gate pole is 24.4 to 31.1 MHz at 20 mA, G above 100 kHz is 5.9 to 9.1 S at 20 mA (under 7 S at ff_hot),
       the OTA pole inside the loop is 162 to 220 kHz at 20 mA against a crossover of 488 to 700 kHz, and the shift's
       step ends at 69 to 106 kHz (table below). The margin comes from the ESR and feed-forward zeros, which the
       stability bench sees at every locked point. Three attempts at the window itself are in the design failures
       (follower gate charge, OTA bandwidth against the 1 ohm crossover, level-shift step).
     - stability bench, every corner and locked point: 53.5 deg worst (ss_cold, 20 mA, 1 ohm) with a gain
       margin of 11.5 dB or more (CI run). The table below at 0.1 to 20 mA, 51.7 deg worst (tt, 5 mA, 0.1 ohm).
       stability_trimmed (project row, 5 samples a corner, 5 and 20 mA, 0.1 ohm): 50.3 deg worst (tt, 5 mA,
       sample 5, CI run). Crossings: every one met (below).
   * - BR-2
     - The accelerator never acted: after trim its turn-on points lay 40 to 268 mV from VOUT.
     - serious
     - Detector copies of the diode loads meet at z, a 2 Mohm resistor to the far end w of a 22 to 25 us
       integrator that holds z on its own slow average, thresholds from a resistor ladder, two comparators,
       gates with acc_en, an arming timer after ready, MDIS (about 20 uA) and MCHG (about 60 uA) on the pass
       gate.
     - trim bench, after trim, every sample: rows accel_on_min, accel_on_max and accel_idle at VIN 1.8 V
       (20 samples a corner), and the same at each corner's own VIN and at 1.55 V (5 samples). In the CI run
       turn-on lies at 9.03 to 13.30 mV at 1.8 V, 9.18 to 13.33 mV at the corners' own VIN and 9.18 to
       13.15 mV at 1.55 V, and the idle current is at most 0.0085 nA. load_step prints the peak currents of
       both devices: MDIS 12.9 to 19.3 uA on the 0 to 20 mA edge, MCHG up to 60.1 uA on the 20 to 0 mA edge
       (CI run).
   * - BR-3
     - Start-up inrush: 298 mA at tt, 533 mA at ff_hot and 682 mA at ss_cold, 1.2 to 1.5 us after release.
     - serious
     - A linear ramp from vrefh over 1 Mohm into 3.8 pF, parked just below the follower's conduction and
       kicked 60 to 80 mV lower at release, so ref waits about 3 us while the loop closes at VOUT = 0.
     - startup bench, every corner, 0 and 20 mA: rows startup_peak, startup and startup_overshoot. In the CI run the
       peak VIN current after release is at most 99.6 mA (ff_hot, 20 mA), start-up takes at most 55.7 us
       (ss_cold, 20 mA) and the overshoot is at most 4.4 mV (ff_hot, zero load). restart row (EN low for 1 us at
       zero load): VOUT stays within 1 % through the restart at every corner (CI run).
   * - BR-4
     - Slow tail after release, its node not named.
     - moderate
     - After the 20 to 0 mA edge the pass device is off and VOUT itself is the slow node: the divider drains
       it at 10 uA (about 100 us per mV at zero load). After the 0 to 20 mA edge at ff_hot the slow node is
       the level shift's filter (2.5 Mohm and 16 pF, about 40 us).
     - load_step prints the time to return within 1 % after each edge. In the CI run VOUT is back within 1 %
       1.0 to 1.9 us after the 0 to 20 mA edge and stays within it after the 20 to 0 mA edge. At ff_hot the
       filter's tail leaves VOUT 10.2 mV low at the end of the bench's window.
   * - RR-1
     - A shift steered by the sensed load current closes a positive loop through the pass device.
     - serious
     - The shift is steered by the OTA output, through 7 kohm of degeneration, and its step lies between
       about 2 and 106 kHz.
     - loop_blocks table below (step start 1.9 to 2.8 kHz, end 66 to 106 kHz); buffer_block bench.
   * - RR-2
     - A load-following OTA bias would move each sample's trimmed offset with load.
     - serious
     - The OTA's bias is fixed (tail and split sinks from rr_bias), and rr_bias was rebuilt from 4 by 4 unit
       stacks so that its spread no longer moves the loop (LR-1). VOUT between 1 and 20 mA still moves more
       than 2 mV at ff_hot, from the OTA's DC gain, not from a load-following bias.
     - load_move (project row, 20 samples a corner): 1.03 to 3.01 mV over the three corners, the worst at
       ff_hot on sample 3 (CI run). Listed in signoff/pending with three attempts in the design failures.
   * - RR-3
     - PSR at 10 kHz would fall to about 38 dB at ss_cold with G of 10 S and no shift step.
     - serious
     - The level shift's step doubles G at 10 kHz against G above 100 kHz (G at 10 kHz 11.7 to 17.6 S at 20 mA).
     - psr bench at every corner: 49.8 dB at tt, 46.4 dB at ss_cold and 49.9 dB at ff_hot (CI run). Crossings:
       47.5 dB or more.
   * - RR-4
     - Fixed accelerator thresholds leave no window at ff_hot.
     - serious
     - As BR-2: the thresholds are referred to the detector's own average, not to a fixed level.
     - as BR-2.
   * - RR-5
     - Middle loads at ss_cold: about 40 degrees at 5 mA forecast, 7 degrees at tt, 5 mA in the first build.
     - moderate
     - As BR-1. The OTA pole at tt with no load is 231 kHz, not the 0.5 MHz the fix asked for. The margin
       at mid loads comes from the zeros, as at 20 mA.
     - loop bench at 2, 5 and 10 mA (table below): 51.7 deg worst (tt, 5 mA, 0.1 ohm) without mismatch;
       stability_trimmed at 5 mA with mismatch (50.3 deg worst, CI run). Crossings.

Loop blocks by corner and load
------------------------------

The loop_blocks and loop benches at six loads, both run by ``signoff sim signoff/rowan_rail.toml loop_blocks loop
--corner tt,ss_cold,ff_hot --samples 0 --at iload=0.0001,0.001,0.002,0.005,0.01,0.02`` on the present circuit, with
rr_core extracted. The OTA pole is the one inside the loop, with the follower as its load. G is beta A_OTA A_buffer
gm_pass.

.. list-table::
   :header-rows: 1
   :widths: 10 8 10 10 10 10 8 8 10 10 10

   * - Corner
     - Load
     - OTA pole in the loop
     - OTA second pole
     - Gate pole
     - Shift step ends
     - G at 10 kHz
     - G above 100 kHz
     - Crossover, 0.1 ohm
     - Margin, 0.1 ohm
     - Margin, 1 ohm
   * - tt
     - 0.1 mA
     - 231 kHz
     - 3.65 MHz
     - 3.48 MHz
     - 77.7 kHz
     - 0.149 S
     - 0.0833 S
     - 19.6 kHz
     - 66.0 deg
     - 72.4 deg
   * - tt
     - 1 mA
     - 196 kHz
     - 3.99 MHz
     - 4.88 MHz
     - 82 kHz
     - 1.19 S
     - 0.618 S
     - 98.7 kHz
     - 58.8 deg
     - 89.8 deg
   * - tt
     - 2 mA
     - 182 kHz
     - 4.22 MHz
     - 6.53 MHz
     - 83.4 kHz
     - 2.21 S
     - 1.12 S
     - 152 kHz
     - 55.2 deg
     - 99.2 deg
   * - tt
     - 5 mA
     - 168 kHz
     - 4.62 MHz
     - 11.1 MHz
     - 85.1 kHz
     - 4.99 S
     - 2.45 S
     - 259 kHz
     - 51.7 deg
     - 106.2 deg
   * - tt
     - 10 mA
     - 163 kHz
     - 4.94 MHz
     - 17.6 MHz
     - 86.2 kHz
     - 9.31 S
     - 4.49 S
     - 385 kHz
     - 51.9 deg
     - 87.4 deg
   * - tt
     - 20 mA
     - 162 kHz
     - 5.2 MHz
     - 28.3 MHz
     - 87 kHz
     - 17.1 S
     - 8.16 S
     - 577 kHz
     - 54.4 deg
     - 63.8 deg
   * - ss_cold
     - 0.1 mA
     - 237 kHz
     - 3.67 MHz
     - 3.21 MHz
     - 66.3 kHz
     - 0.179 S
     - 0.0985 S
     - 22.6 kHz
     - 65.0 deg
     - 72.3 deg
   * - ss_cold
     - 1 mA
     - 199 kHz
     - 3.98 MHz
     - 4.86 MHz
     - 68.2 kHz
     - 1.38 S
     - 0.729 S
     - 112 kHz
     - 61.2 deg
     - 96.4 deg
   * - ss_cold
     - 2 mA
     - 187 kHz
     - 4.21 MHz
     - 6.78 MHz
     - 68.8 kHz
     - 2.51 S
     - 1.31 S
     - 175 kHz
     - 58.3 deg
     - 106.7 deg
   * - ss_cold
     - 5 mA
     - 176 kHz
     - 4.59 MHz
     - 12 MHz
     - 69.4 kHz
     - 5.52 S
     - 2.84 S
     - 302 kHz
     - 55.8 deg
     - 97.4 deg
   * - ss_cold
     - 10 mA
     - 174 kHz
     - 4.88 MHz
     - 19.3 MHz
     - 69.6 kHz
     - 10 S
     - 5.12 S
     - 458 kHz
     - 56.1 deg
     - 74.2 deg
   * - ss_cold
     - 20 mA
     - 177 kHz
     - 5.11 MHz
     - 31.1 MHz
     - 69.4 kHz
     - 17.6 S
     - 9.05 S
     - 700 kHz
     - 57.1 deg
     - 53.5 deg
   * - ff_hot
     - 0.1 mA
     - 305 kHz
     - 4.44 MHz
     - 4.22 MHz
     - 87 kHz
     - 0.0752 S
     - 0.0518 S
     - 11.6 kHz
     - 72.9 deg
     - 76.7 deg
   * - ff_hot
     - 1 mA
     - 280 kHz
     - 4.36 MHz
     - 5.16 MHz
     - 92.7 kHz
     - 0.693 S
     - 0.422 S
     - 72.5 kHz
     - 67.6 deg
     - 90.8 deg
   * - ff_hot
     - 2 mA
     - 260 kHz
     - 4.52 MHz
     - 6.49 MHz
     - 95.5 kHz
     - 1.34 S
     - 0.778 S
     - 118 kHz
     - 63.9 deg
     - 100.8 deg
   * - ff_hot
     - 5 mA
     - 237 kHz
     - 4.89 MHz
     - 10.2 MHz
     - 99.3 kHz
     - 3.17 S
     - 1.74 S
     - 215 kHz
     - 58.7 deg
     - 110.9 deg
   * - ff_hot
     - 10 mA
     - 226 kHz
     - 5.21 MHz
     - 15.6 MHz
     - 102 kHz
     - 6.08 S
     - 3.21 S
     - 327 kHz
     - 56.3 deg
     - 101.1 deg
   * - ff_hot
     - 20 mA
     - 220 kHz
     - 5.49 MHz
     - 24.4 MHz
     - 106 kHz
     - 11.7 S
     - 5.89 S
     - 488 kHz
     - 56.5 deg
     - 75.0 deg

Review of the loop and accelerator changes
------------------------------------------

The revised loop, and the accelerator with the soft-start, were each reviewed by a reviewer who had no part in
them, with its own trial decks (copies of the benches with other corners, loads, supply steps, mismatch samples
and probes). Both reviews ran on the schematic with estimated wire loads, before rr_core's extracted layout was
used in the benches and before the output mirrors went to B = 2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - LR-1
     - rr_bias's mismatch set the loop's speed: over 20 samples at tt the OTA tail spread 2.74 to 4.72 uA,
       and after trim the margin at 0.1 ohm fell to 44.5 deg (tt, 5 mA) and 43.8 deg (ss_cold, 5 mA).
     - moderate
     - rr_bias from 4 by 4 stacks of W 1 um, L 1 um units (sigma of its degeneration voltage 6.3 to 2.0 mV),
       R1 at 64 um, so the OTA's own mismatch is what is left (design failures).
     - stability_trimmed (project row, loop_trim bench: trim by the shared search, then the loop's AC response
       on the same sample, 5 samples, tt, ss_cold and ff_hot, 5 and 20 mA, 0.1 ohm): 50.3 to 62.0 deg (CI
       run).
   * - LR-2
     - ff, -40 C, VIN 1.6 V lies inside the ranges, and the crossings did not visit it: 46.2 deg at 5 mA
       nominal, 39.3 deg with mismatch; with res high and cap low 44.0 deg nominal.
     - moderate
     - As LR-1. Two crossings added: ff_cold_low (ff, -40 C, 1.6 V, res and cap low) and ff_cold_low_rh (res high,
       cap low). With mismatch at ff_cold_low_rh, 5 mA, 5 samples meet 45 deg with nothing to spare. There the bias
       follows the resistor corner (units near 0.79 uA against 1.12 uA at tt), and the OTA pole (159 kHz at 1 mA)
       lies under the crossover (259 to 269 kHz at 5 mA), so the pole must rise in rr_core. Listed in
       signoff/pending.
     - crossings (below), without mismatch: 55.2 and 51.6 deg worst. loop_trim with 5 samples at the two
       corners (``signoff sim tb/crossings.toml loop_trim --corner ff_cold_low,ff_cold_low_rh`` on the present
       circuit): ff_cold_low 48.9 to 55.1 deg at 5 mA and 55.5 to 60.2 deg at 20 mA; ff_cold_low_rh 45.0 to
       51.8 deg at 5 mA (the least 45.003 deg, sigma 3.2 deg) and 50.3 to 55.3 deg at 20 mA.
   * - LR-3
     - load_move missed at ff_hot in every sample (3.03 to 4.42 mV), from 44.4 dB of OTA gain.
     - serious
     - Not fixed. Three attempts are recorded in the design failures, and the row is listed in
       signoff/pending with its figure.
     - trim bench, load_move: 3.03 to 4.42 mV at ff_hot over 20 samples (reviewer's run), 1.03 to 3.01 mV
       over the three corners on the present circuit (CI run).
   * - LR-4
     - Dropout after trim at ss_cold, 1.55 V, 20 mA: one sample of 20 at 2.03 %, with 21 uA through the
       accelerator's charge device.
     - moderate
     - As AR-1: the comparators keep their headroom at 1.55 V, so both devices stay in cutoff there.
     - accel_idle_1v55 and accel_on_min_1v55 (project rows, trim bench at 1.55 V, 5 samples). dropout
       bench.
   * - LR-5
     - During the soft-start the level shift's filter is shorted, and the loop falls under 45 deg (31.3 deg at
       ss_cold, 1 mA, 0.1 ohm). Start-up itself passes.
     - low
     - None. The mode lasts about 32 us of each start, with ref ramping, and the startup bench at 0 and 20 mA
       shows no ringing (overshoot within the startup_overshoot row).
     - startup bench, row startup_overshoot. The loop in this mode is not a row.
   * - AR-1
     - The comparators had no headroom at VIN 1.6 V: turn-on fell to 4.33 mV at ss_cold in 9 of 20 samples,
       and at 1.55 V one sample held MCHG on at steady state.
     - serious
     - Comparator loads at W 4 um, L 0.18 um and 2 uA tails, 0.28 V across the pairs at 1.55 V.
     - accel_on_min_vin, accel_on_max_vin, accel_idle_vin and the same at 1.55 V (project rows, 5 samples):
       9.1 to 10.4 mV at ss_cold at 1.55, 1.6 and 1.8 V (trim bench, ss_cold, samples 1 to 5
       at each VIN, CI run).
   * - AR-2
     - EN low for 1 us with VOUT charged left the integrator wound up at ready; MDIS held the gate down and
       VOUT rose 57 mV at ss_cold.
     - serious
     - The devices are armed only once acc_en is high and z has stayed between the thresholds for 5 to 10 us
       (a timer on a 0.3 pF MIM, reset while z is outside), and the integrator keeps its fast tail until then.
     - restart (project row, restart bench, every corner): VOUT within 1 % through the restart at every
       corner, with a peak deviation of 1.1 to 4.8 mV (CI run).
   * - AR-3
     - With the drawn core MDIS crossed 1 uA after the VOUT minimum on the 0 to 20 mA edge, and MCHG never
       fired on release.
     - moderate
     - Comparator tails at 2 uA, and the DAC taps routed as moving nets, away from the comparator outputs.
     - load_step, peaks of both devices. Both turn on within 0.5 mV of each other at every corner
       (trim bench, nominal).
   * - AR-4
     - MDIS pulsed at about 6.4 MHz on the 20 mA plateau at ff_hot, 1 ohm.
     - moderate
     - A 40 nA tail for the integrator while either comparator fires, so the average follows a slow
       deviation within a few microseconds.
     - load_step, ff_hot, 1 ohm: no pulse on the plateau (design failures).
   * - AR-5
     - A VIN step of 1.6 to 1.98 V in 1 us set the accelerator oscillating for 90 us (VOUT -25.8 to +11.6 mV),
       because the integrator's output followed VIN.
     - serious
     - Integrator output stage as an NMOS on avg with a PMOS bias from vbp, referred to ground.
     - line_step (project row, VIN 1.6 to 1.98 V and back in 1 us at 20 mA, every corner, at most
       11 mV): 6.6 to 7.0 mV at the three corners (CI run).
   * - AR-6
     - A restart at 20 mA with VOUT partly discharged brought the release peak at ff_hot to 138 to 142 mA,
       44 % above the first start.
     - low
     - None. It stays under the 150 mA of the startup_peak row. Not rerun after the accelerator changes.
     - reviewer's restart decks at ff_hot, 20 mA, EN low for 1, 5 and 15 us.
   * - AR-7
     - The pin meter in the load-step decks rang at 1.2 uA after the release edge.
     - low
     - Gear integration in the load-step, load_step_trim and line_step decks.
     - load_step prints the peaks.

The loop's reviewer also found sound, with its own runs: the nominal margin over 10 loads from 0.1 to 20 mA and
seven ESR values at tt, the least being 50.35 deg at 7 mA; every crossing then built; tt, fs and sf at -40 C,
1.6 V (47.9 deg or more); 3 nH in series with the output capacitor; a gain margin of 13.2 dB or more; PSR at
10 kHz with 20 samples, 41.8 dB worst at ss_cold. It did not check the extracted core, mismatch at the other
crossings, more than 20 samples, a load step during the soft-start, ESR under 0.1 ohm, function_mismatch, noise,
or the mechanism of the negative conductance near 3 MHz. The accelerator's reviewer also found sound: the idle
current and turn-on points at VIN 1.8 V, the first start at every corner, an EN restart at zero load at tt and
ff_hot, and steps from 1 and 10 mA. It did not check the crossings, mismatch in the soft-start, the extracted
core at 0.1 ohm or in start-up, or VIN steps at other corners.

Review of the start-up and calibration changes
----------------------------------------------

Two changes came after the review of the loop and accelerator: the bias start-up kick MS3 now pulls vbp to vss,
and rr_cal decides each bit on the third clock edge instead of the second (design failures, "Start-up kick too
weak for the gate area on vbp" and "Calibration bit too short for a small residual"). A reviewer who had no part
in either reviewed both with its own decks, on the regulator's netlists with rr_core extracted. In its
calibration decks the logic is held by sources and a set current at the OTA output gives the residual.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - RV-1
     - At ss, 125 C and VIN 1.6 V without mismatch, the OTA output needs 1.55 us to resolve 1.08 LSB from the
       low rail, so a residual under about 1.2 LSB that follows a rejected trial is lost in a 1.5 us bit and
       can leave the code 2 LSB below the operating-point search.
     - moderate
     - Not fixed. A fourth cycle would bring start-up at ss_hot from 56.7 to about 59.7 us. The fix is to start
       each bit near the trip, by equalizing the OTA output to the replica's trip level when the code
       changes. Listed in signoff/pending.
     - reviewer's decks at ss_hot. The co-simulated runs at ss_hot found the deck's code on both function_mismatch
       samples (19 and 49) and in the function bench (30), and start-up took 56.7 us (``signoff sim
       tb/crossings.toml function_mismatch``, and ``function startup``, at ss_hot).
   * - RV-2
     - The comment on the three-cycle bit gave about 1.1 us for one LSB at ss_cold. That time was for a residual
       of 1.8 LSB, and one LSB takes 1.27 to 1.35 us.
     - low
     - Comment and design failure corrected with the reviewer's figures.
     - reviewer's decks at ss_cold, with and without seed 14.
   * - RV-3
     - The pending row of function_mismatch_code stayed after the row was met, so the sign-off run failed.
     - serious
     - Row removed from signoff/pending, README's figure updated.
     - CI run.
   * - RV-4
     - The review table, the README and the pending reason still described two cycles a bit and the old
       start-up figure.
     - low
     - Updated (DR-8, README results, design failures).
     - reading.
   * - RV-5
     - The regulation-error unit test gave the same result with the window from 55 us and from 60 us.
     - low
     - tests/cases/function_vout.txt holds a 0.83 % dip at 57 us that the 60 us window leaves out.
     - tests/test_measure.py, ErrorPercent.

The reviewer also found sound, with its own runs: MS3 turns off at tt, ss, ff, sf and fs at -40, 27 and 125 C and
VIN 1.55 and 1.98 V (34 points), with the start node at 26 mV or less and at most 37 pA of leakage, which moves
the unit currents by at most 0.0056 %; the bias start reads 100 % with 10 us and 1 ms ramps at the three corners,
six crossings and four more supply and temperature points; start-up settles at 56.6 us at ss_hot and 55.6 us at
ss_cold; the restart bench, tb/rr_cal_cosim_tb.spice and the reset test fit the longer sequence; read from ready
instead of 60 us, the regulation error would be 0.92 % at ss_cold. It did not check the calibration timing with
other mismatch samples, at ff_hot or at VIN 1.98 V, the kick's transient current during the VIN ramp, charge
injection at code changes, or the rows left to the CI run.

Stability at -40 C
------------------

The loop bench was later run at -40 C with VIN at 1.8 and 1.98 V at every process corner (project row
stability_cold). The change that met it was checked by the benches and the CI run, and was not reviewed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - ST-1
     - 40.97 deg at ss, -40 C, VIN 1.98 V, 20 mA, 1 ohm. The DAC switches tied the taps' wiring to d1 and d2,
       more so as VIN rises.
     - serious
     - Tap cascodes MDK5 to MDK0 on vbn, and RFF (15 kohm) in series with CFF (design failures).
     - stability_cold: 50.6 deg worst (ss, 1.98 V, 20 mA, 1 ohm), gain margin 11.0 dB or more (CI run).

Crossings
---------

``make crossings`` runs each block's bench, and the stability, stability_cold and psr benches at all their
points, at ss_hot (ss, 125 C, 1.6 V), ff_cold (ff, -40 C, 1.98 V), ff_hot_low (ff, 125 C, 1.6 V), ss_passives_low
(ss devices, low res and cap), ff_passives_high (ff devices, high res and cap), ff_cold_low and ff_cold_low_rh
(ff, -40 C, 1.6 V, LR-2), with rr_core extracted. stability_cold sets each crossing's temperature to -40 C and
its VIN to 1.8 and 1.98 V, and keeps its process and passives. doc/crossings.md holds every figure that it
printed.

.. list-table::
   :header-rows: 1
   :widths: 14 20 22 11 11 11 11

   * - Crossing
     - Stability, worst point
     - stability_cold, worst point
     - PSR at 10 kHz
     - PSR at 100 kHz
     - Bias start
     - Status
   * - ss_hot
     - 53.4 deg (0.1 ohm, 20 mA)
     - 50.6 deg (1.0 ohm, 20 mA, 1.98 V)
     - 48.8 dB
     - 36.2 dB
     - 100 %
     - met
   * - ff_cold
     - 53.8 deg (1.0 ohm, 20 mA)
     - 53.8 deg (1.0 ohm, 20 mA, 1.98 V)
     - 51.2 dB
     - 36.9 dB
     - 100 %
     - met
   * - ff_hot_low
     - 55.9 deg (0.1 ohm, 20 mA)
     - 53.8 deg (1.0 ohm, 20 mA, 1.98 V)
     - 49.0 dB
     - 35.6 dB
     - 100 %
     - met
   * - ff_cold_low
     - 55.2 deg (0.1 ohm, 1 mA)
     - 53.8 deg (1.0 ohm, 20 mA, 1.98 V)
     - 49.3 dB
     - 36.2 dB
     - 100 %
     - met
   * - ff_cold_low_rh
     - 51.6 deg (0.1 ohm, 20 mA)
     - 52.1 deg (0.1 ohm, 20 mA, 1.8 V)
     - 47.5 dB
     - 34.6 dB
     - 100 %
     - met
   * - ss_passives_low
     - 51.3 deg (1.0 ohm, 20 mA)
     - 47.9 deg (1.0 ohm, 20 mA, 1.98 V)
     - 47.8 dB
     - 36.2 dB
     - 100 %
     - met
   * - ff_passives_high
     - 55.1 deg (0.1 ohm, 20 mA)
     - 53.7 deg (0.1 ohm, 20 mA, 1.8 V)
     - 47.6 dB
     - 35.7 dB
     - 100 %
     - met

Every crossing meets the stability, stability_cold, psr and bias_start rows and the psr_100k stretch. The
thinnest is ss_passives_low at -40 C, VIN 1.98 V, 20 mA and 1 ohm, 47.9 deg, with the crossover at 6.2 MHz and a
gain margin of 9.8 dB. At its own temperature and VIN the same crossing reads 51.3 deg there. The crossings were
run on the present circuit by ``tb/crossings.py 4`` (the script of ``make crossings``).
