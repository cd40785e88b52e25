# Rectifier core layout

The rectifier core (cells/rectifier.spice with its two ddcc instances) is drawn by layout/rectifier.py from the SG13G2 PCells, and `make layout` writes build/gds/rectifier.gds. `make test` draws it first, so CI always checks the GDS that the script gives now. No GDS is committed. doc/rectifier_layout.png is drawn from that GDS by `make layout-picture` (layout/picture.py).

## Floorplan

Conveyor A is on the left, the shared sink is in the middle, and conveyor B is the same cell mirrored about the sink. Each conveyor stacks five tiers of rings from the bottom up, and draws its degeneration resistors in a ring of their own beyond its spines:

| Ring | Tap and net | Rows, bottom first |
|---|---|---|
| PMOS | ntap on vdd, in one n-well | bias diodes XMB, XMPV and XMKA, then tails XMT1/XMT2 mixed; X stage XMX and the keep-alive replica XMKR; tops XMPA/XMPB mixed |
| own wells | four ntap rings side by side, on ka, kb, gk and gx | one row through them: XMKE, XMKG, XMKL and the clamp XMKC, nearest the spines |
| NMOS | ptap on vss | fold mirror XMNA/XMNB as A B B A; lift chain XRV1 to XRV10, XMV1, XMV2, the limiter returns XMKD and XMKB, the keep-alive copy XMKS and XMKN, the nulling resistor XRZ and the output cascodes XMCB |
| degeneration | ptap on vss, beyond the spines level with the fold mirror | dummy, XRNA1 XRNB1 XRNB2 XRNA2 XRNA3 XRNB3 XRNB4 XRNA4, dummy |
| pair 1 | ntap on cs1, in a well of its own | A B B A A B B A of XM1 and XM2, a dummy at each end |
| pair 2 | ntap on cs2, in a well of its own | the same for XM3 and XM4 |

The order follows the loop. gx lands on the X stage's gates, the gx-side tops' drains, the clamp's source and well in the own-well row, and the cascodes' drains with XRZ two rows higher. gk is the replica's drain, the clamp's gate, the limiter's source and well, and XMKN's drain. The fold nodes run from the tops through the mirror into the pairs above it. Each input pair sits in its own well tied to its common source, as the schematic's bulk terminals say, and so do XMKC, XMKE, XMKG and XMKL. Their four wells are kept small and share one row, so the wells on gx and gk add little to those nodes.

The degeneration array is one ring of ten rppd (w=4u l=80u) in a row, which starts at the mirror row's bottom bar and is as tall as the resistors. Each resistor's lower head lands on the source track of its own mirror device, which runs straight from the mirror row under the spines into the array. The array keeps the mirror's own order (XMNAA, XMNBA, XMNBB, XMNAB and so on), and no source track is longer than about 90 um. The upper heads go to the ring's top bar. The dummies are whole resistors of the same size with both heads on the ring, so the end resistors see the same implant, salicide block and poly neighbours as the inner ones. Netgen drops them as shorted devices, and the extracted netlist keeps them as resistors from vss to vss, which do nothing in simulation. The ring is tied to vss by a wide track in the mirror row's channel, with vias at both of its sides, because it carries the whole mirror current of the conveyor (800 uA).

The MOS pair dummies are poly only: one gate finger of the pair's size at each row end, with no active under it, strapped to the common source. We first drew them as transistors with every terminal on the common source, which LVS drops, but Magic then extracts a transistor whose source and drain are one net with all of its diffusion on one terminal and gives the other terminal the whole net's Metal1 (about 178 um2 and 1.07 mm on cs1 and cs2). A dummy with its source and drain on a net of its own is not dropped by LVS, so the dummies keep only their poly. Every ring has a tap rung between its rows, which keeps each device within one row's height of a tie (the kit's LU.a and LU.b).

