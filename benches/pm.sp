* pm: loop gain through x at vd = +vdpk and -vdpk, by Middlebrook's voltage and current injection
* The loop is broken twice over, in separate copies of the loaded core: where x feeds both
* conveyors' sense pins (joint), and at the sense pin of the conveyor that holds x at that
* polarity, the other one left closed (holder). The sense gates' impedance at the crossover is
* not large against x's, so voltage injection alone reads high.
.param vdpk=0.1
.include benches/core.inc

Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}

Vdpos vdpos 0 {vdpk}
Vdneg vdneg 0 {-vdpk}

* joint break; each break is a 0 V source for voltage injection and a current source into the
* sense side for current injection
Xjpos vdpos sjpos sjpos xjpos vdd vsup loaded_core
Vvjpos sjpos xjpos dc 0 ac 1
Iijpos 0 sjpos dc 0 ac 0
Xjneg vdneg sjneg sjneg xjneg vdd vsup loaded_core
Vvjneg sjneg xjneg dc 0 ac 1
Iijneg 0 sjneg dc 0 ac 0

* holder break: conveyor A holds x at +vdpk, B at -vdpk
Xhpos vdpos shpos xhpos xhpos vdd vsup loaded_core
Vvhpos shpos xhpos dc 0 ac 1
Iihpos 0 shpos dc 0 ac 0
Xhneg vdneg xhneg shneg xhneg vdd vsup loaded_core
Vvhneg shneg xhneg dc 0 ac 1
Iihneg 0 shneg dc 0 ac 0

.csparam vdpk={vdpk}
.option num_threads=1 method=gear reltol=1e-4
.control
save v(xjpos) v(sjpos) v(xjneg) v(sjneg) v(xhpos) v(shpos) v(xhneg) v(shneg)
save vvjpos#branch vvjneg#branch vvhpos#branch vvhneg#branch
* first run: voltage injection
ac dec 40 1k 20g
* second run: current injection, the breaks shorted
foreach b jpos jneg hpos hneg
  alter @vv{$b}[acmag]=0
  alter @ii{$b}[acmag]=1
end
ac dec 40 1k 20g
set wr_singlescale
set wr_vecnames
* Tv = -v(x)/v(sense) with the voltage injected; Ti = -i(from x)/i(into sense) with 1 A injected
* into the sense side, where the 0 V source carries i(from x) = -i(source); vdpk goes with them
foreach b jpos jneg hpos hneg
  let tv_re = real(-ac1.v(x{$b})/ac1.v(s{$b}))
  let tv_im = imag(-ac1.v(x{$b})/ac1.v(s{$b}))
  let ti_re = real(vv{$b}#branch/(1 - vv{$b}#branch))
  let ti_im = imag(vv{$b}#branch/(1 - vv{$b}#branch))
  let vd_pk = tv_re*0 + $&vdpk
  wrdata pm_{$b}.dat tv_re tv_im ti_re ti_im vd_pk
end
.endc
.end
