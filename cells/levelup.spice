* Ocadet level shifter, vddl logic up to vdd

.subckt levelup in out outb vddl vdd vss

* input complement on vddl
XNI inb in vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u $ minimum length for speed
XPI inb in vddl vddl sg13_hv_pmos w=3u l=0.45u as=1.5p ad=1.5p ps=7u pd=7u $ hv PMOS is weak at 1.08 V

* cross-coupled latch
* The pull-downs only see vddl on their gates, so they are made several
* times stronger than the long pull-ups to win at ss_cold with vddl = 1.08 V.
XN1 n1 in vss vss sg13_hv_nmos w=4u l=0.45u as=2p ad=2p ps=9u pd=9u $ wide, overpowers the pull-up at 1.08 V gate drive
XN2 n2 inb vss vss sg13_hv_nmos w=4u l=0.45u as=2p ad=2p ps=9u pd=9u $ wide, overpowers the pull-up at 1.08 V gate drive
XP1 n1 n2 vdd vdd sg13_hv_pmos w=0.6u l=1u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ weak, long
XP2 n2 n1 vdd vdd sg13_hv_pmos w=0.6u l=1u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ weak, long

* output buffers
XNO out n1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u $ drives a few switch gates
XPO out n1 vdd vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u $ drives a few switch gates
XNOB outb n2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u $ drives a few switch gates
XPOB outb n2 vdd vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u $ drives a few switch gates

.ends levelup
