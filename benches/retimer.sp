retimer: data from a source impedance, clock from a phase buffer, output into two multiplexers
.include header.spice
.include cells.spice

.param period=500p tedge=25p tphase=20p rsource=100 rdata=2k ui=62.5p
.param setup=100p hold=100p
* Data moves this far inside the stated window, so the phase buffer's delay spread over corners
* (21 to 36 ps) cannot loosen the test.
.param margin=10p
* first retimer clock edge: phase source crossing plus the middle of the phase buffer's rising delay over corners
.param buffer_delay=29p
.param first={100p+tphase/2+buffer_delay}
.csparam period={period}
.csparam first={first}
.csparam setup={setup}
.csparam hold={hold}
.csparam margin={margin}
.csparam supply_voltage={vdd}
.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
Iref vdd iref 100u
Xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd 0 bias

* CLOCK
* Retimer 0 is clocked by ph4 of the lane (clk), which also drives the main mux (pin ph4) and the
* post mux (pin ph3). The other seven phases come straight from the bench, delayed as through a buffer.
Vphase source 0 pulse(0 {vdd} 100p {tphase} {tphase} {period/2-tphase} {period})
Rsource source phase {rsource}
Xbuffer phase clk vdd 0 phase_buffer
Vph5 srcph5 0 pulse(0 {vdd} {100p+1*ui+buffer_delay} {tphase} {tphase} {period/2-tphase} {period})
Vph6 srcph6 0 pulse(0 {vdd} {100p+2*ui+buffer_delay} {tphase} {tphase} {period/2-tphase} {period})
Vph7 srcph7 0 pulse(0 {vdd} {100p+3*ui+buffer_delay} {tphase} {tphase} {period/2-tphase} {period})
Vph0 srcph0 0 pulse(0 {vdd} {100p+4*ui+buffer_delay} {tphase} {tphase} {period/2-tphase} {period})
Vph1 srcph1 0 pulse(0 {vdd} {100p+5*ui+buffer_delay} {tphase} {tphase} {period/2-tphase} {period})
Vph2 srcph2 0 pulse(0 {vdd} {100p+6*ui+buffer_delay} {tphase} {tphase} {period/2-tphase} {period})
Vph3 srcph3 0 pulse(0 {vdd} {100p+7*ui+buffer_delay} {tphase} {tphase} {period/2-tphase} {period})
Rph5 srcph5 ph5 {rsource}
Rph6 srcph6 ph6 {rsource}
Rph7 srcph7 ph7 {rsource}
Rph0 srcph0 ph0 {rsource}
Rph1 srcph1 ph1 {rsource}
Rph2 srcph2 ph2 {rsource}
Rph3 srcph3 ph3 {rsource}

* DATA
* Bits 1010 test setup alone (edges 1 to 4), 1010 hold alone (5 to 8), and 1100 both at once (9 to 12).
* Outside each window the data holds the complement of the bit, so a late or early sample is caught.
Vdata dsource 0 pwl(
+ 0 0 {first+1*period-setup+margin-tedge/2} 0 {first+1*period-setup+margin+tedge/2} {vdd}
+ {first+2*period-setup+margin-tedge/2} {vdd} {first+2*period-setup+margin+tedge/2} 0 {first+3*period-setup+margin-tedge/2} 0
+ {first+3*period-setup+margin+tedge/2} {vdd} {first+4*period-setup+margin-tedge/2} {vdd} {first+4*period-setup+margin+tedge/2} 0
+ {first+4*period+hold-margin-tedge/2} 0 {first+4*period+hold-margin+tedge/2} {vdd} {first+5*period+hold-margin-tedge/2} {vdd}
+ {first+5*period+hold-margin+tedge/2} 0 {first+6*period+hold-margin-tedge/2} 0 {first+6*period+hold-margin+tedge/2} {vdd}
+ {first+7*period+hold-margin-tedge/2} {vdd} {first+7*period+hold-margin+tedge/2} 0 {first+8*period+hold-margin-tedge/2} 0
+ {first+8*period+hold-margin+tedge/2} {vdd} {first+8*period+period/2-tedge/2} {vdd} {first+8*period+period/2+tedge/2} 0
+ {first+9*period-setup+margin-tedge/2} 0 {first+9*period-setup+margin+tedge/2} {vdd} {first+9*period+hold-margin-tedge/2} {vdd}
+ {first+9*period+hold-margin+tedge/2} 0 {first+10*period-setup+margin-tedge/2} 0 {first+10*period-setup+margin+tedge/2} {vdd}
+ {first+10*period+hold-margin-tedge/2} {vdd} {first+10*period+hold-margin+tedge/2} 0 {first+10*period+period/2-tedge/2} 0
+ {first+10*period+period/2+tedge/2} {vdd} {first+11*period-setup+margin-tedge/2} {vdd} {first+11*period-setup+margin+tedge/2} 0
+ {first+11*period+hold-margin-tedge/2} 0 {first+11*period+hold-margin+tedge/2} {vdd} {first+12*period-setup+margin-tedge/2} {vdd}
+ {first+12*period-setup+margin+tedge/2} 0 {first+12*period+hold-margin-tedge/2} 0 {first+12*period+hold-margin+tedge/2} {vdd})
* serializer flop output
Rdata dsource d {rdata}

