MITE calibration comparator offset by a slow input ramp, swap low and high
.include header.spice
.include cells.spice

* SETTINGS
* Each ramp climbs step_mv a clock cycle through the replica's source impedance and pad, span_mv either side of its centre.
* The centres are offsets from the divider's nominal level, so a ramp can be aimed at a predicted offset.
.param period=2n
.param step_mv=0.25
.param span_mv=20
.param center0_mv=0
.param center1_mv=0
.param lead=6n
.param fixed_step=0
.param from_zero=0
.param rsource=150
.param nominal={0.75*vdd}
.param ramp_time={2*span_mv/step_mv*period}
.param tstop={lead+ramp_time}
.csparam supply={vdd}
.csparam period={period}
.csparam lead={lead}
.csparam tstop={tstop}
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
Nclocksquarep clock_square clock_sine vdd vdd pmos_lvt l=20n nfin=4
Nclocksquaren clock_square clock_sine 0 0 nmos_lvt l=20n nfin=4
Nclockdrivep clk clock_square vdd vdd pmos_lvt l=20n nfin=8
Nclockdriven clk clock_square 0 0 nmos_lvt l=20n nfin=8
Cclock clk 0 2f

* INPUT RAMPS
Vramp0 ramp0 0 pwl(0 {nominal+(center0_mv-span_mv)*1m} {lead} {nominal+(center0_mv-span_mv)*1m} {tstop} {nominal+(center0_mv+span_mv)*1m})
Vramp1 ramp1 0 pwl(0 {nominal+(center1_mv-span_mv)*1m} {lead} {nominal+(center1_mv-span_mv)*1m} {tstop} {nominal+(center1_mv+span_mv)*1m})
Rsource0 ramp0 inp0 {rsource}
Rsource1 ramp1 inp1 {rsource}
Cpad0 inp0 0 150f
Cpad1 inp1 0 150f

* COMPARATORS
* Both copies carry the same mismatch, because it is written into the subcircuit.
Xstraight inp0 inn0 0 clk enable out0 vdd 0 cal_comparator
Xswapped inp1 inn1 swap_high clk enable out1 vdd 0 cal_comparator
Cload0 out0 0 1f
Cload1 out1 0 1f

* OPERATING POINT
* Each output latch is held in the state its ramp begins in while the operating point is found, because the bistable latch stops it at ss_cold.
* The dividers start at their level, so a run from zero needs no settling time. The offset is read against the divider node itself.
.ic v(xstraight.held)=0 v(xstraight.held_b)={vdd} v(xswapped.held)={vdd} v(xswapped.held_b)=0
.ic v(inn0)={nominal} v(inn1)={nominal}
.option rshunt=1e12

.control
* Gear with a tight truncation limit lets the step grow to 20 ps between clock edges. It can still stall at an edge, and fixed_step=1 then runs a 2 ps step.
* Where the operating point fails (some seeds at ff_cold), from_zero=1 starts from the initial conditions instead.
if from_zero = 1
  tran 2p $&tstop 0 2p uic
end
if from_zero = 0
  if fixed_step = 1
    tran 2p $&tstop 0 2p
  else
    option method=gear chgtol=1e-16 trtol=1
    tran 2p $&tstop 0 20p
  end
end

* START STATE
meas tran start0 find v(out0) at=$&lead
meas tran start1 find v(out1) at=$&lead
if start0 > supply/2
  echo "error: straight comparator high before its ramp began"
end
if start1 < supply/2
  echo "error: swapped comparator low before its ramp began"
end

* FLIP POINTS
let half = supply/2
meas tran flip0 when v(out0)=$&half rise=1 from=$&lead
meas tran flip1 when v(out1)=$&half fall=1 from=$&lead

* The deciding edge is the last rising clock edge before the flip. Averaging the input difference over the period centred on it removes the kickback.
meas tran first_edge when v(clk)=$&half rise=1
let edge0 = first_edge+period*floor((flip0-first_edge)/period)
let edge1 = first_edge+period*floor((flip1-first_edge)/period)
let from0 = edge0-period/2
let to0 = edge0+period/2
let from1 = edge1-period/2
let to1 = edge1+period/2
let difference0 = v(inp0)-v(inn0)
let difference1 = v(inp1)-v(inn1)
meas tran input0 avg difference0 from=$&from0 to=$&to0
meas tran input1 avg difference1 from=$&from1 to=$&to1
meas tran reference avg v(inn0) from=$&from0 to=$&to0
let offset_mv = 1000*input0
let offset_swapped_mv = 1000*input1
let delay_ps = 1e12*(flip0-edge0)
let delay_swapped_ps = 1e12*(flip1-edge1)
echo "offset_mv = $&offset_mv"
echo "offset_swapped_mv = $&offset_swapped_mv"
echo "clk_to_out_ps = $&delay_ps"
echo "clk_to_out_swapped_ps = $&delay_swapped_ps"
echo "comparator_ref_v = $&reference"
.endc
.end
