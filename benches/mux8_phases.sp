MITE mux8 bench, phases from phase buffers and data from retimers as in the lane
.include header.spice
.include cells.spice

.param ui=62.5p
.param tphase=20p
.param tdata=25p
* data moves this long after its frame's phase edge, halfway between two retimer samples
.param shift=30p

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iref vdd iref 100u
Xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd 0 bias

* PHASES
* 2 GHz, 50% duty, phase k rising at k UI, each behind 100 ohm
Vph0 srcph0 0 pulse(0 {vdd} {0*ui} {tphase} {tphase} {4*ui-tphase} {8*ui})
Vph1 srcph1 0 pulse(0 {vdd} {1*ui} {tphase} {tphase} {4*ui-tphase} {8*ui})
Vph2 srcph2 0 pulse(0 {vdd} {2*ui} {tphase} {tphase} {4*ui-tphase} {8*ui})
Vph3 srcph3 0 pulse(0 {vdd} {3*ui} {tphase} {tphase} {4*ui-tphase} {8*ui})
Vph4 srcph4 0 pulse(0 {vdd} {4*ui} {tphase} {tphase} {4*ui-tphase} {8*ui})
Vph5 srcph5 0 pulse(0 {vdd} {5*ui} {tphase} {tphase} {4*ui-tphase} {8*ui})
Vph6 srcph6 0 pulse(0 {vdd} {6*ui} {tphase} {tphase} {4*ui-tphase} {8*ui})
Vph7 srcph7 0 pulse(0 {vdd} {7*ui} {tphase} {tphase} {4*ui-tphase} {8*ui})
Rph0 srcph0 phase0 100
Rph1 srcph1 phase1 100
Rph2 srcph2 phase2 100
Rph3 srcph3 phase3 100
Rph4 srcph4 phase4 100
Rph5 srcph5 phase5 100
Rph6 srcph6 phase6 100
Rph7 srcph7 phase7 100
Xpb0 phase0 ph0 vdd 0 phase_buffer
Xpb1 phase1 ph1 vdd 0 phase_buffer
Xpb2 phase2 ph2 vdd 0 phase_buffer
Xpb3 phase3 ph3 vdd 0 phase_buffer
Xpb4 phase4 ph4 vdd 0 phase_buffer
Xpb5 phase5 ph5 vdd 0 phase_buffer
Xpb6 phase6 ph6 vdd 0 phase_buffer
Xpb7 phase7 ph7 vdd 0 phase_buffer

* DATA
* Serializer bits behind 1 kohm. Every bit is one in even frames and zero in odd ones, so the
* multiplexers send runs of eight, with seven handovers inside each run and a step at each end.
Vd0 srcd0 0 pulse({vdd} 0 {0*ui+shift+500p-tdata/2} {tdata} {tdata} {500p-tdata} 1n)
Vd1 srcd1 0 pulse({vdd} 0 {1*ui+shift+500p-tdata/2} {tdata} {tdata} {500p-tdata} 1n)
Vd2 srcd2 0 pulse({vdd} 0 {2*ui+shift+500p-tdata/2} {tdata} {tdata} {500p-tdata} 1n)
Vd3 srcd3 0 pulse({vdd} 0 {3*ui+shift+500p-tdata/2} {tdata} {tdata} {500p-tdata} 1n)
Vd4 srcd4 0 pulse({vdd} 0 {4*ui+shift+500p-tdata/2} {tdata} {tdata} {500p-tdata} 1n)
Vd5 srcd5 0 pulse({vdd} 0 {5*ui+shift+500p-tdata/2} {tdata} {tdata} {500p-tdata} 1n)
Vd6 srcd6 0 pulse({vdd} 0 {6*ui+shift+500p-tdata/2} {tdata} {tdata} {500p-tdata} 1n)
Vd7 srcd7 0 pulse({vdd} 0 {7*ui+shift+500p-tdata/2} {tdata} {tdata} {500p-tdata} 1n)
Rd0 srcd0 d0 1k
Rd1 srcd1 d1 1k
Rd2 srcd2 d2 1k
Rd3 srcd3 d3 1k
Rd4 srcd4 d4 1k
Rd5 srcd5 d5 1k
Rd6 srcd6 d6 1k
Rd7 srcd7 d7 1k

* RETIMERS
* bit k is sampled on ph k+4
Xrt0 d0 ph4 q0 qb0 vdd 0 retimer
Xrt1 d1 ph5 q1 qb1 vdd 0 retimer
Xrt2 d2 ph6 q2 qb2 vdd 0 retimer
Xrt3 d3 ph7 q3 qb3 vdd 0 retimer
Xrt4 d4 ph0 q4 qb4 vdd 0 retimer
Xrt5 d5 ph1 q5 qb5 vdd 0 retimer
Xrt6 d6 ph2 q6 qb6 vdd 0 retimer
Xrt7 d7 ph3 q7 qb7 vdd 0 retimer
* The slave latches are bistable with the clocks low at the start, which can stall the operating point.
.nodeset v(xrt0.sn)=0 v(xrt1.sn)=0 v(xrt2.sn)=0 v(xrt3.sn)=0 v(xrt4.sn)=0 v(xrt5.sn)=0 v(xrt6.sn)=0 v(xrt7.sn)=0

* MULTIPLEXERS
Xmuxm q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ muxm_p muxm_n nbias_mux pbias_mux vdd 0 mux8
* post mux sees the phases one UI later
Xmuxp q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph0
+ muxp_p muxp_n nbias_mux pbias_mux vdd 0 mux8

