.subckt cal_comparator inp inn swap clk enable out vdd vss cwire=0.15f

* REFERENCE DIVIDER
* inn is the divider's own node, brought out so that the testbench can read it and the replica node can be compared against it.
Rtop vdd inn {10k*rscale}
Rbottom inn divider_foot {30k*rscale}
Ndivider divider_foot enable vss vss nmos_lvt l=20n nfin=160 $ 33 ohm at tt, 0.03% of the ratio
Cw_divider_foot divider_foot vss {cwire*cscale}
* Holds the node against the input pair's kickback. The time constant of 7.5 ns at tt and 10.8 ns at ss needs about 100 ns after enable to settle within 0.1 mV.
Cfilter inn vss {1p*cscale}

* CLOCK GATE
Nclknandp1 clk_b clk vdd vdd pmos_lvt l=20n nfin=4
Nclknandp2 clk_b enable vdd vdd pmos_lvt l=20n nfin=4
Nclknandn1 clk_b clk clk_stack vss nmos_lvt l=20n nfin=4
Nclknandn2 clk_stack enable vss vss nmos_lvt l=20n nfin=4
Cw_clk_b clk_b vss {cwire*cscale}
Cw_clk_stack clk_stack vss {cwire*cscale}
Nclkinvp strobe clk_b vdd vdd pmos_lvt l=20n nfin=16 $ drives the tail and four reset gates within 15 ps
Nclkinvn strobe clk_b vss vss nmos_lvt l=20n nfin=12
Cw_strobe strobe vss {cwire*cscale}

* INPUT SWAP
Nswapinvp swap_b swap vdd vdd pmos_lvt l=20n nfin=2
Nswapinvn swap_b swap vss vss nmos_lvt l=20n nfin=2
Cw_swap_b swap_b vss {cwire*cscale}
Nstraightplusn plus swap_b inp vss nmos_lvt l=20n nfin=8 $ 0.3 ns with the hold capacitor, settled well within the 1 ns reset
Nstraightplusp plus swap inp vdd pmos_lvt l=20n nfin=8
Nstraightminusn minus swap_b inn vss nmos_lvt l=20n nfin=8
Nstraightminusp minus swap inn vdd pmos_lvt l=20n nfin=8
Ncrossplusn plus swap inn vss nmos_lvt l=20n nfin=8
Ncrossplusp plus swap_b inn vdd pmos_lvt l=20n nfin=8
Ncrossminusn minus swap inp vss nmos_lvt l=20n nfin=8
Ncrossminusp minus swap_b inp vdd pmos_lvt l=20n nfin=8
Cw_plus plus vss {cwire*cscale}
Cw_minus minus vss {cwire*cscale}
* Without hold capacitors the strobe edge kicked both gates by over 100 mV. They keep the kick small and equal on both sides, because the source impedances outside differ by a factor of 50.
Choldplus plus vss {200f*cscale}
Choldminus minus vss {200f*cscale}

