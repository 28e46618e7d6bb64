MITE calibration comparator offset by a successive-approximation search, swap low and high
.include header.spice
.include cells.spice

* SETTINGS
* Each input starts at its centre and moves after every decision by a step that shrinks by ratio
* each cycle, so the search reaches about span_mv either side. A ratio above one half lets a later
* step undo an early wrong decision, such as the first one, which has no kickback history.
* The centres are input differences, so a search can be aimed at a predicted offset.
.param period=2n
.param span_mv=3
.param ratio=0.6
.param steps=6
.param center0_mv=0
.param center1_mv=0
.param lead_cycles=0
.param tmax=50p
.param fixed_step=0
.param from_zero=0
.param rsource=150
.param nominal={0.75*vdd}
.param first_step_mv={span_mv*(1-ratio)}
.param first_edge_time={period/4+lead_cycles*period}
.param search_end={first_edge_time+steps*period}
.param tstop={first_edge_time+(steps-0.5)*period+0.2n}
.csparam supply={vdd}
.csparam period={period}
.csparam steps={steps}
.csparam lead_cycles={lead_cycles}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam fixed_step={fixed_step}
.csparam from_zero={from_zero}

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Venable enable 0 {vdd}
Vswap swap_high 0 {vdd}

* CLOCK
* A sine through 1 kohm, squared by two inverters, gives a rising clk edge a quarter period after the start and every period after it.
* A pulse source stalls the integration at its corners, and a source that rests at exactly 0 V on a gate can stop the operating point at ss_cold.
Vclock clock_source 0 sin({vdd/2} {0.45*vdd} {1/period} 0 0 -90)
Rclock clock_source clock_sine 1k
Nclocksquarep clock_square clock_sine vdd vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nclocksquaren clock_square clock_sine 0 0 nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nclockdrivep clk clock_square vdd vdd pmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Nclockdriven clk clock_square 0 0 nmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Cclock clk 0 2f

* SEARCH
* Each step is taken while clk is high and the output holds the decision of that rising edge,
* shaped by the clock sine so that it sets no breakpoint, and the inputs then settle through the
* whole reset phase. The level nodes hold the search in mV. The straight comparator steps down on
* a high output and the swapped one steps up.
* Braces in a B-source are pasted in without parentheses, so each one is wrapped.
Bwindow window 0 v=pow(max(0, (v(clock_source)-({vdd/2}))/({0.45*vdd})), 2)
Bstep0 0 level0 i=({1p/(period/4)})*v(window)*({first_step_mv})*pow({ratio}, floor((time-({first_edge_time}))/({period})))
+ *(time > ({first_edge_time}))*(time < ({search_end}))*(1-2*v(out0)/({vdd}))
Bstep1 0 level1 i=({1p/(period/4)})*v(window)*({first_step_mv})*pow({ratio}, floor((time-({first_edge_time}))/({period})))
+ *(time > ({first_edge_time}))*(time < ({search_end}))*(2*v(out1)/({vdd})-1)
Clevel0 level0 0 1p
Clevel1 level1 0 1p

* DIVIDER TRACK AND HOLD
* The divider node drifts by up to 0.9 mV in the first 12 ns (ff_cold) as the kickback charges it,
* which a search from fixed levels cannot follow. Each source therefore tracks its divider node
* while clk is low and holds it while clk is high, so the input difference at every edge is the
* search's own and the kickback stays off the source. The hold nodes take no initial condition,
* which stopped the operating point at ff_cold, and a run from zero tracks them in during its lead.
Btrack0 0 held0 i=({1p/0.1n})*pow(max(0, (({vdd/2})-v(clock_source))/({0.45*vdd})), 2)*(v(inn0)-v(held0))
Btrack1 0 held1 i=({1p/0.1n})*pow(max(0, (({vdd/2})-v(clock_source))/({0.45*vdd})), 2)*(v(inn1)-v(held1))
Cheld0 held0 0 1p
Cheld1 held1 0 1p

* INPUTS
Bsource0 source0 0 v=v(held0)+(({center0_mv})+v(level0))*1m
Bsource1 source1 0 v=v(held1)+(({center1_mv})+v(level1))*1m
Rsource0 source0 inp0 {rsource}
Rsource1 source1 inp1 {rsource}
Cpad0 inp0 0 150f
Cpad1 inp1 0 150f

* COMPARATORS
* Both copies carry the same mismatch, because it is written into the subcircuit.
Xstraight inp0 inn0 0 clk enable out0 vdd 0 cal_comparator
Xswapped inp1 inn1 swap_high clk enable out1 vdd 0 cal_comparator
Cload0 out0 0 1f
Cload1 out1 0 1f

