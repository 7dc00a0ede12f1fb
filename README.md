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

## Results

Every row is judged by `signoff run signoff/rowan_rail.toml` in CI at tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C)
and ff_hot (1.98 V, 125 C), with rr_core simulated from its extracted layout and the other blocks from their
schematics with estimated wire loads between blocks. A full run of that command on the present revision has not
been recorded yet, so the table gives, for each row, the run that made its figure. "Extracted core" marks a run
on the drawn core, "schematic" one before it.

| Row | Limit | Figure | Run | Source | Status |
|---|---|---|---|---|---|
| function_tt, function | at most 2 % | 1.83 % at ss_cold | function, ss_cold, present revision (co-simulated code 48 against 32, function_code missed and listed) | extracted core | met at ss_cold |
| load_step | at most 50 mV | 25.97 mV (ff_hot, 1 ohm) | signoff/rr_core.toml, every corner and ESR end, before the accelerator's last changes | extracted core | met |
| startup | at most 60 us | 48.3 us at tt | startup, tt, B = 2 | extracted core | met at tt |
| stability | at least 45 deg | 53.5 deg (tt, 20 mA, 0.1 ohm) | loop, every corner and locked point, present revision | extracted core | met |
| psr | at least 40 dB | 50.0 dB at tt, 46.3 dB at ss_cold | psr, tt, B = 2; design review's run at ss_cold | extracted core, schematic | met |
| dropout | at most 1 % | 0.041 % at tt | dropout, tt, B = 2 | extracted core | met at tt |
| iq | at most 60 uA | 52.8 uA | iq, tt, after rr_bias's unit stacks | extracted core | met |
| bias_start | at least 90 % | 100 % | bias_start, tt, both ramps | extracted core | met at tt |
| load_step_30mv (stretch) | at most 30 mV | 25.97 mV (ff_hot, 1 ohm) | as load_step | extracted core | met |
| psr_100k (stretch) | at least 30 dB | 36.1 dB at tt | psr, tt, B = 2 | extracted core | met at tt |
| stability_trimmed (project) | at least 45 deg | 46.7 deg (tt, 5 mA, 0.1 ohm) | loop_trim, 20 samples at tt | extracted core | met at tt |
| line_step (project) | at most 11 mV | 8.9 mV (tt, 1 ohm) | line_step, tt | extracted core | met at tt |
| accel_on_min, accel_on_max (project, at 1.8 V, own VIN and 1.55 V) | 8 to 15 mV | 9.5 to 14.1 mV | trim, every corner, 5 samples, present revision | extracted core | met on 5 samples |
| accel_idle (project, same VIN sets) | at most 10 nA | 0.0075 nA (ff_hot) | as above | extracted core | met on 5 samples |
| trim | at most 6 mV | 2.80 mV (ss_cold) | as above | extracted core | met on 5 samples |
| load_move (project) | at most 2 mV | 2.85 mV at ff_hot | trim, every corner, 5 samples, present revision | extracted core | missed, listed in signoff/pending |
| function_mismatch_code (project) | at most 1 LSB | 3 LSB at ss_cold | function_mismatch, ss_cold, before the accelerator's last change | extracted core | missed, listed in signoff/pending |
| model_agree, logic_bench, flow_* | | | | | not built |

The trim row is taken after trim and trim_raw before it. Every open item is listed, with its figure and reason,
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
installs what it uses, builds everything from source and calls `make test`. Its time on a clean clone has not
been measured on the present revision: one run, started from a clean clone with an empty HOME on this 8-core
machine while other simulations shared it, was stopped after 75 minutes with the trim and load-step rows done and
the loop_trim, restart, line_step, function_mismatch and block benches still to run, far over the 30 minutes that
CI aims at. Its verdict is SIGNOFF OPEN while rows stand in the pending list.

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
