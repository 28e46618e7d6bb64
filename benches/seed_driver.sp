MITE seeded driver currents and pad termination legs at one mismatch seed
.include header.spice
.include cells.spice
* Node set from the nominal run's starting point, written by the script (empty on the nominal run).
.include start.spice

* The script gives each predriver, pad leg, driver unit and steering group its own subcircuit copy,
* so that every instance carries its own threshold draw.
.param tcode=71
* Code that the seeded replica calibrates to, from the replica bench on the same cells.
.param calcode=71
.param bit0={tcode-2*floor(tcode/2)}
.param bit1={floor(tcode/2)-2*floor(tcode/4)}
.param bit2={floor(tcode/4)-2*floor(tcode/8)}
.param bit3={floor(tcode/8)-2*floor(tcode/16)}
.param bit4={floor(tcode/16)-2*floor(tcode/32)}
.param bit5={floor(tcode/32)-2*floor(tcode/64)}
.param bit6={floor(tcode/64)-2*floor(tcode/128)}
.param calbit0={calcode-2*floor(calcode/2)}
.param calbit1={floor(calcode/2)-2*floor(calcode/4)}
.param calbit2={floor(calcode/4)-2*floor(calcode/8)}
.param calbit3={floor(calcode/8)-2*floor(calcode/16)}
.param calbit4={floor(calcode/16)-2*floor(calcode/32)}
.param calbit5={floor(calcode/32)-2*floor(calcode/64)}
.param calbit6={floor(calcode/64)-2*floor(calcode/128)}
.param vcml={0.3*vdd/0.7}
.param vreference=0.7
.param ilow=8m
.param sub=40
.param turn=10
.param block={3*turn+sub}
* start=1 only solves and writes the operating point at the start of the sweep.
.param start=0
.csparam ilow={ilow}
.csparam turn={turn}
.csparam block={block}
.csparam start={start}

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iref vdd iref 100u
Xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd 0 bias

* STATIC MUX LEVELS
* One swept source walks every data state at each code in one DC sweep. Code n takes a block
* of the sweep: three data changes of turn steps each, which visit the four states in Gray
* order, then the step to code n+1. Even codes go from zero run to one first, one run and zero
* first, odd codes the other way round, so that each block starts where the last one stopped.
* The block index and step are computed inside each stimulus, so that every node the stimuli
* read is a continuous function of the swept source. Read from nodes of their own, they lagged
* by one Newton iteration, and at a block boundary a stale data bit then flipped the
* predrivers inside the iteration and the sweep failed.
.func clamp(x) {min(1, max(0, x))}
.func codeblock(p) {floor((p+0.25)/block)}
.func blockstep(p) {p-block*codeblock(p)}
.func oddblock(p) {codeblock(p)-2*floor(codeblock(p)/2)}
Vpath path 0 0
Bncode ncode 0 v=codeblock(v(path))+clamp((blockstep(v(path))-3*turn)/sub)
Bmainbit mainbit 0 v=clamp(blockstep(v(path))/turn)-clamp((blockstep(v(path))-2*turn)/turn)
Bpostbit postbit 0 v=oddblock(v(path))+(1-2*oddblock(v(path)))*clamp((blockstep(v(path))-turn)/turn)
Bmp muxmp 0 v={vdd}-{vcml}*(1-v(mainbit))
Bmn muxmn 0 v={vdd}-{vcml}*v(mainbit)
Bpp muxpp 0 v={vdd}-{vcml}*(1-v(postbit))
Bpn muxpn 0 v={vdd}-{vcml}*v(postbit)

* PREDRIVERS
* The post mux outputs are crossed here.
Xpremain muxmp muxmn mainp mainn nbias_pre pbias_pre vdd 0 predriver_main
Xprepost muxpn muxpp postp postn nbias_pre pbias_pre vdd 0 predriver_post

* DRIVER
* Code n steers units 44 to 43+n to post. A code line rises from 0 to vdd in sub even steps
* between code k and k+1. Steps of 5% of vdd, or a first step of 30%, still sent the sweep into
* gmin stepping at ss_cold, where the steer's inverter switches within about 10 mV and the unit
* node drops by 0.2 V while both of its switches are off.
Bcode0 code0 0 v={vdd}*clamp(v(ncode)-0)
Bcode1 code1 0 v={vdd}*clamp(v(ncode)-1)
Bcode2 code2 0 v={vdd}*clamp(v(ncode)-2)
Bcode3 code3 0 v={vdd}*clamp(v(ncode)-3)
Bcode4 code4 0 v={vdd}*clamp(v(ncode)-4)
Bcode5 code5 0 v={vdd}*clamp(v(ncode)-5)
Bcode6 code6 0 v={vdd}*clamp(v(ncode)-6)
Bcode7 code7 0 v={vdd}*clamp(v(ncode)-7)
Bcode8 code8 0 v={vdd}*clamp(v(ncode)-8)
Bcode9 code9 0 v={vdd}*clamp(v(ncode)-9)
Bcode10 code10 0 v={vdd}*clamp(v(ncode)-10)
Bcode11 code11 0 v={vdd}*clamp(v(ncode)-11)
Bcode12 code12 0 v={vdd}*clamp(v(ncode)-12)
Bcode13 code13 0 v={vdd}*clamp(v(ncode)-13)
Bcode14 code14 0 v={vdd}*clamp(v(ncode)-14)
Bcode15 code15 0 v={vdd}*clamp(v(ncode)-15)
Bcode16 code16 0 v={vdd}*clamp(v(ncode)-16)
Bcode17 code17 0 v={vdd}*clamp(v(ncode)-17)
Bcode18 code18 0 v={vdd}*clamp(v(ncode)-18)
Bcode19 code19 0 v={vdd}*clamp(v(ncode)-19)
Vensrc ensrc 0 {vdd}
Ren ensrc en 1k
Vsensep padp drvpadp 0
Vsensen padn drvpadn 0
Xdrv mainp mainn postp postn drvpadp drvpadn code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 en nbias_drv vdd 0 driver

