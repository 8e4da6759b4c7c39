* pump bench
* =============================================================================
* pump.sp -- pump mismatch, dead zone, idle current, preset levels and enable step
* =============================================================================

.param b4=1 b3=1 b2=1 b1=1 b0=1 window=1 offsets=0 inphase=0
.param refon=1 etest=0 presets=0 pumpon=1 fstart=0.9 rhold=10m rfilt=1T vmid=0.9

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
vbias  vdd_b 0 {vdd}
vpfd   vdd_d 0 {vdd}
vpump  vdd_p 0 {vdd}
xbias vdd_b 0 vdd_b ib_cp ib_vco ib_d0 ib_d1 ib_d2 ib_d3 ib_d4 ib_d5 bias

* Consumer diodes on the outputs that no pump uses
xload0 ib_d0 ib_d0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
xload1 ib_d1 ib_d1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
xload2 ib_d2 ib_d2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
xload3 ib_d3 ib_d3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
xload4 ib_d4 ib_d4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
xload5 ib_d5 ib_d5 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2

* -----------------------------------------------------------------------------
* Reference and feedback, 100 ohm source, 70 ps edges, 10 fF of wire
* -----------------------------------------------------------------------------
* fb takes one offset a cycle, positive with ref ahead, and is high 4 ns so that
* a late edge never meets an early one. One of the three sources runs at a time.
vref  ref_0 0 pulse(0 {vdd*refon} 2n 0.07n 0.07n 4.93n 10n)
bref  ref_s 0 v = v(ref_0) * (({etest} < 0.5 || time < 250e-9) ? 1 : 0)
vfbw  fb_s fb_o pwl(0 0
+ 2.0000n 0 2.0700n {vdd*window} 6.0000n {vdd*window} 6.0700n 0
+ 12.0000n 0 12.0700n {vdd*window} 16.0000n {vdd*window} 16.0700n 0
+ 22.0000n 0 22.0700n {vdd*window} 26.0000n {vdd*window} 26.0700n 0
+ 34.0000n 0 34.0700n {vdd*window} 38.0000n {vdd*window} 38.0700n 0
+ 40.0000n 0 40.0700n {vdd*window} 44.0000n {vdd*window} 44.0700n 0
+ 52.0000n 0 52.0700n {vdd*window} 56.0000n {vdd*window} 56.0700n 0
+ 62.0000n 0 62.0700n {vdd*window} 66.0000n {vdd*window} 66.0700n 0
+ 72.0000n 0 72.0700n {vdd*window} 76.0000n {vdd*window} 76.0700n 0
+ 84.0000n 0 84.0700n {vdd*window} 88.0000n {vdd*window} 88.0700n 0
+ 90.0000n 0 90.0700n {vdd*window} 94.0000n {vdd*window} 94.0700n 0
+ 102.0000n 0 102.0700n {vdd*window} 106.0000n {vdd*window} 106.0700n 0
+ 112.0000n 0 112.0700n {vdd*window} 116.0000n {vdd*window} 116.0700n 0
+ 122.0000n 0 122.0700n {vdd*window} 126.0000n {vdd*window} 126.0700n 0
+ 134.0000n 0 134.0700n {vdd*window} 138.0000n {vdd*window} 138.0700n 0
+ 140.0000n 0 140.0700n {vdd*window} 144.0000n {vdd*window} 144.0700n 0
+ 152.0000n 0 152.0700n {vdd*window} 156.0000n {vdd*window} 156.0700n 0
+ 162.0000n 0 162.0700n {vdd*window} 166.0000n {vdd*window} 166.0700n 0
+ 172.0000n 0 172.0700n {vdd*window} 176.0000n {vdd*window} 176.0700n 0
+ 184.0000n 0 184.0700n {vdd*window} 188.0000n {vdd*window} 188.0700n 0
+ 190.0000n 0 190.0700n {vdd*window} 194.0000n {vdd*window} 194.0700n 0
+ 202.0000n 0 202.0700n {vdd*window} 206.0000n {vdd*window} 206.0700n 0
+ 212.0000n 0 212.0700n {vdd*window} 216.0000n {vdd*window} 216.0700n 0
+ 222.0000n 0 222.0700n {vdd*window} 226.0000n {vdd*window} 226.0700n 0
+ 234.0000n 0 234.0700n {vdd*window} 238.0000n {vdd*window} 238.0700n 0
+ 240.0000n 0 240.0700n {vdd*window} 244.0000n {vdd*window} 244.0700n 0)
vfbo  fb_o fb_p pwl(0 0
+ 2.0000n 0 2.0700n {vdd*offsets} 6.0000n {vdd*offsets} 6.0700n 0
+ 12.0000n 0 12.0700n {vdd*offsets} 16.0000n {vdd*offsets} 16.0700n 0
+ 22.0000n 0 22.0700n {vdd*offsets} 26.0000n {vdd*offsets} 26.0700n 0
+ 32.0010n 0 32.0710n {vdd*offsets} 36.0010n {vdd*offsets} 36.0710n 0
+ 41.9990n 0 42.0690n {vdd*offsets} 45.9990n {vdd*offsets} 46.0690n 0
+ 52.0020n 0 52.0720n {vdd*offsets} 56.0020n {vdd*offsets} 56.0720n 0
+ 61.9980n 0 62.0680n {vdd*offsets} 65.9980n {vdd*offsets} 66.0680n 0
+ 72.0050n 0 72.0750n {vdd*offsets} 76.0050n {vdd*offsets} 76.0750n 0
+ 81.9950n 0 82.0650n {vdd*offsets} 85.9950n {vdd*offsets} 86.0650n 0
+ 92.0100n 0 92.0800n {vdd*offsets} 96.0100n {vdd*offsets} 96.0800n 0
+ 101.9900n 0 102.0600n {vdd*offsets} 105.9900n {vdd*offsets} 106.0600n 0
+ 112.0500n 0 112.1200n {vdd*offsets} 116.0500n {vdd*offsets} 116.1200n 0
+ 121.9500n 0 122.0200n {vdd*offsets} 125.9500n {vdd*offsets} 126.0200n 0)
vfbp  fb_0 0 pulse(0 {vdd*inphase} 2n 0.07n 0.07n 4n 10n)
bfbp  fb_p 0 v = v(fb_0) * (({etest} < 0.5 || time < 200e-9 || time > 240e-9) ? 1 : 0)
rref  ref_s ref 100
rfb   fb_s fb 100
cref  ref 0 10f
cfb   fb 0 10f

