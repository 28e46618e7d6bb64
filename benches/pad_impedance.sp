MITE pad impedance with the driver on, at the lowest level of a 7-bit run through the channel
.include header.spice
.include cells.spice
.include $ROOT/channel/channel.sp

* Termination code of the corner, the one nearest 50 ohm; 71 is the typical code.
.param tcode=71
.param bit0={tcode-2*floor(tcode/2)}
.param bit1={floor(tcode/2)-2*floor(tcode/4)}
.param bit2={floor(tcode/4)-2*floor(tcode/8)}
.param bit3={floor(tcode/8)-2*floor(tcode/16)}
.param bit4={floor(tcode/16)-2*floor(tcode/32)}
.param bit5={floor(tcode/32)-2*floor(tcode/64)}
.param bit6={floor(tcode/64)-2*floor(tcode/128)}
.param ui=62.5p
.param tedge=18p
.param vcml={0.3*vdd/0.7}
.param rsrc=400

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iref vdd iref 100u
Xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd 0 bias

* CML STIMULUS
* Runs of seven ones and seven zeros on main, the same one UI later on post. Each source
* starts in the ones state, which is also the state of the operating point below.
Vmp srcmp 0 pulse({vdd} {vdd-vcml} {7*ui} {tedge} {tedge} {7*ui-tedge} {14*ui})
Vmn srcmn 0 pulse({vdd-vcml} {vdd} {7*ui} {tedge} {tedge} {7*ui-tedge} {14*ui})
Vpp srcpp 0 pulse({vdd} {vdd-vcml} {8*ui} {tedge} {tedge} {7*ui-tedge} {14*ui})
Vpn srcpn 0 pulse({vdd-vcml} {vdd} {8*ui} {tedge} {tedge} {7*ui-tedge} {14*ui})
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

* DRIVER AT CODE 0
Vensrc ensrc 0 {vdd}
Ren ensrc en 1k
Xdrv mainp mainn postp postn padp padn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 en nbias_drv vdd 0 driver

* TERMINATION AND PADS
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

* CHANNEL AND FAR END
* The links open the channel for the small-signal reading, so that it sees the pad alone.
Rlinkp padp chp 1m
Rlinkn padn chn 1m
Xchannel chp chn farp farn channel
Cfarp farp 0 150f
Cfarn farn 0 150f
Vfar far 0 0.7
Rfarp farp far 50
Rfarn farn far 50

* PAD FORCING
* Open during the transient, closed at the operating point to hold each pad at its level.
Vforcep forcep 0 dc 0 ac 0
Vforcen forcen 0 dc 0 ac 0
Rforcep forcep padp 1e12
Rforcen forcen padn 1e12

.option method=gear
.tran 0.5p 4n 0 0.5p

.control
run
* The last run of ones ends at 3.9375 ns; padn is then at its lowest and padp at its highest.
let tend = 4*14*62.5e-12 + 7*62.5e-12 - 0.02e-9
meas tran padn_low_v min v(padn) from=3.5e-9 to=$&tend
meas tran padn_low_at min_at v(padn) from=3.5e-9 to=$&tend
meas tran padp_high_v find v(padp) at=$&padn_low_at
set low = "$&padn_low_v"
set high = "$&padp_high_v"

* SMALL-SIGNAL READING AT THOSE LEVELS
alter @rlinkp[resistance] = 1e12
alter @rlinkn[resistance] = 1e12
alter @rforcep[resistance] = 1m
alter @rforcen[resistance] = 1m
alter vforcep dc = $high
alter vforcen dc = $low
op
let main_margin = padn - xdrv.main - @n.xdrv.nmainp0[vdssat]
let main_margin_mv = 1000*main_margin
set marginv = "$&main_margin_mv"

alter vforcen ac = 1
ac lin 1 1meg 1meg
let on_ohm = 1/real(-i(vforcen))
set onv = "$&on_ohm"
alter vforcen ac = 0
alter vforcep ac = 1
ac lin 1 1meg 1meg
let off_ohm = 1/real(-i(vforcep))
set offv = "$&off_ohm"

let on_error = 100*abs($onv - 50)/50
let off_error = 100*abs($offv - 50)/50
let pad_impedance_error_pct = max(on_error, off_error)
echo "pad_low_v = $low"
echo "pad_high_v = $high"
echo "pad_ohm_on_side = $onv"
echo "pad_ohm_off_side = $offv"
echo "main_margin_mv = $marginv"
echo "pad_impedance_error_pct = $&pad_impedance_error_pct"
.endc
.end
