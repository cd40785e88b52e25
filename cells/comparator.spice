* Ocadet comparator: NMOS pair, cross-coupled PMOS load with code-selected legs, gated output
.subckt comparator inp inm out c0 c0b c1 c1b c2 c2b en ready readyb ib vdd vss

* tail mirror
XD1 ib ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ long L for mirror accuracy
XD2 ib ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XD3 ib ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XD4 ib ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT1 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ 28 units give 70 uA
XT2 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT3 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT4 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT5 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT6 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT7 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT8 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT9 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT10 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT11 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT12 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT13 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT14 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT15 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT16 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT17 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT18 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT19 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT20 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT21 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT22 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT23 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT24 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT25 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT26 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT27 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit
XT28 tail ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same unit

* cascode bias
XCN vbp ib vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ one tail unit, 2.5 uA
XCP1 vbp vbp vdd vdd sg13_hv_pmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ plain mirror, no matching needed
XCP2 vcas vbp vdd vdd sg13_hv_pmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ same
XCK vcas vcas tail vss sg13_hv_nmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u $ weak and long, so the pair keeps about 0.3 V of drain headroom
* A flip couples into vcas through the cascodes and on through the pair into both inputs,
* so a capacitor holds vcas.
XCV vcas vss cap_cmim w=16.3u l=16.3u $ 0.4 pF, twenty times the cascode gates
* Power-down parks vcas on inp, which the averager holds at vref, about 0.5 V under its running
* level. Floating, it can sit near 0 V after power-up and still be charging when ready releases
* avg. Parked low, its rise at wake lifts the tap away from avg; parked at vdd, its fall pulls the
* tap under avg.
XPK vcas en inp vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ small, settles 0.4 pF within a few ns

* input pair
XM1a da inp tail vss sg13_hv_nmos w=80u l=1.5u ng=8 as=17.65p ad=15.2p ps=102u pd=81.5u $ 480 um2 a side for 0.45 mV sigma
XM1b da inp tail vss sg13_hv_nmos w=80u l=1.5u ng=8 as=17.65p ad=15.2p ps=102u pd=81.5u $ same unit
XM1c da inp tail vss sg13_hv_nmos w=80u l=1.5u ng=8 as=17.65p ad=15.2p ps=102u pd=81.5u $ same unit
XM1d da inp tail vss sg13_hv_nmos w=80u l=1.5u ng=8 as=17.65p ad=15.2p ps=102u pd=81.5u $ same unit
XM2a db inm tail vss sg13_hv_nmos w=80u l=1.5u ng=8 as=17.65p ad=15.2p ps=102u pd=81.5u $ same unit
XM2b db inm tail vss sg13_hv_nmos w=80u l=1.5u ng=8 as=17.65p ad=15.2p ps=102u pd=81.5u $ same unit
XM2c db inm tail vss sg13_hv_nmos w=80u l=1.5u ng=8 as=17.65p ad=15.2p ps=102u pd=81.5u $ same unit
XM2d db inm tail vss sg13_hv_nmos w=80u l=1.5u ng=8 as=17.65p ad=15.2p ps=102u pd=81.5u $ same unit

* cascodes
XCA1 na vcas da vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u $ narrow, adds little to na and nb
XCA2 na vcas da vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u $ same
XCB1 nb vcas db vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u $ same
XCB2 nb vcas db vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u $ same

* diode loads
XPA1 na na vdd vdd sg13_hv_pmos w=1.2u l=1.2u as=0.6p ad=0.6p ps=3.4u pd=3.4u $ small unit for speed, 5.8 um2 a side for load mismatch
XPA2 na na vdd vdd sg13_hv_pmos w=1.2u l=1.2u as=0.6p ad=0.6p ps=3.4u pd=3.4u $ same unit
XPA3 na na vdd vdd sg13_hv_pmos w=1.2u l=1.2u as=0.6p ad=0.6p ps=3.4u pd=3.4u $ same unit
XPA4 na na vdd vdd sg13_hv_pmos w=1.2u l=1.2u as=0.6p ad=0.6p ps=3.4u pd=3.4u $ same unit
XPB1 nb nb vdd vdd sg13_hv_pmos w=1.2u l=1.2u as=0.6p ad=0.6p ps=3.4u pd=3.4u $ same unit
XPB2 nb nb vdd vdd sg13_hv_pmos w=1.2u l=1.2u as=0.6p ad=0.6p ps=3.4u pd=3.4u $ same unit
XPB3 nb nb vdd vdd sg13_hv_pmos w=1.2u l=1.2u as=0.6p ad=0.6p ps=3.4u pd=3.4u $ same unit
XPB4 nb nb vdd vdd sg13_hv_pmos w=1.2u l=1.2u as=0.6p ad=0.6p ps=3.4u pd=3.4u $ same unit