* PREDRIVERS, DRIVER AND LOAD
Xprem muxm_p muxm_n mainp mainn nbias_pre pbias_pre vdd 0 predriver
Xprep muxp_n muxp_p postp postn nbias_pre pbias_pre vdd 0 predriver
Xdrv mainp mainn postp postn padp padn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd nbias_drv vdd 0 driver
Rtermp vdd padp 25
Rtermn vdd padn 25
Cpadp padp 0 150f
Cpadn padn 0 150f

.tran 0.5p 2.7n 0 0.5p

.control
run
let sentinel = 1e30
let failed = 0
let supply = v(vdd)
let half = supply[0]/2
let ui = 62.5e-12
let end_time = time[length(time) - 1]
if end_time lt 2.69e-9
  echo "error: run ended at $&end_time"
  let failed = failed + 1
end
let vdiff = v(muxm_p) - v(muxm_n)

* HANDOVER GLITCH
* Output frame 3 is a run of ones (muxm_n low) and frame 4 a run of zeros (muxm_p low). At each
* handover inside a run, taken at the rising crossing of the incoming phase, the low output's peak
* and trough from a quarter UI before to half a UI after are compared with its level at the start
* of that window. The first handover of a run is skipped because the step into the run is still
* settling there.
let glitch = 0
let dip = 0
foreach frame 3 4
  foreach branch 2 3 4 5 6 7
    let from_time = $frame*500e-12 + $branch*ui - 20e-12
    let handover = sentinel
    let before = sentinel
    let peak = sentinel
    let trough = sentinel
    meas tran handover when v(ph$branch)=$&half rise=1 td=$&from_time
    let window_from = handover - ui/4
    let window_to = handover + ui/2
    if $frame eq 3
      meas tran before find v(muxm_n) at=$&window_from
      meas tran peak max v(muxm_n) from=$&window_from to=$&window_to
      meas tran trough min v(muxm_n) from=$&window_from to=$&window_to
    else
      meas tran before find v(muxm_p) at=$&window_from
      meas tran peak max v(muxm_p) from=$&window_from to=$&window_to
      meas tran trough min v(muxm_p) from=$&window_from to=$&window_to
    end
    if handover gt 1e29 or before gt 1e29 or peak gt 1e29 or trough gt 1e29
      echo "error: glitch measure at frame $frame branch $branch did not run"
      let failed = failed + 1
    else
      if peak - before gt glitch
        let glitch = peak - before
      end
      if before - trough gt dip
        let dip = before - trough
      end
    end
  end
end

* DATA EDGES
* 10 to 90% of the differential output between the middle of the last bit of one run and of the
* first bit of the next, around the handover into branch 0 of frames 4 (fall) and 5 (rise).
let fall_edge = sentinel
let rise_edge = sentinel
let swing = sentinel
foreach frame 4 5
  let from_time = $frame*500e-12 - 20e-12
  let handover = sentinel
  let before = sentinel
  let after = sentinel
  let first = sentinel
  let second = sentinel
  meas tran handover when v(ph0)=$&half rise=1 td=$&from_time
  let at_before = handover - ui/2
  let at_after = handover + ui/2
  meas tran before find vdiff at=$&at_before
  meas tran after find vdiff at=$&at_after
  let near_before = after + 0.9*(before - after)
  let near_after = after + 0.1*(before - after)
  if $frame eq 4
    meas tran first when vdiff=$&near_before fall=1 from=$&at_before
    meas tran second when vdiff=$&near_after fall=1 from=$&at_before
  else
    meas tran first when vdiff=$&near_before rise=1 from=$&at_before
    meas tran second when vdiff=$&near_after rise=1 from=$&at_before
  end
  if handover gt 1e29 or before gt 1e29 or after gt 1e29 or first gt 1e29 or second gt 1e29
    echo "error: edge measure at frame $frame did not run"
    let failed = failed + 1
  else
    if $frame eq 4
      let fall_edge = second - first
      let swing = before - after
    else
      let rise_edge = second - first
    end
  end
end

* PHASE HIGH TIME AT THE MUX
let high_time = sentinel
let rise_at = sentinel
let fall_at = sentinel
meas tran rise_at when v(ph0)=$&half rise=1 td=1.98n
meas tran fall_at when v(ph0)=$&half fall=1 td=1.98n
if rise_at gt 1e29 or fall_at gt 1e29
  echo "error: phase high time did not run"
  let failed = failed + 1
else
  let high_time = fall_at - rise_at
end

* FIGURES
if failed eq 0
  let mux_glitch_mv = 1e3*glitch
  let mux_fall_ps = 1e12*fall_edge
  let mux_rise_ps = 1e12*rise_edge
  let mux_edge_ps = max(mux_fall_ps, mux_rise_ps)
  let mux_swing_v = swing/2
  let mux_dip_mv = 1e3*dip
  let mux_phase_high_ps = 1e12*high_time
  echo "mux_glitch_mv = $&mux_glitch_mv"
  echo "mux_fall_ps = $&mux_fall_ps"
  echo "mux_rise_ps = $&mux_rise_ps"
  echo "mux_edge_ps = $&mux_edge_ps"
  echo "mux_swing_v = $&mux_swing_v"
  echo "mux_dip_mv = $&mux_dip_mv"
  echo "mux_phase_high_ps = $&mux_phase_high_ps"
else
  echo "error: $&failed measures failed"
end
.endc
.end
