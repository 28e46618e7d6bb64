MITE termination calibration loop on transistors, termcal through d_cosim from cal_enable low
.include header.spice
.include cells.spice

* SETTINGS
* The script compiles termcal into cal_loop_logic.vvp in the run folder and sets tstop from the
* sequencer's calibration time-out. The reference resistor is a precise board part, so it takes no rscale.
.param period=2n
.param reset_release=3.6n
.param enable_time=8.6n
.param tstop=300n
.param tmax=50p
.param rlogic=200
.param rreference=600
.param edge=30p
.param clock_to_output=40p
.param half={vdd/2}
.param finished_level={0.9*vdd}
.csparam supply={vdd}
.csparam half={half}
.csparam period={period}
.csparam enable_time={enable_time}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam finished_level={finished_level}

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK
* A sine through 1 kohm, squared by two inverters, gives clk500 a rising edge a quarter period after
* the start and every period after it, with no breakpoints for the integration to stop at.
Vclock clock_source 0 sin({vdd/2} {0.45*vdd} {1/period} 0 0 -90)
Rclock clock_source clock_sine 1k
Nclocksquarep clock_square clock_sine vdd vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nclocksquaren clock_square clock_sine 0 0 nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nclockdrivep clk500 clock_square vdd vdd pmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Nclockdriven clk500 clock_square 0 0 nmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Cclock clk500 0 2f

* RESET AND CAL_ENABLE
* cal_enable rises 80 ps after the fifth rising clk500 edge, as from a flop of the sequencer, two
* cycles after the reset release, with the divider resting at vdd from the operating point.
Vreset reset_source 0 pwl(0 0 {reset_release} 0 {reset_release+edge} {vdd})
Rreset reset_source rst_n {rlogic}
Venable enable_source 0 pwl(0 0 {enable_time} 0 {enable_time+edge} {vdd})
Renable enable_source cal_en {rlogic}

* LOGIC
* The bridges and d_cosim delay by 1 ns by default, which puts every decision a cycle late and the
* code change on the comparator's next sampling edge. The inputs are therefore taken 1 ps after
* their crossing, so that comp_out is sampled before it changes, and the outputs follow the clock
* by about a flop's delay. One threshold at half the supply keeps an input from reading x, which
* Verilog would count as a second rising clock edge.
.model logic_in adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise={edge} t_fall={edge}
.model termcal d_cosim simulation="ivlng" sim_args=["cal_loop_logic.vvp"] delay={clock_to_output}
Ainputs [clk500 rst_n cal_en comp_out] [clk500_d rst_n_d cal_en_d comp_out_d] logic_in
Alogic [clk500_d rst_n_d cal_en_d comp_out_d]
+ [code6_d code5_d code4_d code3_d code2_d code1_d code0_d swap_d finished_d fail_d
+ result6_d result5_d result4_d result3_d result2_d result1_d result0_d] termcal

* LOGIC OUTPUTS
Acontrols [code6_d code5_d code4_d code3_d code2_d code1_d code0_d swap_d]
+ [code6_source code5_source code4_source code3_source code2_source code1_source code0_source swap_source] logic_out
Rcode6 code6_source code6 {rlogic}
Rcode5 code5_source code5 {rlogic}
Rcode4 code4_source code4 {rlogic}
Rcode3 code3_source code3 {rlogic}
Rcode2 code2_source code2 {rlogic}
Rcode1 code1_source code1 {rlogic}
Rcode0 code0_source code0 {rlogic}
Rswap swap_source swap {rlogic}
Astatus [finished_d fail_d result6_d result5_d result4_d result3_d result2_d result1_d result0_d]
+ [finished fail result6 result5 result4 result3 result2 result1 result0] logic_out

* REPLICA, REFERENCE AND COMPARATOR
Xreplica rref code0 code1 code2 code3 code4 code5 code6 cal_en vdd 0 term_replica
Rreference rref 0 {rreference}
Xpad rref 0 pad
Xcomparator rref cal_reference swap clk500 cal_en comp_out vdd 0 cal_comparator
Cflop comp_out 0 1f

.control
* The run stops once finished is high. Gear with tight charge and truncation limits, as in the
* comparator's own bench, because trap, a chgtol of 1e-15 or a 100 ps tmax stopped with 'timestep too
* small' at a clk500 edge at tt. The time goes into the comparator's edges, not the quiet parts. A
* 10 ps tmax moved the reference and replica node by under 2 uV over the first 30 ns (tt, 8d174d5).
stop when v(finished) > $&finished_level
option method=gear chgtol=1e-16 trtol=1 abstol=1e-13
tran 2p $&tstop 0 $&tmax
let end_time = time[length(time)-1]
let end_finished = v(finished)[length(time)-1]

* RUN CHECKS
if end_finished < finished_level
  if end_time < tstop*0.999999
    echo "error: the transient stopped at $&end_time s of $&tstop s"
  else
    echo "error: termcal did not finish within $&tstop s"
  end
  quit 1
end

* READINGS
let last = length(time)-1
let found = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  if v(result$bit)[last] > half
    let found = found+weight
  end
  let weight = 2*weight
end
let fail_flag = v(fail)[last] gt half
meas tran finish_time when v(finished)=$&half rise=1
meas tran first_decision when v(code5)=$&half rise=1
meas tran reference_first find v(cal_reference) at=$&first_decision
let reference_final = v(cal_reference)[last]
let finish_cycles = (finish_time-enable_time)/period
let first_decision_ns = 1e9*(first_decision-enable_time)
echo "cal_loop_code = $&found"
echo "cal_loop_fail = $&fail_flag"
echo "cal_loop_cycles = $&finish_cycles"
echo "cal_loop_first_decision_ns = $&first_decision_ns"
echo "cal_loop_ref_first_v = $&reference_first"
echo "cal_loop_ref_final_v = $&reference_final"
.endc
.end
