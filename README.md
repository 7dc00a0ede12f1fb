# ROWAN-RAIL

ROWAN-RAIL is a self-calibrating low-dropout regulator hard macro on SKY130. It delivers 1.2 V at up to 20 mA
from a 1.6 to 1.98 V input over -40 to 125 C, for the sensor and logic domains of an automotive controller, with
a 1 uF off-chip capacitor whose ESR lies between 0.1 and 1 ohm. A 0.6 V reference and a 2 MHz clock come from
outside. After power-up a successive-approximation search trims the error amplifier's offset, and the loop then
closes through a soft-start.

## Block diagram

```
 VREF 0.6 V ──► rr_softstart ──ref 0.3 V──┐
                (halves, ramps)           ▼
                                   ┌──────────────┐  ota  ┌─────────────┐  gate  ┌──────────┐
                       fb ───────► │  rr_core     │ ────► │ rr_buffer   │ ─────► │ rr_pass  │ ──► VOUT ──┬── 1 uF
                    (VOUT/4)       │  PMOS OTA    │       │ follower,   │   ▲    │ 11 mm    │            │   + ESR
                       ▲           │  trim DAC    │       │ level shift │   │    │ PMOS     │            │
                       │           │  accelerator │ ──────┼─── acc ─────┼───┘    └──────────┘            │
                       │           └──────────────┘       └─────────────┘                                │
                       │                  │ ota_core                                                     │
                       │                  ▼                                                              │
                       │           rr_replica (1/10 buffer copy, calibration only) ── sense ──► kit inverter ── cmp
                       │                                                                                 │
                       └──────────── rr_divider ◄────────────────────────────────────────────────────────┘

 cmp ──► rr_cal (SAR) ──► trim[5:0], cal, sense_en, ss_rel, ss_byp, READY      CLK 2 MHz, EN ──► rr_cal
 rr_bias feeds every block from VIN
```

| Block | View | Function |
|---|---|---|
| rr_bias | xschem/rr_bias.sch | self-biased current reference with start-up, 1 uA units |
| rr_core | xschem/rr_core.sch, layout/rr_core.tcl | symmetric OTA with PMOS pair, 6-bit trim DAC in the load, transient accelerator, calibration and isolation switches |
| rr_replica | xschem/rr_replica.sch | 1/10 copy of the buffer, enabled only during the search, whose output the kit inverter reads |
| rr_buffer | xschem/rr_buffer.sch | PMOS source follower with load-proportional pull-up, filtered level shift and hold-off |
| rr_pass | xschem/rr_pass.sch | 11 mm PMOS pass device, 1/1100 sense copy, leakage bleed |
| rr_divider | xschem/rr_divider.sch | res_high_po divider, VOUT/4 |
| rr_softstart | xschem/rr_softstart.sch | reference halving and a linear soft-start ramp, parked until release |
| rr_cal | rtl/rr_cal.sv | calibration sequence: reset, settle, MSB-first SAR with the replica enabled, release, soft-start bypass, ready |
| rowan_rail, rowan_rail_cosim | spice/ | hand-written top levels, without and with the co-simulated logic |

Every schematic is drawn by hand except rr_divider, whose regular resistor string is typed out by
xschem/gen_rr_divider.py (with xschem/schematic.py), as its first line says. rr_core alone is drawn as layout:
doc/rr_core_layout.md describes it, and every bench simulates it from its extraction.

## Pins

| Pin | Type | Function |
|---|---|---|
| VIN | supply | input, 1.6 to 1.98 V |
| VSS | supply | ground |
| VOUT | output | 1.2 V at 0 to 20 mA, with 1 uF off-chip (ESR 0.1 to 1 ohm) |
| VREF | input | 0.6 V reference |
| CLK | input | 2 MHz clock of rr_cal, swinging to VIN |
| EN | input | asynchronous active-low reset of rr_cal, swinging to VIN |
| READY | output | high once the search and the soft-start are done |

EN is the calibration logic's reset, and the logic has no power-on reset of its own. EN must be held low until
VIN is within its range and CLK runs. The search starts when EN rises, and the start-up figure is taken with EN
rising at the end of the 10 us VIN ramp, as in the function, start-up and restart benches. With EN tied high
through power-up the flops start in an unknown state and the search is not run from its start, so VOUT is left at
a code that can miss the function row.

## Results