* -----------------------------------------------------------------------------
* Detector and pump, vctrl and vc1 held through the ammeter vhold
* -----------------------------------------------------------------------------
vb4 b4 0 {vdd*b4}
vb3 b3 0 {vdd*b3}
vb2 b2 0 {vdd*b2}
vb1 b1 0 {vdd*b1}
vb0 b0 0 {vdd*b0}
* rst clears the detector at the start, whose operating point can sit between states
vrst  rst 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd*etest} 95n {vdd*etest} 95.1n 0)
ven   en 0 pwl(0 {vdd*pumpon*(1-etest)} 27n {vdd*pumpon*(1-etest)}
+ 27.1n {vdd*(pumpon*(1-etest)+etest)} 87n {vdd*(pumpon*(1-etest)+etest)}
+ 87.1n {vdd*pumpon*(1-etest)} 137n {vdd*pumpon*(1-etest)}
+ 137.1n {vdd*(pumpon*(1-etest)+etest)})
vpre  preset_s 0 pwl(0 0 10n 0 10.1n {vdd*presets} 850n {vdd*presets} 850.1n 0)
rpre  preset_s preset 1k
cpre  preset 0 10f
vpl1  plevel1 0 pwl(0 0 430n 0 430.1n {vdd*presets})
vpl0  plevel0 0 pwl(0 0 220n 0 220.1n {vdd*presets} 430n {vdd*presets} 430.1n 0
+ 640n 0 640.1n {vdd*presets})
xpfd  vdd_d 0 rst ref fb up upb dn dnb pfd
xpump vdd_p 0 en up upb dn dnb b4 b3 b2 b1 b0 ib_cp vctrl_p vc1_p preset plevel1 plevel0
+ cpump
vhold vctrl 0 pwl(
+ 0 {vmid+window*-0.3} 48n {vmid+window*-0.3} 63n {vmid+window*-0.15} 98n {vmid+window*-0.15}
+ 113n {vmid+window*0} 148n {vmid+window*0} 163n {vmid+window*0.15} 198n {vmid+window*0.15}
+ 213n {vmid+window*0.3})
rhold1 vctrl_p vctrl {rhold}
rhold2 vc1_p vctrl {rhold}

