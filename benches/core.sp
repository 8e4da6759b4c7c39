* core bench
* =============================================================================
* core.sp -- fastest band of the ring core at both edges of W
* =============================================================================

.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/vcobias.spice
.include $ROOT/build/xschem/d2s.spice
.include $ROOT/spice/vco.spice

* -----------------------------------------------------------------------------
* Supply, bias and controls
* -----------------------------------------------------------------------------
vsup    vdd     0       {vdd}
ven     en      vdd     0
.param vedge=1.2
vctl    vcs     0       {vedge}
rctl    vcs     vctrl   1k

xbias   vdd 0 en ib_cp ib_vco ib0 ib1 ib2 ib3 ib4 ib5  bias
xcp     ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1

* -----------------------------------------------------------------------------
* Oscillator in band 0, next stages on every output
* -----------------------------------------------------------------------------
xdut    vdd 0 en vctrl 0 0 0 0 ib_vco ib0 ib1 ib2 ib3 ib4 ib5
+       tap0 tap1 tap2 clk  vco

.subckt nextstage vdd in
xp  out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
xn  out in 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
cw  in  0  10f
.ends nextstage
xload0  vdd tap0  nextstage
xload1  vdd tap1  nextstage
xload2  vdd tap2  nextstage
xload3  vdd clk   nextstage

.options klu
.ic v(xdut.s0p)={vdd} v(xdut.s0n)={vdd-0.6}

.control
set num_threads=1
option method=trap

* Stage 0 read differentially, as the vco bench reads it, with the same step
* and window, so both give the same figure
tran 14p 48n 0 14p
let tfirst = 0
let tlast = 0
meas tran tfirst when v(xdut.s0p)=v(xdut.s0n) rise=1 td=30n
meas tran tlast  when v(xdut.s0p)=v(xdut.s0n) rise=4 td=30n
if tfirst > 29e-9 & tlast > tfirst
  let ftop = 3 / (tlast - tfirst) / 1e6
  set fhigh = "$&ftop"
else
  echo error: the ring gave no frequency in band 0 at vctrl 1.2 V
  quit 1
end

* A ring that falls with vctrl is fastest at the bottom of W; the deck cannot
* tell the direction, so it reads both edges and reports the faster. The
* bottom read runs longer for a rising ring's slow edge.
alterparam vedge=0.6
reset
option method=trap
tran 14p 70n 0 14p
let bfirst = 0
let blast = 0
meas tran bfirst when v(xdut.s0p)=v(xdut.s0n) rise=1 td=30n
meas tran blast  when v(xdut.s0p)=v(xdut.s0n) rise=4 td=30n
if bfirst > 29e-9 & blast > bfirst
  let fbottom = 3 / (blast - bfirst) / 1e6
  set flow = "$&fbottom"
else
  echo error: the ring gave no frequency in band 0 at vctrl 0.6 V
  quit 1
end

let fmax = $fhigh
if $flow > $fhigh
  let fmax = $flow
end
echo band 0 runs $fhigh MHz at 1.2 V and $flow MHz at 0.6 V
echo fmax_mhz = $&fmax
rusage time
.endc
.end
