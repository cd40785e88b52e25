* Start of a running macro: the operating point is solved with x, both X-stage gates, both
* keep-alive sense nodes and avg held near their levels with no input, then released. With
* the extracted core, Newton's method alone fails at some codes or lands in a state where the
* two conveyors ring against each other.
.ic v(xdut.x)=1.651 v(xdut.gxa)={vdd - 0.82} v(xdut.gxb)={vdd - 0.82}
.ic v(xdut.gka)={vdd - 1.4} v(xdut.gkb)={vdd - 1.4}