* -----------------------------------------------------------------------------
* Filter for the enable step and the preset levels
* -----------------------------------------------------------------------------
* rhold and rfilt move the pump from the ammeter to the filter. With etest = 1
* the pump is enabled at 27 ns with the detector in reset, disabled at 87 ns,
* and enabled again at 137 ns with the detector running in step since 95 ns.
* Then fb stops from 200 ns (up held) and ref from 250 ns (dn held). With
* presets = 1 the preset is high from 10 to 850 ns with plevel 00, 01, 10 and
* 11 for 210 ns each, without clocks, and is released through 1 kOhm.
rfilt1  vctrl_p vctrl_f {rfilt}
rfilt2  vc1_p vc1_f {rfilt}
xlpf    vctrl_f vc1_f 0 lpf
cw_f    vctrl_f 0 10f
.ic v(vctrl_f)={fstart} v(vc1_f)={fstart}

.options klu
.control
set num_threads=1
option method=trap
let vsup = @vbias[dc]

* -----------------------------------------------------------------------------
* Mismatch over W at code 31
* -----------------------------------------------------------------------------
option reltol=1e-4
tran 20p 252n
meas tran q_zero0 integ i(vhold) from=18n to=28n
meas tran q_up0 integ i(vhold) from=28n to=38n
meas tran q_dn0 integ i(vhold) from=38n to=48n
meas tran q_zero1 integ i(vhold) from=68n to=78n
meas tran q_up1 integ i(vhold) from=78n to=88n
meas tran q_dn1 integ i(vhold) from=88n to=98n
meas tran q_zero2 integ i(vhold) from=118n to=128n
meas tran q_up2 integ i(vhold) from=128n to=138n
meas tran q_dn2 integ i(vhold) from=138n to=148n
meas tran q_zero3 integ i(vhold) from=168n to=178n
meas tran q_up3 integ i(vhold) from=178n to=188n
meas tran q_dn3 integ i(vhold) from=188n to=198n
meas tran q_zero4 integ i(vhold) from=218n to=228n
meas tran q_up4 integ i(vhold) from=228n to=238n
meas tran q_dn4 integ i(vhold) from=238n to=248n

* Each current is the charge added by a 2 ns offset, so the overlap drops out
let valid = 1
let mismatch = 0
let iup0 = (q_up0-q_zero0)/2000e-12
let idn0 = -(q_dn0-q_zero0)/2000e-12
let mm0 = 200*abs(iup0-idn0)/(iup0+idn0)
if iup0 <= 0 or idn0 <= 0
  let valid = 0
end
if mm0 > mismatch
  let mismatch = mm0
end
let iup1 = (q_up1-q_zero1)/2000e-12
let idn1 = -(q_dn1-q_zero1)/2000e-12
let mm1 = 200*abs(iup1-idn1)/(iup1+idn1)
if iup1 <= 0 or idn1 <= 0
  let valid = 0
end
if mm1 > mismatch
  let mismatch = mm1
end
let iup2 = (q_up2-q_zero2)/2000e-12
let idn2 = -(q_dn2-q_zero2)/2000e-12
let mm2 = 200*abs(iup2-idn2)/(iup2+idn2)
if iup2 <= 0 or idn2 <= 0
  let valid = 0
end
if mm2 > mismatch
  let mismatch = mm2