* STRONGARM LATCH
* Samples on the rising clk edge. out settles within 0.1 ns of that edge at every corner and holds until the next rising edge.
* Each half of both pairs is written as parallel instances, so that the threshold mismatch of each instance averages out.
Ntail tail strobe vss vss nmos_lvt l=20n nfin=48 $ tail never limits the decision
Cw_tail tail vss {cwire*cscale}
* input pair, 32 instances of 2 fins a side for 2.5 mV of the offset sigma
Ninputplus0 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus1 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus2 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus3 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus4 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus5 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus6 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus7 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus8 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus9 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus10 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus11 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus12 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus13 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus14 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus15 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus16 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus17 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus18 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus19 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus20 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus21 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus22 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus23 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus24 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus25 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus26 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus27 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus28 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus29 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus30 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputplus31 drain_plus plus tail vss nmos_lvt l=20n nfin=2
Ninputminus0 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus1 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus2 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus3 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus4 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus5 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus6 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus7 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus8 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus9 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus10 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus11 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus12 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus13 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus14 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus15 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus16 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus17 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus18 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus19 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus20 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus21 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus22 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus23 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus24 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus25 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus26 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus27 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus28 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus29 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus30 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Ninputminus31 drain_minus minus tail vss nmos_lvt l=20n nfin=2
Cw_drain_plus drain_plus vss {cwire*cscale}
Cw_drain_minus drain_minus vss {cwire*cscale}
* cross-coupled NMOS, 12 instances of 2 fins a side
Nlatchnplus0 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2
Nlatchnplus1 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2
Nlatchnplus2 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2
Nlatchnplus3 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2
Nlatchnplus4 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2
Nlatchnplus5 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2
Nlatchnplus6 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2
Nlatchnplus7 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2
Nlatchnplus8 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2
Nlatchnplus9 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2
Nlatchnplus10 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2
Nlatchnplus11 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2
Nlatchnminus0 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2
Nlatchnminus1 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2
Nlatchnminus2 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2
Nlatchnminus3 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2
Nlatchnminus4 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2
Nlatchnminus5 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2
Nlatchnminus6 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2
Nlatchnminus7 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2
Nlatchnminus8 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2
Nlatchnminus9 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2
Nlatchnminus10 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2
Nlatchnminus11 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2
* cross-coupled PMOS, 12 instances of 2 fins a side
Nlatchpplus0 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpplus1 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpplus2 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpplus3 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpplus4 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpplus5 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpplus6 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpplus7 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpplus8 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpplus9 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpplus10 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpplus11 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpminus0 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpminus1 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpminus2 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpminus3 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpminus4 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpminus5 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpminus6 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpminus7 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpminus8 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpminus9 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpminus10 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2
Nlatchpminus11 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2
Cw_decide_plus decide_plus vss {cwire*cscale}
Cw_decide_minus decide_minus vss {cwire*cscale}
* reset while strobe is low
Nresetplus decide_plus strobe vdd vdd pmos_lvt l=20n nfin=8
Nresetminus decide_minus strobe vdd vdd pmos_lvt l=20n nfin=8
Nresetdrainplus drain_plus strobe vdd vdd pmos_lvt l=20n nfin=4
Nresetdrainminus drain_minus strobe vdd vdd pmos_lvt l=20n nfin=4

* OUTPUT LATCH
* NAND gates isolate the decision nodes, because the latch's input capacitance depends on its state and gave several mV of hysteresis.
* Enable low clears the latch, so the block rests in a known state with out low. The set gate's second input is tied high to match the load.
Nsetp1 set decide_plus vdd vdd pmos_lvt l=20n nfin=2
Nsetp2 set vdd vdd vdd pmos_lvt l=20n nfin=2
Nsetn1 set decide_plus set_stack vss nmos_lvt l=20n nfin=2
Nsetn2 set_stack vdd vss vss nmos_lvt l=20n nfin=2
Nresetp1 reset decide_minus vdd vdd pmos_lvt l=20n nfin=2 $ matched to the set gate
Nresetp2 reset enable vdd vdd pmos_lvt l=20n nfin=2
Nresetn1 reset decide_minus reset_stack vss nmos_lvt l=20n nfin=2
Nresetn2 reset_stack enable vss vss nmos_lvt l=20n nfin=2
Cw_set set vss {cwire*cscale}
Cw_reset reset vss {cwire*cscale}
Cw_set_stack set_stack vss {cwire*cscale}
Cw_reset_stack reset_stack vss {cwire*cscale}
* set rises when plus is above minus, so out is high for inp above inn with swap low
Nheldp1 held_stack reset vdd vdd pmos_lvt l=20n nfin=4
Nheldp2 held held_b held_stack vdd pmos_lvt l=20n nfin=4
Nheldn1 held reset vss vss nmos_lvt l=20n nfin=2
Nheldn2 held held_b vss vss nmos_lvt l=20n nfin=2
Nheldbp1 held_b_stack set vdd vdd pmos_lvt l=20n nfin=4
Nheldbp2 held_b held held_b_stack vdd pmos_lvt l=20n nfin=4
Nheldbn1 held_b set vss vss nmos_lvt l=20n nfin=2
Nheldbn2 held_b held vss vss nmos_lvt l=20n nfin=2
Cw_held held vss {cwire*cscale}
Cw_held_b held_b vss {cwire*cscale}
Cw_held_stack held_stack vss {cwire*cscale}
Cw_held_b_stack held_b_stack vss {cwire*cscale}
Noutp out held_b vdd vdd pmos_lvt l=20n nfin=4 $ drives a logic flop input
Noutn out held_b vss vss nmos_lvt l=20n nfin=2
Cw_out out vss {cwire*cscale}
.ends cal_comparator
