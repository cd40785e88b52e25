* Ocadet level shifter, vdd logic down to vddl

.subckt leveldown in out vddl vss

* first stage takes the full vdd swing on its gates
XN1 mid in vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u $ minimum length for speed
XP1 mid in vddl vddl sg13_hv_pmos w=3u l=0.45u as=1.5p ad=1.5p ps=7u pd=7u $ hv PMOS is weak at 1.08 V

* output stage
XN2 out mid vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u $ 5 fF load
XP2 out mid vddl vddl sg13_hv_pmos w=3u l=0.45u as=1.5p ad=1.5p ps=7u pd=7u $ hv PMOS is weak at 1.08 V

.ends leveldown