Every row is judged by `signoff run signoff/rowan_rail.toml` in CI at tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C)
and ff_hot (1.98 V, 125 C), with rr_core simulated from its extracted layout (capacitance only) and the other
blocks from their schematics with estimated wire loads between blocks. The figures below are the worst of that
run in `.ci/run` on a clean clone of the present revision, with rr_core extracted in every analog bench. Mismatch rows
use fixed seeds (20 samples a corner for trim and its accelerator rows at 1.8 V, 5 for the others).

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt, function | at most 2 % | 0.44 % | ff_hot (0.41 % at tt) | extracted core | met |
| load_step | at most 50 mV | 22.78 mV | ff_hot, ESR 1 ohm | extracted core | met |
| startup | at most 60 us | 55.7 us | ss_cold, 20 mA | extracted core | met |
| trim (after trim) | at most 6 mV | 2.09 mV | ff_hot, sample 19, calibrated at the corner where it is read | extracted core | met |
| trim_raw (before trim) | reported | -31.2 to 18.9 mV | 60 samples | extracted core | reported |
| stability | at least 45 deg | 53.5 deg | ss_cold, 20 mA, ESR 1 ohm | extracted core | met |
| psr | at least 40 dB | 46.4 dB | ss_cold | extracted core | met |
| dropout | at most 1 % | 0.051 % | ss_cold, 1.55 V | extracted core | met |
| iq | at most 60 uA | 56.5 uA | tt | extracted core | met |
| bias_start | at least 90 % | 100 % | every corner, both ramps | extracted core | met |
| logic_reset | no unknown output | 0 | reset test | RTL in Icarus | met |
| load_step_30mv (stretch) | at most 30 mV | 22.78 mV | ff_hot, ESR 1 ohm | extracted core | met |
| psr_100k (stretch) | at least 30 dB | 35.9 dB | ss_cold | extracted core | met |
| function_code (project) | at most 1 LSB | 0 LSB | every corner | extracted core | met |
| function_mismatch_code (project) | at most 1 LSB | 0 LSB | every corner, both samples | extracted core | met |
| function_mismatch_error (project) | at most 6 mV | 2.07 mV | ff_hot | extracted core | met |
| load_step_trimmed (project) | at most 50 mV | 22.78 mV | ff_hot, ESR 1 ohm, sample 5 | extracted core | met |
| stability_cold (project, -40 C, VIN 1.8 and 1.98 V) | at least 45 deg | 50.6 deg | ss, 1.98 V, 20 mA, ESR 1 ohm | extracted core | met |
| stability_trimmed (project) | at least 45 deg | 50.3 deg | tt, 5 mA, sample 5 | extracted core | met |
| startup_peak (project) | at most 150 mA | 99.6 mA | ff_hot, 20 mA | extracted core | met |
| startup_overshoot (project) | within 12 mV | 4.4 mV | ff_hot, zero load | extracted core | met |
| restart (project) | at most 60 us | 0 us | EN low for 1 us at zero load, VOUT stays within 1 % | extracted core | met |
| line_step (project) | at most 11 mV | 6.97 mV | ff_hot | extracted core | met |
| en_low (project) | at most 60 uA | 45.1 uA | ff_hot | extracted core | met |
| accel_on_min, accel_on_max (project, 1.8 V, own VIN, 1.55 V) | 8 to 15 mV | 9.03 to 13.33 mV | ss_cold and ff_hot | extracted core | met |
| accel_idle (project, same VIN sets) | at most 10 nA | 0.0085 nA | ff_hot | extracted core | met |
| load_move (project) | at most 2 mV | 3.01 mV | ff_hot, sample 3 | extracted core | missed, in signoff/pending |
| model_agree, logic_bench, flow_* |  |  |  |  | not built, in signoff/pending |

signoff/rr_core.toml passes in the same run: DRC, LVS, extraction and its load step with the extracted core at
every corner and both ESR ends (22.78 mV worst, ff_hot, 1 ohm).

The trim row is taken after trim and trim_raw before it. Each sample's calibration runs at the corner and VIN
where the row is read, and the code is then held. The 6 mV figure is therefore not held when temperature or VIN
moves after calibration, and only a restart through EN finds the code again. While EN is low and during the search
that follows, the pass device is off and VOUT is held only by the output capacitor. The restart row is met at
zero load, but under load a restart is a new start-up. Every open item is listed, with its figure and reason,
in signoff/pending. doc/design_review.rst keeps the review findings and the runs that cover them, with the loop's
poles by corner and load and the crossings, and doc/failures.md the design failures met so far.

The function bench (make function) writes doc/function_tt.png: VOUT and the trim code at tt through power-up,
calibration, soft-start and the load steps.

## Tools

The project needs these tools, all present on the build machine:

- `signoff`, the project's sign-off command (`signoff help`). A run is signed off only when the last line of
  `signoff run` reads SIGNOFF PASS. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.
- ngspice 45 with d_cosim and `ngspice vlnggen`, Verilator 5, xschem, Magic, netgen, KLayout with its Python module
  (`$PYTHON_EXE`, for the layout plot), and the sky130A PDK under `$PDK_ROOT`
  (default /opt/pdk).
- Python 3 with numpy and matplotlib, which `.ci/run` installs.

## Use

On a fresh machine two commands do all the set-up:

```
make function   # netlists, logic library, the function bench at tt and doc/function_tt.png
make test       # unit tests of tb/measure.py, then signoff run, whole, on each configuration in signoff/
```

Single benches run with `signoff sim signoff/rowan_rail.toml BENCH --corner tt`. CI runs `.ci/run`, which
installs what it uses, builds everything from source and calls `make test`. On a clean clone with an empty HOME on
this 8-core machine it took 48 minutes 35 seconds (wall time, 374 CPU-minutes), over the 30 minutes that CI aims
at. Its verdict is SIGNOFF OPEN while rows stand in the pending list.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, and the divider's generator |
| layout/ | Magic script of rr_core's layout |
| spice/ | hand-written top levels |
| rtl/ | calibration logic and its d_cosim wrapper |
| tb/ | ngspice benches, block benches, the logic reset test and measure.py, which computes the settling time, load-step deviation, phase margin and regulation error from the benches' waveforms |
| tests/ | unit tests of tb/measure.py, with their input files in tests/cases/ |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review, failures and plots |
