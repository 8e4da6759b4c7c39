* =============================================================================
* divider.spice -- behavioural counters and merge in phase form
* =============================================================================
* Reads the ring's phase from tap0 (see vco.spice) and raises fb when each
* counter's slot comes round.  bhv_first is the ring phase of counter 0's
* first edge, in VCO cycles from time zero.  Each pulse is a sixth of N wide,
* so the merged clock has about half duty, and its rising edge takes
* bhv_sharp in the cosine's argument, set by the bench for a given edge time.

.param bhv_n     = 23
.param bhv_first = 40
.param bhv_slot1 = 7.6667
.param bhv_slot2 = 15.3333
.param bhv_sharp = 350

.func bhv_counter(x) {0.5 * (1 + tanh(bhv_sharp * (cos(2 * pi * (x - bhv_n / 12) / bhv_n)
+ - cos(pi / 6)))) * 0.5 * (1 + tanh(5 * (x + bhv_n / 2)))}

.subckt divider vdd vss tap0 tap1 tap2 start n4 n3 n2 n1 n0
+ s11 s10 s21 s20 k14 k13 k12 k11 k10
+ k24 k23 k22 k21 k20 fb

* phase since counter 0's first edge
bcycle cycle vss v = bhv_f0 * time + v(tap0,vss) - bhv_first

* three counters and the merge
bmerge m vss v = v(vdd,vss) * max(bhv_counter(v(cycle,vss)),
+ max(bhv_counter(v(cycle,vss) - bhv_slot1), bhv_counter(v(cycle,vss) - bhv_slot2)))
rfb m fb 500
.ends divider
