* Differential difference current conveyor, Vx = Vy1 - Vy2 + Vy3 while the X stage conducts

.subckt ddcc y1 y2 y3 x xs gx vclamp ib vdd vss

* tail bias diode, 10 uA drawn out of ib
XMB ib ib vdd vdd sg13_hv_pmos w=7.5u l=1u as=3p ad=3p ps=16u pd=16u $ one unit, low overdrive for tail headroom

* pair 1 tail, 200 uA
XMT1A cs1 ib vdd vdd sg13_hv_pmos w=37.5u l=1u as=15p ad=15p ps=76u pd=76u $ five units each, 1:20 from the diode
XMT1B cs1 ib vdd vdd sg13_hv_pmos w=37.5u l=1u as=15p ad=15p ps=76u pd=76u $ same
XMT1C cs1 ib vdd vdd sg13_hv_pmos w=37.5u l=1u as=15p ad=15p ps=76u pd=76u $ same
XMT1D cs1 ib vdd vdd sg13_hv_pmos w=37.5u l=1u as=15p ad=15p ps=76u pd=76u $ same

* pair 2 tail, 200 uA
XMT2A cs2 ib vdd vdd sg13_hv_pmos w=37.5u l=1u as=15p ad=15p ps=76u pd=76u $ matches pair 1 tail
XMT2B cs2 ib vdd vdd sg13_hv_pmos w=37.5u l=1u as=15p ad=15p ps=76u pd=76u $ same
XMT2C cs2 ib vdd vdd sg13_hv_pmos w=37.5u l=1u as=15p ad=15p ps=76u pd=76u $ same
XMT2D cs2 ib vdd vdd sg13_hv_pmos w=37.5u l=1u as=15p ad=15p ps=76u pd=76u $ same

* pair 1, y1 against y2
* Each pair sits in its own well tied to its common source, because with the well at vdd the
* source would rise above 2.9 V at ss_cold and starve the tail.
XM1A gx y1 cs1 cs1 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ 100 um2 a device for offset
XM1B gx y1 cs1 cs1 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM1C gx y1 cs1 cs1 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM1D gx y1 cs1 cs1 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM2A diode y2 cs1 cs1 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ matches y1 device
XM2B diode y2 cs1 cs1 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM2C diode y2 cs1 cs1 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM2D diode y2 cs1 cs1 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same

* pair 2, y3 against xs
XM3A gx y3 cs2 cs2 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ matches pair 1
XM3B gx y3 cs2 cs2 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM3C gx y3 cs2 cs2 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM3D gx y3 cs2 cs2 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM4A diode xs cs2 cs2 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM4B diode xs cs2 cs2 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM4C diode xs cs2 cs2 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM4D diode xs cs2 cs2 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same

* cascoded mirror load, diode side
* The stacked diodes put the diode side near 2 V, close to gx, so the y2 and xs devices see
* about the same drain voltage as the y1 and y3 devices.
XMCAA diode diode mida vss sg13_hv_nmos w=20u l=1u as=8p ad=8p ps=41u pd=41u $ wide cascode keeps the diode side low
XMCAB diode diode mida vss sg13_hv_nmos w=20u l=1u as=8p ad=8p ps=41u pd=41u $ same
XMCAC diode diode mida vss sg13_hv_nmos w=20u l=1u as=8p ad=8p ps=41u pd=41u $ same
XMCAD diode diode mida vss sg13_hv_nmos w=20u l=1u as=8p ad=8p ps=41u pd=41u $ same
XMNAA mida mida vss vss sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u $ long, moderate overdrive, keeps load mismatch small
XMNAB mida mida vss vss sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u $ same
XMNAC mida mida vss vss sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u $ same
XMNAD mida mida vss vss sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u $ same

* cascoded mirror load, output side
XMCBA gx diode midb vss sg13_hv_nmos w=20u l=1u as=8p ad=8p ps=41u pd=41u $ matches diode side cascode
XMCBB gx diode midb vss sg13_hv_nmos w=20u l=1u as=8p ad=8p ps=41u pd=41u $ same
XMCBC gx diode midb vss sg13_hv_nmos w=20u l=1u as=8p ad=8p ps=41u pd=41u $ same
XMCBD gx diode midb vss sg13_hv_nmos w=20u l=1u as=8p ad=8p ps=41u pd=41u $ same
XMNBA midb mida vss vss sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u $ matches diode side
XMNBB midb mida vss vss sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u $ same
XMNBC midb mida vss vss sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u $ same
XMNBD midb mida vss vss sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u $ same

* X stage, sources only
XMXA x gx vdd vdd sg13_hv_pmos w=20u l=1u as=8p ad=8p ps=41u pd=41u $ Vsg near 1.2 V keeps gx low enough for the y1 and y3 devices
XMXB x gx vdd vdd sg13_hv_pmos w=20u l=1u as=8p ad=8p ps=41u pd=41u $ same
XMXC x gx vdd vdd sg13_hv_pmos w=20u l=1u as=8p ad=8p ps=41u pd=41u $ same
XMXD x gx vdd vdd sg13_hv_pmos w=20u l=1u as=8p ad=8p ps=41u pd=41u $ same

* keep-alive clamp
XMKA vss vclamp gx vdd sg13_hv_pmos w=10u l=0.5u as=4p ad=4p ps=21u pd=21u $ wide so gx moves little with clamp current
XMKB vss vclamp gx vdd sg13_hv_pmos w=10u l=0.5u as=4p ad=4p ps=21u pd=21u $ same
XMKC vss vclamp gx vdd sg13_hv_pmos w=10u l=0.5u as=4p ad=4p ps=21u pd=21u $ same
XMKD vss vclamp gx vdd sg13_hv_pmos w=10u l=0.5u as=4p ad=4p ps=21u pd=21u $ same

* Miller compensation
XRZ gx comp vss rppd w=2u l=4u b=0 $ about 600 ohm, zero pushed past the x pole
XCC comp x cap_cmim w=20u l=20u $ about 0.6 pF

.ends ddcc
