# rr_core layout

The core is drawn by a Magic Tcl script, `layout/rr_core.tcl`, which `make layout` runs headless to write
`build/layout/rr_core.gds`. The script reads every device's nets and size from the netlisted schematic, so only
the placement lives in the script. We draw each device with the PDK's own Magic generator: transistors as
`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` (no guard ring, gate contacts on top only), resistors as
`sky130_fd_pr__res_high_po_0p35` snakes and the integrator capacitor as `sky130_fd_pr__cap_mim_m3_1`. Taps,
straps and wiring are painted by the script's own procedures.

![rr_core layout](rr_core_layout.png)

The picture is made from the GDS by `make layout_plot`, which runs `layout/plot_layout.py` with KLayout's
LayoutView in the PDK's layer colours.

## Floorplan

Devices sit in rows, and every row has its own tap ring. Rows are grouped into shelves: the rows of a shelf
stand side by side, 2 um apart ring to ring, under one routing channel. The shelves are listed from the bottom.

| Shelf | Rows, left to right | Ring and well |
|---|---|---|
| 1 | 10 DAC dummies | p+ taps, vss |
| 2 to 9 | the 8 by 8 DAC map, with a dummy at each end | p+ taps, vss |
| 10 | 10 DAC dummies | p+ taps, vss |
| 11 | DAC reference diode MDD, tap cascodes MDK5 to MDK0 each beside its switch pair, steering switches MDA5 to MDC0 and MDH, integrator bias MIDIV, MIT, MITF, MITS and the boost tail MITB to MITD, ladder diodes MR1 and MR2, NMOS of the accelerator gates, the arming timer's NMOS, and MDIS | p+ taps, vss |
| 12 | split sinks around the loads MN1 and MN2, detector copies MAD1 and MAD2, mirror MN3 and MN4, input and calibration switches, MIN, integrator pair MI1 and MI2, the integrator's NMOS output MW, both comparators' NMOS | p+ taps, vss |
| 13 | input pair, first row | n+ taps, n-well on tail |
| | tail units with MDB, mirror MP3 and MP4, MIP, MCHG, and the accelerator's PMOS (integrator loads, MWB, comparator loads, gates, the arming timer's source) | n+ taps, n-well on vin |
| 14 | input pair, second row | n+ taps, n-well on tail |
| | resistor row | p+ taps, vss |
| | integrator capacitor CI and the arming timer's CT | none |

The pair has its own wells because its bulk is tied to tail. Only vss taps the substrate. Every device lies within
a few microns of a tap ring, well inside the 15 um latch-up rule that Magic checks.

Devices that must match are split into equal units and drawn in these orders, left to right, where D is a dummy
with every terminal on the bulk net.

| Group | Unit | Order |
|---|---|---|
| Input pair, shelf 13 | W 10 um in 2 fingers, L 0.5 um, 4 per device | D A B B A D |
| Input pair, shelf 14 | same | D B A A B D |
| Diode loads MN1, MN2 | W 2 um, L 2 um, 2 per device | D A B B A D |
| Split sinks, side 1 and 2 | W 1 um, L 1 um | 1A1 2A1 2A2 1A2, loads, 2B2 1B2 1B1 2B1 |
| Detector copies MAD1, MAD2 | W 8 um in 2 fingers and W 4 um, L 2 um | side by side, next to the loads |
| Mirror MN3, MN4 | W 4 um, L 2 um, 2 per device | D A B B A D |
| Mirror MP3, MP4 | W 4.2 um, L 0.7 um, 2 per device | D A B B A D |
| Resistors | W 0.35 um snakes | D RF1 RF2 RF3 RF4 RT1 RT2 D |

The pair's two rows are vertically aligned and cross, so MP1 and MP2 share their centroid in both directions. The
integrator pair, its loads and each comparator's pair and loads stand next to each other in their rows.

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