end
let iup3 = (q_up3-q_zero3)/2000e-12
let idn3 = -(q_dn3-q_zero3)/2000e-12
let mm3 = 200*abs(iup3-idn3)/(iup3+idn3)
if iup3 <= 0 or idn3 <= 0
  let valid = 0
end
if mm3 > mismatch
  let mismatch = mm3
end
let iup4 = (q_up4-q_zero4)/2000e-12
let idn4 = -(q_dn4-q_zero4)/2000e-12
let mm4 = 200*abs(iup4-idn4)/(iup4+idn4)
if iup4 <= 0 or idn4 <= 0
  let valid = 0
end
if mm4 > mismatch
  let mismatch = mm4
end
let icp = (iup2+idn2)/2

* Results are kept as variables because the next run opens a new plot
set valid = $&valid
set mismatch = $&mismatch
set icp = $&icp
set iup0 = $&iup0
set idn0 = $&idn0
set iup1 = $&iup1
set idn1 = $&idn1
set iup2 = $&iup2
set idn2 = $&idn2
set iup3 = $&iup3
set idn3 = $&idn3
set iup4 = $&iup4
set idn4 = $&idn4
rusage time

* -----------------------------------------------------------------------------
* Dead zone at 0.9 V, tighter tolerance for charges of a few tenths of a fC
* -----------------------------------------------------------------------------
alterparam window=0
alterparam offsets=1
reset
option reltol=1e-5
tran 10p 132n
meas tran q_dz0 integ i(vhold) from=18n to=28n
meas tran q_dz1 integ i(vhold) from=28n to=38n
meas tran q_dz2 integ i(vhold) from=38n to=48n
meas tran q_dz3 integ i(vhold) from=48n to=58n
meas tran q_dz4 integ i(vhold) from=58n to=68n
meas tran q_dz5 integ i(vhold) from=68n to=78n
meas tran q_dz6 integ i(vhold) from=78n to=88n
meas tran q_dz7 integ i(vhold) from=88n to=98n
meas tran q_dz8 integ i(vhold) from=98n to=108n
meas tran q_dz9 integ i(vhold) from=108n to=118n
meas tran q_dz10 integ i(vhold) from=118n to=128n

* Crossings of each steering pair at zero offset
meas tran upon  when v(up)=v(upb) rise=1 td=21n
meas tran upoff when v(up)=v(upb) fall=1 td=21n
meas tran dnon  when v(dn)=v(dnb) rise=1 td=21n
meas tran dnoff when v(dn)=v(dnb) fall=1 td=21n
let overlap = 1e12*(min(upoff,dnoff)-max(upon,dnon))
let skew = 1e12*(upon-dnon)
let offset = 1e12*q_dz0/ $icp 

* Dead zone: largest offset whose charge, less the zero-offset charge, is under half of icp times the offset
let deadzone = 0
if 1*(q_dz1-q_dz0) < 0.5* $icp *1e-12
  if 1 > deadzone
    let deadzone = 1
  end
end
if -1*(q_dz2-q_dz0) < 0.5* $icp *1e-12
  if 1 > deadzone
    let deadzone = 1
  end
end
if 1*(q_dz3-q_dz0) < 0.5* $icp *2e-12
  if 2 > deadzone
    let deadzone = 2
  end
end
if -1*(q_dz4-q_dz0) < 0.5* $icp *2e-12
  if 2 > deadzone
    let deadzone = 2
  end
end
if 1*(q_dz5-q_dz0) < 0.5* $icp *5e-12
  if 5 > deadzone
    let deadzone = 5
  end
end
if -1*(q_dz6-q_dz0) < 0.5* $icp *5e-12
  if 5 > deadzone
    let deadzone = 5
  end
end
if 1*(q_dz7-q_dz0) < 0.5* $icp *10e-12
  if 10 > deadzone
    let deadzone = 10
  end
end
if -1*(q_dz8-q_dz0) < 0.5* $icp *10e-12
  if 10 > deadzone
    let deadzone = 10
  end
