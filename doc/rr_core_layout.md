# rr_core layout

The core is drawn by a Magic Tcl script, `layout/rr_core.tcl`, which `make layout` runs headless to write
`build/layout/rr_core.gds`. The script reads every device's nets and size from the netlisted schematic, so only
the placement lives in the script. We draw each transistor with the PDK's own Magic generator
(`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, no guard ring, gate contacts on top only). Taps, straps
and wiring are painted by the script's own procedures.

![rr_core layout](rr_core_layout.png)

The picture is made from the GDS by `make layout_plot`, which runs `layout/plot_layout.py` with KLayout's
LayoutView in the PDK's layer colours.

## Floorplan

Devices sit in rows, and every row has its own tap ring and a routing channel above it. The rows are listed from
the bottom.

| Row | Devices | Ring and well |
|---|---|---|
| 1 | 10 DAC dummies | p+ taps, vss |
| 2 to 9 | the 8 by 8 DAC map, with a dummy at each end | p+ taps, vss |
| 10 | 10 DAC dummies | p+ taps, vss |
| 11 | DAC reference diode MDD, steering switches MDA5 to MDA0, MDC5 to MDC0, MDH | p+ taps, vss |
| 12 | split sinks around the diode loads MN1 and MN2 | p+ taps, vss |
| 13 | MAM, output mirror MN3 and MN4, MCM, MCB | p+ taps, vss |
| 14 | input and calibration switches, MIN, MAC, MDIS | p+ taps, vss |
| 15 | tail units with MDB, MAB, MCD, MCO, MCC, mirror MP3 and MP4, MIP, MCHG | n+ taps, n-well on vin |
| 16 and 17 | input pair MP1 and MP2 | n+ taps, n-well on tail |

The pair has its own wells because its bulk is tied to tail. Only vss taps the substrate. Every device lies within
a few microns of a tap ring, well inside the 15 um latch-up rule that Magic checks.

Devices that must match are split into equal units and drawn in these orders, left to right, where D is a dummy
with every terminal on the bulk net.

| Group | Unit | Order |
|---|---|---|
| Input pair, row 16 | W 10 um in 2 fingers, L 0.5 um, 4 per device | D A B B A D |
| Input pair, row 17 | same | D B A A B D |
| Diode loads MN1, MN2 | W 2 um, L 2 um, 2 per device | D A B B A D |
| Split sinks, side 1 and 2 | W 1 um, L 1 um | 1A1 2A1 2A2 1A2, loads, 2B2 1B2 1B1 2B1 |
| Mirror MN3, MN4 | W 4 um, L 4 um, 6 per device | D A B B A A B B A A B B A D |
| Mirror MP3, MP4 | W 3 um, L 2 um, 2 per device | D A B B A D |

The pair's two rows cross, so MP1 and MP2 share their centroid in both directions.

The 64 DAC units (W 1 um, L 16 um) fill an 8 by 8 array inside a ring of dummies. Each bit from 1 to 5 sits on
cells that are point-symmetric about the array centre, so its centroid is the centre. Bit 5 is a checkerboard. Bit
0 and the half-LSB unit take the two cells next to the centre.

```
row 9   3 5 4 5 3 5 4 5
row 8   5 1 5 4 5 2 5 4
row 7   4 5 2 5 4 5 3 5
row 6   5 4 5 h 5 4 5 3
row 5   3 5 4 5 0 5 4 5
row 4   5 3 5 4 5 2 5 4
row 3   4 5 2 5 4 5 1 5
row 2   5 4 5 3 5 4 5 3
```

## Wiring

- li and metal1 carry the generator's contacts, the gate straps across fingers and the tap rings.
- Metal2 carries the drain and source bars across fingers, and one jog from each ring to its net's trunk.
- Metal3 carries a vertical stub from every pin up to the channel, and the trunks to the left of the rows.
- Metal4 carries one channel track for each net of the row below.

A net that appears in more than one channel or ring, and every port, has a trunk. Ports are labelled on metal3 at
the top of their trunks, with the schematic's names and in the order of its `.subckt` line. Every inner net has
one plain label on its first track, so its extracted name is the schematic's. acc_en and acc_enb
reach no device in the present schematic, so they are labelled pieces of metal3 only.

## Results

The core is 214.8 um by 215.5 um. Rows are left-aligned and the DAC rows set the width, so the area has not been
worked on. The figures below come from `signoff run signoff/rr_core.toml` on the extracted layout, with
capacitance only.

| Check | Result |
|---|---|
| DRC, KLayout deck on one thread and Magic's full rules | no violation |
| LVS, Magic and netgen | 115 devices and 26 ports match |
| Area | 46,311 um2 |
| Wiring capacitance | 2,168 fF |

Summed from the coupling and ground capacitors in the same extracted netlist (a coupling counts on both of its
nets), vss carries 1,081 fF, vdac 766 fF (mostly the DAC gate straps), d1 136 fF and d2 148 fF.

The load step runs the whole regulator with rr_core extracted and the other blocks as schematics, with the
estimated wire loads of the top level left in place. It is the `load_step` bench of the same run.

| Corner | ESR 0.1 ohm | ESR 1 ohm |
|---|---|---|
| tt | 15.98 mV | 24.76 mV |
| ss_cold | 19.21 mV | 24.64 mV |
| ff_hot | 21.89 mV | 26.09 mV |

The limit is 50 mV.

## Changing the circuit

The split table, the DAC map and the row list are the only places that name devices. A device that appears in the
netlist but in no row, or takes more units than it has, stops the script, so a changed schematic cannot leave a
device out silently. Devices under L 0.26 um with more than one finger must be split into single fingers, because
the generator then staggers the gate contacts between top and bottom. The script draws only nfet_01v8 and
pfet_01v8 and stops on any other device.
