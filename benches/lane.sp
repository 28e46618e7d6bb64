MITE lane, PRBS7 from the word inputs through the pads and channel to the far-end slicer
.include header.spice
.include cells.spice
.include $ROOT/circuits/mite_tx.sp
.include $ROOT/channel/channel.sp
.include stimulus.inc

* TIMING
* tstop, the word and code lines and the bias nets' node set come from stimulus.inc. The
* maximum step is chosen by the step check of the lane at every corner.
.param ui=62.5p
.param phase_start=100p
.param reset_release=0.9n
.param max_step=2p
.tran 0.5p {tstop} 0 {max_step}

* PHASES
* 2 GHz through 100 ohm with 20 ps edges, phase k one UI after phase k-1
vphase0 phase0_source 0 pulse(0 {vdd} {phase_start - 10p} 20p 20p 230p 500p)
vphase1 phase1_source 0 pulse(0 {vdd} {phase_start + ui - 10p} 20p 20p 230p 500p)
vphase2 phase2_source 0 pulse(0 {vdd} {phase_start + 2*ui - 10p} 20p 20p 230p 500p)
vphase3 phase3_source 0 pulse(0 {vdd} {phase_start + 3*ui - 10p} 20p 20p 230p 500p)
vphase4 phase4_source 0 pulse(0 {vdd} {phase_start + 4*ui - 10p} 20p 20p 230p 500p)
vphase5 phase5_source 0 pulse(0 {vdd} {phase_start + 5*ui - 10p} 20p 20p 230p 500p)
vphase6 phase6_source 0 pulse(0 {vdd} {phase_start + 6*ui - 10p} 20p 20p 230p 500p)
vphase7 phase7_source 0 pulse(0 {vdd} {phase_start + 7*ui - 10p} 20p 20p 230p 500p)
rphase0 phase0_source phase0 100
rphase1 phase1_source phase1 100
rphase2 phase2_source phase2 100
rphase3 phase3_source phase3 100
rphase4 phase4_source phase4 100
rphase5 phase5_source phase5 100
rphase6 phase6_source phase6 100
rphase7 phase7_source phase7 100

* RESET
* released between phase 0 rising edges, away from the serializer's clock, with 80 ps edges
* because a 30 ps edge stopped the 2 ps step with "timestep too small" at its corner
vrst rst_source 0 pwl(0 0 {reset_release - 40p} 0 {reset_release + 40p} {vdd})
rrst rst_source rst_n 200

* SUPPLY THROUGH BUMP AND PLANE
vsup vsup 0 {vdd}
Lbump vsup vsup_bump 0.1n
Lplane vsup_bump vsup_plane 0.5n
Rplane vsup_plane vdd_die 20m

* REFERENCE CURRENT
vref_supply vref_supply 0 {vdd}
iref vref_supply iref_die 100u

* LANE
* The wire-load report doubles the loads on the mux outputs and predriver nodes.
.param wire_mux=0.15f wire_pre=0.15f
xtx w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ rst_n phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 iref_die
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6
+ drv_en cal_en comp_swap comp_out rref
+ padp padn clk500 vdd_die 0 mite_tx cwire_mux={wire_mux} cwire_pre={wire_pre}

* CONTROL LINES
* The driver is on and calibration is off, as the sequencer leaves them in data.
vdrv_en drv_en_source 0 {vdd}
rdrv_en drv_en_source drv_en 1k
vcal_en cal_en_source 0 0
rcal_en cal_en_source cal_en 1k
vcomp_swap comp_swap_source 0 0
rcomp_swap comp_swap_source comp_swap 1k
Rreference rref 0 600

* CHANNEL AND FAR END
xchannel padp padn farp farn channel
Cfarp farp 0 150f
Cfarn farn 0 150f
Rfarp farp far_supply 50
Rfarn farn far_supply 50
vfar far_supply 0 0.7

* START
* The replica loops take about 200 ns to settle from a cold start, so their outputs and
* pull-down poles are held at the bias bench's operating point below vdd_die (hold_ levels in
* stimulus.inc) through the transient op, and let go between 2 and 4 ps into the run. The op
* sees the sources at time zero, so the holds act there alone. They are 0.01 S because at
* 1 S the op stopped with "timestep too small" at ff_cold.
.param hold_conductance=0.01
vhold hold 0 pwl(0 1 2p 1 4p 0)
bhold_pbias_pre xtx.pbias_pre vdd_die i={hold_conductance}*v(hold)*(v(xtx.pbias_pre)-v(vdd_die)-{hold_pbias_pre})
bhold_pbias_mux xtx.pbias_mux vdd_die i={hold_conductance}*v(hold)*(v(xtx.pbias_mux)-v(vdd_die)-{hold_pbias_mux})
bhold_flippre xtx.xbias.flippre vdd_die i={hold_conductance}*v(hold)*(v(xtx.xbias.flippre)-v(vdd_die)-{hold_flippre})
bhold_flipmux xtx.xbias.flipmux vdd_die i={hold_conductance}*v(hold)*(v(xtx.xbias.flipmux)-v(vdd_die)-{hold_flipmux})

.control
* Newton, gmin and source stepping all fail at ss_cold, so the operating point comes from
* ngspice's transient op alone, with reset held, the phases at rest and the loops held. It
* runs 60 ns because the error amplifiers, with their loops held open, take about 35 ns to
* recover from the cold start at ss_hot and ss_cold, and a 20 ns op let pbias_pre move by
* 2.4 mV after the release at ss_hot. A 1 ns step stops at the first point at tt.
optran 0 0 0 200p 60n 0
save v(farp) v(farn) v(padp) v(padn) v(vdd_die) v(clk500) i(vsup) i(vfar) i(vref_supply)
save v(xtx.pbias_pre) v(xtx.pbias_mux) v(xtx.xbias.flippre) v(xtx.xbias.flipmux)
run
set wr_singlescale
set wr_vecnames
wrdata lane.dat v(farp) v(farn) v(padp) v(padn) v(vdd_die) v(clk500) i(vsup) i(vfar) i(vref_supply) v(xtx.pbias_pre) v(xtx.pbias_mux) v(xtx.xbias.flippre) v(xtx.xbias.flipmux)
rusage all
echo "lane_sim_done = 1"
.endc
.end
