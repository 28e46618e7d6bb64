MITE mux8 bench, main mux loaded by the real predriver
.include header.spice
.include cells.spice

.param ui=62.5p
.param tedge=18p

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iref vdd iref 100u
Xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd 0 bias

* PHASES
* 2 GHz, 50% duty, ph k rising at k UI, each behind 100 ohm
Vph0 srcph0 0 pulse(0 {vdd} {0*ui} {tedge} {tedge} {4*ui-tedge} {8*ui})
Vph1 srcph1 0 pulse(0 {vdd} {1*ui} {tedge} {tedge} {4*ui-tedge} {8*ui})
Vph2 srcph2 0 pulse(0 {vdd} {2*ui} {tedge} {tedge} {4*ui-tedge} {8*ui})
Vph3 srcph3 0 pulse(0 {vdd} {3*ui} {tedge} {tedge} {4*ui-tedge} {8*ui})
Vph4 srcph4 0 pulse(0 {vdd} {4*ui} {tedge} {tedge} {4*ui-tedge} {8*ui})
Vph5 srcph5 0 pulse(0 {vdd} {5*ui} {tedge} {tedge} {4*ui-tedge} {8*ui})
Vph6 srcph6 0 pulse(0 {vdd} {6*ui} {tedge} {tedge} {4*ui-tedge} {8*ui})
Vph7 srcph7 0 pulse(0 {vdd} {7*ui} {tedge} {tedge} {4*ui-tedge} {8*ui})
Rph0 srcph0 ph0 100
Rph1 srcph1 ph1 100
Rph2 srcph2 ph2 100
Rph3 srcph3 ph3 100
Rph4 srcph4 ph4 100
Rph5 srcph5 ph5 100
Rph6 srcph6 ph6 100
Rph7 srcph7 ph7 100