The ten lift resistors (w=1u l=20u) sit next to XMV1 in the NMOS ring. Every other one is drawn upside down, so each joint of the chain is two neighbouring heads strapped in Metal1, and only vcn and vlift reach a track.

The sink is one ptap ring, with the mirror XMSS below and the sink bias XMDC, XMDS and the cascodes XMSC above it. It is placed so that its x track is level with the X stage's. The capacitors of each conveyor (the Miller capacitor XCC and the limiter's XCKG) sit side by side just above it, beside the conveyor's spines, and the two degeneration arrays are above the capacitors, 3 um apart. The arrays set the width of the middle of the core.

## Wiring

Every row has its own Metal2 tracks: the source and drain nets in a channel under the row, and the gate nets in a channel above it. The fingers' Metal1 strips drop straight to their track, and the gates of a device are strapped in poly with one contact a finger. Rows are pushed against the right side of their ring, where the spines are, and a net that leaves its row gets a vertical Metal3 spine there. A net that only joins the two channels of one row (vstack, vlift, kb) gets a short Metal3 jumper over the row at its last contact instead.

The loop's fast nodes (gx, gk, comp, folda, foldb) get 0.2 um tracks with 0.8 um clear on either side, and 0.3 um spines 1.6 um apart, placed nearest the rings together with x. A capacitor's bottom plate is led out below it and its top plate above it, each to an M4 jog back to its spine. The second capacitor's jogs run outside the first's, so no jog passes under a plate.

The shared nets are joined by Metal4 straps, where they are labelled. The supplies and the sink bias (gsink, ib_sink) run under the core, the inputs inp, inn and vref over it next to the pairs' gate tracks, and x crosses the sink at the level of the X stage's drains. The other ports are labelled at the foot of their spines. The sense pins xsa and xsb stay ports of their own, because the top level joins them to x.

## Changing the design

The device tables near the top of the script mirror the schematics, one line a group of instances (name, type, w, l, fingers, count, nodes). A new W, L or count is an edit of that line only, because every row takes all instances of a group and the rings, tracks and spines follow the rows. The fingers column is the layout's own choice and sets the finger width (w over fingers). Where the schematic gives two fingers (XMPB, XMCB), an even count keeps the sources outside, so the drain has half the diffusion. A new group must also be named in a row of the placement below the tables, or the script stops and says which one is missing. Where the schematic numbers its instances (XRNA1 to XRNA4), the name ends in {i}, and a node that differs between instances either holds {i} (sna{i}) or lists one name an instance, separated by commas (the lift chain's ends).

A row of the placement is segments of devices. Besides chain, mix, abba and pair, a series segment draws a resistor chain with its joints strapped, and what follows ">>" in a row is drawn beyond the spines on that row's source tracks, in a ring of the row's own net. A list of rings in the placement is one row through rings side by side, which is how devices in wells of their own are drawn. tests/test_layout.py compares the tables with cells/ddcc.spice and cells/rectifier.spice, so a table that no longer mirrors the schematic fails there before LVS.

## Results

From `signoff run signoff/rectifier.toml --only drc,lvs,pex` on the extracted layout (run of 2026-12-25, 19 s), and `make rules` on the same GDS:

