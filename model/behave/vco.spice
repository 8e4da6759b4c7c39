* =============================================================================
* vco.spice -- behavioural ring with its six converters
* =============================================================================
* Quadrature oscillator whose frequency is a per-band line in vctrl.  The
* parameters are set by the deck that includes it (fitted to the vco bench
* at the same corner); defaults below are placeholders for a first closure.

.param bhv_fbase = 1.0e9
.param bhv_fstep = 0.06
.param bhv_krel  = 0.5
.param bhv_vmid  = 0.9
.param bhv_edge  = 12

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

* band code and frequency
bcode code vss v = (v(band3,vss) > v(vdd,vss)/2 ? 8 : 0) + (v(band2,vss) > v(vdd,vss)/2 ? 4 : 0)
+ + (v(band1,vss) > v(vdd,vss)/2 ? 2 : 0) + (v(band0,vss) > v(vdd,vss)/2 ? 1 : 0)
bomega omega vss v = 6.283185307e-9 * bhv_fbase / (1 + bhv_fstep * v(code,vss))
+ * (1 + bhv_krel * (v(vctrl,vss) - bhv_vmid)) * (v(en,vss) > v(vdd,vss)/2 ? 1 : 0)

* quadrature pair, amplitude held at 1 V
cx x vss 1p
cy y vss 1p
bx vss x i = 1p * (-1e9 * v(omega,vss) * v(y,vss) + 2e9 * (1 - v(x,vss)^2 - v(y,vss)^2) * v(x,vss))
+ + 1u * (time < 100p ? 1 : 0)
by vss y i = 1p * ( 1e9 * v(omega,vss) * v(x,vss) + 2e9 * (1 - v(x,vss)^2 - v(y,vss)^2) * v(y,vss))

* taps at 0, 120 and 240 degrees, clock on tap 0
btap0 t0 vss v = v(vdd,vss) * 0.5 * (1 + tanh(bhv_edge * v(y,vss)))
btap1 t1 vss v = v(vdd,vss) * 0.5 * (1 + tanh(bhv_edge * (-0.5 * v(y,vss) - 0.8660254 * v(x,vss))))
btap2 t2 vss v = v(vdd,vss) * 0.5 * (1 + tanh(bhv_edge * (-0.5 * v(y,vss) + 0.8660254 * v(x,vss))))
rtap0 t0 tap0 200
rtap1 t1 tap1 200
rtap2 t2 tap2 200
rclk  t0 clk  200
.ends vco