* cross-coupled base
XXA1 na nb vdd vdd sg13_hv_pmos w=1.26u l=1.2u as=0.63p ad=0.63p ps=3.52u pd=3.52u $ 1.05 of the diode, sets code 0
XXA2 na nb vdd vdd sg13_hv_pmos w=1.26u l=1.2u as=0.63p ad=0.63p ps=3.52u pd=3.52u $ same unit
XXA3 na nb vdd vdd sg13_hv_pmos w=1.26u l=1.2u as=0.63p ad=0.63p ps=3.52u pd=3.52u $ same unit
XXA4 na nb vdd vdd sg13_hv_pmos w=1.26u l=1.2u as=0.63p ad=0.63p ps=3.52u pd=3.52u $ same unit
XXB1 nb na vdd vdd sg13_hv_pmos w=1.26u l=1.2u as=0.63p ad=0.63p ps=3.52u pd=3.52u $ same unit
XXB2 nb na vdd vdd sg13_hv_pmos w=1.26u l=1.2u as=0.63p ad=0.63p ps=3.52u pd=3.52u $ same unit
XXB3 nb na vdd vdd sg13_hv_pmos w=1.26u l=1.2u as=0.63p ad=0.63p ps=3.52u pd=3.52u $ same unit
XXB4 nb na vdd vdd sg13_hv_pmos w=1.26u l=1.2u as=0.63p ad=0.63p ps=3.52u pd=3.52u $ same unit

* cross-coupled legs, leg k joins while code >= k
* Legs are minimum width so that each one adds little gate load to na and nb.
XLA1 na ga1 vdd vdd sg13_hv_pmos w=0.3u l=11.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ step from code 0 to 1
XLB1 nb gb1 vdd vdd sg13_hv_pmos w=0.3u l=11.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ same leg, side b
XLA2 na ga2 vdd vdd sg13_hv_pmos w=0.3u l=7.8u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ step from code 1 to 2
XLB2 nb gb2 vdd vdd sg13_hv_pmos w=0.3u l=7.8u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ same leg, side b
XLA3 na ga3 vdd vdd sg13_hv_pmos w=0.3u l=4.72u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ step from code 2 to 3
XLB3 nb gb3 vdd vdd sg13_hv_pmos w=0.3u l=4.72u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ same leg, side b
XLA4 na ga4 vdd vdd sg13_hv_pmos w=0.3u l=12u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ step from code 3 to 4
XLB4 nb gb4 vdd vdd sg13_hv_pmos w=0.3u l=12u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ same leg, side b
XLA5 na ga5 vdd vdd sg13_hv_pmos w=0.3u l=2.33u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ step from code 4 to 5
XLB5 nb gb5 vdd vdd sg13_hv_pmos w=0.3u l=2.33u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ same leg, side b
XLA6 na ga6 vdd vdd sg13_hv_pmos w=0.45u l=1.2u as=0.225p ad=0.225p ps=1.9u pd=1.9u $ step from code 5 to 6
XLB6 nb gb6 vdd vdd sg13_hv_pmos w=0.45u l=1.2u as=0.225p ad=0.225p ps=1.9u pd=1.9u $ same leg, side b
XLA7 na ga7 vdd vdd sg13_hv_pmos w=0.525u l=1.2u as=0.263p ad=0.263p ps=2.05u pd=2.05u $ step from code 6 to 7
XLB7 nb gb7 vdd vdd sg13_hv_pmos w=0.525u l=1.2u as=0.263p ad=0.263p ps=2.05u pd=2.05u $ same leg, side b