* OPERATING POINT
* Each output latch is held in its low-input state while the operating point is found, because the bistable latch stops it at ss_cold.
* The dividers start at their level, so a run from zero needs no settling time. The offset is read against the divider node itself.
.ic v(xstraight.held)=0 v(xstraight.held_b)={vdd} v(xswapped.held)={vdd} v(xswapped.held_b)=0
.ic v(inn0)={nominal} v(inn1)={nominal} v(level0)=0 v(level1)=0
.option rshunt=1e12

.control
* Gear with a tight truncation limit lets the step grow to tmax between clock edges. It stalled at an edge on the
* nominal device at ss_hot until abstol was tightened, and where it still stalls fixed_step=1 runs a 2 ps step.
* Where the operating point fails (some seeds at ff_cold), from_zero=1 starts from the initial conditions instead,
* and lead_cycles gives the hold capacitors and the divider time to recover before the search. Even so, a
* run from zero read 0.5 mV away from the operating-point run on seed 1 at ss_hot, so it is a last resort.
if from_zero = 1
  tran 2p $&tstop 0 2p uic
end
if from_zero = 0
  if fixed_step = 1
    tran 2p $&tstop 0 2p
  else
    option method=gear chgtol=1e-16 trtol=1 abstol=1e-13
    tran 2p $&tstop 0 $&tmax
  end
end
let end_time = time[length(time)-1]
if end_time < tstop*0.999999
  echo "error: the transient stopped at $&end_time s"
end

* READINGS
* A decision is read as the input difference averaged over the period centred on its edge, which
* removes the kickback, with the search's own steps taken out. Every decision keeps its own
* reading, because the divider node drifts during the search.
let half = supply/2
meas tran first_edge when v(clk)=$&half rise=1
let residual0 = v(inp0)-v(inn0)-v(level0)*1m
let residual1 = v(inp1)-v(inn1)-v(level1)*1m
let below0 = -1e3
let above0 = 1e3
let below1 = -1e3
let above1 = 1e3
let delay0 = 0
let delay1 = 0
let k = 0
while k < steps
  let edge = first_edge+(lead_cycles+k)*period
  let from = edge-period/2
  let to = edge+period/2
  let before = edge-0.1n
  let after = edge+period/4
  meas tran level_at0 find v(level0) at=$&edge
  meas tran level_at1 find v(level1) at=$&edge
  meas tran step0 avg residual0 from=$&from to=$&to
  meas tran step1 avg residual1 from=$&from to=$&to
  meas tran was0 find v(out0) at=$&before
  meas tran was1 find v(out1) at=$&before
  meas tran now0 find v(out0) at=$&after
  meas tran now1 find v(out1) at=$&after
  let reading0 = level_at0+1000*step0
  let reading1 = level_at1+1000*step1

* BRACKETS
* The first decision only aims the search. The straight comparator is high above its threshold, the swapped one below it.
  if k > 0
    if now0 > half
      if reading0 < above0
        let above0 = reading0
      end
    else
      if reading0 > below0
        let below0 = reading0
      end
    end
    if now1 > half
      if reading1 > below1
        let below1 = reading1
      end
    else
      if reading1 < above1
        let above1 = reading1
      end
    end
  end

* CLOCK TO OUTPUT
* The slowest output change of the search
  if (was0 > half) ne (now0 > half)
    meas tran change0 when v(out0)=$&half cross=1 from=$&edge to=$&after
    if change0-edge > delay0
      let delay0 = change0-edge
    end
  end
  if (was1 > half) ne (now1 > half)
    meas tran change1 when v(out1)=$&half cross=1 from=$&edge to=$&after
    if change1-edge > delay1
      let delay1 = change1-edge
    end
  end
  let k = k+1
end

* RANGE
* A search whose decisions all went one way has its threshold at or beyond its reach.
if (above0 > 999) or (below0 < -999)
  echo "error: straight comparator threshold outside the search range"
end
if (above1 > 999) or (below1 < -999)
  echo "error: swapped comparator threshold outside the search range"
end

* OFFSETS
* Each offset is the middle of its closest pair of readings either side of the threshold.
meas tran reference avg v(inn0) from=$&from to=$&to
let offset_mv = (above0+below0)/2
let offset_swapped_mv = (above1+below1)/2
let bracket_mv = above0-below0
let bracket_swapped_mv = above1-below1
let delay_ps = 1e12*delay0
let delay_swapped_ps = 1e12*delay1
echo "offset_mv = $&offset_mv"
echo "offset_swapped_mv = $&offset_swapped_mv"
echo "offset_bracket_mv = $&bracket_mv"
echo "offset_bracket_swapped_mv = $&bracket_swapped_mv"
echo "clk_to_out_ps = $&delay_ps"
echo "clk_to_out_swapped_ps = $&delay_swapped_ps"
echo "comparator_ref_v = $&reference"
.endc
.end
