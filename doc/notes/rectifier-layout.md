# Rectifier core layout

The rectifier core (cells/rectifier.spice with its two ddcc instances) is drawn by layout/rectifier.py from the SG13G2 PCells, and `make layout` writes build/gds/rectifier.gds. `make test` draws it first, so CI always checks the GDS that the script gives now. No GDS is committed. doc/rectifier_layout.png is drawn from that GDS by `make layout-picture` (layout/picture.py).

## Floorplan

Conveyor A is on the left, the shared sink with its bias and the keep-alive replica is in the middle, and conveyor B is the same cell mirrored about the sink. Each conveyor stacks four rings from the bottom up:

| Ring | Tap and net | Rows |
|---|---|---|
| NMOS | ptap on vss | fold mirror XMNA/XMNB as A B B A; cascodes XMCA/XMCB as A B B A, cascode bias XMV1, XMV2 and the nulling resistor XRZ |
| PMOS | ntap on vdd, in one n-well | bias diode XMB, XMPV, X stage XMX, clamp XMK; tails XMT1/XMT2 mixed; tops XMPA/XMPB mixed |
| pair 1 | ntap on cs1, in a well of its own | A B B A A B B A of XM1 and XM2, a dummy at each end |
| pair 2 | ntap on cs2, in a well of its own | the same for XM3 and XM4 |

Each input pair sits in its own well tied to its common source, as the schematic's bulk terminals say. The dummies are one finger of the pair's size with gate, source and drain on the common source, so LVS drops them. Every ring has a tap rung between its rows, which keeps each device within one row's height of a tie (the kit's LU.a and LU.b). The Miller capacitors (cap_cmim) sit above the sink, one for each conveyor.

## Wiring

Every row has its own Metal2 tracks: the source and drain nets in a channel under the row, and the gate nets in a channel above it. The fingers' Metal1 strips drop straight to their track, and the gates of a device are strapped in poly with one contact a finger. A net that leaves its row gets a vertical Metal3 spine beside the rings. The nets that the conveyors and the sink share (inp, inn, vref, x, vclamp, vdd, vss) are joined by Metal4 straps under the core, where they are labelled. The other ports are labelled at the foot of their spines. The sense pins xsa and xsb stay ports of their own, because the top level joins them to x.

## Changing the design

The device tables near the top of the script mirror the schematics, one line a group of instances (name, type, w, l, fingers, count, nodes). A new W, L or count is an edit of that line only, because every row takes all instances of a group and the rings, tracks and spines follow the rows. The fingers column is the layout's own choice and sets the finger width (w over fingers). A new group must also be named in a row of the placement below the tables, or the script stops and says which one is missing. tests/test_layout.py compares the tables with cells/ddcc.spice and cells/rectifier.spice, so a table that no longer mirrors the schematic fails there before LVS.

## Results

From `signoff run signoff/rectifier.toml --only drc,lvs,pex` on the extracted layout (run of 2026-12-25):

| Check | Result |
|---|---|
| area | 46,009 um2 (296.2 x 155.3 um) |
| DRC, kit KLayout decks on one thread | no violation |
| LVS, Magic and netgen | 144 devices and 15 ports match |
| wiring capacitance | 2,411 fF in all |
| layout fault tests/faults/layout_pair2_drain.patch | caught by lvs (`signoff run signoff/rectifier.toml --only faults`) |

The wiring on the nets that carry an estimated load in cells/ocadet.spice is larger than those estimates. Each figure below is the sum of every extracted capacitor on the net, to ground and to other nets, from the same run's pex netlist.

| Net | Extracted wiring, fF | Estimate in cells/ocadet.spice, fF |
|---|---|---|
| x | 207 | 60 |
| gxa, gxb | 137 each | 8 each |
| inp, inn | 125, 128 | 30 each |
| vref | 141 | 40 |
| ib_a, ib_b | 247 each | 20 each |
| ib_sink | 58 | 20 |

The rect bench on the extracted core gives a mean ratio of 0.555 at tt (`signoff sim signoff/rectifier.toml rect --corner tt`), against 0.557 on the schematic, so at this design point the wiring costs the rectifier little. The other corners were not run on the layout.

Note that Magic extracts every finger as a transistor of its own, so the extracted netlist has more instances than the schematic, for example 16 of 6.25 um on each side of an input pair where the schematic has 4 of 25 um. No sampled run has been made on the extracted core yet.
