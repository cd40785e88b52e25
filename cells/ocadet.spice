* Ocadet loss-of-signal detect macro, top level with estimated wire loads

.subckt ocadet inp inn vref iref en code0 code1 code2 flag vdd vddl vss

* control inputs up to vdd
Xlen en en_h enb_h vddl vdd vss levelup
Xlc0 code0 c0 c0b vddl vdd vss levelup
Xlc1 code1 c1 c1b vddl vdd vss levelup
Xlc2 code2 c2 c2b vddl vdd vss levelup

* bias tree and wake timer
Xbias iref en_h enb_h ib_a ib_b ib_sink ib_cmp ib_str ib_wake gxa gxb gka gkb gsink vdd vss bias
Xwake en_h enb_h ib_wake ready readyb vdd vss wake

* rectifier core, drawn; both sense pins are joined to x and both X-stage supplies to vdd here
Xrect inp inn vref x x x gxa gxb gka gkb gsink ib_a ib_b ib_sink vdd vdd vdd vss rectifier

* averager, threshold and comparator
Xavg x avg vref ready readyb vdd vss averager
Xlad ib_str vref tap c0 c0b c1 c1b c2 c2b vdd vss ladder
Xcmp avg tap flag_h c0 c0b c1 c1b c2 c2b en_h ready readyb ib_cmp vdd vss comparator
Xld flag_h flag vddl vss leveldown

* estimated wire loads of the top-level routes; the core's own wiring is extracted
Cw_inp inp vss 30f
Cw_inn inn vss 30f
Cw_vref vref vss 40f
Cw_x x vss 20f $ core to averager
Cw_xsa x vss 10f $ sense wire back to xsa
Cw_xsb x vss 10f $ sense wire back to xsb
Cw_gxa gxa vss 15f $ core to its power-down switch in the bias block
Cw_gxb gxb vss 15f
Cw_gka gka vss 10f
Cw_gkb gkb vss 10f
Cw_avg avg vss 20f
Cw_tap tap vss 25f
Cw_ready ready vss 15f
Cw_flag flag_h vss 10f
Cw_ibsink ib_sink vss 20f
Cw_iba ib_a vss 20f
Cw_ibb ib_b vss 20f
.ends ocadet
