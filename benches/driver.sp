MITE driver bench, predrivers and driver into the reference load
.include header.spice
.include cells.spice

.param n=0
.param dvdd=0
* Termination code of the corner, the one nearest 50 ohm; 71 is the typical code.
.param tcode=71
.param bit0={tcode-2*floor(tcode/2)}
.param bit1={floor(tcode/2)-2*floor(tcode/4)}
.param bit2={floor(tcode/4)-2*floor(tcode/8)}
.param bit3={floor(tcode/8)-2*floor(tcode/16)}
.param bit4={floor(tcode/16)-2*floor(tcode/32)}
.param bit5={floor(tcode/32)-2*floor(tcode/64)}
.param bit6={floor(tcode/64)-2*floor(tcode/128)}
.csparam ncode={n}
.param ui=62.5p
.param tedge=18p
.param vcml={0.3*vdd/0.7}
.param rsrc=400

* SUPPLY AND BIAS
* dvdd moves the supply alone, for the edge's sensitivity to vdd
Vsupply vdd 0 {vdd+dvdd}
Iref vdd iref 100u
Xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd 0 bias

* CML STIMULUS
* Eight ones then eight zeros on main, the same one UI later on post.
Vmp srcmp 0 pulse({vdd-vcml} {vdd} {ui} {tedge} {tedge} {8*ui-tedge} {16*ui})
Vmn srcmn 0 pulse({vdd} {vdd-vcml} {ui} {tedge} {tedge} {8*ui-tedge} {16*ui})
Vpp srcpp 0 pulse({vdd-vcml} {vdd} {2*ui} {tedge} {tedge} {8*ui-tedge} {16*ui})
Vpn srcpn 0 pulse({vdd} {vdd-vcml} {2*ui} {tedge} {tedge} {8*ui-tedge} {16*ui})
Rmp srcmp muxmp {rsrc}
Rmn srcmn muxmn {rsrc}
Rpp srcpp muxpp {rsrc}
Rpn srcpn muxpn {rsrc}
Cmp muxmp 0 5f
Cmn muxmn 0 5f
Cpp muxpp 0 5f
Cpn muxpn 0 5f

* PREDRIVERS
* The post mux outputs are crossed here.
Xpremain muxmp muxmn mainp mainn nbias_pre pbias_pre vdd 0 predriver
Xprepost muxpn muxpp postp postn nbias_pre pbias_pre vdd 0 predriver

* DRIVER
* Static code bits come from logic, so each is given a source resistance.
Vcode0 codesrc0 0 {n > 0 ? vdd : 0}
Rcode0 codesrc0 code0 1k
Vcode1 codesrc1 0 {n > 1 ? vdd : 0}
Rcode1 codesrc1 code1 1k
Vcode2 codesrc2 0 {n > 2 ? vdd : 0}
Rcode2 codesrc2 code2 1k
Vcode3 codesrc3 0 {n > 3 ? vdd : 0}
Rcode3 codesrc3 code3 1k
Vcode4 codesrc4 0 {n > 4 ? vdd : 0}
Rcode4 codesrc4 code4 1k
Vcode5 codesrc5 0 {n > 5 ? vdd : 0}
Rcode5 codesrc5 code5 1k
Vcode6 codesrc6 0 {n > 6 ? vdd : 0}
Rcode6 codesrc6 code6 1k
Vcode7 codesrc7 0 {n > 7 ? vdd : 0}
Rcode7 codesrc7 code7 1k
Vcode8 codesrc8 0 {n > 8 ? vdd : 0}
Rcode8 codesrc8 code8 1k
Vcode9 codesrc9 0 {n > 9 ? vdd : 0}
Rcode9 codesrc9 code9 1k
Vcode10 codesrc10 0 {n > 10 ? vdd : 0}
Rcode10 codesrc10 code10 1k
Vcode11 codesrc11 0 {n > 11 ? vdd : 0}
Rcode11 codesrc11 code11 1k
Vcode12 codesrc12 0 {n > 12 ? vdd : 0}
Rcode12 codesrc12 code12 1k
Vcode13 codesrc13 0 {n > 13 ? vdd : 0}
Rcode13 codesrc13 code13 1k
Vcode14 codesrc14 0 {n > 14 ? vdd : 0}
Rcode14 codesrc14 code14 1k
Vcode15 codesrc15 0 {n > 15 ? vdd : 0}
Rcode15 codesrc15 code15 1k
Vcode16 codesrc16 0 {n > 16 ? vdd : 0}
Rcode16 codesrc16 code16 1k
Vcode17 codesrc17 0 {n > 17 ? vdd : 0}
Rcode17 codesrc17 code17 1k
Vcode18 codesrc18 0 {n > 18 ? vdd : 0}
Rcode18 codesrc18 code18 1k
Vcode19 codesrc19 0 {n > 19 ? vdd : 0}
Rcode19 codesrc19 code19 1k
Vensrc ensrc 0 {vdd}
Ren ensrc en 1k
Vtail drvss 0 0
Vsensep padp drvpadp 0
Vsensen padn drvpadn 0
Xdrv mainp mainn postp postn drvpadp drvpadn code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 en nbias_drv vdd drvss driver

