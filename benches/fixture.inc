* Ocadet testbench fixtures

* reference current: 1.2 V over a kit rppd of 120 kohm, 10.00 uA at tt, copied out by a bench PMOS pair
.subckt iref_source out vsup
XRref r 0 0 rppd w=1u l=466.4u b=0
XMref dr g vsup vsup sg13_hv_pmos w=20u l=4u ng=4 as=0 ad=0 ps=0 pd=0
XMrc r gc dr vsup sg13_hv_pmos w=20u l=1u ng=4 as=0 ad=0 ps=0 pd=0
XMout do g vsup vsup sg13_hv_pmos w=20u l=4u ng=4 as=0 ad=0 ps=0 pd=0
XMoc out gc do vsup sg13_hv_pmos w=20u l=1u ng=4 as=0 ad=0 ps=0 pd=0
Vgc vsup gc 1.5
* bench amplifier, unity loop gain near 200 kHz, so the rppd's own pole is far above it;
* the 1 Gohm gives it a finite DC gain of 1000 so that the operating point is not singular
Bop 0 g I = 1u*(v(r) - 1.2)
Cop g vsup 10p
Rop g vsup 1g
.ends iref_source

* differential sine at 1.65 V common mode, 50 ohm a side; amp is the peak differential amplitude
.subckt input_drive amp inp inn fin=50e6
Bp sp 0 V = 1.65 + 0.5*v(amp)*sin(2*pi*fin*time)
Bn sn 0 V = 1.65 - 0.5*v(amp)*sin(2*pi*fin*time)
Rp sp inp 50
Rn sn inn 50
.ends input_drive

* 1.2 V logic level behind 1 kohm
.subckt logic_drive level out vddl
Bl s 0 V = v(level) * v(vddl)
Rl s out 1k
.ends logic_drive
