phase buffer: one 2 GHz phase into two multiplexers and a retimer, and one into 40 flop clock pins
.include header.spice
.include cells.spice

.param period=500p tphase=20p tdata=25p rsource=100 ui=62.5p
* the other seven phases reach the multiplexers this long after their bench sources, as through a buffer at tt
.param buffer_delay=27p
* The output stays high 6.5 ps longer than the input, so that at each handover the incoming switch
* conducts before the outgoing one stops. The overlap is the one with the least handover glitch in
* the mux bench with phase buffers and retimers.
.param intended_high=256.5p
.csparam period={period}
.csparam intended_high={intended_high}
.csparam supply_voltage={vdd}
.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
Vclock vclock 0 {vdd}
Iref vdd iref 100u
Xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd 0 bias

* STIMULUS
* 50% input: pulse width plus one edge is half the period
Vphase source 0 pulse(0 {vdd} 100p {tphase} {tphase} {period/2-tphase} {period})
Rsource source in {rsource}
* retimer data toggles every cycle halfway between its clock edges
Vdata dsource 0 pulse(0 {vdd} 340p {tdata} {tdata} {period-tdata} {2*period})
Rdata dsource d {rsource}

* PHASE LINE
* The buffer under test makes ph0 of the lane, which drives branch 0 (upper switch) and branch 3
* (lower switch) of the main mux, branches 7 and 2 of the post mux, and the clock of retimer 4.
Xbuffer in out vdut 0 phase_buffer
* ammeter for the load charge
Vload out ph0 0
Xretimer d ph0 q qb vdd 0 retimer
* The slave latch is bistable with its clock low at the start, which can stall the operating point.
.nodeset v(xretimer.sn)=0
Xmain vdd 0 vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ main_p main_n nbias_mux pbias_mux vdd 0 mux8
Xpost vdd 0 vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph0
+ post_p post_n nbias_mux pbias_mux vdd 0 mux8
* the other phases straight from the bench, behind the same source resistance
Vph1 srcph1 0 pulse(0 {vdd} {100p+1*ui+buffer_delay} {tphase} {tphase} {period/2-tphase} {period})
Vph2 srcph2 0 pulse(0 {vdd} {100p+2*ui+buffer_delay} {tphase} {tphase} {period/2-tphase} {period})
Vph3 srcph3 0 pulse(0 {vdd} {100p+3*ui+buffer_delay} {tphase} {tphase} {period/2-tphase} {period})
Vph4 srcph4 0 pulse(0 {vdd} {100p+4*ui+buffer_delay} {tphase} {tphase} {period/2-tphase} {period})
Vph5 srcph5 0 pulse(0 {vdd} {100p+5*ui+buffer_delay} {tphase} {tphase} {period/2-tphase} {period})
Vph6 srcph6 0 pulse(0 {vdd} {100p+6*ui+buffer_delay} {tphase} {tphase} {period/2-tphase} {period})
Vph7 srcph7 0 pulse(0 {vdd} {100p+7*ui+buffer_delay} {tphase} {tphase} {period/2-tphase} {period})
Rph1 srcph1 ph1 {rsource}
Rph2 srcph2 ph2 {rsource}
Rph3 srcph3 ph3 {rsource}
Rph4 srcph4 ph4 {rsource}
Rph5 srcph5 ph5 {rsource}
Rph6 srcph6 ph6 {rsource}
Rph7 srcph7 ph7 {rsource}

* SERIALIZER CLOCK
Xclock in clk2g vclock 0 phase_buffer
Vclock_load clk2g clock_load 0
* The clock inputs of 40 kit flops (2 + 2 fins each, driving a second inverter of 2 + 2 fins) merged,
* the serializer's load without its clock buffers.
Nflop_clock_n flop_clkn clock_load 0 0 nmos_lvt l=20n nfin=80 asej=36.72f adej=36.72f psej=680n pdej=680n
Nflop_clock_p flop_clkn clock_load vdd vdd pmos_lvt l=20n nfin=80 asej=36.72f adej=36.72f psej=680n pdej=680n
Nflop_clkb_n flop_clkb flop_clkn 0 0 nmos_lvt l=20n nfin=80 asej=36.72f adej=36.72f psej=680n pdej=680n
Nflop_clkb_p flop_clkb flop_clkn vdd vdd pmos_lvt l=20n nfin=80 asej=36.72f adej=36.72f psej=680n pdej=680n

.tran 0.5p 3.2n

