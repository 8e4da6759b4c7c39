* =============================================================================
* lpf.spice -- behavioural loop filter of ideal elements
* =============================================================================

.param bhv_r = 4k
.param bhv_c1 = 110p
.param bhv_c2 = 3.64p

.subckt lpf vctrl vc1 vss
r1 vc1 vctrl {bhv_r}
c1 vc1 vss {bhv_c1}
c2 vctrl vss {bhv_c2}
.ends lpf
