* stack: drain headroom of the conveyor's cascode bias stack and the fold it biases, vd swept
* over the input range; schematic only, because the extracted core renames the devices
.include benches/core.inc

Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Vd vd 0 0
Xcore vd x x x vdd vsup loaded_core

.option num_threads=1
.control

save v(vd)
+ @n.xcore.xrect.xa.xmpv.nsg13_hv_pmos[vds] @n.xcore.xrect.xa.xmpv.nsg13_hv_pmos[vdss]
+ @n.xcore.xrect.xa.xmv1.nsg13_hv_nmos[vds] @n.xcore.xrect.xa.xmv1.nsg13_hv_nmos[vdss]
+ @n.xcore.xrect.xa.xmv2.nsg13_hv_nmos[vds] @n.xcore.xrect.xa.xmv2.nsg13_hv_nmos[vdss]
+ @n.xcore.xrect.xa.xmcba.nsg13_hv_nmos[vds] @n.xcore.xrect.xa.xmcba.nsg13_hv_nmos[vdss]
+ @n.xcore.xrect.xa.xmnba.nsg13_hv_nmos[vds] @n.xcore.xrect.xa.xmnba.nsg13_hv_nmos[vdss]

dc Vd -0.2 0.2 0.01
set wr_singlescale
set wr_vecnames
let vd = v(vd)
let xmpv = abs(@n.xcore.xrect.xa.xmpv.nsg13_hv_pmos[vds]) - abs(@n.xcore.xrect.xa.xmpv.nsg13_hv_pmos[vdss])
let xmv1 = @n.xcore.xrect.xa.xmv1.nsg13_hv_nmos[vds] - @n.xcore.xrect.xa.xmv1.nsg13_hv_nmos[vdss]
let xmv2 = @n.xcore.xrect.xa.xmv2.nsg13_hv_nmos[vds] - @n.xcore.xrect.xa.xmv2.nsg13_hv_nmos[vdss]
let xmcb = @n.xcore.xrect.xa.xmcba.nsg13_hv_nmos[vds] - @n.xcore.xrect.xa.xmcba.nsg13_hv_nmos[vdss]
let xmnb = @n.xcore.xrect.xa.xmnba.nsg13_hv_nmos[vds] - @n.xcore.xrect.xa.xmnba.nsg13_hv_nmos[vdss]
wrdata stack.dat vd xmpv xmv1 xmv2 xmcb xmnb

* smallest Vds - Vdsat over the sweep; the cascode and the mirror only while A holds x (vd > 0),
* because the clamp pulls the loser's gx down into the cascode's triode region by design
let holding = length(vd)/2 + 1
let last = length(vd) - 1
let xmpv_mv = vecmin(xmpv)*1e3
let xmv1_mv = vecmin(xmv1)*1e3
let xmv2_mv = vecmin(xmv2)*1e3
let xmcb_mv = vecmin(xmcb[holding,last])*1e3
let xmnb_mv = vecmin(xmnb[holding,last])*1e3
echo "margin_xmpv_mv = $&xmpv_mv"
echo "margin_xmv1_mv = $&xmv1_mv"
echo "margin_xmv2_mv = $&xmv2_mv"
echo "margin_cascode_mv = $&xmcb_mv"
echo "margin_mirror_mv = $&xmnb_mv"
.endc
.end