* DEVICE UNDER TEST
* ammeter for the clock charge
Vclock clk clock_pin 0
Xretimer d clock_pin q qb vdut 0 retimer
* The slave latch is bistable with its clock low at the start, which can stall the operating point.
.nodeset v(xretimer.sn)=0

* LOAD
* Retimer 0 feeds branch 0 of both multiplexers, whose other branches hold fixed data.
Xmain q 0 vdd 0 vdd 0 vdd 0 qb vdd 0 vdd 0 vdd 0 vdd ph0 ph1 ph2 ph3 clk ph5 ph6 ph7
+ main_p main_n nbias_mux pbias_mux vdd 0 mux8
Xpost q 0 vdd 0 vdd 0 vdd 0 qb vdd 0 vdd 0 vdd 0 vdd ph1 ph2 ph3 clk ph5 ph6 ph7 ph0
+ post_p post_n nbias_mux pbias_mux vdd 0 mux8

.tran 0.5p {first+13*period+50p}

.control
run
* every measure starts at a sentinel, so one that did not run is caught
let sentinel = 1e30
let failed = 0
* window measures outside the run return zero without an error
let end_time = time[length(time) - 1]

* SAMPLED BITS
* each output must hold its rail within a fifth of vdd from 80 ps after its edge to 5 ps after the next
compose expected values 1 0 1 0 1 0 1 0 1 1 0 0
let setup_errors = 0
let hold_errors = 0
let window_errors = 0
let disturb = 0
let k = 1
while k le 12
  let from_time = first + k*period + 80e-12
  let to_time = first + (k + 1)*period + 5e-12
  let q_min = sentinel
  let q_max = sentinel
  let qb_min = sentinel
  let qb_max = sentinel
  if to_time gt end_time
    echo "error: window after edge $&k ends after the run"
    let failed = failed + 1
  end
  meas tran q_min min v(q) from=$&from_time to=$&to_time
  meas tran q_max max v(q) from=$&from_time to=$&to_time
  meas tran qb_min min v(qb) from=$&from_time to=$&to_time
  meas tran qb_max max v(qb) from=$&from_time to=$&to_time
  if q_min gt 1e29 or q_max gt 1e29 or qb_min gt 1e29 or qb_max gt 1e29
    echo "error: output levels after edge $&k did not run"
    let failed = failed + 1
  end
  let bit = expected[k-1]
  if bit eq 1
    let deviation = supply_voltage - q_min
    if qb_max gt deviation
      let deviation = qb_max
    end
  else
    let deviation = q_max
    if supply_voltage - qb_min gt deviation
      let deviation = supply_voltage - qb_min
    end
  end
  if deviation gt disturb
    let disturb = deviation
  end
  let wrong = deviation gt 0.2*supply_voltage
  if k le 4
    let setup_errors = setup_errors + wrong
  else
    if k le 8
      let hold_errors = hold_errors + wrong
    else
      let window_errors = window_errors + wrong
    end
  end
  let k = k + 1
end

* TIMING ON EDGES 3, 4, 7 AND 8
let tcq = 0
let edge = 0
let cross_low = supply_voltage
let cross_high = 0
let skew = 0
foreach k 3 4 7 8
  let start = first + $k*period - 60e-12
  let q_delay = sentinel
  let qb_delay = sentinel
  let q_edge = sentinel
  let qb_edge = sentinel
  let cross = sentinel
  let index = $k - 1
  let bit = expected[index]
  if bit eq 1
    meas tran q_delay trig v(clk) val=$&half td=$&start rise=1 targ v(q) val=$&half td=$&start rise=1
    meas tran qb_delay trig v(clk) val=$&half td=$&start rise=1 targ v(qb) val=$&half td=$&start fall=1
    meas tran q_edge trig v(q) val=$&low td=$&start rise=1 targ v(q) val=$&high td=$&start rise=1
    meas tran qb_edge trig v(qb) val=$&high td=$&start fall=1 targ v(qb) val=$&low td=$&start fall=1
  else
    meas tran q_delay trig v(clk) val=$&half td=$&start rise=1 targ v(q) val=$&half td=$&start fall=1
    meas tran qb_delay trig v(clk) val=$&half td=$&start rise=1 targ v(qb) val=$&half td=$&start rise=1
    meas tran q_edge trig v(q) val=$&high td=$&start fall=1 targ v(q) val=$&low td=$&start fall=1
    meas tran qb_edge trig v(qb) val=$&low td=$&start rise=1 targ v(qb) val=$&high td=$&start rise=1
  end
  meas tran cross find v(q) when v(q)=v(qb) td=$&start cross=1
  if q_delay gt 1e29 or qb_delay gt 1e29 or q_edge gt 1e29 or qb_edge gt 1e29 or cross gt 1e29
    echo "error: timing measure at edge $k did not run"
    let failed = failed + 1
  else
    foreach value q_delay qb_delay
      if $value gt tcq
        let tcq = $value
      end
    end
    foreach value q_edge qb_edge
      if $value gt edge
        let edge = $value
      end
    end
    if cross lt cross_low
      let cross_low = cross
    end
    if cross gt cross_high
      let cross_high = cross
    end
    if abs(q_delay - qb_delay) gt skew
      let skew = abs(q_delay - qb_delay)
    end
  end
