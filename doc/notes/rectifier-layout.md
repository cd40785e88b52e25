# Rectifier core layout

The rectifier core (cells/rectifier.spice with its two ddcc instances) is drawn by layout/rectifier.py from the SG13G2 PCells, and `make layout` writes build/gds/rectifier.gds. `make test` draws it first, so CI always checks the GDS that the script gives now. No GDS is committed. doc/rectifier_layout.png is drawn from that GDS by `make layout-picture` (layout/picture.py).

## Floorplan

Conveyor A is on the left, the shared sink is in the middle, and conveyor B is the same cell mirrored about the sink. Each conveyor stacks four rings from the bottom up:

| Ring | Tap and net | Rows, bottom first |
|---|---|---|
| PMOS | ntap on vdd, in one n-well | bias diode XMB, XMPV, then tails XMT1/XMT2 mixed; X stage XMX and the keep-alive replica XMKR; tops XMPA/XMPB mixed, then the keep-alive clamp XMKC |
| NMOS | ptap on vss | cascode bias XMV2, XMV1, the keep-alive sink XMKS, the nulling resistor XRZ and the output cascodes XMCB; fold mirror XMNA/XMNB as A B B A |
| pair 1 | ntap on cs1, in a well of its own | A B B A A B B A of XM1 and XM2, a dummy at each end |
| pair 2 | ntap on cs2, in a well of its own | the same for XM3 and XM4 |

The order follows the loop. gx lands on three neighbouring rows (the X stage's gates, the gx-side tops' drains with the clamp's source, and the cascodes' drains with XRZ), and the fold nodes run from the tops through the mirror into the pairs directly above it. Each input pair sits in its own well tied to its common source, as the schematic's bulk terminals say. The dummies are poly only: one gate finger of the pair's size at each row end, with no active under it, strapped to the common source. We first drew them as transistors with every terminal on the common source, which LVS drops, but Magic then extracts a transistor whose source and drain are one net with all of its diffusion on one terminal and gives the other terminal the whole net's Metal1 (about 178 um2 and 1.07 mm on cs1 and cs2). A dummy with its source and drain on a net of its own is not dropped by LVS, so the dummies keep only their poly. Every ring has a tap rung between its rows, which keeps each device within one row's height of a tie (the kit's LU.a and LU.b).

The sink is one ptap ring, with the mirror XMSS below and the sink bias XMDC, XMDS and the cascodes XMSC above it. It is placed so that its x track is level with the X stage's, and the two Miller capacitors (cap_cmim) sit just above it, one beside each conveyor's spines.

## Wiring

Every row has its own Metal2 tracks: the source and drain nets in a channel under the row, and the gate nets in a channel above it. The fingers' Metal1 strips drop straight to their track, and the gates of a device are strapped in poly with one contact a finger. Rows are pushed against the right side of their ring, where the spines are, and a net that leaves its row gets a vertical Metal3 spine there.

The loop's fast nodes (gx, gk, comp, folda, foldb) get 0.2 um tracks with 0.8 um clear on either side, and 0.3 um spines 1.6 um apart, placed nearest the rings together with x. A capacitor's bottom plate (x) is led out below it and its top plate (comp) above it, each to an M4 jog back to its spine.

The shared nets are joined by Metal4 straps, where they are labelled. The supplies run under the core, the inputs inp, inn and vref over it next to the pairs' gate tracks, and x crosses the sink at the level of the X stage's drains. The other ports are labelled at the foot of their spines. The sense pins xsa and xsb stay ports of their own, because the top level joins them to x.

## Changing the design

The device tables near the top of the script mirror the schematics, one line a group of instances (name, type, w, l, fingers, count, nodes). A new W, L or count is an edit of that line only, because every row takes all instances of a group and the rings, tracks and spines follow the rows. The fingers column is the layout's own choice and sets the finger width (w over fingers). Where the schematic gives two fingers (XMPB, XMCB), an even count keeps the sources outside, so the drain has half the diffusion. A new group must also be named in a row of the placement below the tables, or the script stops and says which one is missing. tests/test_layout.py compares the tables with cells/ddcc.spice and cells/rectifier.spice, so a table that no longer mirrors the schematic fails there before LVS.

## Results

From `signoff run signoff/rectifier.toml --only drc,lvs,pex` on the extracted layout (run of 2026-12-25, 21 s), and `make rules` on the same GDS:

| Check | Result |
|---|---|
| area | 46,916 um2 (253.2 x 185.3 um) |
| DRC, kit KLayout decks on one thread | no violation |
| LVS, Magic and netgen | 130 devices and 16 ports match |
| wiring capacitance | 1,482 fF in all |
| junctions in the extracted netlist (`signoff extract signoff/rectifier.toml rectifier`) | largest as or ad 6.4 um2, largest ps or pd 38.2 um, every transistor |
| LU.b and wide-metal spacing (`make rules`, 3.0 min) | no violation, farthest N+ point 10.55 um from a tie (limit 20 um), smallest wide-metal margin 0.06 um |
| layout fault tests/faults/layout_pair2_drain.patch | caught by lvs (`signoff run signoff/rectifier.toml --only faults`) |

Every net that carries an estimated load in cells/ocadet.spice still has more wiring than that estimate. Each figure below is the sum of every extracted capacitor on the net, to ground and to other nets, from that run's pex netlist. The first drawing's figures are from its own run on the earlier schematic, which had no gk.

| Net | Extracted wiring, fF | First drawing, fF | Estimate in cells/ocadet.spice, fF |
|---|---|---|---|
| x | 101 | 207 | 60 |
| gxa, gxb | 52 each | 137 each | 8 each |
| gka, gkb | 15 each | no such port | none |
| folda, foldb (each conveyor) | 90, 51 | not summed | none |
| comp (each conveyor) | 12 | not summed | none |
| inp, inn | 77, 80 | 125, 128 | 30 each |
| vref | 78 | 141 | 40 |
| ib_a, ib_b | 211 each | 247 each | 20 each |
| ib_sink | 29 | 58 | 20 |

Much of what is left on gx comes with the devices, because Magic counts the fringe of each gate and the coupling between a device's own Metal1 strips as wiring. Single devices extracted by hand with the same Magic setup give about 4.5 fF for each X-stage device (gate to well, source and drain), 2.3 fF on the drain of each gx-side top and 1.4 fF on the drain of each cascode, so about 33 fF of the 52 fF is in the devices and about 19 fF in the routing. In the same way the gates of XMNA and XMNB alone put about 29 fF on folda.

The rect bench has not been run on this drawing, and no corner or sampled run has been made on it. Note that Magic extracts every finger as a transistor of its own, so the extracted netlist has more instances than the schematic, for example 8 of 12.5 um on each side of an input pair where the schematic has 4 of 25 um.
