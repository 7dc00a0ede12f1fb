Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases
through it and reported only faults they could show. A second review of the plan added five cases (SR-1 to
SR-5). The tables below keep each finding, its severity, what was done about it and the run that covers it.
Figures come from the schematic with estimated wire loads. Unless a row says otherwise they are from
``signoff run signoff/rowan_rail.toml`` as run by CI on a clean clone, whose benches are named in the last
column.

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
       corner, 20 mA: 10.5 to 22.0 degrees at 0.1 ohm, 45.4 to 51.4 degrees at 1 ohm. Not met, listed in
       signoff/pending.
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
       output, which the specification excludes (Design failures). Listed in signoff/pending.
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
     - Isolation brings the OTA output's time constant down. Ten settle cycles before the MSB and two cycles a
       bit.
     - function bench prints the co-simulated code beside the code that the deck finds from operating points on
       a second instance (project row function_code, at most 1 LSB): equal at every corner (30, 31 and 29).
       It also prints the kit inverter's trip point (0.798 V at tt) and the OTA output at the end of the
       search (0.793 V) beside its regulating level at 1 mA (0.878 V).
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
     - The core's layout is not built yet. Its configuration of kind analog will run load_step on rowan_rail
       with the extracted core at every corner and both ESR ends.
     - Listed in signoff/pending until the layout exists.
   * - SR-5
     - The real calibration search is never held to the trimmed-accuracy limit.
     - moderate
     - The function bench fails when the co-simulated code is more than one LSB from the deck's code on the
       same devices (project row function_code).
     - function bench, every corner: difference 0. Co-simulated runs of the mismatch samples with the largest
       offset of each sign are not built yet (listed).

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
