MITE calibration reference divider settling from enable, with the replica and comparator it serves
.include header.spice
.include cells.spice

* SETTINGS
* tcode is the replica code near the calibration point, so the comparator decides on a node close to the reference.
* The samples are taken just before each rising clk edge, where the comparator decides.
.param period=2n
.param tcode=64
.param rreference=600
.param enable_time=0.6n
.param samples=40
.param tstop={enable_time+samples*period+0.5n}
.param tmax=50p
.param fixed_step=0
.csparam supply={vdd}
.csparam period={period}
.csparam enable_time={enable_time}
.csparam samples={samples}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam fixed_step={fixed_step}

* SUPPLY
Vdd vdd 0 {vdd}

* ENABLE
* Rises just after the first clk edge, as cal_enable leaves its flop, through the flop's output resistance.
Venable enable_source 0 pwl(0 0 {enable_time} 0 {enable_time+30p} {vdd})
Renable enable_source enable 200
Cenable enable 0 2f
Vswap swap 0 0

* CLOCK
* A sine through 1 kohm, squared by two inverters, gives a rising clk edge a quarter period after the start and every period after it.
Vclock clock_source 0 sin({vdd/2} {0.45*vdd} {1/period} 0 0 -90)
Rclock clock_source clock_sine 1k
Nclocksquarep clock_square clock_sine vdd vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nclocksquaren clock_square clock_sine 0 0 nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nclockdrivep clk clock_square vdd vdd pmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Nclockdriven clk clock_square 0 0 nmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Cclock clk 0 2f

* CODE BITS
Bcode0 code0 0 v={vdd}*(floor({tcode})-2*floor({tcode}/2))
Bcode1 code1 0 v={vdd}*(floor({tcode}/2)-2*floor({tcode}/4))
Bcode2 code2 0 v={vdd}*(floor({tcode}/4)-2*floor({tcode}/8))
Bcode3 code3 0 v={vdd}*(floor({tcode}/8)-2*floor({tcode}/16))
Bcode4 code4 0 v={vdd}*(floor({tcode}/16)-2*floor({tcode}/32))
Bcode5 code5 0 v={vdd}*(floor({tcode}/32)-2*floor({tcode}/64))
Bcode6 code6 0 v={vdd}*(floor({tcode}/64)-2*floor({tcode}/128))

* REPLICA, REFERENCE AND COMPARATOR
Xreplica node code0 code1 code2 code3 code4 code5 code6 enable vdd 0 term_replica
Rreference node 0 {rreference}
Cpad node 0 150f
Xcomparator node divider swap clk enable out vdd 0 cal_comparator
Cload out 0 1f

* OPERATING POINT
* Enable low clears the output latch and leaves the divider at vdd, so the operating point is unique.
.nodeset v(xcomparator.held)=0 v(xcomparator.held_b)={vdd} v(xcomparator.reset)=0 v(xcomparator.set)=0

.control
* Gear with a tight truncation limit lets the step grow between clock edges, as in the comparator bench.
* A 100 ps limit stopped it with "timestep too small" at tt and ss_hot on the circuits of 7bdc422, and 50 ps ran through at tt, ss_hot and ff_cold.
* Where it stalls, fixed_step=1 runs a fixed 2 ps step.
if fixed_step = 1
  tran 2p $&tstop 0 2p
else
  option method=gear chgtol=1e-16 trtol=1 abstol=1e-13
  tran 2p $&tstop 0 $&tmax
end
let end_time = time[length(time)-1]
if end_time < tstop*0.999999
  echo "error: the transient stopped at $&end_time s"
end

* ENABLE EDGE
let half = supply/2
meas tran enable_cross when v(enable)=$&half rise=1
meas tran first_edge when v(clk)=$&half rise=1
meas tran rest_v find v(divider) at=$&enable_time
let enable_ns = 1e9*enable_cross
echo "divider_enable_ns = $&enable_ns"
echo "divider_rest_v = $&rest_v"

* SAMPLES BEFORE EACH DECISION
let k = 0
while k < samples
  let edge = first_edge+(k+1)*period
  let before = edge-20p
  meas tran sample find v(divider) at=$&before
  meas tran replica_sample find v(node) at=$&before
  let before_ns = 1e9*before
  echo "divider_t_ns_k$&k = $&before_ns"
  echo "divider_v_k$&k = $&sample"
  echo "divider_node_v_k$&k = $&replica_sample"
  let k = k+1
end
echo "divider_samples = $&samples"
let tstop_ns = 1e9*tstop
let run_ns = 1e9*end_time
echo "divider_tstop_ns = $&tstop_ns"
echo "divider_run_ns = $&run_ns"
.endc
.end
