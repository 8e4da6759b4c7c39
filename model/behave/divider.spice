* =============================================================================
* divider.spice -- behavioural counters and merge around divider.v
* =============================================================================
* The counters live in Icarus through d_cosim and open one gate a merged
* edge.  The edge itself is the analog tap gated in a B source, so its time is
* not quantised to the simulator step.  The deck's folder must hold divider.v
* compiled by iverilog to the file divider_model.

.subckt divider vdd vss tap0 tap1 tap2 start n4 n3 n2 n1 n0
+ s11 s10 s21 s20 k14 k13 k12 k11 k10
+ k24 k23 k22 k21 k20 fb

* logic levels in
* bracketed bus names upset the XSPICE parser, so the bridges read local copies
rtap0   tap0   ltap0   1
rtap1   tap1   ltap1   1
rtap2   tap2   ltap2   1
rstart  start  lstart  1
rn4     n4     ln4     1
rn3     n3     ln3     1
rn2     n2     ln2     1
rn1     n1     ln1     1
rn0     n0     ln0     1
rs11    s11    ls11    1
rs10    s10    ls10    1
rs21    s21    ls21    1
rs20    s20    ls20    1
rk14    k14    lk14    1
rk13    k13    lk13    1
rk12    k12    lk12    1
rk11    k11    lk11    1
rk10    k10    lk10    1
rk24    k24    lk24    1
rk23    k23    lk23    1
rk22    k22    lk22    1
rk21    k21    lk21    1
rk20    k20    lk20    1
ain [ltap0 ltap1 ltap2 lstart ln4 ln3 ln2 ln1 ln0 ls11 ls10 ls21 ls20
+ lk14 lk13 lk12 lk11 lk10 lk24 lk23 lk22 lk21 lk20]
+ [dtap0 dtap1 dtap2 dstart dn4 dn3 dn2 dn1 dn0 ds11 ds10 ds21 ds20
+ dk14 dk13 dk12 dk11 dk10 dk24 dk23 dk22 dk21 dk20] bhv_adc

* counters
adiv [dtap0 dtap1 dtap2 dstart dn4 dn3 dn2 dn1 dn0 ds11 ds10 ds21 ds20
+ dk14 dk13 dk12 dk11 dk10 dk24 dk23 dk22 dk21 dk20] [dgate0 dgate1 dgate2] bhv_counters
aout [dgate0 dgate1 dgate2] [gate0 gate1 gate2] bhv_dac

* gated taps and merge
bsel1 c1 vss v = v(s11,vss) > 0.9 ? v(tap2,vss) : (v(s10,vss) > 0.9 ? v(tap1,vss) : v(tap0,vss))
bsel2 c2 vss v = v(s21,vss) > 0.9 ? v(tap2,vss) : (v(s20,vss) > 0.9 ? v(tap1,vss) : v(tap0,vss))
bmerge m vss v = max(v(gate0,vss) * v(tap0,vss), max(v(gate1,vss) * v(c1,vss), v(gate2,vss) * v(c2,vss)))
rfb m fb 500

.model bhv_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model bhv_dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model bhv_counters d_cosim delay=1e-12 simulation="ivlng" sim_args=["divider_model"]
.ends divider
