* Full-wave rectifier core, two conveyors with their X terminals joined

.subckt rectifier inp inn vref x xsa xsb gxa gxb vclamp gsink ib_a ib_b ib_sink vdd vss

* conveyors, crosswise inputs
XA inp inn vref x xsa gxa vclamp ib_a vdd vss ddcc
XB inn inp vref x xsb gxb vclamp ib_b vdd vss ddcc

* sink bias, stacked diodes fed 10 uA into ib_sink
XMDC ib_sink ib_sink gsink vss sg13_hv_nmos w=5u l=0.5u as=2p ad=2p ps=11u pd=11u $ cascode diode, one unit
XMDS gsink gsink vss vss sg13_hv_nmos w=5u l=1u as=2p ad=2p ps=11u pd=11u $ mirror diode, one unit

* shared sink, 800 uA
XMSCA x ib_sink sink vss sg13_hv_nmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ ten units each, 1:80 in all
XMSCB x ib_sink sink vss sg13_hv_nmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMSCC x ib_sink sink vss sg13_hv_nmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMSCD x ib_sink sink vss sg13_hv_nmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMSCE x ib_sink sink vss sg13_hv_nmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMSCF x ib_sink sink vss sg13_hv_nmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMSCG x ib_sink sink vss sg13_hv_nmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMSCH x ib_sink sink vss sg13_hv_nmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMSSA sink gsink vss vss sg13_hv_nmos w=50u l=1u as=20p ad=20p ps=101u pd=101u $ ten units each, 1:80 in all
XMSSB sink gsink vss vss sg13_hv_nmos w=50u l=1u as=20p ad=20p ps=101u pd=101u $ same
XMSSC sink gsink vss vss sg13_hv_nmos w=50u l=1u as=20p ad=20p ps=101u pd=101u $ same
XMSSD sink gsink vss vss sg13_hv_nmos w=50u l=1u as=20p ad=20p ps=101u pd=101u $ same
XMSSE sink gsink vss vss sg13_hv_nmos w=50u l=1u as=20p ad=20p ps=101u pd=101u $ same
XMSSF sink gsink vss vss sg13_hv_nmos w=50u l=1u as=20p ad=20p ps=101u pd=101u $ same
XMSSG sink gsink vss vss sg13_hv_nmos w=50u l=1u as=20p ad=20p ps=101u pd=101u $ same
XMSSH sink gsink vss vss sg13_hv_nmos w=50u l=1u as=20p ad=20p ps=101u pd=101u $ same

* keep-alive replica
* The X stage replica is a tenth of one X stage and the clamp replica an eighth of one clamp,
* so a clamp carrying about 100 uA holds the losing gate where its X stage keeps about 15% of the sink.
XMRX replica replica vdd vdd sg13_hv_pmos w=8u l=1u as=3.2p ad=3.2p ps=17u pd=17u $ tenth of one X stage
XMRK vclamp vclamp replica vdd sg13_hv_pmos w=5u l=0.5u as=2p ad=2p ps=11u pd=11u $ eighth of one clamp
XMRC vclamp ib_sink rsink vss sg13_hv_nmos w=6u l=0.5u as=2.4p ad=2.4p ps=13u pd=13u $ 12 uA, cascode
XMRS rsink gsink vss vss sg13_hv_nmos w=6u l=1u as=2.4p ad=2.4p ps=13u pd=13u $ 12 uA from the sink diode

.ends rectifier