* PADS AND REFERENCE LOAD
* Termination at code tcode, pad capacitance, and a matched lossless line into 50 ohm to 0.7 V.
Vterm0 tcsrc0 0 {bit0*vdd}
Rterm0 tcsrc0 tc0 1k
Vterm1 tcsrc1 0 {bit1*vdd}
Rterm1 tcsrc1 tc1 1k
Vterm2 tcsrc2 0 {bit2*vdd}
Rterm2 tcsrc2 tc2 1k
Vterm3 tcsrc3 0 {bit3*vdd}
Rterm3 tcsrc3 tc3 1k
Vterm4 tcsrc4 0 {bit4*vdd}
Rterm4 tcsrc4 tc4 1k
Vterm5 tcsrc5 0 {bit5*vdd}
Rterm5 tcsrc5 tc5 1k
Vterm6 tcsrc6 0 {bit6*vdd}
Rterm6 tcsrc6 tc6 1k
Xtermp padp tc0 tc1 tc2 tc3 tc4 tc5 tc6 vdd termination
Xtermn padn tc0 tc1 tc2 tc3 tc4 tc5 tc6 vdd termination
Xpadp padp 0 pad
Xpadn padn 0 pad
Tlinep padp 0 farp 0 z0=50 td=100p
Tlinen padn 0 farn 0 z0=50 td=100p
Vfar far 0 0.7
Rloadp farp far 50
Rloadn farn far 50

* The operating point is the settled state of long zeros, with the bias loops at rest, so the
* first period is measured: one pattern period of 1 ns after the first main crossing near 90 ps.
.option method=gear
.tran 0.5p 1.2n 0 1p

.control
* BSIM-CMG gives Vdsat only as an operating-point output of the device, so it is saved at
* every time point for each tail and the margin is taken point by point.
save all
let k = 0
while k < 64
  set index = "$&k"
  save @n.xdrv.xunit{$index}.ntail[vdssat]
  let k = k + 1
end
foreach side main post
  save @n.xpre{$side}.ntail0[vdssat] @n.xpre{$side}.ntail1[vdssat] @n.xpre{$side}.ntail2[vdssat]
  save @n.xpre{$side}.ntail3[vdssat] @n.xpre{$side}.ntail4[vdssat] @n.xpre{$side}.ntail5[vdssat]
  save @n.xpre{$side}.ntail6[vdssat] @n.xpre{$side}.ntail7[vdssat]
  save @n.xpre{$side}.noffp0[vdssat] @n.xpre{$side}.noffn0[vdssat]
end
run
let sentinel = 1e30
let failed = 0
let vdiff = v(padp) - v(padn)
let itail = i(vtail)
* main ones run from 62.5 ps, and vdiff crosses zero about 25 ps later
meas tran tcross when vdiff=0 rise=1
let t1 = tcross + 0.5*62.5e-12
let t8 = tcross + 7.5*62.5e-12
let z1 = tcross + 8.5*62.5e-12
let z8 = tcross + 15.5*62.5e-12
meas tran one1 find vdiff at=$&t1
meas tran one8 find vdiff at=$&t8
meas tran zero1 find vdiff at=$&z1
meas tran zero8 find vdiff at=$&z8
meas tran pre_high_v find v(mainp) at=$&t8
meas tran pre_low_v find v(mainp) at=$&z8
meas tran drv_source_v min v(xdrv.main) from=0 to=1.2n
meas tran drv_tail avg itail from=62.5p to=1.0625n
let launch = one8 - zero8
let deemph = 20*log10((one1 - zero1)/(one8 - zero8))
let drv_tail_ma = drv_tail*1000
let v10 = zero8 + 0.1*(one1 - zero8)
let v90 = zero8 + 0.9*(one1 - zero8)
meas tran tr10 when vdiff=$&v10 rise=1
meas tran tr90 when vdiff=$&v90 rise=1
let pad_edge_ps = (tr90 - tr10)*1e12

