* =============================================================================
* vco.spice -- behavioural ring in phase form
* =============================================================================
* The ring's phase is integrated from its frequency against vctrl, so the
* simulator steps with the 100 MHz edges rather than every VCO edge.  tap0
* carries the phase beyond bhv_f0 * time, 1 V a VCO cycle, for the divider
* stand-in; tap1, tap2 and clk stay low.  The loop bench sets every parameter
* from the transistor ring as it runs in the macro at the same corner, and
* bhv_lag from the ring's response to a control step: the frequency follows
* vctrl through a first-order lag, whose ramp response trails by bhv_lag as
* the measured response does.

.param bhv_f0   = 766.67e6
.param bhv_vfit = 0.9
.param bhv_fa   = 766.67e6
.param bhv_fb   = 460e6
.param bhv_fc   = 0
.param bhv_lag  = 1e-12

.func bhv_ring(v) {bhv_fa + bhv_fb * (v - bhv_vfit) + bhv_fc * (v - bhv_vfit) * (v - bhv_vfit)}

.subckt vco vdd vss en vctrl band3 band2 band1 band0 ib_vco ib_d2s0
+ ib_d2s1 ib_d2s2 ib_d2s3 ib_d2s4 ib_d2s5 tap0 tap1 tap2 clk

* bias inputs
rib0 ib_vco  vss 60k
rib1 ib_d2s0 vss 60k
rib2 ib_d2s1 vss 60k
rib3 ib_d2s2 vss 60k
rib4 ib_d2s3 vss 60k
rib5 ib_d2s4 vss 60k
rib6 ib_d2s5 vss 60k

* control lag: senses vctrl without loading it, equal to it in the
* operating point
blag vss lagged i = 1p * v(vctrl,lagged) / max(bhv_lag, 1e-12)
clag lagged vss 1p
rlag lagged vss 1e15

* phase integrator, off in the operating point
bphase vss phase i = (time > 0 ? 1p : 0) * (bhv_ring(v(lagged,vss)) - bhv_f0)
cphase phase vss 1p
rphase phase vss 1e15

* outputs
bout  out vss v = v(phase,vss)
rtap0 out  tap0 200
rtap1 tap1 vss  1k
rtap2 tap2 vss  1k
rclk  clk  vss  1k
.ends vco
