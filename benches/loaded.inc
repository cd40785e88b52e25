* Loaded rectifier core: bias tree, core and averager, fed as in the macro (needs fixture.inc)

* rectifier with its bias and averager load; sense pins brought out
.subckt loaded_core vd xsa xsb x vdd vsup
Xiref iref vsup iref_source
Xbias iref vdd 0 ib_a ib_b ib_sink ib_cmp ib_str ib_wake gxa gxb gka gkb gsink vdd 0 bias
Xrect inp inn vref x xsa xsb gxa gxb gka gkb gsink ib_a ib_b ib_sink vxa vxb vdd 0 rectifier
* each X stage's supply through its own 0 V source, for the share bench
Vxa vdd vxa 0
Vxb vdd vxb 0
Xavg x avg vref vdd 0 vdd 0 averager
Vref vref 0 1.65
Bp sp 0 V = 1.65 + v(vd)/2
Bn sn 0 V = 1.65 - v(vd)/2
Rp sp inp 50
Rn sn inn 50
* top-level routes, as in cells/ocadet.spice; the core's own wiring is extracted
Cw_x x 0 20f
Cw_xsa x 0 10f
Cw_xsb x 0 10f
Cw_gxa gxa 0 15f
Cw_gxb gxb 0 15f
Cw_gka gka 0 10f
Cw_gkb gkb 0 10f
* loads the bias would otherwise see
Rcmp ib_cmp 0 100k
Rstr ib_str vref 20k
Cwake ib_wake 0 1p
Rwake ib_wake 0 100k
.ends loaded_core