end

* SETUP AND HOLD SEEN AT THE PINS
let setup_seen = 1
let hold_seen = 1
foreach k 3 4
  let start = first + $k*period - 60e-12
  let data_start = first + $k*period - setup - 20e-12
  let seen = sentinel
  meas tran seen trig v(d) val=$&half td=$&data_start cross=1 targ v(clk) val=$&half td=$&start rise=1
  if seen gt 1e29
    echo "error: setup measure at edge $k did not run"
    let failed = failed + 1
  else
    if seen lt setup_seen
      let setup_seen = seen
    end
  end
end
foreach k 7 8
  let start = first + $k*period - 60e-12
  let data_start = first + $k*period + hold - 40e-12
  let seen = sentinel
  meas tran seen trig v(clk) val=$&half td=$&start rise=1 targ v(d) val=$&half td=$&data_start cross=1
  if seen gt 1e29
    echo "error: hold measure at edge $k did not run"
    let failed = failed + 1
  else
    if seen lt hold_seen
      let hold_seen = seen
    end
  end
end

* SUPPLY OVER FOUR TOGGLING CYCLES
let from_time = first + period - 60e-12
let to_time = from_time + 4*period
let supply = sentinel
if to_time gt end_time
  echo "error: supply window ends after the run"
  let failed = failed + 1
end
meas tran supply avg i(vdut) from=$&from_time to=$&to_time
if supply gt 1e29
  echo "error: supply measure did not run"
  let failed = failed + 1
end

* CLOCK PIN CHARGE ON ONE RISING EDGE
let from_time = first + 3*period - 40e-12
let to_time = first + 3*period + 60e-12
let clock_charge = sentinel
if to_time gt end_time
  echo "error: clock charge window ends after the run"
  let failed = failed + 1
end
meas tran clock_charge integ i(vclock) from=$&from_time to=$&to_time
if clock_charge gt 1e29
  echo "error: clock charge measure did not run"
  let failed = failed + 1
end

* FIGURES
if failed eq 0
  let rt_tcq_ps = 1e12*tcq
  let rt_edge_ps = 1e12*edge
  let rt_skew_ps = 1e12*skew
  let rt_cross_low_v = cross_low
  let rt_cross_high_v = cross_high
  let rt_cross_v = cross_low
  if supply_voltage - cross_high lt cross_low
    let rt_cross_v = cross_high
  end
  let rt_setup_ps = 1e12*setup_seen
  let rt_hold_ps = 1e12*hold_seen
  let rt_disturb_mv = 1e3*disturb
  let rt_setup_ok = setup_errors eq 0 and setup_seen le setup
  let rt_hold_ok = hold_errors eq 0 and hold_seen le hold
  let rt_window_ok = window_errors eq 0
  let rt_current_ua = -1e6*supply
  let rt_clock_load_ff = 1e15*clock_charge/supply_voltage
  echo "rt_tcq_ps = $&rt_tcq_ps"
  echo "rt_edge_ps = $&rt_edge_ps"
  echo "rt_skew_ps = $&rt_skew_ps"
  echo "rt_cross_v = $&rt_cross_v"
  echo "rt_cross_low_v = $&rt_cross_low_v"
  echo "rt_cross_high_v = $&rt_cross_high_v"
  echo "rt_setup_ps = $&rt_setup_ps"
  echo "rt_hold_ps = $&rt_hold_ps"
  echo "rt_disturb_mv = $&rt_disturb_mv"
  echo "rt_setup_errors = $&setup_errors"
  echo "rt_hold_errors = $&hold_errors"
  echo "rt_window_errors = $&window_errors"
  echo "rt_setup_ok = $&rt_setup_ok"
  echo "rt_hold_ok = $&rt_hold_ok"
  echo "rt_window_ok = $&rt_window_ok"
  echo "rt_current_ua = $&rt_current_ua"
  echo "rt_clock_load_ff = $&rt_clock_load_ff"
end
.endc
.end
