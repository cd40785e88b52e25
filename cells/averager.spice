* Ocadet averager: rppd and cmim low-pass from x to avg, clamped to vref until ready
.subckt averager x avg vref ready readyb vdd vss

* series resistor, 5 pieces of about 10 kohm
XR1 x   r1  vss rppd w=1u l=38.2u b=0 $ 50 kohm against 1.4 pF gives tau near 70 ns
XR2 r1  r2  vss rppd w=1u l=38.2u b=0 $ same piece
XR3 r2  r3  vss rppd w=1u l=38.2u b=0 $ same piece
XR4 r3  r4  vss rppd w=1u l=38.2u b=0 $ same piece
XR5 r4  avg vss rppd w=1u l=38.2u b=0 $ same piece

* filter capacitor
* The comparator's input pair adds about 1.1 pF at avg, so the cmim is only the remainder.
XC1 avg vss cap_cmim w=14.1u l=14.1u     $ 0.3 pF

* clamp to vref while ready is low
XN1 avg readyb vref vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ a few kohm against the 50 kohm
XP1 avg ready  vref vdd sg13_hv_pmos w=1.3u l=0.5u as=0.65p ad=0.65p ps=3.6u pd=3.6u $ wider to cancel the NMOS charge on release

.ends averager
