* Differential difference current conveyor, Vx = Vy1 - Vy2 + Vy3 while the X stage conducts

.subckt ddcc y1 y2 y3 x xs gx gk gsink ib ib_sink vx vdd vss

* bias diode, 10 uA drawn out of ib
XMB ib ib vdd vdd sg13_hv_pmos w=8u l=2u as=3.2p ad=3.2p ps=17u pd=17u $ 16/15 of a unit, so each group of twenty units runs at 187.5 uA

* pair 1 tail, 187.5 uA
XMT1A cs1 ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ five units each, twenty against the diode's 16/15
XMT1B cs1 ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same
XMT1C cs1 ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same
XMT1D cs1 ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same

* pair 2 tail, 187.5 uA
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

* fold top currents, 187.5 uA a side
* Each top must carry more than the loser's fold imbalance (about 150 uA at 100 mV), or the
* gx-side cascode cuts off and foldb charges up to the pair sources.
XMPAA folda ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ five units each, twenty against the diode's 16/15
XMPAB folda ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same
XMPAC folda ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same
XMPAD folda ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u $ same
XMPBA gx ib vdd vdd sg13_hv_pmos w=37.5u l=2u ng=2 as=15p ad=7.5p ps=76u pd=38u $ two fingers, half the drain on gx
XMPBB gx ib vdd vdd sg13_hv_pmos w=37.5u l=2u ng=2 as=15p ad=7.5p ps=76u pd=38u $ same
XMPBC gx ib vdd vdd sg13_hv_pmos w=37.5u l=2u ng=2 as=15p ad=7.5p ps=76u pd=38u $ same
XMPBD gx ib vdd vdd sg13_hv_pmos w=37.5u l=2u ng=2 as=15p ad=7.5p ps=76u pd=38u $ same

* NMOS mirror load, 400 uA a side at balance
* The diode side is a plain diode at folda, because a cascoded diode rings inside the loop.
* Each device sits on its own 5.2 kohm (gm R near 1.9), which divides its threshold
* mismatch by about 3 while bootstrapping its gate capacitance by the same factor.
XMNAA folda folda sna1 vss sg13_hv_nmos w=12u l=2u as=4.8p ad=4.8p ps=25u pd=25u $ 24 um2, pole near 400 MHz
XMNAB folda folda sna2 vss sg13_hv_nmos w=12u l=2u as=4.8p ad=4.8p ps=25u pd=25u $ same
XMNAC folda folda sna3 vss sg13_hv_nmos w=12u l=2u as=4.8p ad=4.8p ps=25u pd=25u $ same
XMNAD folda folda sna4 vss sg13_hv_nmos w=12u l=2u as=4.8p ad=4.8p ps=25u pd=25u $ same
XMNBA foldb folda snb1 vss sg13_hv_nmos w=12u l=2u as=4.8p ad=4.8p ps=25u pd=25u $ matches diode side
XMNBB foldb folda snb2 vss sg13_hv_nmos w=12u l=2u as=4.8p ad=4.8p ps=25u pd=25u $ same
XMNBC foldb folda snb3 vss sg13_hv_nmos w=12u l=2u as=4.8p ad=4.8p ps=25u pd=25u $ same
XMNBD foldb folda snb4 vss sg13_hv_nmos w=12u l=2u as=4.8p ad=4.8p ps=25u pd=25u $ same

* mirror degeneration
* Wide because the rppd's absolute width error sets its matching: 1 um wide gave 1.1 mV.
XRNA1 sna1 vss vss rppd w=4u l=80u b=0 $ 5.2 kohm
XRNA2 sna2 vss vss rppd w=4u l=80u b=0 $ same
XRNA3 sna3 vss vss rppd w=4u l=80u b=0 $ same
XRNA4 sna4 vss vss rppd w=4u l=80u b=0 $ same
XRNB1 snb1 vss vss rppd w=4u l=80u b=0 $ same
XRNB2 snb2 vss vss rppd w=4u l=80u b=0 $ same
XRNB3 snb3 vss vss rppd w=4u l=80u b=0 $ same
XRNB4 snb4 vss vss rppd w=4u l=80u b=0 $ same

* output cascode
XMCBA gx vcn foldb vss sg13_hv_nmos w=20u l=0.5u ng=2 as=8p ad=4p ps=41u pd=21u $ wide, low Vgs at 190 uA
XMCBB gx vcn foldb vss sg13_hv_nmos w=20u l=0.5u ng=2 as=8p ad=4p ps=41u pd=21u $ same
XMCBC gx vcn foldb vss sg13_hv_nmos w=20u l=0.5u ng=2 as=8p ad=4p ps=41u pd=21u $ same
XMCBD gx vcn foldb vss sg13_hv_nmos w=20u l=0.5u ng=2 as=8p ad=4p ps=41u pd=21u $ same

