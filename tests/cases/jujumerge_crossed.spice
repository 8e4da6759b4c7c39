* =============================================================================
* jujumerge_crossed.spice -- macro with the pump's up and dn crossed
* =============================================================================
* Wire loads: every net between blocks carries an estimated 10 fF to vss,
* 50 um of metal at 0.2 fF/um.  They go once a block is drawn and extracted.

.subckt jujumerge vdd vss ref clk_out fb en preset plevel[1] plevel[0] pump_en pfd_rst
+ div_start
+ n[4] n[3] n[2] n[1] n[0] sel1[1] sel1[0] sel2[1] sel2[0]
+ k1[4] k1[3] k1[2] k1[1] k1[0] k2[4] k2[3] k2[2] k2[1] k2[0]
+ band[3] band[2] band[1] band[0] icp[4] icp[3] icp[2] icp[1] icp[0]

* bias
xbias vdd vss en ib_cp ib_vco ib_d2s0 ib_d2s1 ib_d2s2 ib_d2s3 ib_d2s4 ib_d2s5 bias

* detector, pump and filter
xpfd vdd vss pfd_rst ref fb up upb dn dnb pfd
xcp  vdd vss pump_en dn dnb up upb icp[4] icp[3] icp[2] icp[1] icp[0] ib_cp vctrl vc1
+ preset plevel[1] plevel[0] cpump
xlpf vctrl vc1 vss lpf

* oscillator with its converters
xvco vdd vss en vctrl band[3] band[2] band[1] band[0] ib_vco ib_d2s0 ib_d2s1 ib_d2s2
+ ib_d2s3 ib_d2s4 ib_d2s5 tap0 tap1 tap2 clk vco

* counters and merge
xdiv vdd vss tap0 tap1 tap2 div_start n[4] n[3] n[2] n[1] n[0] sel1[1] sel1[0]
+ sel2[1] sel2[0] k1[4] k1[3] k1[2] k1[1] k1[0] k2[4] k2[3] k2[2] k2[1] k2[0] fb divider

* output buffer
xbuf vdd vss clk clk_out clkbuf

* wire loads
cw_ib_cp   ib_cp   vss 10f
cw_ib_vco  ib_vco  vss 10f
cw_ib_d2s0 ib_d2s0 vss 10f
cw_ib_d2s1 ib_d2s1 vss 10f
cw_ib_d2s2 ib_d2s2 vss 10f
cw_ib_d2s3 ib_d2s3 vss 10f
cw_ib_d2s4 ib_d2s4 vss 10f
cw_ib_d2s5 ib_d2s5 vss 10f
cw_up      up      vss 10f
cw_upb     upb     vss 10f
cw_dn      dn      vss 10f
cw_dnb     dnb     vss 10f
cw_vctrl   vctrl   vss 10f
cw_vc1     vc1     vss 10f
cw_tap0    tap0    vss 10f
cw_tap1    tap1    vss 10f
cw_tap2    tap2    vss 10f
cw_clk     clk     vss 10f
cw_fb      fb      vss 10f
cw_ref     ref     vss 10f
.ends jujumerge
