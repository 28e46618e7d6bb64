MITE mux8 small-signal bench, low-level time constant of the mux output loaded by its predriver
.include header.spice
.include cells.spice

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iref vdd iref 100u
Xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd 0 bias

* STATIC PHASES AND DATA
* Phases 0 to 3 high and 4 to 7 low, so branch 3 holds the tail. Every data bit is one, so outn
* carries the tail at the low level and every idle branch's data device is on towards it, the
* largest load that a run of ones puts on the low side.
Vhigh high 0 {vdd}
Vlow low 0 0
Xmux high high high high high high high high low low low low low low low low
+ high high high high low low low low muxp muxn nbias_mux pbias_mux vdd 0 mux8

* PREDRIVER AND DRIVER
Xpre muxp muxn mainp mainn nbias_pre pbias_pre vdd 0 predriver
Xdrv mainp mainn vdd vdd padp padn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd nbias_drv vdd 0 driver
Rtermp vdd padp 25
Rtermn vdd padn 25
Cpadp padp 0 150f
Cpadn padn 0 150f

* TEST CURRENT INTO THE LOW SIDE
Itest 0 muxn dc 0 ac 1

.control
op
let mux_low_drop_v = v(vdd) - v(muxn)
let mux_high_drop_v = v(vdd) - v(muxp)
let mux_load_vdsat_v = @n.xmux.nloadn0[vdssat]
echo "mux_low_drop_v = $&mux_low_drop_v"
echo "mux_high_drop_v = $&mux_high_drop_v"
echo "mux_load_vdsat_v = $&mux_load_vdsat_v"
ac dec 40 10meg 100g
let z = mag(v(muxn))
meas ac mux_low_r find z at=10meg
let zcut = mux_low_r*0.7071
meas ac mux_low_corner when z=$&zcut fall=1
let mux_low_tau_ps = 1e12/(2*3.14159265*mux_low_corner)
let mux_low_c_ff = 1e15*mux_low_tau_ps*1e-12/mux_low_r
echo "mux_low_r_ohm = $&mux_low_r"
echo "mux_low_c_ff = $&mux_low_c_ff"
echo "mux_low_tau_ps = $&mux_low_tau_ps"
.endc
.end