* cascode bias, 9.4 uA
* vcn rises by the mirror's own IR drop through ten resistors at a tenth of its current, so
* foldb keeps the diode's drain voltage.
XMPV vcn ib vdd vdd sg13_hv_pmos w=7.5u l=2u as=3p ad=3p ps=16u pd=16u $ one unit
XRV1 vcn vl1 vss rppd w=1u l=20u b=0 $ ten pieces, 5.2 kohm each
XRV2 vl1 vl2 vss rppd w=1u l=20u b=0 $ same
XRV3 vl2 vl3 vss rppd w=1u l=20u b=0 $ same
XRV4 vl3 vl4 vss rppd w=1u l=20u b=0 $ same
XRV5 vl4 vl5 vss rppd w=1u l=20u b=0 $ same
XRV6 vl5 vl6 vss rppd w=1u l=20u b=0 $ same
XRV7 vl6 vl7 vss rppd w=1u l=20u b=0 $ same
XRV8 vl7 vl8 vss rppd w=1u l=20u b=0 $ same
XRV9 vl8 vl9 vss rppd w=1u l=20u b=0 $ same
XRV10 vl9 vlift vss rppd w=1u l=20u b=0 $ same
XMV1 vlift vlift vstack vss sg13_hv_nmos w=1.5u l=1u as=0.6p ad=0.6p ps=4u pd=4u $ narrow stacked diodes
XMV2 vstack vstack vss vss sg13_hv_nmos w=1.5u l=1u as=0.6p ad=0.6p ps=4u pd=4u $ same

* X stage, sources only
* Its sources come out on vx, which the macro joins to vdd, so that a bench can read the
* stage's own current; the wells stay on vdd.
XMXA x gx vx vdd sg13_hv_pmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ wide and short for gm at x
XMXB x gx vx vdd sg13_hv_pmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMXC x gx vx vdd sg13_hv_pmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMXD x gx vx vdd sg13_hv_pmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same

* keep-alive, sensed as a current
* The replica is 1/5 of the X stage and is held against 0.44/5 of the sink, a copy of the
* sink's own stack, so the loser keeps 0.44 of the sink at every corner.
XMKR gk gx vdd vdd sg13_hv_pmos w=40u l=0.5u as=16p ad=16p ps=81u pd=81u $ replica of the X stage
XMKN gk ib_sink kn vss sg13_hv_nmos w=7.4u l=0.5u as=3p ad=3p ps=16u pd=16u $ 0.44/5 of the sink cascodes
XMKS kn gsink vss vss sg13_hv_nmos w=27.8u l=1u as=11.1p ad=11.1p ps=57u pd=57u $ 0.44/5 of the sink mirror as drawn
XMKC vss gk gx gx sg13_hv_pmos w=20u l=0.5u as=8p ad=8p ps=41u pd=41u $ clamp in its own well on gx

* gk limiter
* The winner's gk is held near the level at which a clamp turns on, so the new loser's gk
* has little to swing at the next crossing. The level comes from a 2 uA stack of replicas
* and follows the corner.
XMKA ka ka vdd vdd sg13_hv_pmos w=1.5u l=0.5u as=0.6p ad=0.6p ps=4u pd=4u $ X stage at the loser's density
XMKE kb kb ka ka sg13_hv_pmos w=20u l=0.5u as=8p ad=8p ps=41u pd=41u $ clamp at its turn-on, own well
XMKG kg kg kb kb sg13_hv_pmos w=32u l=0.5u as=12.8p ad=12.8p ps=65u pd=65u $ limiter at a lower density, own well
XCKG kg vss cap_cmim w=18.3u l=18.3u $ 0.5 pF, so the limiter's own gate cannot lift kg at a peak
XMKB kg gsink vss vss sg13_hv_nmos w=1.1u l=1u as=0.44p ad=0.44p ps=3u pd=3u $ 2 uA by width, but narrow: 2.5 to 5 uA over the corners
XMKL kd kg gk gk sg13_hv_pmos w=15.3u l=0.5u as=6.12p ad=6.12p ps=31.6u pd=31.6u $ limiter, own well on gk; its width sets the rest level, narrower lifts the limit
XMKD kd ib_sink vss vss sg13_hv_nmos w=8u l=0.5u as=3.2p ad=3.2p ps=17u pd=17u $ limiter return, off in power-down

* Miller compensation
XRZ gx comp vss rppd w=1u l=9.2u b=0 $ 2.4 kohm: phase advance for the holder, low enough for the joint loop at rest
XCC comp x cap_cmim w=24u l=24u $ 0.87 pF: more slows the handover and the 20 mV mean

.ends ddcc
