outbuf bench -- d2s and clkbuf from a ring-like source at 800 MHz
* =============================================================================
* outbuf.sp -- output clock path duty cycle into 100 fF
* =============================================================================

* -----------------------------------------------------------------------------
* Ring stage source
* -----------------------------------------------------------------------------
* The stage nodes are modelled as a sine behind the ring's output resistance
* with the stage-node capacitance. The amplitude is raised so that the node
* itself swings the target peak to peak after the R-C pole. Swing and common
* mode follow s0p of spice/vco.spice loaded by these converters, which ran
* 0.28 V peak to peak at VDD-0.24 V (tt, band 5, vctrl 0.9 V, 545 MHz) and
* 0.24 V at VDD-0.25 V (ss, band 2, 519 MHz), with sine-shaped edges.
.param freq     = 800e6
.param swing    = 0.24
.param headroom = 0.25
.param rstage   = 3k
.param cstage   = 20f
.param vcm      = {vdd - headroom}
.param gain_rc  = {1/sqrt(1 + (2*3.14159265*freq*rstage*cstage)**2)}
.param amp      = {swing/2/gain_rc}

vsupply vdd 0 {vdd}
vss     vss 0 0

vp  src_p vss sin({vcm} {amp} {freq} 0 0 0)
vn  src_n vss sin({vcm} {amp} {freq} 0 0 180)
rp  src_p s0p {rstage}
rn  src_n s0n {rstage}
cp  s0p vss {cstage}
cn  s0n vss {cstage}

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* Outputs not used here end in the diode their consumers present.
xbias vdd vss vdd ib_cp ib_vco ib_clk ib_tap ib_d2s2 ib_d2s3 ib_d2s4 ib_d2s5 bias
xdcp  ib_cp   ib_cp   vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
xdvco ib_vco  ib_vco  vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
xd2   ib_d2s2 ib_d2s2 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
xd3   ib_d2s3 ib_d2s3 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
xd4   ib_d2s4 ib_d2s4 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
xd5   ib_d2s5 ib_d2s5 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1

* -----------------------------------------------------------------------------
* Output path and the tap-0 converter sharing stage 0
* -----------------------------------------------------------------------------
* Every net between blocks carries 10 fF of wire, 50 um of metal at 0.2 fF/um.
xclk  vdd vss s0p s0n ib_clk clk d2s
cclk  clk vss 10f
xbuf  vdd vss clk clk_out clkbuf
cload clk_out vss 100f

* The tap converter drives a clock select branch and a counter clock input,
* estimated at 10 fF beyond the wire.
xtap  vdd vss s0p s0n ib_tap tap0 d2s
ctap  tap0 vss 20f

.options method=trap klu
.control
set num_threads=1
tran 1p 22n 0 2p

* -----------------------------------------------------------------------------
* Duty cycle over ten cycles after start-up
* -----------------------------------------------------------------------------
meas tran vsup avg v(vdd) from=1n to=2n
let threshold = vsup/2
let first = 6
let cycles = 10
let high_sum = 0
let failed = 0
let k = 0
while k < cycles
  let n = first + k
  let rise_t = -1
  let fall_t = -1
  meas tran rise_t when v(clk_out)=$&threshold rise=$&n
  meas tran fall_t when v(clk_out)=$&threshold fall=1 from=$&rise_t
  if rise_t < 0
    let failed = 1
  end
  if fall_t < rise_t
    let failed = 1
  end
  if k = 0
    let start_t = rise_t
  end
  let high_sum = high_sum + fall_t - rise_t
  let k = k + 1
end
let n = first + cycles
let stop_t = -1
meas tran stop_t when v(clk_out)=$&threshold rise=$&n
if stop_t < 0
  let failed = 1
end

if failed = 0
  let duty = 100*high_sum/(stop_t - start_t)
  echo "duty_pct = $&duty"
else
  echo "error: clk_out crossings missing, no duty figure"
end
rusage time
.endc
.end
