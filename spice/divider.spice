* =============================================================================
* divider.spice -- three-phase counters, run generator and merge
* =============================================================================
* Every net that joins two blocks of this level carries 10 fF to vss, an
* estimate of 50 um of metal at 0.2 fF/um.  Port nets are capped by the level
* that joins them to the next block, so they carry none here.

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
cw_clk0   clk0    vss 10f
cw_clk1   clk1    vss 10f
cw_clk2   clk2    vss 10f
cw_run0   run0    vss 10f
cw_run1   run1    vss 10f
cw_run2   run2    vss 10f
cw_out0   out0    vss 10f
cw_out1   out1    vss 10f
cw_out2   out2    vss 10f

.ends divider
