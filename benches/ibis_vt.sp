MITE pad waveforms for the IBIS model, driver at code 0 into the 50 ohm fixture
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
.param ui=62.5p
.param tedge=18p
.param tstart=20p
.param vcml={0.3*vdd/0.7}
.param rsrc=400
.param fixture=0.7
.csparam rail={vdd}
.csparam vcml={vcml}
.csparam ui={ui}
.csparam tedge={tedge}
.csparam tstart={tstart}

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iref vdd iref 100u
Xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd 0 bias

* CML STIMULUS
* One edge from a long run of zeros to ones on main at tstart, the same one UI later on post.
* The second run below swaps the levels for the other edge.
Vmp srcmp 0 pulse({vdd-vcml} {vdd} {tstart} {tedge} {tedge} 1 2)
Vmn srcmn 0 pulse({vdd} {vdd-vcml} {tstart} {tedge} {tedge} 1 2)
Vpp srcpp 0 pulse({vdd-vcml} {vdd} {tstart+ui} {tedge} {tedge} 1 2)
Vpn srcpn 0 pulse({vdd} {vdd-vcml} {tstart+ui} {tedge} {tedge} 1 2)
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

* FIXTURE
* 50 ohm to 0.7 V on each pad, with no line, as the IBIS waveform tables state it.
Vfixture fixture 0 {fixture}
Rfixturep padp fixture 50
Rfixturen padn fixture 50

.option method=gear
.tran 0.5p 0.8n 0 1p

.control
set wr_singlescale
set wr_vecnames
let low = rail-vcml
let post_start = tstart+ui

* PADN FALLS
* Each run starts from the operating point of its first state, so both tables begin at DC.
run
wrdata vt_fall.txt v(padn) v(padp)

* PADN RISES
alter @vmp[pulse] = [ $&rail $&low $&tstart $&tedge $&tedge 1 2 ]
alter @vmn[pulse] = [ $&low $&rail $&tstart $&tedge $&tedge 1 2 ]
alter @vpp[pulse] = [ $&rail $&low $&post_start $&tedge $&tedge 1 2 ]
alter @vpn[pulse] = [ $&low $&rail $&post_start $&tedge $&tedge 1 2 ]
run
wrdata vt_rise.txt v(padn) v(padp)
.endc
.end