end
if 1*(q_dz9-q_dz0) < 0.5* $icp *50e-12
  if 50 > deadzone
    let deadzone = 50
  end
end
if -1*(q_dz10-q_dz0) < 0.5* $icp *50e-12
  if 50 > deadzone
    let deadzone = 50
  end
end

set deadzone = $&deadzone
set overlap = $&overlap
set skew = $&skew
set offset = $&offset
rusage time

* -----------------------------------------------------------------------------
* Idle current into the filter at VDD/2, pump enabled, detector held in reset
* -----------------------------------------------------------------------------
* Any current here must be removed by the pump every cycle, so fb settles
* ahead of or behind ref by idle/icp times the reference period.
let half = vsup/2
alterparam vmid = $&half
reset
op
let idle = 1e9*i(vhold)
let idle_offset = 1e3*idle*10e-9/( $icp *13/31)
set idle = $&idle
set idle_offset = $&idle_offset
alterparam vmid = 0.9

* -----------------------------------------------------------------------------
* Power at code 18, both inputs in step, vctrl at 0.9 V
* -----------------------------------------------------------------------------
alterparam b3=0
alterparam b2=0
alterparam b0=0
alterparam offsets=0
alterparam inphase=1
reset
option reltol=1e-4
tran 20p 60n
meas tran ibias avg i(vbias) from=20n to=60n
meas tran ipfd avg i(vpfd) from=20n to=60n
meas tran ipump avg i(vpump) from=20n to=60n
let power = -1e6*vsup*(ibias+ipfd+ipump)
let power_bias = -1e6*vsup*ibias
let power_pfd = -1e6*vsup*ipfd
let power_pump = -1e6*vsup*ipump
set power = $&power
set power_bias = $&power_bias
set power_pfd = $&power_pfd
set power_pump = $&power_pump
rusage time

* -----------------------------------------------------------------------------
* Enable step and held follower on the filter at code 31
* -----------------------------------------------------------------------------
alterparam b3=1
alterparam b2=1
alterparam b0=1
alterparam etest=1
alterparam rhold=1T
alterparam rfilt=10m
reset
tran 20p 290n

* Largest move of vctrl in the 60 ns after each enable edge
meas tran v_en0 find v(vctrl_f) at=26.9n
meas tran v_en0max max v(vctrl_f) from=27n to=87n
meas tran v_en0min min v(vctrl_f) from=27n to=87n
meas tran v_en1 find v(vctrl_f) at=136.9n
meas tran v_en1max max v(vctrl_f) from=137n to=197n
meas tran v_en1min min v(vctrl_f) from=137n to=197n
let step_reset = 1000*max(v_en0max-v_en0, v_en0-v_en0min)
let step_running = 1000*max(v_en1max-v_en1, v_en1-v_en1min)
let enable_step = max(step_reset, step_running)

* Idle against vctrl 33 ns into up held (follower sources) and dn held (sinks)
meas tran vi_src find v(xpump.idle) at=235n
meas tran vc_src find v(vctrl_f) at=235n
meas tran vi_snk find v(xpump.idle) at=285n
meas tran vc_snk find v(vctrl_f) at=285n
let follow_source = 1000*(vi_src-vc_src)
let follow_sink = 1000*(vi_snk-vc_snk)
set step_reset = $&step_reset
set step_running = $&step_running
set enable_step = $&enable_step
set follow_source = $&follow_source
set follow_sink = $&follow_sink
set vc_src = $&vc_src
set vc_snk = $&vc_snk
rusage time