* DATA
* Retimed CMOS data, bit k changing 4 UI before its window plus 20 ps clock to output.
* Frames repeat 11110000, 00001111, 10101010, 01010101, so every branch sends both values.
Vd0 srcd0 0 pwl(0p {vdd} 270p {vdd} 288p {0} 770p {0} 788p {vdd} 1270p {vdd} 1288p {0} 1770p {0} 1788p {vdd} 2270p {vdd} 2288p {0} 2770p {0} 2788p {vdd} 3270p {vdd} 3288p {0} 3770p {0} 3788p {vdd})
Rd0 srcd0 d0 100
Vdb0 srcdb0 0 pwl(0p {0} 270p {0} 288p {vdd} 770p {vdd} 788p {0} 1270p {0} 1288p {vdd} 1770p {vdd} 1788p {0} 2270p {0} 2288p {vdd} 2770p {vdd} 2788p {0} 3270p {0} 3288p {vdd} 3770p {vdd} 3788p {0})
Rdb0 srcdb0 db0 100
Vd1 srcd1 0 pwl(0p {vdd} 332.5p {vdd} 350.5p {0} 1332.5p {0} 1350.5p {vdd} 2332.5p {vdd} 2350.5p {0} 3332.5p {0} 3350.5p {vdd})
Rd1 srcd1 d1 100
Vdb1 srcdb1 0 pwl(0p {0} 332.5p {0} 350.5p {vdd} 1332.5p {vdd} 1350.5p {0} 2332.5p {0} 2350.5p {vdd} 3332.5p {vdd} 3350.5p {0})
Rdb1 srcdb1 db1 100
Vd2 srcd2 0 pwl(0p {vdd} 395p {vdd} 413p {0} 895p {0} 913p {vdd} 1395p {vdd} 1413p {0} 1895p {0} 1913p {vdd} 2395p {vdd} 2413p {0} 2895p {0} 2913p {vdd} 3395p {vdd} 3413p {0} 3895p {0} 3913p {vdd})
Rd2 srcd2 d2 100
Vdb2 srcdb2 0 pwl(0p {0} 395p {0} 413p {vdd} 895p {vdd} 913p {0} 1395p {0} 1413p {vdd} 1895p {vdd} 1913p {0} 2395p {0} 2413p {vdd} 2895p {vdd} 2913p {0} 3395p {0} 3413p {vdd} 3895p {vdd} 3913p {0})
Rdb2 srcdb2 db2 100
Vd3 srcd3 0 pwl(0p {vdd} 457.5p {vdd} 475.5p {0} 1457.5p {0} 1475.5p {vdd} 2457.5p {vdd} 2475.5p {0} 3457.5p {0} 3475.5p {vdd})
Rd3 srcd3 d3 100
Vdb3 srcdb3 0 pwl(0p {0} 457.5p {0} 475.5p {vdd} 1457.5p {vdd} 1475.5p {0} 2457.5p {0} 2475.5p {vdd} 3457.5p {vdd} 3475.5p {0})
Rdb3 srcdb3 db3 100
Vd4 srcd4 0 pwl(0p {0} 520p {0} 538p {vdd} 1520p {vdd} 1538p {0} 2520p {0} 2538p {vdd} 3520p {vdd} 3538p {0})
Rd4 srcd4 d4 100
Vdb4 srcdb4 0 pwl(0p {vdd} 520p {vdd} 538p {0} 1520p {0} 1538p {vdd} 2520p {vdd} 2538p {0} 3520p {0} 3538p {vdd})
Rdb4 srcdb4 db4 100
Vd5 srcd5 0 pwl(0p {0} 582.5p {0} 600.5p {vdd} 1082.5p {vdd} 1100.5p {0} 1582.5p {0} 1600.5p {vdd} 2082.5p {vdd} 2100.5p {0} 2582.5p {0} 2600.5p {vdd} 3082.5p {vdd} 3100.5p {0} 3582.5p {0} 3600.5p {vdd} 4082.5p {vdd} 4100.5p {0})
Rd5 srcd5 d5 100
Vdb5 srcdb5 0 pwl(0p {vdd} 582.5p {vdd} 600.5p {0} 1082.5p {0} 1100.5p {vdd} 1582.5p {vdd} 1600.5p {0} 2082.5p {0} 2100.5p {vdd} 2582.5p {vdd} 2600.5p {0} 3082.5p {0} 3100.5p {vdd} 3582.5p {vdd} 3600.5p {0} 4082.5p {0} 4100.5p {vdd})
Rdb5 srcdb5 db5 100
Vd6 srcd6 0 pwl(0p {0} 645p {0} 663p {vdd} 1645p {vdd} 1663p {0} 2645p {0} 2663p {vdd} 3645p {vdd} 3663p {0})
Rd6 srcd6 d6 100
Vdb6 srcdb6 0 pwl(0p {vdd} 645p {vdd} 663p {0} 1645p {0} 1663p {vdd} 2645p {vdd} 2663p {0} 3645p {0} 3663p {vdd})
Rdb6 srcdb6 db6 100
Vd7 srcd7 0 pwl(0p {0} 707.5p {0} 725.5p {vdd} 1207.5p {vdd} 1225.5p {0} 1707.5p {0} 1725.5p {vdd} 2207.5p {vdd} 2225.5p {0} 2707.5p {0} 2725.5p {vdd} 3207.5p {vdd} 3225.5p {0} 3707.5p {0} 3725.5p {vdd} 4207.5p {vdd} 4225.5p {0})
Rd7 srcd7 d7 100
Vdb7 srcdb7 0 pwl(0p {vdd} 707.5p {vdd} 725.5p {0} 1207.5p {0} 1225.5p {vdd} 1707.5p {vdd} 1725.5p {0} 2207.5p {0} 2225.5p {vdd} 2707.5p {vdd} 2725.5p {0} 3207.5p {0} 3225.5p {vdd} 3707.5p {vdd} 3725.5p {0} 4207.5p {0} 4225.5p {vdd})
Rdb7 srcdb7 db7 100

