* =============================================================================
* vco.spice -- ring VCO with its bias and six d2s loads
* =============================================================================
* The ring core is drawn, so its nets carry the extracted wiring and no
* estimate.

.subckt vco vdd vss en vctrl band[3] band[2] band[1] band[0] ib_vco
+ ib_d2s0 ib_d2s1 ib_d2s2 ib_d2s3 ib_d2s4 ib_d2s5 tap0 tap1 tap2 clk

* ---------------------------------------------------------------------------
* Bias and ring
* ---------------------------------------------------------------------------
xbias  vdd vss en vctrl ib_vco vbn vbp                          vcobias
xcore  vdd vss vbn vbp band[3] band[2] band[1] band[0]
+      s0p s0n s1p s1n s2p s2n                                  vco_core

* ---------------------------------------------------------------------------
* Converters, two on every stage pair
* ---------------------------------------------------------------------------
xtap0  vdd vss s0p s0n ib_d2s0 tap0   d2s
xtap1  vdd vss s2p s2n ib_d2s1 tap1   d2s
xtap2  vdd vss s1p s1n ib_d2s2 tap2   d2s
xclk   vdd vss s0p s0n ib_d2s3 clk    d2s
xdum1  vdd vss s1p s1n ib_d2s4 dummy1 d2s
xdum2  vdd vss s2p s2n ib_d2s5 dummy2 d2s

.ends vco
