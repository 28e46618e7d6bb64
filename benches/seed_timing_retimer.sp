retimer against the serializer's d budget: clk2g and the sampling phase from phase buffers
.include header.spice
.include cells.spice
.include seeded.spice

* The d budget (earliest and latest, ps after clk2g at the serializer's clock pin) comes from the
* caller, so the deck has no values of its own for it.
.param period=500p ui=62.5p tphase=20p tdata=25p rsource=100 rdata=2k
.param tclock=30p tsample=30p
* serializer's clock pin charge
.param clk2g_load=1f
* Search bounds as d's offset beyond the budget, a passing and a failing one for each search and
* captured bit (0 or 1), and the runs a search may take, the first two at its bounds. A full search
* starts at the budget itself. Seeded runs narrow the bounds around the nominal result, search the
* bit that was worse at nominal first (setup_first, hold_first) and set check.
.param setup_pass0=0 setup_fail0=160p setup_pass1=0 setup_fail1=160p
.param hold_pass0=0 hold_fail0=160p hold_pass1=0 hold_fail1=160p
.param steps=10 full=1 check=0 setup_first=0 hold_first=0
.csparam setup_pass0={setup_pass0}
.csparam setup_fail0={setup_fail0}
.csparam setup_pass1={setup_pass1}
.csparam setup_fail1={setup_fail1}
.csparam hold_pass0={hold_pass0}
.csparam hold_fail0={hold_fail0}
.csparam hold_pass1={hold_pass1}
.csparam hold_fail1={hold_fail1}
.csparam steps={steps}
.csparam full={full}
.csparam check={check}
.csparam setup_first={setup_first}
.csparam hold_first={hold_first}
.csparam earliest={earliest}
.csparam latest={latest}
.csparam supply_voltage={vdd}
.csparam half={vdd/2}
.csparam tdata={tdata}
.csparam ui={ui}
.csparam period={period}
.csparam tphase={tphase}
.csparam tclock={tclock}
.csparam tsample={tsample}

* SUPPLIES
Vdd vdd 0 {vdd}
* source and drain level of the mux devices whose gates load the clock and outputs
Vchannel channel 0 0.2

* CLK2G
* phase 0 through the serializer's own phase buffer, as in the lane; toggled in the clock run alone
Vclk2g clk2g_source 0 pulse(0 {vdd} {tclock} {tphase} {tphase} {period/2-tphase} {period})
Rclk2g clk2g_source clk2g_phase {rsource}
Xclk2g clk2g_phase clk2g vdd 0 phase_buffer_clk2g
Cclk2g clk2g 0 {clk2g_load}

* SAMPLING PHASE
Vsample sample_source 0 pulse(0 {vdd} {tsample} {tphase} {tphase} {period/2-tphase} {period})
Rsample sample_source phase {rsource}
Xsample phase clk vdd 0 phase_buffer_sample
* the phase line also carries two upper and two lower mux switch gates
Nswitch1 channel clk channel 0 nmos_lvt l=20n nfin=160 asej=73.44f adej=73.44f psej=1.36u pdej=1.36u
Nswitch2 channel clk channel 0 nmos_lvt l=20n nfin=160 asej=73.44f adej=73.44f psej=1.36u pdej=1.36u
Nswitch3 channel clk channel 0 nmos_lvt l=20n nfin=160 asej=73.44f adej=73.44f psej=1.36u pdej=1.36u
Nswitch4 channel clk channel 0 nmos_lvt l=20n nfin=160 asej=73.44f adej=73.44f psej=1.36u pdej=1.36u

* DATA
* serializer flop output behind its output resistance, its edge placed by alter below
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
* Every vector is made here, in the constant plot, so that it outlives the runs' plots.
let sentinel = 1e30
let failed = 0
let checkpoint = 80e-12
let high_time = period/2 - tphase
let clk2g_rise = sentinel
let clk2g_fall = sentinel
let rise_delay = 0
let fall_delay = 0
let setup_delay = 0
let hold_delay = 0
let kind = 0
let level = 0
let index = 0
let other = 0
let passing = 0
let failing = 0
let offset = 0
let inside = 0
let step = 0
let covered = 0
let sample_at = 0
let sample_mid = 0
let planned = 0
let start = 0
let stop = 0
let clock_at = 0
let data_at = 0
let q_late = 0
let captured = 0
let first = vector(2)
let first[0] = setup_first
let first[1] = hold_first
let pass_bound = vector(4)
let fail_bound = vector(4)
let pass_bound[0] = setup_pass0
let fail_bound[0] = setup_fail0
let pass_bound[1] = setup_pass1
let fail_bound[1] = setup_fail1
let pass_bound[2] = hold_pass0
let fail_bound[2] = hold_fail0
let pass_bound[3] = hold_pass1
let fail_bound[3] = hold_fail1
let pass_data = sentinel*unitvec(4)
let pass_clock = sentinel*unitvec(4)
let pass_source = sentinel*unitvec(4)
let pass_offset = sentinel*unitvec(4)
let fail_data = sentinel*unitvec(4)
let fail_clock = sentinel*unitvec(4)
let fail_source = sentinel*unitvec(4)
let searched = vector(4)*0
let runs = 0
let value = 0
let probe = 0

* CLOCK RUN
* The clk2g edges are taken from their own source's mid crossings, with the sampling phase held low.
alter @vsample[pulse] = [ 0 0 $&tsample $&tphase $&tphase $&high_time $&period ]
let stop = tclock + period/2 + 100e-12
tran 0.5p $&stop 0 1p
let runs = runs + 1
meas tran clk2g_rise when v(clk2g)=$&half rise=1
meas tran clk2g_fall when v(clk2g)=$&half fall=1
if clk2g_rise gt 1e29 or clk2g_fall gt 1e29
  echo "error: the clock run measured no clk2g edge"
  let failed = failed + 1
end
let rise_delay = clk2g_rise - (tclock + tphase/2)
let fall_delay = clk2g_fall - (tclock + period/2 + tphase/2)
destroy all

* The search runs hold clk2g low and place d from the clock run's edges. The worse bit group sets
* the placement: the later of the two clk2g edges for setup, the earlier for hold.
alter @vclk2g[pulse] = [ 0 0 $&tclock $&tphase $&tphase $&high_time $&period ]
let setup_delay = rise_delay
if fall_delay gt rise_delay
  let setup_delay = fall_delay
end
let hold_delay = rise_delay
if fall_delay lt rise_delay
  let hold_delay = fall_delay
end

* SEARCHES
* Setup: d changes to the captured bit after the launching clk2g edge, four UI before the sampling
* phase, and that bit must reach q. Hold: d changes away from the captured bit after the next
* launching edge, one UI after the sampling phase, and the bit must still reach q. The offset is
* d's distance beyond the budget's latest change (setup) or before its earliest (hold). A full
* search that misses d at the budget itself searches inside the budget instead, so that a negative
* margin is still measured. With check set, the second bit of a kind first runs once at the first
* bit's passing offset and is searched only if it fails there. The sampling phase moves later
* where d would otherwise change before 5 ps.
foreach kind_name 0 1
  foreach order 0 1
    if failed gt 0
      break
    end
    let kind = $kind_name
    let level = first[kind]
    if $order eq 1
      let level = 1 - first[kind]
    end
    let index = 2*kind + level
    let other = 2*kind + first[kind]
    let passing = pass_bound[index]
    let failing = fail_bound[index]
    let inside = 0
    let covered = 0
    let step = 0
    if $order eq 1 and check eq 1
      let step = -1
    end
    while step lt steps
      if step eq -1
        let offset = pass_offset[other]
      else
        if step eq 0
          let offset = passing
        else
          if step eq 1
            let offset = failing
            if inside eq 1
              let offset = passing
            end
          else
            let offset = (passing + failing)/2
          end
        end
      end
      let sample_at = tsample
      if kind eq 0
        let planned = sample_at + tphase/2 - 4*ui + setup_delay + latest + offset
      else
        let planned = sample_at + tphase/2 + ui + hold_delay + earliest - offset
      end
      let start = planned - tdata/2
      if start lt 5e-12
        let sample_at = sample_at + 5e-12 - start
        let planned = planned + 5e-12 - start
        let start = 5e-12
      end
      let sample_mid = sample_at + tphase/2
      alter @vsample[pulse] = [ 0 $&supply_voltage $&sample_at $&tphase $&tphase $&high_time $&period ]
      if kind ne level
        alter @vdata[pulse] = [ 0 $&supply_voltage $&start $&tdata $&tdata 1e-9 2e-9 ]
      else
        alter @vdata[pulse] = [ $&supply_voltage 0 $&start $&tdata $&tdata 1e-9 2e-9 ]
      end
      let stop = sample_mid + 130e-12
      if planned + tdata + 40e-12 gt stop
        let stop = planned + tdata + 40e-12
      end
      tran 0.5p $&stop 0 1p
      let runs = runs + 1
      let clock_at = sentinel
      let data_at = sentinel
      let q_late = sentinel
      meas tran clock_at when v(clk)=$&half rise=1
      meas tran data_at when v(d)=$&half cross=1
      let probe = clock_at + checkpoint
      meas tran q_late find v(q) at=$&probe
      if clock_at gt 1e29 or data_at gt 1e29 or q_late gt 1e29
        echo "error: search $kind_name $order measure at step $&step did not run"
        let failed = failed + 1
        break
      end
      if level eq 1
        let captured = q_late gt half
      else
        let captured = q_late lt half
      end
      if captured
        let pass_data[index] = data_at
        let pass_clock[index] = clock_at
        let pass_source[index] = sample_mid
        let pass_offset[index] = offset
      else
        let fail_data[index] = data_at
        let fail_clock[index] = clock_at
        let fail_source[index] = sample_mid
      end
      if step eq -1 and captured eq 1
        let covered = 1
        destroy all
        break
      end
      if step ge 0 and captured eq 1
        let passing = offset
      end
      if step ge 0 and captured eq 0
        let failing = offset
      end
      if step eq 0 and captured eq 0
        if full eq 1 and inside eq 0
          * d at the budget itself was missed
          let inside = 1
          let passing = -100e-12
        else
          echo "error: search $kind_name $order fails at its passing bound"
          let failed = failed + 1
          break
        end
      end
      if step eq 1 and inside eq 0 and captured eq 1
        echo "error: search $kind_name $order passes at its failing bound"
        let failed = failed + 1
        break
      end
      if step eq 1 and inside eq 1 and captured eq 0
        echo "error: search $kind_name $order fails well inside the budget"
        let failed = failed + 1
        break
      end
      let step = step + 1
      destroy all
    end
    if covered eq 0
      let searched[index] = 1
    end
  end
end

* FIGURES
* Crossing times in ps, each from its own run, by kind and captured bit; the caller works out the
* margins of each bit group. A bit that was not searched passed at the other bit's offset.
if failed eq 0
  let rt_clk2g_rise_delay_ps = 1e12*rise_delay
  let rt_clk2g_fall_delay_ps = 1e12*fall_delay
  echo "rt_clk2g_rise_delay_ps = $&rt_clk2g_rise_delay_ps"
  echo "rt_clk2g_fall_delay_ps = $&rt_clk2g_fall_delay_ps"
  foreach kind_name 0 1
    foreach bit 0 1
      let index = 2*$kind_name + $bit
      if $kind_name eq 0
        set name = setup$bit
      else
        set name = hold$bit
      end
      let value = searched[index]
      echo "rt_{$name}_searched = $&value"
      let value = 1e12*pass_offset[index]
      echo "rt_{$name}_offset_ps = $&value"
      let value = 1e12*pass_data[index]
      echo "rt_{$name}_data_ps = $&value"
      let value = 1e12*pass_clock[index]
      echo "rt_{$name}_clock_ps = $&value"
      let value = 1e12*pass_source[index]
      echo "rt_{$name}_source_ps = $&value"
      if searched[index] eq 1
        let value = 1e12*fail_data[index]
        echo "rt_{$name}_fail_data_ps = $&value"
        let value = 1e12*fail_clock[index]
        echo "rt_{$name}_fail_clock_ps = $&value"
        let value = 1e12*fail_source[index]
        echo "rt_{$name}_fail_source_ps = $&value"
      end
    end
  end
  echo "rt_runs = $&runs"
else
  echo "error: $&failed retimer searches failed"
end
rusage all
.endc
.end
