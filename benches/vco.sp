* vco bench
* =============================================================================
* vco.sp -- tuning range of the ring over all bands
* =============================================================================

.include $ROOT/spice/vco.spice

* -----------------------------------------------------------------------------
* Supply, bias and controls
* -----------------------------------------------------------------------------
* The pwl sources in series give the power-up run and are zeroed after it.
vsup    supply  0       {vdd}
vrise   vdd     supply  pwl(0 {-vdd} 20n 0)
ven     en      vdd     0
vctl    vcfix   0       0
vwalk   vcs     vcfix   pwl(0 0 20n 1.2 540n 1.2 540.1n 0.6)
rctl    vcs     vctrl   1k
vb3     b3fix   0       0
vb2     b2fix   0       0
vb1     b1fix   0       0
vb0     b0fix   0       0
vstep3  b3      b3fix   pwl(0 0 540n 0 540.1n {vdd} 580n {vdd} 580.1n 0)
vstep2  b2      b2fix   pwl(0 0 540n 0 540.1n {vdd} 580n {vdd} 580.1n 0)
vstep1  b1      b1fix   pwl(0 0 540n 0 540.1n {vdd} 580n {vdd} 580.1n 0)
vstep0  b0      b0fix   pwl(0 0 540n 0 540.1n {vdd} 580n {vdd} 580.1n 0)
rmid1   vdd   mid  100k
rmid2   mid   0    100k

xbias   vdd 0 en ib_cp ib_vco ib0 ib1 ib2 ib3 ib4 ib5  bias
xcp     ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1

* -----------------------------------------------------------------------------
* Oscillator
* -----------------------------------------------------------------------------
xdut    vdd 0 en vctrl b3 b2 b1 b0 ib_vco ib0 ib1 ib2 ib3 ib4 ib5
+       tap0 tap1 tap2 clk  vco

* -----------------------------------------------------------------------------
* Next stages, one kit inverter and the 10 fF wire on every output
* -----------------------------------------------------------------------------
.subckt nextstage vdd in
xp  out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
xn  out in 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
cw  in  0  10f
.ends nextstage
xload0  vdd tap0  nextstage
xload1  vdd tap1  nextstage
xload2  vdd tap2  nextstage
xload3  vdd clk   nextstage

* The kick starts the ring in the same mode in every run from the operating
* point. In the power-up run it is spent while the supply is still at 0 V, and
* nothing sets the band plates.
.options klu
.ic v(xdut.s0p)={vdd} v(xdut.s0n)={vdd-0.6}

.control
set num_threads=1
option method=trap
let vsupply = @vsup[dc]
let fslow = vector(16)
let ffast = vector(16)
let failed = 0

* -----------------------------------------------------------------------------
* Power-up run
* -----------------------------------------------------------------------------
* The supply rises from 0 V in 20 ns with band 0 and vctrl at 1.2 V, and the
* ring starts by itself. The first point is read 0.5 us after the ramp, the
* start-up time of the cold lock. Band 15 at 540 ns puts every plate on vss,
* and band 0 at 0.6 V releases them all at 580 ns. The second point is read
* 160 ns later, the controller's wait before a count.
let upside = vector(2) * 0
let upside[0] = 1
let upread = vector(2) * 0
let upread[0] = 520e-9
let upread[1] = 740e-9
let upfreq = vector(2) * 0
tran 14p 760n 0 14p
let point = 0
while point < 2
  let tstart = upread[point]
  let tfirst = 0
  let tlast = 0
  meas tran tfirst when v(tap0)=v(mid) rise=1 td=$&tstart
  meas tran tlast  when v(tap0)=v(mid) rise=7 td=$&tstart
  if tfirst > tstart & tlast > tfirst
    let upfreq[point] = 6 / (tlast - tfirst) / 1e6
  else
    let failed = failed + 1
  end
  let point = point + 1
end
destroy all

