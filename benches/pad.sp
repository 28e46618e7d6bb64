MITE pad edge under a driver current step
.include header.spice
.include cells.spice

* SETTINGS
* tcode 71 is the typical code, the one nearest 50 ohm at tt.
.param tcode=71
.param istep=8m
.param edge=25p
.param tstep=100p
.param width=500p
.param bit0={tcode-2*floor(tcode/2)}
.param bit1={floor(tcode/2)-2*floor(tcode/4)}
.param bit2={floor(tcode/4)-2*floor(tcode/8)}
.param bit3={floor(tcode/8)-2*floor(tcode/16)}
.param bit4={floor(tcode/16)-2*floor(tcode/32)}
.param bit5={floor(tcode/32)-2*floor(tcode/64)}
.param bit6={floor(tcode/64)-2*floor(tcode/128)}
.csparam tstep={tstep}
.csparam width={width}

* SUPPLY
Vdd vdd 0 {vdd}

* CODE BITS
Vcode0 code0 0 {bit0*vdd}
Vcode1 code1 0 {bit1*vdd}
Vcode2 code2 0 {bit2*vdd}
Vcode3 code3 0 {bit3*vdd}
Vcode4 code4 0 {bit4*vdd}
Vcode5 code5 0 {bit5*vdd}
Vcode6 code6 0 {bit6*vdd}

* DRIVER CURRENT
* A linear ramp of edge/0.8 gives the 10 to 90% edge asked of the driver.
Idriver pad 0 pulse(0 {istep} {tstep} {edge/0.8} {edge/0.8} {width} {4*width})

* PAD, TERMINATION AND REFERENCE LOAD
Xpad pad 0 pad
Xterm pad code0 code1 code2 code3 code4 code5 code6 vdd termination
Tline pad 0 far 0 z0=50 td=100p
Rfar far vdd 50

.control
let stop = tstep+2*width
tran 0.5p $&stop
let high = -1
let low = -1
let fall_start = -1
let fall_end = -1
let rise_start = -1
let rise_end = -1
meas tran high find v(pad) at=$&tstep
let settled = tstep+width
meas tran low find v(pad) at=$&settled
let swing = high-low
let upper = high-0.1*swing
let lower = high-0.9*swing
meas tran fall_start when v(pad)=upper fall=1
meas tran fall_end when v(pad)=lower fall=1
meas tran rise_start when v(pad)=lower rise=1
meas tran rise_end when v(pad)=upper rise=1

* Each result starts negative, so a measure that did not run stays visible.
let missing = 0
foreach name high low fall_start fall_end rise_start rise_end
  if $name <= 0
    echo "measure $name did not run"
    let missing = missing+1
  end
end
let fall_ps = 1e12*(fall_end-fall_start)
let rise_ps = 1e12*(rise_end-rise_start)
let edge_ps = fall_ps
if rise_ps > fall_ps
  let edge_ps = rise_ps
end
let swing_mv = 1e3*swing
echo "pad_high_v = $&high"
echo "pad_low_v = $&low"
echo "pad_swing_mv = $&swing_mv"
echo "pad_fall_ps = $&fall_ps"
echo "pad_rise_ps = $&rise_ps"
echo "pad_meas_missing = $&missing"
if missing = 0
  echo "pad_edge_ps = $&edge_ps"
end
.endc
.end