* MUX AND ITS LOAD
Xmux d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ muxp muxn nbias_mux pbias_mux vdd muxvss mux8
Vmuxvss muxvss 0 0
Xpre muxp muxn mainp mainn nbias_pre pbias_pre vdd 0 predriver
Xdrv mainp mainn vdd vdd padp padn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd nbias_drv vdd 0 driver
Rtermp vdd padp 25
Rtermn vdd padn 25
Cpadp padp 0 150f
Cpadn padn 0 150f

.tran 0.5p 3.2n 0 0.5p

.control
* BSIM-CMG gives Vdsat only as an operating-point output of the device, so it is saved at
* every time point for each tail instance and the margin is taken point by point.
save all @n.xmux.ntail0[vdssat] @n.xmux.ntail1[vdssat] @n.xmux.ntail2[vdssat] @n.xmux.ntail3[vdssat]
save @n.xmux.ntail4[vdssat] @n.xmux.ntail5[vdssat] @n.xmux.ntail6[vdssat] @n.xmux.ntail7[vdssat]
run
let sentinel = 1e30
let failed = 0
let vdiff = v(muxp) - v(muxn)
* Frame 4 starts at 2 ns. Its step from one to zero at UI 36 opens a run of eight zeros,
* and the step back at UI 44 opens a run of five ones.
meas tran tfall when vdiff=0 fall=1 from=2.1n
meas tran trise when vdiff=0 rise=1 from=$&tfall
let tbefore = tfall - 0.5*62.5e-12
let tafter = tfall + 0.5*62.5e-12
let tlow = tfall + 7.5*62.5e-12
let trbefore = trise - 0.5*62.5e-12
let trafter = trise + 0.5*62.5e-12
let tglitch = tfall + 62.5e-12
meas tran mux_low_v find v(muxp) at=$&tlow
meas tran mux_high_v find v(muxn) at=$&tlow
meas tran mux_first_low_v find v(muxp) at=$&tafter
meas tran mux_glitch_max max v(muxp) from=$&tglitch to=$&tlow
let mux_swing_v = mux_high_v - mux_low_v
let mux_settle_v = mux_first_low_v - mux_low_v
let mux_glitch_v = mux_glitch_max - mux_low_v

* EDGES
* 10 to 90% between the levels at the middle of the bits on either side of each step
meas tran fhigh find vdiff at=$&tbefore
meas tran flow find vdiff at=$&tafter
meas tran rlow find vdiff at=$&trbefore
meas tran rhigh find vdiff at=$&trafter
let f90 = flow + 0.9*(fhigh - flow)
let f10 = flow + 0.1*(fhigh - flow)
let r10 = rlow + 0.1*(rhigh - rlow)
let r90 = rlow + 0.9*(rhigh - rlow)
meas tran fall90 when vdiff=$&f90 fall=1 from=$&tbefore
meas tran fall10 when vdiff=$&f10 fall=1 from=$&tbefore
meas tran rise10 when vdiff=$&r10 rise=1 from=$&trbefore
meas tran rise90 when vdiff=$&r90 rise=1 from=$&trbefore
let mux_fall_ps = (fall10 - fall90)*1e12
let mux_rise_ps = (rise90 - rise10)*1e12
let mux_edge_ps = max(mux_fall_ps, mux_rise_ps)

* TAIL
let tail_margin = v(xmux.tail) - @n.xmux.ntail0[vdssat]
foreach k 0 1 2 3 4 5 6 7
  let vdsat_k = @n.xmux.ntail{$k}[vdssat]
  if length(vdsat_k) ne length(time)
    echo "error: Vdsat of xmux.ntail$k was not saved in the transient"
    let failed = failed + 1
  else
    if vecmin(vdsat_k) le 0 or vecmax(vdsat_k) ge v(vdd)[0]
      echo "error: Vdsat of xmux.ntail$k out of range"
      let failed = failed + 1
    end
    let margin_k = v(xmux.tail) - vdsat_k
    let tail_margin = 0.5*(tail_margin + margin_k - abs(tail_margin - margin_k))
  end
end
let tail_min = sentinel
meas tran tail_min min tail_margin from=2n to=3n
let vdsat_last = @n.xmux.ntail0[vdssat]
let mux_tail_vdsat = vdsat_last[length(vdsat_last) - 1]

