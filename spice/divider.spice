* =============================================================================
* divider.spice -- three-phase counters, run generator and merge
* =============================================================================
* Every net between blocks carries 10 fF to vss, an estimate of 50 um of metal
* at 0.2 fF/um, to be removed once the level is drawn.

.subckt divider vdd vss tap0 tap1 tap2 start n[4] n[3] n[2] n[1] n[0]
+ sel1[1] sel1[0] sel2[1] sel2[0] k1[4] k1[3] k1[2] k1[1] k1[0]
+ k2[4] k2[3] k2[2] k2[1] k2[0] fb

* -----------------------------------------------------------------------------
* Clock selects, counter 0 always on tap 0
* -----------------------------------------------------------------------------
xsel0 vdd vss tap0 tap1 tap2 vss vss          clk0 clksel
xsel1 vdd vss tap0 tap1 tap2 sel1[1] sel1[0]  clk1 clksel
xsel2 vdd vss tap0 tap1 tap2 sel2[1] sel2[0]  clk2 clksel

* -----------------------------------------------------------------------------
* Run generator
* -----------------------------------------------------------------------------
xengen vdd vss tap0 tap1 tap2 start sel1[1] sel1[0] sel2[1] sel2[0]
+ k1[4] k1[3] k1[2] k1[1] k1[0] k2[4] k2[3] k2[2] k2[1] k2[0]
+ run0 run1 run2 engen

* -----------------------------------------------------------------------------
* Counters
* -----------------------------------------------------------------------------
xdiv0 vdd vss clk0 run0 n[4] n[3] n[2] n[1] n[0] out0 tspcdiv
xdiv1 vdd vss clk1 run1 n[4] n[3] n[2] n[1] n[0] out1 tspcdiv
xdiv2 vdd vss clk2 run2 n[4] n[3] n[2] n[1] n[0] out2 tspcdiv

* -----------------------------------------------------------------------------
* Merge
* -----------------------------------------------------------------------------
xmerge vdd vss out0 out1 out2 fb ormerge

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_tap0   tap0    vss 10f
cw_tap1   tap1    vss 10f
cw_tap2   tap2    vss 10f
cw_start  start   vss 10f
cw_clk0   clk0    vss 10f
cw_clk1   clk1    vss 10f
cw_clk2   clk2    vss 10f
cw_run0   run0    vss 10f
cw_run1   run1    vss 10f
cw_run2   run2    vss 10f
cw_out0   out0    vss 10f
cw_out1   out1    vss 10f
cw_out2   out2    vss 10f
cw_fb     fb      vss 10f
cw_n4     n[4]    vss 10f
cw_n3     n[3]    vss 10f
cw_n2     n[2]    vss 10f
cw_n1     n[1]    vss 10f
cw_n0     n[0]    vss 10f
cw_s11    sel1[1] vss 10f
cw_s10    sel1[0] vss 10f
cw_s21    sel2[1] vss 10f
cw_s20    sel2[0] vss 10f
cw_k14    k1[4]   vss 10f
cw_k13    k1[3]   vss 10f
cw_k12    k1[2]   vss 10f
cw_k11    k1[1]   vss 10f
cw_k10    k1[0]   vss 10f
cw_k24    k2[4]   vss 10f
cw_k23    k2[3]   vss 10f
cw_k22    k2[2]   vss 10f
cw_k21    k2[1]   vss 10f
cw_k20    k2[0]   vss 10f

.ends divider
