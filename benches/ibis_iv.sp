MITE pad current against pad voltage for the IBIS model, driver at code 0 with the calibrated termination
.include header.spice
.include cells.spice

* Termination code of the corner, the one nearest 50 ohm; 71 is the typical code.
.param tcode=71
.param bit0={tcode-2*floor(tcode/2)}
.param bit1={floor(tcode/2)-2*floor(tcode/4)}
.param bit2={floor(tcode/4)-2*floor(tcode/8)}
.param bit3={floor(tcode/8)-2*floor(tcode/16)}
.param bit4={floor(tcode/16)-2*floor(tcode/32)}
.param bit5={floor(tcode/32)-2*floor(tcode/64)}
.param bit6={floor(tcode/64)-2*floor(tcode/128)}
.param vcml={0.3*vdd/0.7}

* SWEEP
* The tables take points voltages evenly from vlow to vhigh, against ground for the pulldown and
* against the supply for the clamp. C_comp is read at cap_frequency.
.param vlow=-0.75
.param vhigh=1.5
.param points=46
.param fixture=0.7
.param cap_frequency=8g
* The supply is read as rail, since every plot holds node vdd as a vector of its own, and the AC
* plot's reads 0.
.csparam rail={vdd}
.csparam vcml={vcml}
.csparam vlow={vlow}
.csparam vhigh={vhigh}
.csparam points={points}
.csparam cap_frequency={cap_frequency}

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iref vdd iref 100u
Xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd 0 bias

* STATIC MUX LEVELS
* Main one, so Nmainp sinks padn; post carries the same bit, as in a long run.
Vmp muxmp 0 {vdd}
Vmn muxmn 0 {vdd-vcml}
Vpp muxpp 0 {vdd}
Vpn muxpn 0 {vdd-vcml}

* PREDRIVERS
* The post mux outputs are crossed here.
Xpremain muxmp muxmn mainp mainn nbias_pre pbias_pre vdd 0 predriver
Xprepost muxpn muxpp postp postn nbias_pre pbias_pre vdd 0 predriver

* DRIVER AT CODE 0
Vensrc ensrc 0 {vdd}
Ren ensrc en 1k
Xdrv mainp mainn postp postn padp padn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 en nbias_drv vdd 0 driver

* TERMINATION AND PADS
Vterm0 tc0 0 {bit0*vdd}
Vterm1 tc1 0 {bit1*vdd}
Vterm2 tc2 0 {bit2*vdd}
Vterm3 tc3 0 {bit3*vdd}
Vterm4 tc4 0 {bit4*vdd}
Vterm5 tc5 0 {bit5*vdd}
Vterm6 tc6 0 {bit6*vdd}
Xtermp padp tc0 tc1 tc2 tc3 tc4 tc5 tc6 vdd termination
Xtermn padn tc0 tc1 tc2 tc3 tc4 tc5 tc6 vdd termination
Xpadp padp 0 pad
Xpadn padn 0 pad

* SWEPT PAD AND FIXTURE
* padn is the pin under test; padp keeps the waveform fixture, 50 ohm to 0.7 V.
Vsweep padn base dc 0 ac 1
Vbase base 0 0
Vfixture fixture 0 {fixture}
Rfixture padp fixture 50

* The pulldown is the difference of two sweeps of up to 100 mA, and the default tolerances left
* steps of a few uA in it that reversed its slope. The tighter sweeps then lost the driver's
* local bias loop at single points at tt and ff_cold (trouble at node iref). 1 pA a volt on every
* node, as in the driver_dc bench, and 200 iterations a point let every corner converge, and the
* shunts move no current that the tables read.
.option reltol=1e-5 abstol=1e-13 vntol=1e-8 rshunt=1e12 itl2=200

.control
set wr_singlescale
set wr_vecnames
let vstep = (vhigh-vlow)/(points-1)
let rail_low = -vhigh
let rail_high = -vlow
let vac = rail-0.1
let low = rail-vcml

* DRIVER ON
dc vsweep $&vlow $&vhigh $&vstep
wrdata iv_on_ground.txt i(vsweep)
alter vsweep dc = $&vac
ac lin 1 $&cap_frequency $&cap_frequency
let c_on = -1e15*imag(i(vsweep))/(2*pi*frequency)
set c_on = "$&c_on"
alter vsweep dc = 0

* DRIVER OFF
alter vmp dc = $&low
alter vpp dc = $&low
alter vmn dc = $&rail
alter vpn dc = $&rail
dc vsweep $&vlow $&vhigh $&vstep
wrdata iv_off_ground.txt i(vsweep)
alter vsweep dc = $&vac
ac lin 1 $&cap_frequency $&cap_frequency
let c_off = -1e15*imag(i(vsweep))/(2*pi*frequency)
set c_off = "$&c_off"
alter vsweep dc = 0

* DRIVER OFF AGAINST THE SUPPLY
* The pad sits at vdd less the table voltage, so the sweep runs over the negated table.
alter vbase dc = $&rail
dc vsweep $&rail_low $&rail_high $&vstep
wrdata iv_off_rail.txt i(vsweep)

echo "c_on_ff = $c_on"
echo "c_off_ff = $c_off"
.endc
.end