* Mid-bit is half a UI after the incoming phase crosses vdd/2, in each of the 16 windows
* from 2 ns.
let half = v(vdd)[0]/2
let midbit = sentinel
foreach window 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let branch = $window - 8*floor($window/8)
  set branch = "$&branch"
  let from_time = 2e-9 + $window*62.5e-12 - 20e-12
  let handover = sentinel
  let margin_mid = sentinel
  meas tran handover when v(ph$branch)=$&half rise=1 td=$&from_time
  let at_mid = handover + 0.5*62.5e-12
  meas tran margin_mid find tail_margin at=$&at_mid
  if handover gt 1e29 or margin_mid gt 1e29
    echo "error: mid-bit tail margin in window $window did not run"
    let failed = failed + 1
  else
    let midbit = min(midbit, margin_mid)
  end
end
meas tran mux_tail avg i(vmuxvss) from=2n to=3n
let mux_tail_ma = mux_tail*1000

* CREEP OVER THE RUN
* The run of eight zeros holds every branch's data low, so the idle branches load the low side.
* Each output's creep is its change over the run to the middle of the eighth bit, in % of that
* level, taken from its own crossing. The mux's is taken from the second bit, because the middle
* of its first still lies on its edge.
let pdiff = v(mainp) - v(mainn)
meas tran pfall when pdiff=0 fall=1 from=$&tfall
let tmuxfirst = tfall + 1.5*62.5e-12
let tprefirst = pfall + 0.5*62.5e-12
let tprelast = pfall + 7.5*62.5e-12
meas tran mux_first_diff find vdiff at=$&tmuxfirst
meas tran mux_last_diff find vdiff at=$&tlow
meas tran pre_first_diff find pdiff at=$&tprefirst
meas tran pre_last_diff find pdiff at=$&tprelast
let mux_creep_pct = 100*(mux_last_diff - mux_first_diff)/mux_last_diff
let pre_creep_pct = 100*(pre_last_diff - pre_first_diff)/pre_last_diff
let pre_first_mv = -1000*pre_first_diff
let pre_last_mv = -1000*pre_last_diff
echo "pre_first_mv = $&pre_first_mv"
echo "pre_last_mv = $&pre_last_mv"
echo "mux_creep_pct = $&mux_creep_pct"
echo "pre_creep_pct = $&pre_creep_pct"

* PAD RIPPLE
* The run of eight zeros through predriver and driver, from its second bit to its eighth
let padd = v(padp) - v(padn)
let tpad0 = tfall + 1.5*62.5e-12
let tpad1 = tfall + 8*62.5e-12
meas tran padmax max padd from=$&tpad0 to=$&tpad1
meas tran padmin min padd from=$&tpad0 to=$&tpad1
let mux_pad_ripple_mv = (padmax - padmin)*1000
echo "mux_pad_ripple_mv = $&mux_pad_ripple_mv"
echo "mux_swing_v = $&mux_swing_v"
echo "mux_settle_v = $&mux_settle_v"
echo "mux_glitch_v = $&mux_glitch_v"
echo "mux_fall_ps = $&mux_fall_ps"
echo "mux_rise_ps = $&mux_rise_ps"
echo "mux_edge_ps = $&mux_edge_ps"
echo "mux_tail_ma = $&mux_tail_ma"
if failed eq 0 and tail_min lt 1e29
  let mux_tail_margin_v = tail_min
  let mux_tail_min_transient_mv = 1000*tail_min
  let mux_tail_margin_midbit_mv = 1000*midbit
  echo "mux_tail_vdsat = $&mux_tail_vdsat"
  echo "mux_tail_margin_v = $&mux_tail_margin_v"
  echo "mux_tail_min_transient_mv = $&mux_tail_min_transient_mv"
  echo "mux_tail_margin_midbit_mv = $&mux_tail_margin_midbit_mv"
else
  echo "error: $&failed tail measures failed"
end
.endc
.end