.control
run
* MEASURES
* every measure starts at a sentinel, so one that did not run is caught below
let sentinel = 1e30
let delay_rise = sentinel
let delay_fall = sentinel
let rise = sentinel
let fall = sentinel
let high_time = sentinel
let input_high = sentinel
let supply = sentinel
let load_charge = sentinel
let clock_delay_rise = sentinel
let clock_delay_fall = sentinel
let clock_rise = sentinel
let clock_fall = sentinel
let clock_high_time = sentinel
let clock_supply = sentinel
let clock_charge = sentinel
let start = 4*period
let stop = 6*period
let charge_from = start + 50e-12
let charge_to = start + 250e-12
meas tran delay_rise trig v(in) val=$&half td=$&start rise=1 targ v(out) val=$&half td=$&start rise=1
meas tran delay_fall trig v(in) val=$&half td=$&start fall=1 targ v(out) val=$&half td=$&start fall=1
meas tran rise trig v(out) val=$&low td=$&start rise=1 targ v(out) val=$&high td=$&start rise=1
meas tran fall trig v(out) val=$&high td=$&start fall=1 targ v(out) val=$&low td=$&start fall=1
meas tran high_time trig v(out) val=$&half td=$&start rise=1 targ v(out) val=$&half td=$&start fall=1
meas tran input_high trig v(in) val=$&half td=$&start rise=1 targ v(in) val=$&half td=$&start fall=1
meas tran supply avg i(vdut) from=$&start to=$&stop
meas tran load_charge integ i(vload) from=$&charge_from to=$&charge_to
meas tran clock_delay_rise trig v(in) val=$&half td=$&start rise=1 targ v(clk2g) val=$&half td=$&start rise=1
meas tran clock_delay_fall trig v(in) val=$&half td=$&start fall=1 targ v(clk2g) val=$&half td=$&start fall=1
meas tran clock_rise trig v(clk2g) val=$&low td=$&start rise=1 targ v(clk2g) val=$&high td=$&start rise=1
meas tran clock_fall trig v(clk2g) val=$&high td=$&start fall=1 targ v(clk2g) val=$&low td=$&start fall=1
meas tran clock_high_time trig v(clk2g) val=$&half td=$&start rise=1 targ v(clk2g) val=$&half td=$&start fall=1
meas tran clock_supply avg i(vclock) from=$&start to=$&stop
meas tran clock_charge integ i(vclock_load) from=$&charge_from to=$&charge_to

* CHECKS
let failed = 0
* window measures outside the run return zero without an error
let end_time = time[length(time) - 1]
if stop gt end_time or charge_to gt end_time
  echo "error: measure window ends after the run"
  let failed = failed + 1
end
foreach name delay_rise delay_fall rise fall high_time input_high supply load_charge clock_delay_rise clock_delay_fall clock_rise clock_fall clock_high_time clock_supply clock_charge
  let value = $name
  if value gt 1e29
    echo "error: measure $name did not run"
    let failed = failed + 1
  end
end

* FIGURES
if failed eq 0
  let pb_delay_ps = 1e12*(delay_rise + delay_fall)/2
  let pb_delay_rise_ps = 1e12*delay_rise
  let pb_delay_fall_ps = 1e12*delay_fall
  let pb_rise_ps = 1e12*rise
  let pb_fall_ps = 1e12*fall
  let pb_high_ps = 1e12*high_time
  let pb_duty_err_ps = 1e12*(high_time - intended_high)
  let pb_input_duty_err_ps = 1e12*(input_high - period/2)
  let pb_current_ua = -1e6*supply
  let pb_load_ff = 1e15*load_charge/supply_voltage
  let pb_energy_fj = 1e15*supply_voltage*pb_current_ua*1e-6*period
  let pb_clk_delay_ps = 1e12*(clock_delay_rise + clock_delay_fall)/2
  let pb_clk_skew_ps = pb_clk_delay_ps - pb_delay_ps
  let pb_clk_rise_ps = 1e12*clock_rise
  let pb_clk_fall_ps = 1e12*clock_fall
  let pb_clk_high_ps = 1e12*clock_high_time
  let pb_clk_current_ua = -1e6*clock_supply
  let pb_clk_load_ff = 1e15*clock_charge/supply_voltage
  echo "pb_delay_ps = $&pb_delay_ps"
  echo "pb_delay_rise_ps = $&pb_delay_rise_ps"
  echo "pb_delay_fall_ps = $&pb_delay_fall_ps"
  echo "pb_rise_ps = $&pb_rise_ps"
  echo "pb_fall_ps = $&pb_fall_ps"
  echo "pb_high_ps = $&pb_high_ps"
  echo "pb_duty_err_ps = $&pb_duty_err_ps"
  echo "pb_input_duty_err_ps = $&pb_input_duty_err_ps"
  echo "pb_current_ua = $&pb_current_ua"
  echo "pb_energy_fj = $&pb_energy_fj"
  echo "pb_load_ff = $&pb_load_ff"
  echo "pb_clk_delay_ps = $&pb_clk_delay_ps"
  echo "pb_clk_skew_ps = $&pb_clk_skew_ps"
  echo "pb_clk_rise_ps = $&pb_clk_rise_ps"
  echo "pb_clk_fall_ps = $&pb_clk_fall_ps"
  echo "pb_clk_high_ps = $&pb_clk_high_ps"
  echo "pb_clk_current_ua = $&pb_clk_current_ua"
  echo "pb_clk_load_ff = $&pb_clk_load_ff"
end
.endc
.end
