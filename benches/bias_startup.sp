MITE bias start-up from a supply ramp, with the lane's tail and load gates on every bias net
.include header.spice
.include cells.spice

.param tramp=2n
.param tstop=500n
.param tmax=200p
.param band=0.01
.param robust=0
.csparam robust={robust}
.csparam band={band}
.csparam tstop={tstop}
.tran 1n {tstop} 0 {tmax}

* SUPPLY RAMP THROUGH BUMP AND PLANE
* The dc value gives the operating point, and the transient starts from the ramp's zero.
vsup supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Rplane supply supply_plane 20m
Lplane supply_plane supply_bump 0.5n
Lbump supply_bump vdd_die 0.1n
Xdecap vdd_die 0 decap

* REFERENCE CURRENT
* 100 uA from its own supply, ramped with the die. The source needs 50 mV of headroom, so the
* current follows the reference supply up the ramp instead of charging iref from an unpowered die.
vref_supply ref_supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Bref ref_supply iref i = 100u*min(1, max(0, (v(ref_supply) - v(iref))/50m))

* BIAS
Xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd_die 0 bias

* MUXES
* Static levels from the die supply. Phases 0 to 3 high and 4 to 7 low, so branch 3 holds the
* tail on, and data 3 is one.
Xmuxmain 0 0 0 vdd_die 0 0 0 0 vdd_die vdd_die vdd_die 0 vdd_die vdd_die vdd_die vdd_die
+ vdd_die vdd_die vdd_die vdd_die 0 0 0 0
+ muxmainp muxmainn nbias_mux pbias_mux vdd_die 0 mux8
Xmuxpost 0 0 0 vdd_die 0 0 0 0 vdd_die vdd_die vdd_die 0 vdd_die vdd_die vdd_die vdd_die
+ vdd_die vdd_die vdd_die vdd_die 0 0 0 0
+ muxpostp muxpostn nbias_mux pbias_mux vdd_die 0 mux8

* PREDRIVERS
* post mux outputs crossed as in the lane
Xpremain muxmainp muxmainn mainp mainn nbias_pre pbias_pre vdd_die 0 predriver
Xprepost muxpostn muxpostp postp postn nbias_pre pbias_pre vdd_die 0 predriver

* DRIVER AT CODE 0, ENABLED
Xdriver mainp mainn postp postn padp padn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd_die nbias_drv vdd_die 0 driver

* PAD LOAD
* termination and far end in parallel, both drawn from the die supply
Rloadp vdd_die padp 25
Rloadn vdd_die padn 25
Xpadp padp 0 pad
Xpadn padn 0 pad

.control
save v(vdd_die) v(iref) v(nbias_mux) v(nbias_pre) v(nbias_drv) v(pbias_mux) v(pbias_pre)

* OPERATING POINT
* Each net's target is its operating point at full supply, so a run that ends in another state
* never settles.
op
let target_nbias_mux = v(nbias_mux)
let target_nbias_pre = v(nbias_pre)
let target_nbias_drv = v(nbias_drv)
let target_pbias_mux = v(pbias_mux)
let target_pbias_pre = v(pbias_pre)
setplot const
let target_nbias_mux = op1.target_nbias_mux
let target_nbias_pre = op1.target_nbias_pre
let target_nbias_drv = op1.target_nbias_drv
let target_pbias_mux = op1.target_pbias_mux
let target_pbias_pre = op1.target_pbias_pre

* START-UP
* A run that stopped with 'timestep too small' is repeated with Gear and tighter charge
* tolerances (seen at ff_cold, at the supply node 6 ns into the ramp).
if robust > 0
  option method=gear chgtol=1e-16 trtol=1 abstol=1e-13
end
run
let end_time = time[length(time) - 1]
let worst = 0
foreach net nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre
  let target = target_$net
  let error = abs(v($net) - target)
  let outside = error gt band*abs(target)
  let settle = vecmax(time*outside)
  let settle_ns = settle*1e9
  let end_error_mv = error[length(time) - 1]*1000
  let target_mv = target*1000
  echo "target_mv_$net = $&target_mv"
  echo "end_error_mv_$net = $&end_error_mv"
  echo "settle_ns_$net = $&settle_ns"
  if settle_ns gt worst
    let worst = settle_ns
  end
end
let end_ns = end_time*1e9
let die_supply_peak_mv = vecmax(v(vdd_die))*1000
echo "die_supply_peak_mv = $&die_supply_peak_mv"
let tstop_ns = tstop*1e9
echo "tstop_ns = $&tstop_ns"
echo "run_ns = $&end_ns"
echo "settle_ns_worst = $&worst"
wrdata bias_startup.txt v(vdd_die) v(iref) v(nbias_mux) v(nbias_pre) v(nbias_drv) v(pbias_mux) v(pbias_pre)
.endc
.end
