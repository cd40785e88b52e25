* Ocadet wake timer: ready follows en after the tree has charged a cmim

.subckt wake en enb ib ready readyb vdd vss

* timing capacitor and its reset
XCT ib vss cap_cmim w=12u l=12u $ 0.22 pF, 2.5 uA to vdd/2 in about 150 ns after the tree is up
XRST ib enb vss vss sg13_hv_nmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u $ empties the cap within a few ns of en falling

* threshold near vdd/2
* The input ramps at only 5 mV/ns, so the first inverter is long to keep its
* crowbar current small while it passes through the middle.
XN1 trip1 ib vss vss sg13_hv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u $ long, crowbar limit
XP1 trip1 ib vdd vdd sg13_hv_pmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ 3x the NMOS puts the trip near vdd/2
XN2 trip2 trip1 vss vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ sharpens the slow edge
XP2 trip2 trip1 vdd vdd sg13_hv_pmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u $ sharpens the slow edge

* gate with en so ready drops at once
XN3 readyn trip2 mid vss sg13_hv_nmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u $ series pair, doubled width
XN4 mid en vss vss sg13_hv_nmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u $ series pair, doubled width
XP3 readyn trip2 vdd vdd sg13_hv_pmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u $ minimum drive
XP4 readyn en vdd vdd sg13_hv_pmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u $ minimum drive

* output drivers
XN5 ready readyn vss vss sg13_hv_nmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u $ drives the clamp and output gates
XP5 ready readyn vdd vdd sg13_hv_pmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u $ drives the clamp and output gates
XN6 readyb ready vss vss sg13_hv_nmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u $ drives the clamp and output gates
XP6 readyb ready vdd vdd sg13_hv_pmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u $ drives the clamp and output gates

.ends wake
