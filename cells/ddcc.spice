* Differential difference current conveyor, Vx = Vy1 - Vy2 + Vy3 while the X stage conducts

.subckt ddcc y1 y2 y3 x xs gx vclamp ib vdd vss

* bias diode, 10 uA drawn out of ib
XMB ib ib vdd vdd sg13_hv_pmos w=7.5u l=2u as=3p ad=3p ps=16u pd=16u $ one unit, long so the 200 uA tops track it

* pair 1 tail, 200 uA
XMT1A cs1 ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ five units each, 1:20 from the diode
XMT1B cs1 ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same
XMT1C cs1 ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same
XMT1D cs1 ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same

* pair 2 tail, 200 uA
XMT2A cs2 ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ matches pair 1 tail
XMT2B cs2 ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same
XMT2C cs2 ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same
XMT2D cs2 ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same

* pair 1, y1 against y2
* Each pair sits in its own well tied to its common source, because with the well at vdd the
* source would rise above 2.9 V at ss_cold and starve the tail.
XM1A foldb y1 cs1 cs1 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ 100 um2 a device for offset
XM1B foldb y1 cs1 cs1 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM1C foldb y1 cs1 cs1 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM1D foldb y1 cs1 cs1 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM2A folda y2 cs1 cs1 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ matches y1 device
XM2B folda y2 cs1 cs1 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM2C folda y2 cs1 cs1 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM2D folda y2 cs1 cs1 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same

* pair 2, y3 against xs
XM3A foldb y3 cs2 cs2 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ matches pair 1
XM3B foldb y3 cs2 cs2 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM3C foldb y3 cs2 cs2 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM3D foldb y3 cs2 cs2 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM4A folda xs cs2 cs2 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM4B folda xs cs2 cs2 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM4C folda xs cs2 cs2 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same
XM4D folda xs cs2 cs2 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ same

* mirror top currents, 200 uA a side
* Each top must carry more than the loser's fold imbalance (about 140 uA at 100 mV), or the
* gx-side cascode cuts off and foldb charges up to the pair sources.
XMPAA diode ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ five units each, 1:20 from the diode
XMPAB diode ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same
XMPAC diode ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same
XMPAD diode ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same
XMPBA gx ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ matches diode side
XMPBB gx ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same
XMPBC gx ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same
XMPBD gx ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same

* cascoded mirror load, 400 uA a side in the bottom devices at balance
* The pair drains fold into the cascode sources, so they sit below 1 V at every corner, and gx
* is free to sit one X-stage Vsg below vdd.
XMCAA diode vcn folda vss sg13_hv_nmos w=20u l=0.5u as=8p ad=8p ps=41u pd=41u $ wide, low Vgs at 200 uA
XMCAB diode vcn folda vss sg13_hv_nmos w=20u l=0.5u as=8p ad=8p ps=41u pd=41u $ same
XMCAC diode vcn folda vss sg13_hv_nmos w=20u l=0.5u as=8p ad=8p ps=41u pd=41u $ same
XMCAD diode vcn folda vss sg13_hv_nmos w=20u l=0.5u as=8p ad=8p ps=41u pd=41u $ same
XMCBA gx vcn foldb vss sg13_hv_nmos w=20u l=0.5u as=8p ad=8p ps=41u pd=41u $ matches diode side
XMCBB gx vcn foldb vss sg13_hv_nmos w=20u l=0.5u as=8p ad=8p ps=41u pd=41u $ same
XMCBC gx vcn foldb vss sg13_hv_nmos w=20u l=0.5u as=8p ad=8p ps=41u pd=41u $ same
XMCBD gx vcn foldb vss sg13_hv_nmos w=20u l=0.5u as=8p ad=8p ps=41u pd=41u $ same
XMNAA folda diode vss vss sg13_hv_nmos w=24u l=4u as=9.6p ad=9.6p ps=49u pd=49u $ long and large, for matching at 400 uA
XMNAB folda diode vss vss sg13_hv_nmos w=24u l=4u as=9.6p ad=9.6p ps=49u pd=49u $ same
XMNAC folda diode vss vss sg13_hv_nmos w=24u l=4u as=9.6p ad=9.6p ps=49u pd=49u $ same
XMNAD folda diode vss vss sg13_hv_nmos w=24u l=4u as=9.6p ad=9.6p ps=49u pd=49u $ same
XMNBA foldb diode vss vss sg13_hv_nmos w=24u l=4u as=9.6p ad=9.6p ps=49u pd=49u $ matches diode side
XMNBB foldb diode vss vss sg13_hv_nmos w=24u l=4u as=9.6p ad=9.6p ps=49u pd=49u $ same
XMNBC foldb diode vss vss sg13_hv_nmos w=24u l=4u as=9.6p ad=9.6p ps=49u pd=49u $ same
XMNBD foldb diode vss vss sg13_hv_nmos w=24u l=4u as=9.6p ad=9.6p ps=49u pd=49u $ same

* cascode bias
XMPV vcn ib vdd vdd sg13_hv_pmos w=7.5u l=2u as=3p ad=3p ps=16u pd=16u $ one unit, 10 uA
XMV1 vcn vcn vstack vss sg13_hv_nmos w=4u l=1u as=1.6p ad=1.6p ps=9u pd=9u $ two stacked diodes put vcn near 1.9 V
XMV2 vstack vstack vss vss sg13_hv_nmos w=4u l=1u as=1.6p ad=1.6p ps=9u pd=9u $ same

* X stage, sources only
XMXA x gx vdd vdd sg13_hv_pmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ wide and short for gm at x
XMXB x gx vdd vdd sg13_hv_pmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMXC x gx vdd vdd sg13_hv_pmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMXD x gx vdd vdd sg13_hv_pmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same

* keep-alive clamp
XMKA vss vclamp gx vdd sg13_hv_pmos w=25u l=0.5u as=10p ad=10p ps=51u pd=51u $ sinks up to the 200 uA top current
XMKB vss vclamp gx vdd sg13_hv_pmos w=25u l=0.5u as=10p ad=10p ps=51u pd=51u $ same
XMKC vss vclamp gx vdd sg13_hv_pmos w=25u l=0.5u as=10p ad=10p ps=51u pd=51u $ same
XMKD vss vclamp gx vdd sg13_hv_pmos w=25u l=0.5u as=10p ad=10p ps=51u pd=51u $ same

* Miller compensation
XRZ gx comp vss rppd w=1u l=4u b=0 $ about 1.1 kohm, zero near the x pole
XCC comp x cap_cmim w=15u l=15u $ about 0.34 pF

.ends ddcc
