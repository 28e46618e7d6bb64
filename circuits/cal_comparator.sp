.subckt cal_comparator inp inn swap clk enable out vdd vss cwire=0.15f

* REFERENCE DIVIDER
* inn is the divider's own node, brought out so that the testbench can read it and the replica node can be compared against it.
Rtop vdd inn {2.5k*rscale} $ 1.9 kohm at the node, so it settles to 0.2 mV within 25 ns of enable at ss_hot, for 66 uA while calibrating
Rbottom inn divider_foot {7.5k*rscale}
Ndivider0 divider_foot enable vss vss nmos_lvt l=20n nfin=160 asej=73.44f adej=73.44f psej=1.36u pdej=1.36u $ 8 ohm over the four at tt, 0.03% of the ratio
Ndivider1 divider_foot enable vss vss nmos_lvt l=20n nfin=160 asej=73.44f adej=73.44f psej=1.36u pdej=1.36u
Ndivider2 divider_foot enable vss vss nmos_lvt l=20n nfin=160 asej=73.44f adej=73.44f psej=1.36u pdej=1.36u
Ndivider3 divider_foot enable vss vss nmos_lvt l=20n nfin=160 asej=73.44f adej=73.44f psej=1.36u pdej=1.36u
Cw_divider_foot divider_foot vss {cwire*cscale}
* Holds the node against the input pair's kickback. The node rests at vdd while the divider is off,
* and termcal waits for it on every entry.
Cfilter inn vss {1p*cscale}

* CLOCK GATE
Nclknandp1 clk_b clk vdd vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nclknandp2 clk_b enable vdd vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nclknandn1 clk_b clk clk_stack vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nclknandn2 clk_stack enable vss vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Cw_clk_b clk_b vss {cwire*cscale}
Cw_clk_stack clk_stack vss {cwire*cscale}
Nclkinvp strobe clk_b vdd vdd pmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n $ drives the tail and four reset gates within 15 ps
Nclkinvn strobe clk_b vss vss nmos_lvt l=20n nfin=12 asej=5.508f adej=5.508f psej=102n pdej=102n
Cw_strobe strobe vss {cwire*cscale}

* INPUT SWAP
Nswapinvp swap_b swap vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nswapinvn swap_b swap vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Cw_swap_b swap_b vss {cwire*cscale}
Nstraightplusn plus swap_b inp vss nmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n $ 0.3 ns with the hold capacitor, settled well within the 1 ns reset
Nstraightplusp plus swap inp vdd pmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Nstraightminusn minus swap_b inn vss nmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Nstraightminusp minus swap inn vdd pmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Ncrossplusn plus swap inn vss nmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Ncrossplusp plus swap_b inn vdd pmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Ncrossminusn minus swap inp vss nmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Ncrossminusp minus swap_b inp vdd pmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Cw_plus plus vss {cwire*cscale}
Cw_minus minus vss {cwire*cscale}
* Without hold capacitors the strobe edge kicked both gates by over 100 mV. They keep the kick small and equal on both sides, because the source impedances outside differ by a factor of 50.
Choldplus plus vss {200f*cscale}
Choldminus minus vss {200f*cscale}

* STRONGARM LATCH
* Samples on the rising clk edge. out settles within 0.1 ns of that edge at every corner and holds until the next rising edge.
* Each half of both pairs is written as parallel instances, so that the threshold mismatch of each instance averages out.
Ntail tail strobe vss vss nmos_lvt l=20n nfin=48 asej=22.03f adej=22.03f psej=408n pdej=408n $ tail never limits the decision
Cw_tail tail vss {cwire*cscale}
* input pair, 32 instances of 2 fins a side for 2.5 mV of the offset sigma
Ninputplus0 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus1 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus2 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus3 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus4 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus5 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus6 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus7 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus8 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus9 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus10 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus11 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus12 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus13 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus14 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus15 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus16 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus17 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus18 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus19 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus20 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus21 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus22 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus23 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus24 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus25 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus26 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus27 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus28 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus29 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus30 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputplus31 drain_plus plus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus0 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus1 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus2 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus3 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus4 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus5 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus6 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus7 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus8 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus9 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus10 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus11 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus12 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus13 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus14 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus15 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus16 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus17 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus18 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus19 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus20 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus21 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus22 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus23 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus24 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus25 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus26 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus27 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus28 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus29 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus30 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Ninputminus31 drain_minus minus tail vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Cw_drain_plus drain_plus vss {cwire*cscale}
Cw_drain_minus drain_minus vss {cwire*cscale}
* cross-coupled NMOS, 12 instances of 2 fins a side
Nlatchnplus0 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnplus1 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnplus2 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnplus3 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnplus4 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnplus5 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnplus6 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnplus7 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnplus8 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnplus9 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnplus10 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnplus11 decide_plus decide_minus drain_plus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnminus0 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnminus1 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnminus2 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnminus3 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnminus4 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnminus5 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnminus6 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnminus7 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnminus8 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnminus9 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnminus10 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchnminus11 decide_minus decide_plus drain_minus vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
* cross-coupled PMOS, 12 instances of 2 fins a side
Nlatchpplus0 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpplus1 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpplus2 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpplus3 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpplus4 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpplus5 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpplus6 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpplus7 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpplus8 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpplus9 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpplus10 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpplus11 decide_plus decide_minus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpminus0 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpminus1 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpminus2 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpminus3 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpminus4 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpminus5 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpminus6 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpminus7 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpminus8 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpminus9 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpminus10 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nlatchpminus11 decide_minus decide_plus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Cw_decide_plus decide_plus vss {cwire*cscale}
Cw_decide_minus decide_minus vss {cwire*cscale}
* reset while strobe is low
Nresetplus decide_plus strobe vdd vdd pmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Nresetminus decide_minus strobe vdd vdd pmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Nresetdrainplus drain_plus strobe vdd vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nresetdrainminus drain_minus strobe vdd vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n

* OUTPUT LATCH
* NAND gates isolate the decision nodes, because the latch's input capacitance depends on its state and gave several mV of hysteresis.
* Enable low clears the latch, so the block rests in a known state with out low. The set gate's second input is tied high to match the load.
Nsetp1 set decide_plus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nsetp2 set vdd vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nsetn1 set decide_plus set_stack vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nsetn2 set_stack vdd vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nresetp1 reset decide_minus vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ matched to the set gate
Nresetp2 reset enable vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nresetn1 reset decide_minus reset_stack vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nresetn2 reset_stack enable vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Cw_set set vss {cwire*cscale}
Cw_reset reset vss {cwire*cscale}
Cw_set_stack set_stack vss {cwire*cscale}
Cw_reset_stack reset_stack vss {cwire*cscale}
* set rises when plus is above minus, so out is high for inp above inn with swap low
Nheldp1 held_stack reset vdd vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nheldp2 held held_b held_stack vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nheldn1 held reset vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nheldn2 held held_b vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nheldbp1 held_b_stack set vdd vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nheldbp2 held_b held held_b_stack vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nheldbn1 held_b set vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nheldbn2 held_b held vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Cw_held held vss {cwire*cscale}
Cw_held_b held_b vss {cwire*cscale}
Cw_held_stack held_stack vss {cwire*cscale}
Cw_held_b_stack held_b_stack vss {cwire*cscale}
Noutp out held_b vdd vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ drives a logic flop input
Noutn out held_b vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Cw_out out vss {cwire*cscale}
.ends cal_comparator
