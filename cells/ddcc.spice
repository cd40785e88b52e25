* Differential difference current conveyor, Vx = Vy1 - Vy2 + Vy3 while the X stage conducts

.subckt ddcc y1 y2 y3 x xs gx gk ib vdd vss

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

* fold top currents, 200 uA a side
* Each top must carry more than the loser's fold imbalance (about 150 uA at 100 mV), or the
* gx-side cascode cuts off and foldb charges up to the pair sources.
XMPAA folda ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ five units each, 1:20 from the diode
XMPAB folda ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same
XMPAC folda ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same
XMPAD folda ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same
XMPBA gx ib vdd vdd sg13_hv_pmos w=37.5u l=2u ng=2 as=15p ad=7.5p ps=76u pd=38u $ two fingers, half the drain on gx
XMPBB gx ib vdd vdd sg13_hv_pmos w=37.5u l=2u ng=2 as=15p ad=7.5p ps=76u pd=38u $ same
XMPBC gx ib vdd vdd sg13_hv_pmos w=37.5u l=2u ng=2 as=15p ad=7.5p ps=76u pd=38u $ same
XMPBD gx ib vdd vdd sg13_hv_pmos w=37.5u l=2u ng=2 as=15p ad=7.5p ps=76u pd=38u $ same

* NMOS mirror load, 400 uA a side at balance
* The diode side is a plain diode at folda, because a cascoded diode rings inside the loop.
* vcn puts foldb at the diode's own drain voltage, so the two sides see the same Vds.
XMNAA folda folda vss vss sg13_hv_nmos w=12u l=2u as=4.8p ad=4.8p ps=25u pd=25u $ 24 um2, pole near 400 MHz
XMNAB folda folda vss vss sg13_hv_nmos w=12u l=2u as=4.8p ad=4.8p ps=25u pd=25u $ same
XMNAC folda folda vss vss sg13_hv_nmos w=12u l=2u as=4.8p ad=4.8p ps=25u pd=25u $ same
XMNAD folda folda vss vss sg13_hv_nmos w=12u l=2u as=4.8p ad=4.8p ps=25u pd=25u $ same
XMNBA foldb folda vss vss sg13_hv_nmos w=12u l=2u as=4.8p ad=4.8p ps=25u pd=25u $ matches diode side
XMNBB foldb folda vss vss sg13_hv_nmos w=12u l=2u as=4.8p ad=4.8p ps=25u pd=25u $ same
XMNBC foldb folda vss vss sg13_hv_nmos w=12u l=2u as=4.8p ad=4.8p ps=25u pd=25u $ same
XMNBD foldb folda vss vss sg13_hv_nmos w=12u l=2u as=4.8p ad=4.8p ps=25u pd=25u $ same

* output cascode
XMCBA gx vcn foldb vss sg13_hv_nmos w=20u l=0.5u ng=2 as=8p ad=4p ps=41u pd=21u $ wide, low Vgs at 200 uA
XMCBB gx vcn foldb vss sg13_hv_nmos w=20u l=0.5u ng=2 as=8p ad=4p ps=41u pd=21u $ same
XMCBC gx vcn foldb vss sg13_hv_nmos w=20u l=0.5u ng=2 as=8p ad=4p ps=41u pd=21u $ same
XMCBD gx vcn foldb vss sg13_hv_nmos w=20u l=0.5u ng=2 as=8p ad=4p ps=41u pd=21u $ same

* cascode bias, 10 uA
XMPV vcn ib vdd vdd sg13_hv_pmos w=7.5u l=2u as=3p ad=3p ps=16u pd=16u $ one unit
XMV1 vcn vcn vstack vss sg13_hv_nmos w=1.5u l=1u as=0.6p ad=0.6p ps=4u pd=4u $ narrow stacked diodes put vcn near 2.1 V
XMV2 vstack vstack vss vss sg13_hv_nmos w=1.5u l=1u as=0.6p ad=0.6p ps=4u pd=4u $ same

* X stage, sources only
XMXA x gx vdd vdd sg13_hv_pmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ wide and short for gm at x
XMXB x gx vdd vdd sg13_hv_pmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMXC x gx vdd vdd sg13_hv_pmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMXD x gx vdd vdd sg13_hv_pmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same

* keep-alive, sensed as a current
* The replica is 1/8.9 of the X stage and is held against 30 uA, so the clamp pulls gx down
* only once the X stage falls below about 270 uA, a third of the sink.
XMKR gk gx vdd vdd sg13_hv_pmos w=22.5u l=0.5u as=9p ad=9p ps=46u pd=46u $ replica of the X stage
XMKS gk vstack vss vss sg13_hv_nmos w=4.5u l=1u as=1.8p ad=1.8p ps=9u pd=9u $ three vstack units, 30 uA
XMKC vss gk gx vdd sg13_hv_pmos w=10u l=0.5u as=4p ad=4p ps=21u pd=21u $ small gate, so gk slews fast

* Miller compensation
XRZ gx comp vss rppd w=1u l=8.5u b=0 $ about 2.4 kohm, zero ahead of the x pole
XCC comp x cap_cmim w=23.1u l=23.1u $ about 0.8 pF

.ends ddcc