* DRIVER LOAD
* Nominal legs at the corner's code, so that the driver's figures see no termination mismatch.
Vterm0 tc0 0 {bit0*vdd}
Vterm1 tc1 0 {bit1*vdd}
Vterm2 tc2 0 {bit2*vdd}
Vterm3 tc3 0 {bit3*vdd}
Vterm4 tc4 0 {bit4*vdd}
Vterm5 tc5 0 {bit5*vdd}
Vterm6 tc6 0 {bit6*vdd}
Xtermp padp tc0 tc1 tc2 tc3 tc4 tc5 tc6 vdd termination
Xtermn padn tc0 tc1 tc2 tc3 tc4 tc5 tc6 vdd termination
Vfar far 0 0.7
Rloadp padp far 50
Rloadn padn far 50

* PAD LEGS AT THE CALIBRATED CODE
* Each seeded leg into the reference load, with a sink for the driver's DC current and the
* 1 A test current of the AC analysis, as in the termination level bench.
Vcal0 cal0 0 {calbit0*vdd}
Vcal1 cal1 0 {calbit1*vdd}
Vcal2 cal2 0 {calbit2*vdd}
Vcal3 cal3 0 {calbit3*vdd}
Vcal4 cal4 0 {calbit4*vdd}
Vcal5 cal5 0 {calbit5*vdd}
Vcal6 cal6 0 {calbit6*vdd}
Vlegreference legreference 0 {vreference}
Xlegp legp cal0 cal1 cal2 cal3 cal4 cal5 cal6 vdd termination_p
Rlegp legp legreference 50
Isinkp legp 0 dc 0 ac 1
Xlegn legn cal0 cal1 cal2 cal3 cal4 cal5 cal6 vdd termination_n
Rlegn legn legreference 50
Isinkn legn 0 dc 0 ac 1

* The bias block's loops need more Newton iterations than the default at some sweep points
* of a seeded ss_hot run, where the sweep otherwise stops with 'trouble with node iref'.
.option itl1=500 itl2=500

.control
if start = 1
  op
  set filetype=ascii
  write start.raw
  echo "seed_driver_start = 1"
  quit
end

* PAD LEGS AT THE DATA LEVELS
let index = 0
while index < 2
  let sink = index*ilow
  alter isinkp dc = $&sink
  alter isinkn dc = $&sink
  ac lin 1 1meg 1meg
  let ohm_p = real(1/(-1/v(legp)-1/50))
  let ohm_n = real(1/(-1/v(legn)-1/50))
  if index = 0
    echo "leg_p_high_ohm = $&ohm_p"
    echo "leg_n_high_ohm = $&ohm_n"
  else
    echo "leg_p_low_ohm = $&ohm_p"
    echo "leg_n_low_ohm = $&ohm_n"
  end
  destroy all
  let index = index+1
end
alter isinkp dc = 0
alter isinkn dc = 0

* DRIVER AT EVERY CODE AND DATA STATE
* Main and post at the same bit are a long run, main at the new bit and post at the old one
* the first bit after a change. The figure is the current that the driver sinks from padn
* less that from padp, read where the sweep sits on a whole code and data state.
let last = 20*block+3*turn
dc vpath 0 $&last 1
let idiff = 1000*(i(vsensen)-i(vsensep))
let itotal = 1000*(i(vsensen)+i(vsensep))
let n = 0
while n < 21
  let base = n*block
  let odd = n-2*floor(n/2)
  let value = idiff[base+3*turn*odd]
  echo "i_zero_run_ma_n$&n = $&value"
  let value = idiff[base+turn+turn*odd]
  echo "i_one_first_ma_n$&n = $&value"
  let value = idiff[base+2*turn-turn*odd]
  echo "i_one_run_ma_n$&n = $&value"
  let value = idiff[base+3*turn-3*turn*odd]
  echo "i_zero_first_ma_n$&n = $&value"
  let n = n+1
end
* total at code 0 in a long run of ones
let value = itotal[2*turn]
echo "i_total_ma_n0 = $&value"
echo "seed_driver_done = 1"
.endc
.end
