* Full-wave rectifier core, two conveyors with their X terminals joined

.subckt rectifier inp inn vref x xsa xsb gxa gxb gka gkb gsink ib_a ib_b ib_sink vxa vxb vdd vss

* conveyors, crosswise inputs
XA inp inn vref x xsa gxa gka gsink ib_a ib_sink vxa vdd vss ddcc
XB inn inp vref x xsb gxb gkb gsink ib_b ib_sink vxb vdd vss ddcc

* sink bias, stacked diodes fed 10 uA into ib_sink
XMDC ib_sink ib_sink gsink vss sg13_hv_nmos w=5u l=0.5u as=2p ad=2p ps=11u pd=11u $ cascode diode, one unit
XMDS gsink gsink vss vss sg13_hv_nmos w=5u l=1u as=2p ad=2p ps=11u pd=11u $ mirror diode, one unit

* shared sink, about 600 uA
XMSCA x ib_sink sink vss sg13_hv_nmos w=12u l=0.5u as=4.8p ad=4.8p ps=25u pd=25u $ narrow, for a light load on x
XMSCB x ib_sink sink vss sg13_hv_nmos w=12u l=0.5u as=4.8p ad=4.8p ps=25u pd=25u $ same
XMSCC x ib_sink sink vss sg13_hv_nmos w=12u l=0.5u as=4.8p ad=4.8p ps=25u pd=25u $ same
XMSCD x ib_sink sink vss sg13_hv_nmos w=12u l=0.5u as=4.8p ad=4.8p ps=25u pd=25u $ same
XMSCE x ib_sink sink vss sg13_hv_nmos w=12u l=0.5u as=4.8p ad=4.8p ps=25u pd=25u $ same
XMSCF x ib_sink sink vss sg13_hv_nmos w=12u l=0.5u as=4.8p ad=4.8p ps=25u pd=25u $ same
XMSCG x ib_sink sink vss sg13_hv_nmos w=12u l=0.5u as=4.8p ad=4.8p ps=25u pd=25u $ same
XMSSA sink gsink vss vss sg13_hv_nmos w=45u l=1u as=18p ad=18p ps=91u pd=91u $ 45u: drawn as nine-micron fingers it gives about 600 uA
XMSSB sink gsink vss vss sg13_hv_nmos w=45u l=1u as=18p ad=18p ps=91u pd=91u $ same
XMSSC sink gsink vss vss sg13_hv_nmos w=45u l=1u as=18p ad=18p ps=91u pd=91u $ same
XMSSD sink gsink vss vss sg13_hv_nmos w=45u l=1u as=18p ad=18p ps=91u pd=91u $ same
XMSSE sink gsink vss vss sg13_hv_nmos w=45u l=1u as=18p ad=18p ps=91u pd=91u $ same
XMSSF sink gsink vss vss sg13_hv_nmos w=45u l=1u as=18p ad=18p ps=91u pd=91u $ same
XMSSG sink gsink vss vss sg13_hv_nmos w=45u l=1u as=18p ad=18p ps=91u pd=91u $ same

.ends rectifier