* -----------------------------------------------------------------------------
* Preset levels on the filter from 0 V, pump off, no clocks
* -----------------------------------------------------------------------------
alterparam refon=0
alterparam etest=0
alterparam pumpon=0
alterparam presets=1
alterparam fstart=0
reset
tran 1n 950n 0 0.1n
meas tran vctrl_mid find v(vctrl_f) at=210n
meas tran vc1_mid find v(vc1_f) at=210n
meas tran vctrl_low find v(vctrl_f) at=420n
meas tran vc1_low find v(vc1_f) at=420n
meas tran vctrl_high find v(vctrl_f) at=630n
meas tran vc1_high find v(vc1_f) at=630n
meas tran vctrl_mid11 find v(vctrl_f) at=840n
meas tran vc1_mid11 find v(vc1_f) at=840n
let e_mid = 1000*(vctrl_mid-vsup/2)
let e1_mid = 1000*(vc1_mid-vsup/2)
let e_low = 1000*(vctrl_low-vsup/3)
let e1_low = 1000*(vc1_low-vsup/3)
let e_high = 1000*(vctrl_high-2*vsup/3)
let e1_high = 1000*(vc1_high-2*vsup/3)
let e_mid11 = 1000*(vctrl_mid11-vsup/2)
let e1_mid11 = 1000*(vc1_mid11-vsup/2)
let preset_mid = max(abs(e_mid), abs(e1_mid))
let preset_low = max(abs(e_low), abs(e1_low))
let preset_high = max(abs(e_high), abs(e1_high))
let edge_low = 1000*(vctrl_low-0.6)
let edge_high = 1000*(vctrl_high-1.2)

* Release from 11: largest move of vctrl in the 100 ns after preset falls
meas tran v_rel find v(vctrl_f) at=849.9n
meas tran v_relmax max v(vctrl_f) from=850n to=950n
meas tran v_relmin min v(vctrl_f) from=850n to=950n
meas tran v_relend find v(vctrl_f) at=950n
let release = 1000*max(v_relmax-v_rel, v_rel-v_relmin)
let release_end = 1000*(v_relend-v_rel)
let preset_mid11 = max(abs(e_mid11), abs(e1_mid11))

* A pump that gives no current in either direction prints no figure
if $valid = 1
  echo "mismatch_pct = $mismatch"
  echo "deadzone_ps = $deadzone"
end
echo "overlap_ps = $overlap"
echo "skew_ps = $skew"
echo "offset_ps = $offset"
let icp_ua = 1e6* $icp
echo "icp_ua = $&icp_ua"
echo "idle_na = $idle"
echo "offset of fb from the idle current at code 13, ps: $idle_offset"
echo "up and dn at 0.6 V: $iup0 $idn0"
echo "up and dn at 0.75 V: $iup1 $idn1"
echo "up and dn at 0.9 V: $iup2 $idn2"
echo "up and dn at 1.05 V: $iup3 $idn3"
echo "up and dn at 1.2 V: $iup4 $idn4"
echo "preset_mid_mv = $&preset_mid"
echo "preset_low_mv = $&preset_low"
echo "preset_high_mv = $&preset_high"
echo "preset_mid11_mv = $&preset_mid11"
echo "preset_low_v = $&vctrl_low"
echo "preset_mid_v = $&vctrl_mid"
echo "preset_high_v = $&vctrl_high"
echo "preset_edge_low_mv = $&edge_low"
echo "preset_edge_high_mv = $&edge_high"
echo "preset_release_mv = $&release"
echo "vctrl 100 ns after the release, mV from the level: $&release_end"
echo "preset error of vctrl and vc1 in mV, 00 from 0 V: $&e_mid $&e1_mid"
echo "preset error of vctrl and vc1 in mV, 01 from 00: $&e_low $&e1_low"
echo "preset error of vctrl and vc1 in mV, 10 from 01: $&e_high $&e1_high"
echo "preset error of vctrl and vc1 in mV, 11 from 10: $&e_mid11 $&e1_mid11"
echo "enable_step_mv = $enable_step"
echo "enable step in mV, detector in reset and running: $step_reset $step_running"
echo "follower_source_mv = $follow_source"
echo "follower_sink_mv = $follow_sink"
echo "vctrl at the held-follower readings: $vc_src $vc_snk"
echo "power_uw = $power"
echo "power_bias_uw = $power_bias"
echo "power_pfd_uw = $power_pfd"
echo "power_pump_uw = $power_pump"
rusage time
.endc
.end
