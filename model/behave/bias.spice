* =============================================================================
* bias.spice -- behavioural bias currents
* =============================================================================

.subckt bias vdd vss en ib_cp ib_vco ib_d2s0 ib_d2s1 ib_d2s2 ib_d2s3 ib_d2s4 ib_d2s5
bcp  vdd ib_cp   i = 10u * (v(en,vss) > 0.9 ? 1 : 0)
bvco vdd ib_vco  i = 10u * (v(en,vss) > 0.9 ? 1 : 0)
bd0  vdd ib_d2s0 i = 10u * (v(en,vss) > 0.9 ? 1 : 0)
bd1  vdd ib_d2s1 i = 10u * (v(en,vss) > 0.9 ? 1 : 0)
bd2  vdd ib_d2s2 i = 10u * (v(en,vss) > 0.9 ? 1 : 0)
bd3  vdd ib_d2s3 i = 10u * (v(en,vss) > 0.9 ? 1 : 0)
bd4  vdd ib_d2s4 i = 10u * (v(en,vss) > 0.9 ? 1 : 0)
bd5  vdd ib_d2s5 i = 10u * (v(en,vss) > 0.9 ? 1 : 0)
.ends bias
