* Full-wave rectifier core, two conveyors with their X terminals joined

.subckt rectifier inp inn vref x xsa xsb gxa gxb vclamp gsink ib_a ib_b ib_sink vdd vss

* conveyors, crosswise inputs
XA inp inn vref x xsa gxa vclamp ib_a vdd vss ddcc
XB inn inp vref x xsb gxb vclamp ib_b vdd vss ddcc

* sink bias, stacked diodes fed 10 uA into ib_sink
XMDC ib_sink ib_sink gsink vss sg13_hv_nmos w=5u l=0.5u as=2p ad=2p ps=11u pd=11u $ cascode diode, one unit
XMDS gsink gsink vss vss sg13_hv_nmos w=5u l=1u as=2p ad=2p ps=11u pd=11u $ mirror diode, one unit

* shared sink, 700 uA
XMSCA x ib_sink sink vss sg13_hv_nmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ ten units each, 1:70 in all
XMSCB x ib_sink sink vss sg13_hv_nmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMSCC x ib_sink sink vss sg13_hv_nmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMSCD x ib_sink sink vss sg13_hv_nmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMSCE x ib_sink sink vss sg13_hv_nmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMSCF x ib_sink sink vss sg13_hv_nmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMSCG x ib_sink sink vss sg13_hv_nmos w=50u l=0.5u as=20p ad=20p ps=101u pd=101u $ same
XMSSA sink gsink vss vss sg13_hv_nmos w=50u l=1u as=20p ad=20p ps=101u pd=101u $ ten units each, 1:70 in all
XMSSB sink gsink vss vss sg13_hv_nmos w=50u l=1u as=20p ad=20p ps=101u pd=101u $ same
XMSSC sink gsink vss vss sg13_hv_nmos w=50u l=1u as=20p ad=20p ps=101u pd=101u $ same
XMSSD sink gsink vss vss sg13_hv_nmos w=50u l=1u as=20p ad=20p ps=101u pd=101u $ same
XMSSE sink gsink vss vss sg13_hv_nmos w=50u l=1u as=20p ad=20p ps=101u pd=101u $ same
XMSSF sink gsink vss vss sg13_hv_nmos w=50u l=1u as=20p ad=20p ps=101u pd=101u $ same
XMSSG sink gsink vss vss sg13_hv_nmos w=50u l=1u as=20p ad=20p ps=101u pd=101u $ same

* keep-alive replica
* The replicas are a tenth of one conveyor's X stage and a quarter of its clamp, so a clamp
* carrying about 40 uA holds the losing gate where its X stage keeps 100 uA, a seventh of the sink.
XMRX replica replica vdd vdd sg13_hv_pmos w=40u l=0.5u as=16.0p ad=16.0p ps=81u pd=81u $ tenth of one X stage
XMRK vclamp vclamp replica vdd sg13_hv_pmos w=25u l=0.5u as=10p ad=10p ps=51u pd=51u $ quarter of one clamp
XMRC vclamp ib_sink rsink vss sg13_hv_nmos w=5u l=0.5u as=2p ad=2p ps=11u pd=11u $ 10 uA, cascode
XMRS rsink gsink vss vss sg13_hv_nmos w=5u l=1u as=2p ad=2p ps=11u pd=11u $ 10 uA, one unit

.ends rectifier