Each resistor is one snake of about 25 um fingers, an even number of them, so both ends lie at the bottom. Magic
extracts a snake of n fingers of length l as n (l + 0.13) - 4.29 um, and the script solves this for the
schematic's L on a 10 nm grid. The dummies are two-finger snakes with both ends on vss.

| Resistor | Fingers | Finger length | Extracted L |
|---|---|---|---|
| RF1 to RF4 | 20 | 25.08 um | 499.91 um |
| RT1, RT2 | 10 | 22.80 um | 225.01 um |

CI has its own area at the right end of shelf 14, where no stub, track or trunk passes. Its bottom plate's stub
leaves from the plate's top edge. The top plate reaches metal3 through a metal4 strap and a via3 2 um to the left
of the bottom plate, because capm.11 asks 1.34 um from the plate to unrelated metal3.

## Wiring

- li and metal1 carry the generator's contacts, the gate straps across fingers, the resistor end contacts and the
  tap rings.
- Metal2 carries the drain and source bars across fingers.
- Metal3 carries a vertical stub from every pin up to the channel, and the trunks to the left of the shelves.
- Metal4 carries one channel track for each net of the shelf below.

Every ring joins its bulk's track through a stub from its top left corner. The stubs of the resistor ends cross
their own snakes. A net that appears in more than one channel, and every port, has a trunk. Ports are labelled on
metal3 at the top of their trunks, with the schematic's names and in the order of its `.subckt` line. Every inner
net has one plain label on its first track, so its extracted name is the schematic's.

Two moving nets never share an edge, in a channel or among the trunks. The script lists the quiet nets (supplies,
biases, the DAC's trim lines, the calibration and enable lines) and puts one of them between each pair of
moving nets. The DAC taps count as moving, because they sit at high impedance under their cascodes. Where a
channel runs out of quiet nets, a vss shield track is drawn instead. Before this rule the tracks of mid and ota
lay side by side over most of the core, and their 19 fF, multiplied by the output stage's gain, halved the OTA's
second pole in the loop (doc/failures.md, "Wiring on the OTA output").

## Results

The core is 259.2 um by 301.3 um (make layout), 77,470 um2. Shelf 11 and the trunks set the width. Most nets
of the OTA and the accelerator reach more than one shelf, and the channels of the upper shelves, with their
shields, take about a third of the height.

The figures below come from the whole `signoff run signoff/rr_core.toml` in `.ci/run` on a clean clone of the
present revision, on the extracted layout with capacitance only.

| Check | Result |
|---|---|
| DRC, KLayout deck on one thread and Magic's full rules | no violation |
| LVS, Magic and netgen | 175 devices and 26 ports match |
| Area | 77,470 um2 |
| Wiring capacitance | 4,699 fF |

The load step runs the whole regulator with rr_core extracted and the other blocks as schematics, with the
estimated wire loads of the top level left in place. It is the `load_step` bench of the same run, and the table
gives its peak VOUT deviation.

| Corner | ESR 0.1 ohm | ESR 1 ohm |
|---|---|---|
| tt | 13.70 mV | 22.37 mV |
| ss_cold | 14.34 mV | 22.08 mV |
| ff_hot | 16.64 mV | 22.78 mV |

The limit is 50 mV. The planted fault `tests/faults/short_drain_bar.patch` fails LVS in the same run.

## Changing the circuit

The split table, the DAC map and the shelf list are the only places that name devices. A name in the shelf list
takes the device of that name, or the next unit of a bus instance such as MU5[31:0]. A device that appears in the
netlist but in no row, or takes more units than it has, stops the script, so a changed schematic cannot leave a
device out silently. Devices under L 0.26 um with more than one finger must be split into single fingers, because
the generator then staggers the gate contacts between top and bottom. The script draws nfet_01v8, pfet_01v8,
res_high_po at W 0.35 um and cap_mim_m3_1, and stops on any other device. A resistor of another width needs its
own length correction, measured as above.
