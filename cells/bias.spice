* Ocadet bias tree: cascoded mirrors from iref with power-down switches

.subckt bias iref en enb ib_a ib_b ib_sink ib_cmp ib_str ib_wake gxa gxb gka gkb gsink vdd vss

* reference input, series switch then stacked diodes
XSWIN ncas enb iref vdd sg13_hv_pmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u $ PMOS because an NMOS here has no gate drive left at ss_cold
XNCI1 ncas ncas ngate vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit, 2.5 uA
XNCI2 ncas ncas ngate vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit, 2.5 uA
XNCI3 ncas ncas ngate vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit, 2.5 uA
XNCI4 ncas ncas ngate vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit, 2.5 uA
XNI1 ngate ngate vss vss sg13_hv_nmos w=2u l=8u as=1p ad=1p ps=5u pd=5u $ mirror unit, 1% match against a small gate load
XNI2 ngate ngate vss vss sg13_hv_nmos w=2u l=8u as=1p ad=1p ps=5u pd=5u $ mirror unit, 1% match against a small gate load
XNI3 ngate ngate vss vss sg13_hv_nmos w=2u l=8u as=1p ad=1p ps=5u pd=5u $ mirror unit, 1% match against a small gate load
XNI4 ngate ngate vss vss sg13_hv_nmos w=2u l=8u as=1p ad=1p ps=5u pd=5u $ mirror unit, 1% match against a small gate load

* ib_a sink, 10 uA
XNA1 na ngate vss vss sg13_hv_nmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u $ short unit, same W/L, light gate load
XNA2 na ngate vss vss sg13_hv_nmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u $ short unit, same W/L, light gate load
XNA3 na ngate vss vss sg13_hv_nmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u $ short unit, same W/L, light gate load
XNA4 na ngate vss vss sg13_hv_nmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u $ short unit, same W/L, light gate load
XNCA1 ib_a ncas na vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit
XNCA2 ib_a ncas na vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit
XNCA3 ib_a ncas na vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit
XNCA4 ib_a ncas na vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit

* ib_b sink, 10 uA
XNB1 nb ngate vss vss sg13_hv_nmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u $ short unit, same W/L, light gate load
XNB2 nb ngate vss vss sg13_hv_nmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u $ short unit, same W/L, light gate load
XNB3 nb ngate vss vss sg13_hv_nmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u $ short unit, same W/L, light gate load
XNB4 nb ngate vss vss sg13_hv_nmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u $ short unit, same W/L, light gate load
XNCB1 ib_b ncas nb vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit
XNCB2 ib_b ncas nb vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit
XNCB3 ib_b ncas nb vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit
XNCB4 ib_b ncas nb vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit

* PMOS reference leg, 20 uA
* The leg runs at twice the output current because its gm sets the start-up
* time of the PMOS gate line, which carries 46 units.
XNR1 nr ngate vss vss sg13_hv_nmos w=2u l=8u as=1p ad=1p ps=5u pd=5u $ mirror unit
XNR2 nr ngate vss vss sg13_hv_nmos w=2u l=8u as=1p ad=1p ps=5u pd=5u $ mirror unit
XNR3 nr ngate vss vss sg13_hv_nmos w=2u l=8u as=1p ad=1p ps=5u pd=5u $ mirror unit
XNR4 nr ngate vss vss sg13_hv_nmos w=2u l=8u as=1p ad=1p ps=5u pd=5u $ mirror unit
XNR5 nr ngate vss vss sg13_hv_nmos w=2u l=8u as=1p ad=1p ps=5u pd=5u $ mirror unit
XNR6 nr ngate vss vss sg13_hv_nmos w=2u l=8u as=1p ad=1p ps=5u pd=5u $ mirror unit
XNR7 nr ngate vss vss sg13_hv_nmos w=2u l=8u as=1p ad=1p ps=5u pd=5u $ mirror unit
XNR8 nr ngate vss vss sg13_hv_nmos w=2u l=8u as=1p ad=1p ps=5u pd=5u $ mirror unit
XNCR1 pgate ncas nr vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit
XNCR2 pgate ncas nr vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit
XNCR3 pgate ncas nr vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit
XNCR4 pgate ncas nr vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit
XNCR5 pgate ncas nr vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit
XNCR6 pgate ncas nr vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit
XNCR7 pgate ncas nr vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit
XNCR8 pgate ncas nr vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit
XPR1 pr pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1.25 uA
XPR2 pr pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1.25 uA
XPR3 pr pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1.25 uA
XPR4 pr pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1.25 uA
XPR5 pr pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1.25 uA
XPR6 pr pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1.25 uA
XPR7 pr pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1.25 uA
XPR8 pr pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1.25 uA
XPR9 pr pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1.25 uA
XPR10 pr pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1.25 uA
XPR11 pr pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1.25 uA
XPR12 pr pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1.25 uA
XPR13 pr pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1.25 uA
XPR14 pr pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1.25 uA
XPR15 pr pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1.25 uA
XPR16 pr pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1.25 uA
XPCR1 pgate pcas pr vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCR2 pgate pcas pr vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCR3 pgate pcas pr vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCR4 pgate pcas pr vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCR5 pgate pcas pr vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCR6 pgate pcas pr vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCR7 pgate pcas pr vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCR8 pgate pcas pr vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCR9 pgate pcas pr vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCR10 pgate pcas pr vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCR11 pgate pcas pr vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCR12 pgate pcas pr vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCR13 pgate pcas pr vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCR14 pgate pcas pr vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCR15 pgate pcas pr vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCR16 pgate pcas pr vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit

* PMOS cascode bias, 10 uA
XNP1 np ngate vss vss sg13_hv_nmos w=2u l=8u as=1p ad=1p ps=5u pd=5u $ mirror unit
XNP2 np ngate vss vss sg13_hv_nmos w=2u l=8u as=1p ad=1p ps=5u pd=5u $ mirror unit
XNP3 np ngate vss vss sg13_hv_nmos w=2u l=8u as=1p ad=1p ps=5u pd=5u $ mirror unit
XNP4 np ngate vss vss sg13_hv_nmos w=2u l=8u as=1p ad=1p ps=5u pd=5u $ mirror unit
XNCP1 pcas ncas np vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit
XNCP2 pcas ncas np vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit
XNCP3 pcas ncas np vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit
XNCP4 pcas ncas np vss sg13_hv_nmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ cascode unit
XPB1 pcas pcas vdd vdd sg13_hv_pmos w=1u l=14u as=0.5p ad=0.5p ps=3u pd=3u $ narrow long diode, leaves 0.4 to 0.6 V across the mirror units
XPB2 pcas pcas vdd vdd sg13_hv_pmos w=1u l=14u as=0.5p ad=0.5p ps=3u pd=3u $ narrow long diode, leaves 0.4 to 0.6 V across the mirror units
XPB3 pcas pcas vdd vdd sg13_hv_pmos w=1u l=14u as=0.5p ad=0.5p ps=3u pd=3u $ narrow long diode, leaves 0.4 to 0.6 V across the mirror units
XPB4 pcas pcas vdd vdd sg13_hv_pmos w=1u l=14u as=0.5p ad=0.5p ps=3u pd=3u $ narrow long diode, leaves 0.4 to 0.6 V across the mirror units
XPB5 pcas pcas vdd vdd sg13_hv_pmos w=1u l=14u as=0.5p ad=0.5p ps=3u pd=3u $ narrow long diode, leaves 0.4 to 0.6 V across the mirror units
XPB6 pcas pcas vdd vdd sg13_hv_pmos w=1u l=14u as=0.5p ad=0.5p ps=3u pd=3u $ narrow long diode, leaves 0.4 to 0.6 V across the mirror units
XPB7 pcas pcas vdd vdd sg13_hv_pmos w=1u l=14u as=0.5p ad=0.5p ps=3u pd=3u $ narrow long diode, leaves 0.4 to 0.6 V across the mirror units
XPB8 pcas pcas vdd vdd sg13_hv_pmos w=1u l=14u as=0.5p ad=0.5p ps=3u pd=3u $ narrow long diode, leaves 0.4 to 0.6 V across the mirror units

* ib_sink source, 10 uA
XPS1 psk pgate vdd vdd sg13_hv_pmos w=1.9u l=4u as=0.95p ad=0.95p ps=4.8u pd=4.8u $ short unit for a light gate load, trimmed for its lower threshold
XPS2 psk pgate vdd vdd sg13_hv_pmos w=1.9u l=4u as=0.95p ad=0.95p ps=4.8u pd=4.8u $ short unit for a light gate load, trimmed for its lower threshold
XPS3 psk pgate vdd vdd sg13_hv_pmos w=1.9u l=4u as=0.95p ad=0.95p ps=4.8u pd=4.8u $ short unit for a light gate load, trimmed for its lower threshold
XPS4 psk pgate vdd vdd sg13_hv_pmos w=1.9u l=4u as=0.95p ad=0.95p ps=4.8u pd=4.8u $ short unit for a light gate load, trimmed for its lower threshold
XPS5 psk pgate vdd vdd sg13_hv_pmos w=1.9u l=4u as=0.95p ad=0.95p ps=4.8u pd=4.8u $ short unit for a light gate load, trimmed for its lower threshold
XPS6 psk pgate vdd vdd sg13_hv_pmos w=1.9u l=4u as=0.95p ad=0.95p ps=4.8u pd=4.8u $ short unit for a light gate load, trimmed for its lower threshold
XPS7 psk pgate vdd vdd sg13_hv_pmos w=1.9u l=4u as=0.95p ad=0.95p ps=4.8u pd=4.8u $ short unit for a light gate load, trimmed for its lower threshold
XPS8 psk pgate vdd vdd sg13_hv_pmos w=1.9u l=4u as=0.95p ad=0.95p ps=4.8u pd=4.8u $ short unit for a light gate load, trimmed for its lower threshold
XPCS1 ib_sink pcas psk vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCS2 ib_sink pcas psk vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCS3 ib_sink pcas psk vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCS4 ib_sink pcas psk vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCS5 ib_sink pcas psk vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCS6 ib_sink pcas psk vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCS7 ib_sink pcas psk vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCS8 ib_sink pcas psk vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit

