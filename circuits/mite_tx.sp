.subckt mite_tx w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 rst_n phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 iref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 drv_en cal_en comp_swap comp_out rref padp padn clk500 vdd vss
+ cwire=0.15f cwire_mux=0.15f cwire_pre=0.15f

* PHASE BUFFERS
xpb0 phase0 ph0 vdd vss phase_buffer cwire={cwire}
xpb1 phase1 ph1 vdd vss phase_buffer cwire={cwire}
xpb2 phase2 ph2 vdd vss phase_buffer cwire={cwire}
xpb3 phase3 ph3 vdd vss phase_buffer cwire={cwire}
xpb4 phase4 ph4 vdd vss phase_buffer cwire={cwire}
xpb5 phase5 ph5 vdd vss phase_buffer cwire={cwire}
xpb6 phase6 ph6 vdd vss phase_buffer cwire={cwire}
xpb7 phase7 ph7 vdd vss phase_buffer cwire={cwire}
* own copy of phase 0 for the serializer, so its flops do not load the mux phase
xpbclk phase0 clk2g vdd vss phase_buffer cwire={cwire}

* SERIALIZER
xser clk2g rst_n w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 d0 d1 d2 d3 d4 d5 d6 d7 clk500 vdd vss serializer

* RETIMERS
* bit k is sampled on ph k+4, four UI ahead of its main window
xrt0 d0 ph4 q0 qb0 vdd vss retimer cwire={cwire}
xrt1 d1 ph5 q1 qb1 vdd vss retimer cwire={cwire}
xrt2 d2 ph6 q2 qb2 vdd vss retimer cwire={cwire}
xrt3 d3 ph7 q3 qb3 vdd vss retimer cwire={cwire}
xrt4 d4 ph0 q4 qb4 vdd vss retimer cwire={cwire}
xrt5 d5 ph1 q5 qb5 vdd vss retimer cwire={cwire}
xrt6 d6 ph2 q6 qb6 vdd vss retimer cwire={cwire}
xrt7 d7 ph3 q7 qb7 vdd vss retimer cwire={cwire}

* MULTIPLEXERS
xmuxm q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 muxm_p muxm_n nbias_mux pbias_mux vdd vss mux8 cwire={cwire_mux}
* post mux sees the phases one UI later
xmuxp q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph0 muxp_p muxp_n nbias_mux pbias_mux vdd vss mux8 cwire={cwire_mux}

* PREDRIVERS
xprem muxm_p muxm_n mainp mainn nbias_pre pbias_pre vdd vss predriver cwire={cwire_pre}
* post inputs crossed for the inverted post-cursor
xprep muxp_n muxp_p postp postn nbias_pre pbias_pre vdd vss predriver cwire={cwire_pre}

* DRIVER
xdrv mainp mainn postp postn padp padn code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 drv_en nbias_drv vdd vss driver cwire={cwire}

* TERMINATION AND PADS
xtermp padp tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 vdd termination cwire={cwire}
xtermn padn tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 vdd termination cwire={cwire}
xpadp padp vss pad cwire={cwire}
xpadn padn vss pad cwire={cwire}

* CALIBRATION
* The replica node leaves the die for the 600 ohm reference; the comparator samples on clk500.
xreplica rref tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 cal_en vdd vss term_replica cwire={cwire}
xcomparator rref cal_reference comp_swap clk500 cal_en comp_out vdd vss cal_comparator cwire={cwire}

* BIAS AND SUPPLY
xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd vss bias cwire={cwire}
xdecap vdd vss decap
.ends mite_tx