* DRIVER CURRENT INTO PADN
* Nmainp sinks padn during the ones, so its current edge is the rising edge at the ones.
let ipad = i(vsensen)
let ion_at = tcross + 7.5*62.5e-12
let ioff_at = tcross - 0.5*62.5e-12
meas tran ipad_on find ipad at=$&ion_at
meas tran ipad_off find ipad at=$&ioff_at
let i10 = ipad_off + 0.1*(ipad_on - ipad_off)
let i90 = ipad_off + 0.9*(ipad_on - ipad_off)
let edge_from = tcross - 62.5e-12
meas tran ir10 when ipad=$&i10 rise=1 from=$&edge_from
meas tran ir90 when ipad=$&i90 rise=1 from=$&edge_from
let pad_current_edge_ps = (ir90 - ir10)*1e12
let pad_current_ma = ipad_on*1000
let pad_current_off_ma = ipad_off*1000
echo "launch_swing_vppd = $&launch"
echo "deemph_db = $&deemph"
echo "drv_tail_ma = $&drv_tail_ma"
echo "pad_edge_ps = $&pad_edge_ps"
echo "pad_current_edge_ps = $&pad_current_edge_ps"
echo "pad_current_ma = $&pad_current_ma"
echo "pad_current_off_ma = $&pad_current_off_ma"

* TAIL MARGINS
* Units 0 to 43 sit on the main node and the steered units on their own drains.
let driver_tail_min = sentinel
let driver_tail_unit = -1
let k = 0
while k < 64
  set index = "$&k"
  let vdsat_k = @n.xdrv.xunit{$index}.ntail[vdssat]
  if length(vdsat_k) ne length(time) or vecmin(vdsat_k) le 0
    echo "error: no transient Vdsat for xdrv.xunit{$index}.ntail"
    let failed = failed + 1
  else
    if k < 44
      let margin_k = vecmin(v(xdrv.main) - vdsat_k)
    else
      let margin_k = vecmin(v(xdrv.unit{$index}) - vdsat_k)
    end
    if margin_k lt driver_tail_min
      let driver_tail_min = margin_k
      let driver_tail_unit = k
    end
  end
  let k = k + 1
end

* predriver tails and one instance of each offset sink, whose eight instances share their nodes
let predriver_tail_min = sentinel
foreach side main post
  let m = 0
  foreach device ntail0 ntail1 ntail2 ntail3 ntail4 ntail5 ntail6 ntail7 noffp0 noffn0
    set node = "xpre{$side}.tail"
    if m eq 8
      set node = "{$side}p"
    end
    if m eq 9
      set node = "{$side}n"
    end
    let vdsat_k = @n.xpre{$side}.{$device}[vdssat]
    if length(vdsat_k) ne length(time) or vecmin(vdsat_k) le 0
      echo "error: no transient Vdsat for xpre{$side}.{$device}"
      let failed = failed + 1
    else
      let margin_k = vecmin(v({$node}) - vdsat_k)
      if margin_k lt predriver_tail_min
        let predriver_tail_min = margin_k
        set predriver_tail_at = "xpre{$side}.{$device}"
      end
    end
    let m = m + 1
  end
end
if failed eq 0 and driver_tail_min lt 1e29 and predriver_tail_min lt 1e29
  let driver_tail_min_transient_mv = 1000*driver_tail_min
  let predriver_tail_min_transient_mv = 1000*predriver_tail_min
  echo "driver_tail_min_transient_mv = $&driver_tail_min_transient_mv"
  echo "driver_tail_min_unit = $&driver_tail_unit"
  echo "predriver_tail_min_transient_mv = $&predriver_tail_min_transient_mv"
  echo "predriver_tail_min_at $predriver_tail_at"
else
  echo "error: $&failed tail margin readouts failed"
end

set wr_singlescale
set wr_vecnames
set wavefile = pad_n{$&ncode}.txt
wrdata $wavefile v(padp) v(padn)
.endc
.end