* ib_cmp source, 10 uA
XPC1 pc pgate vdd vdd sg13_hv_pmos w=1.9u l=4u as=0.95p ad=0.95p ps=4.8u pd=4.8u $ short unit for a light gate load, trimmed for its lower threshold
XPC2 pc pgate vdd vdd sg13_hv_pmos w=1.9u l=4u as=0.95p ad=0.95p ps=4.8u pd=4.8u $ short unit for a light gate load, trimmed for its lower threshold
XPC3 pc pgate vdd vdd sg13_hv_pmos w=1.9u l=4u as=0.95p ad=0.95p ps=4.8u pd=4.8u $ short unit for a light gate load, trimmed for its lower threshold
XPC4 pc pgate vdd vdd sg13_hv_pmos w=1.9u l=4u as=0.95p ad=0.95p ps=4.8u pd=4.8u $ short unit for a light gate load, trimmed for its lower threshold
XPC5 pc pgate vdd vdd sg13_hv_pmos w=1.9u l=4u as=0.95p ad=0.95p ps=4.8u pd=4.8u $ short unit for a light gate load, trimmed for its lower threshold
XPC6 pc pgate vdd vdd sg13_hv_pmos w=1.9u l=4u as=0.95p ad=0.95p ps=4.8u pd=4.8u $ short unit for a light gate load, trimmed for its lower threshold
XPC7 pc pgate vdd vdd sg13_hv_pmos w=1.9u l=4u as=0.95p ad=0.95p ps=4.8u pd=4.8u $ short unit for a light gate load, trimmed for its lower threshold
XPC8 pc pgate vdd vdd sg13_hv_pmos w=1.9u l=4u as=0.95p ad=0.95p ps=4.8u pd=4.8u $ short unit for a light gate load, trimmed for its lower threshold
XPCC1 ib_cmp pcas pc vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCC2 ib_cmp pcas pc vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCC3 ib_cmp pcas pc vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCC4 ib_cmp pcas pc vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCC5 ib_cmp pcas pc vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCC6 ib_cmp pcas pc vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCC7 ib_cmp pcas pc vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCC8 ib_cmp pcas pc vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit

* ib_str source, 5 uA
XPT1 pt pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1% match against a small gate load
XPT2 pt pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1% match against a small gate load
XPT3 pt pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1% match against a small gate load
XPT4 pt pgate vdd vdd sg13_hv_pmos w=4u l=8u as=2p ad=2p ps=9u pd=9u $ mirror unit, 1% match against a small gate load
XPCT1 ib_str pcas pt vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCT2 ib_str pcas pt vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCT3 ib_str pcas pt vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCT4 ib_str pcas pt vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit

* ib_wake source, 2.5 uA
XPW1 pw pgate vdd vdd sg13_hv_pmos w=1.9u l=4u as=0.95p ad=0.95p ps=4.8u pd=4.8u $ short unit for a light gate load, trimmed for its lower threshold
XPW2 pw pgate vdd vdd sg13_hv_pmos w=1.9u l=4u as=0.95p ad=0.95p ps=4.8u pd=4.8u $ short unit for a light gate load, trimmed for its lower threshold
XPCW1 ib_wake pcas pw vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit
XPCW2 ib_wake pcas pw vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ cascode unit

* power-down, mirror gates to their off rails
XOFF1 ngate enb vss vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ gate discharge only
XOFF2 ncas enb vss vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ gate discharge only
XOFF3 pgate en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ gate charge only
XOFF4 pcas en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ gate charge only

* power-down, rectifier nodes
* The gx and gk switches sit on high-impedance nodes while running, so
* they are long to keep their off leakage far below the stage's own current.
XOFF5 gxa en vdd vdd sg13_hv_pmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u $ small, long for low leakage
XOFF6 gxb en vdd vdd sg13_hv_pmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u $ small, long for low leakage
XOFF7 gka en vdd vdd sg13_hv_pmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u $ small, long for low leakage
XOFF13 gkb en vdd vdd sg13_hv_pmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u $ same
XOFF8 ib_a en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ diode node, discharge only
XOFF9 ib_b en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ diode node, discharge only
XOFF10 gsink enb vss vss sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u $ small, long for low leakage
XOFF11 ib_sink enb vss vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ diode node, discharge only
XOFF12 ib_cmp enb vss vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ diode node, discharge only

.ends bias