| Check | Result |
|---|---|
| area | 67,880 um2 (297.7 x 228.0 um), against 46,916 um2 for the previous conveyor |
| DRC, kit KLayout decks on one thread | no violation |
| LVS, Magic and netgen | 182 devices and 18 ports match (with the X stages' supplies vxa and vxb, signoff run of 2026-12-26) |
| wiring capacitance | 2,970 fF in all |
| junctions in the extracted netlist (`signoff extract signoff/rectifier.toml rectifier`) | largest as or ad 6.4 um2, largest ps or pd 38.2 um, every transistor |
| LU.b and wide-metal spacing (`make rules`, 1.2 min) | no violation, farthest N+ point 17.05 um from a tie (limit 20 um), smallest wide-metal margin 0.06 um |
| layout fault tests/faults/layout_pair2_drain.patch | caught by lvs (`signoff run signoff/rectifier.toml`, run of 2026-12-25) |

The core grew by 20,964 um2. The two degeneration arrays take about 10,000 um2 with their rings (54.0 x 93.3 um each), and they set the width of the middle of the core, 115 um between the two conveyors' spines. The own-well row adds 21.8 um to each conveyor's height, and the 20 um lift resistors set the height of the NMOS ring's second row.

Every net that carries an estimated load in cells/ocadet.spice still has more wiring than that estimate. Each figure below is the sum of every extracted capacitor on the net, to ground and to other nets, from that run's pex netlist.

| Net | Extracted wiring, fF | Previous conveyor, fF | Estimate in cells/ocadet.spice, fF |
|---|---|---|---|
| x | 111 | 101 | 40 (x, xsa and xsb) |
| gxa, gxb | 64 each | 52 each | 15 each |
| gka, gkb | 31 each | 15 each | 10 each |
| folda, foldb (each conveyor) | 94, 55 | 90, 51 | none |
| comp (each conveyor) | 19 | 12 | none |
| inp, inn | 81, 84 | 77, 80 | 30 each |
| vref | 81 | 78 | 40 |
| ib_a, ib_b | 226 each | 211 each | 20 each |
| ib_sink | 123 | 29 | 20 |
| gsink | 169 | not a conveyor port | none |
| each degeneration source (sna1 to snb4) | 35 to 36 | no such net | none |

Almost all of each source node's 35 fF is to vss, from the resistor's own poly over the substrate. gx now also carries the clamp's own well and the larger replica's gate, and gk the limiter's well. ib_sink and gsink reach both conveyors over straps under the core.

## Loop

The rect bench on the extracted core, at 50 MHz:

| Amplitude | Corner | mean_ratio | peak_ratio | Schematic mean_ratio |
|---|---|---|---|---|
| 100 mV | ss_cold | 0.980 | 1.058 | 1.039 |
| 100 mV | ff_hot | 1.023 | 1.140 | 1.079 |
| 20 mV | ss_cold | 0.723 | 0.886 | 0.832 |
| 20 mV | ff_hot | 0.800 | 1.041 | 0.878 |

The 100 mV figures are from `signoff sim signoff/rectifier.toml rect --corner ss_cold,ff_hot -j 2 --out build/rect_a6` and the 20 mV figures from the same call with `--at apk=0.02` (runs of 2026-12-25). At 100 mV both corners are inside the row's 0.9 to 1.1. At 20 mV the extracted core loses about 0.1 of the mean at both corners, and ss_cold is below 0.8.

The loss at 20 mV does not come from the routing. We ran ngspice on copies of the ss_cold deck of the 20 mV run with some of the extracted wiring capacitors taken out (runs of 2026-12-25, outside signoff):

| Wiring left out | mean_ratio, 20 mV, ss_cold |
|---|---|
| none (the run itself) | 0.723 |
| every capacitor on folda and foldb | 0.731 |
| every capacitor on gx, gk and comp | 0.704 |
| every capacitor on x | 0.721 |
| all 814 wiring capacitors | 0.714 |

So the extracted core without any wiring still gives 0.714 against the schematic's 0.832. What is left is the devices as Magic extracts them, one transistor a finger with its own junctions, and the keep-alive and limiter copies are drawn with narrower fingers than the devices they copy (XMKN 3.6 um against the sink cascodes' 6 um, XMKS 7.25 um against the sink mirror's 9.6 um, XMKE, XMKG and XMKL 4 to 5 um). These have not been looked at one by one yet.

Note that Magic extracts every finger as a transistor of its own, so the extracted netlist has more instances than the schematic, for example 8 of 12.5 um on each side of an input pair where the schematic has 4 of 25 um. No sampled run has been made on this drawing.