* leg gate switches, to the far node when enabled and to vdd otherwise
XSNA1 nb e1 ga1 vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ gate path only, no DC current
XSPA1 nb e1b ga1 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSUA1 ga1 e1 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSNB1 na e1 gb1 vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSPB1 na e1b gb1 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSUB1 gb1 e1 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSNA2 nb e2 ga2 vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSPA2 nb e2b ga2 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSUA2 ga2 e2 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSNB2 na e2 gb2 vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSPB2 na e2b gb2 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSUB2 gb2 e2 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSNA3 nb e3 ga3 vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSPA3 nb e3b ga3 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSUA3 ga3 e3 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSNB3 na e3 gb3 vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSPB3 na e3b gb3 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSUB3 gb3 e3 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSNA4 nb c2 ga4 vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSPA4 nb c2b ga4 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSUA4 ga4 c2 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSNB4 na c2 gb4 vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSPB4 na c2b gb4 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSUB4 gb4 c2 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSNA5 nb e5 ga5 vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSPA5 nb e5b ga5 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSUA5 ga5 e5 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSNB5 na e5 gb5 vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSPB5 na e5b gb5 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSUB5 gb5 e5 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSNA6 nb e6 ga6 vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSPA6 nb e6b ga6 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSUA6 ga6 e6 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSNB6 na e6 gb6 vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSPB6 na e6b gb6 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSUB6 gb6 e6 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSNA7 nb e7 ga7 vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSPA7 nb e7b ga7 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSUA7 ga7 e7 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSNB7 na e7 gb7 vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSPB7 na e7b gb7 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same
XSUB7 gb7 e7 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same

* decoder, e_k high while code >= k (e4 is c2)
* e1 = nand(c2b, c1b, c0b)
XG1P1 e1 c2b vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ static logic, minimum drive
XG1P2 e1 c1b vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG1P3 e1 c0b vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG1N1 e1 c2b g1x vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG1N2 g1x c1b g1y vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG1N3 g1y c0b vss vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XI1P e1b e1 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XI1N e1b e1 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same

* e2 = nand(c2b, c1b)
XG2P1 e2 c2b vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG2P2 e2 c1b vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG2N1 e2 c2b g2x vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG2N2 g2x c1b vss vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XI2P e2b e2 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XI2N e2b e2 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same

* e3 = not(c2b and (c1b or c0b))
XG3P1 e3 c2b vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG3P2 e3 c1b g3x vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG3P3 g3x c0b vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG3N1 e3 c2b g3y vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG3N2 g3y c1b vss vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG3N3 g3y c0b vss vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XI3P e3b e3 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XI3N e3b e3 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same

* e5 = not(c2b or (c1b and c0b))
XG5P1 g5x c2b vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG5P2 e5 c1b g5x vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG5P3 e5 c0b g5x vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG5N1 e5 c2b vss vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG5N2 e5 c1b g5y vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG5N3 g5y c0b vss vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XI5P e5b e5 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XI5N e5b e5 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same

* e6b = nand(c2, c1)
XG6P1 e6b c2 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG6P2 e6b c1 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG6N1 e6b c2 g6x vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG6N2 g6x c1 vss vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XI6P e6 e6b vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XI6N e6 e6b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same

* e7b = nand(c2, c1, c0)
XG7P1 e7b c2 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG7P2 e7b c1 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG7P3 e7b c0 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG7N1 e7b c2 g7x vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG7N2 g7x c1 g7y vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XG7N3 g7y c0 vss vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XI7P e7 e7b vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XI7N e7 e7b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ same

* second stage, differential to single-ended
XO1 o1 na vdd vdd sg13_hv_pmos w=1.2u l=1.2u as=0.6p ad=0.6p ps=3.4u pd=3.4u $ load unit, mirrors a share of side a
XO2 o1 na vdd vdd sg13_hv_pmos w=1.2u l=1.2u as=0.6p ad=0.6p ps=3.4u pd=3.4u $ second unit
XO3 o2 nb vdd vdd sg13_hv_pmos w=1.2u l=1.2u as=0.6p ad=0.6p ps=3.4u pd=3.4u $ mirror of XO1
XO4 o2 nb vdd vdd sg13_hv_pmos w=1.2u l=1.2u as=0.6p ad=0.6p ps=3.4u pd=3.4u $ mirror of XO2
XO5 o1 o1 vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u $ NMOS mirror, short L for speed
XO6 o2 o1 vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u $ same
XO7 o2 ready vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ holds o2 high, so out low, while not ready

* output gating and drive
XQ1P o3 o2 vdd vdd sg13_hv_pmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u $ squares up o2
XQ1N o3 o2 vss vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ same
XQ2P o4 o3 vdd vdd sg13_hv_pmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u $ nand with ready
XQ3P o4 ready vdd vdd sg13_hv_pmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u $ same
XQ2N o4 o3 q1 vss sg13_hv_nmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u $ same
XQ3N q1 ready vss vss sg13_hv_nmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u $ same
XQ4P out o4 vdd vdd sg13_hv_pmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u $ drives the level shifter
XQ4N out o4 vss vss sg13_hv_nmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u $ same

.ends comparator
