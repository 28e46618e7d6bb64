retimer sampling window: setup and hold found by bisection on one clock edge
.include header.spice
.include cells.spice
.include seeded.spice

.param period=500p tphase=20p tdata=25p rsource=100 rdata=2k
* The phase source starts early, so the clock reaches the pin near 70 ps and each run stops at 170 ps.
.param tsource=30p
* Search bounds as planned data offsets from 80 ps, a passing and a failing one for each search, and
* the runs a search may take, the first two at its bounds. Seeded runs narrow the bounds around the
* nominal result.
.param setup_pass=60p setup_fail=-20p hold_pass=40p hold_fail=-50p steps=9
.csparam setup_pass={setup_pass}
.csparam setup_fail={setup_fail}
.csparam hold_pass={hold_pass}
.csparam hold_fail={hold_fail}
.csparam steps={steps}
.csparam supply_voltage={vdd}
.csparam half={vdd/2}
.csparam tdata={tdata}

* SUPPLIES
Vdd vdd 0 {vdd}
* source and drain level of the mux devices whose gates load the clock and outputs
Vchannel channel 0 0.2

* CLOCK
Vphase source 0 pulse(0 {vdd} {tsource} {tphase} {tphase} {period/2-tphase} {period})
Rsource source phase {rsource}
Xbuffer phase clk vdd 0 phase_buffer
* the phase line also carries two upper and two lower mux switch gates
Nswitch1 channel clk channel 0 nmos_lvt l=20n nfin=160 asej=73.44f adej=73.44f psej=1.36u pdej=1.36u
Nswitch2 channel clk channel 0 nmos_lvt l=20n nfin=160 asej=73.44f adej=73.44f psej=1.36u pdej=1.36u
Nswitch3 channel clk channel 0 nmos_lvt l=20n nfin=160 asej=73.44f adej=73.44f psej=1.36u pdej=1.36u
Nswitch4 channel clk channel 0 nmos_lvt l=20n nfin=160 asej=73.44f adej=73.44f psej=1.36u pdej=1.36u

* DATA
* serializer flop output behind its output resistance, its edge moved by alter below
Vdata dsource 0 pulse({vdd} 0 10p {tdata} {tdata} 1n 2n)
Rdata dsource d {rdata}

* DEVICE UNDER TEST
Xretimer d clk q qb vdd 0 retimer_seed
* The slave latch is bistable with its clock low at the start, which can stall the operating point.
.nodeset v(xretimer.sn)=0

* LOAD
* q and qb each drive one 128-fin data device in both multiplexers
Nqmain vdd q channel 0 nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u
Nqpost vdd q channel 0 nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u
Nqbmain vdd qb channel 0 nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u
Nqbpost vdd qb channel 0 nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u

.tran 0.5p 170p 0 1p

.control
* The output starts high (slave node sn low). Setup: data falls before the clock edge and must
* reach q. Hold: data rises after the edge while the low value must reach q. Each search keeps
* the offset from the data crossing to the clock crossing at the pins, between a passing and a
* failing bound.
let sentinel = 1e30
let failed = 0
let checkpoint = 80e-12
foreach test 0 1
  if $test eq 0
    let passing = setup_pass
    let failing = setup_fail
  else
    let passing = hold_pass
    let failing = hold_fail
  end
  let pass_seen = sentinel
  let fail_seen = sentinel
  let pass_planned = sentinel
  let step = 0
  while step lt steps
    if step eq 0
      let offset = passing
    else
      if step eq 1
        let offset = failing
      else
        let offset = (passing + failing)/2
      end
    end
    * data crossing planned at 80 ps less the setup offset, or at 80 ps plus the hold offset
    if $test eq 0
      let start = 80e-12 - offset - tdata/2
      alter @vdata[pulse] = [ $&supply_voltage 0 $&start $&tdata $&tdata 1e-9 2e-9 ]
    else
      let start = 80e-12 + offset - tdata/2
      alter @vdata[pulse] = [ 0 $&supply_voltage $&start $&tdata $&tdata 1e-9 2e-9 ]
    end
    tran 0.5p 170p 0 1p
    let clock_at = sentinel
    let data_at = sentinel
    let q_late = sentinel
    meas tran clock_at when v(clk)=$&half rise=1
    meas tran data_at when v(d)=$&half cross=1
    let probe = clock_at + checkpoint
    meas tran q_late find v(q) at=$&probe
    if clock_at gt 1e29 or data_at gt 1e29 or q_late gt 1e29
      echo "error: search $test measure at step $&step did not run"
      let failed = failed + 1
      break
    end
    if $test eq 0
      let seen = clock_at - data_at
    else
      let seen = data_at - clock_at
    end
    let captured = q_late lt half
    if captured
      let passing = offset
      let pass_seen = seen
      let pass_planned = offset
    else
      let failing = offset
      let fail_seen = seen
    end
    if step eq 0 and captured eq 0
      echo "error: search $test fails at its passing bound"
      let failed = failed + 1
      break
    end
    if step eq 1 and captured eq 1
      echo "error: search $test passes at its failing bound"
      let failed = failed + 1
      break
    end
    let step = step + 1
    destroy all
  end
  if $test eq 0
    let setup_seen = pass_seen
    let setup_planned = pass_planned
    let setup_fail_seen = fail_seen
  else
    let hold_seen = pass_seen
    let hold_planned = pass_planned
    let hold_fail_seen = fail_seen
  end
end

* FIGURES
if failed eq 0
  let rt_setup_ps = 1e12*setup_seen
  let rt_setup_fail_ps = 1e12*setup_fail_seen
  let rt_hold_ps = 1e12*hold_seen
  let rt_hold_fail_ps = 1e12*hold_fail_seen
  let rt_setup_planned_ps = 1e12*setup_planned
  let rt_hold_planned_ps = 1e12*hold_planned
  echo "rt_setup_ps = $&rt_setup_ps"
  echo "rt_setup_fail_ps = $&rt_setup_fail_ps"
  echo "rt_hold_ps = $&rt_hold_ps"
  echo "rt_hold_fail_ps = $&rt_hold_fail_ps"
  echo "rt_setup_planned_ps = $&rt_setup_planned_ps"
  echo "rt_hold_planned_ps = $&rt_hold_planned_ps"
else
  echo "error: $&failed retimer searches failed"
end
.endc
.end