alter @vrise[pwl]  = [ 0 0 1 0 ]
alter @vwalk[pwl]  = [ 0 0 1 0 ]
alter @vstep3[pwl] = [ 0 0 1 0 ]
alter @vstep2[pwl] = [ 0 0 1 0 ]
alter @vstep1[pwl] = [ 0 0 1 0 ]
alter @vstep0[pwl] = [ 0 0 1 0 ]

* -----------------------------------------------------------------------------
* All bands at both ends of the control window, from the operating point
* -----------------------------------------------------------------------------
let band = 0
while band < 16
  alter vb0 dc = (band % 2) * vsupply
  alter vb1 dc = (floor(band / 2) % 2) * vsupply
  alter vb2 dc = (floor(band / 4) % 2) * vsupply
  alter vb3 dc = (floor(band / 8) % 2) * vsupply
  let side = 0
  while side < 2
    alter vctl dc = 0.6 + 0.6 * side
    * 14 ps is the benches' step rule of 50 steps a cycle at 1.4 GHz, above
    * the fastest ring of any corner (1308 MHz at ff). Three periods are read
    * from 30 ns, once the d2s self-bias and the band plates have settled.
    tran 14p 48n 0 14p
    let tfirst = 0
    let tlast = 0
    meas tran tfirst when v(tap0)=v(mid) rise=1 td=30n
    meas tran tlast  when v(tap0)=v(mid) rise=4 td=30n
    if tfirst > 29e-9 & tlast > tfirst
      let freq = 3 / (tlast - tfirst) / 1e6
    else
      let freq = 0
      let failed = failed + 1
    end
    if side = 0
      let fslow[band] = freq
    else
      let ffast[band] = freq
    end
    destroy all
    let side = side + 1
  end
  let band = band + 1
end

* -----------------------------------------------------------------------------
* Band table and figures
* -----------------------------------------------------------------------------
echo band  f(0.6 V) MHz  f(1.2 V) MHz
let band = 0
while band < 16
  let flow = fslow[band]
  let fhigh = ffast[band]
  echo $&band  $&flow  $&fhigh
  let band = band + 1
end

let worst = 1e9
let band = 0
while band < 15
  let lowa = fslow[band]
  let higha = ffast[band]
  let lowb = fslow[band + 1]
  let highb = ffast[band + 1]
  let narrow = higha - lowa
  if highb - lowb < narrow
    let narrow = highb - lowb
  end
  let shared = highb - lowa
  if higha < highb
    let shared = higha - lowa
  end
  if lowb > lowa
    let shared = shared - lowb + lowa
  end
  if narrow > 0
    let share = 100 * shared / narrow
  else
    let share = -100
  end
  if share < worst
    let worst = share
  end
  let band = band + 1
end

echo powerup  band  vctrl V  f MHz  f op MHz  diff %
let powerup_worst = 0
let point = 0
while point < 2
  let uvctrl = 0.6 + 0.6 * upside[point]
  let ufreq = upfreq[point]
  if upside[point] = 0
    let uop = fslow[0]
  else
    let uop = ffast[0]
  end
  if uop > 0
    let udiff = 100 * abs(ufreq - uop) / uop
  else
    let udiff = 100
  end
  if udiff > powerup_worst
    let powerup_worst = udiff
  end
  echo powerup  0  $&uvctrl  $&ufreq  $&uop  $&udiff
  let point = point + 1
end

if failed = 0
  let fmin = fslow[15]
  if ffast[15] < fmin
    let fmin = ffast[15]
  end
  let fmax = ffast[0]
  if fslow[0] > fmax
    let fmax = fslow[0]
  end
  echo fmin_mhz = $&fmin
  echo fmax_mhz = $&fmax
  echo overlap_pct = $&worst
  echo powerup_diff_pct = $&powerup_worst
  echo note: powerup_diff_pct is the largest change of a tuning point read after power-up and band steps against the same point from the operating point
  rusage time
else
  echo error: $&failed runs gave no frequency
  quit 1
end
.endc
.end
