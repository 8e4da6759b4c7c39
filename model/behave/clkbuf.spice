* =============================================================================
* clkbuf.spice -- behavioural output buffer
* =============================================================================

.subckt clkbuf vdd vss in out
bbuf o1 vss v = v(vdd,vss) * 0.5 * (1 + tanh(20 * (v(in,vss) - v(vdd,vss) / 2)))
rout o1 out 300
.ends clkbuf
