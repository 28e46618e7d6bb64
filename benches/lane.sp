MITE lane, PRBS7 from the word inputs through the pads and channel to the far-end slicer
.include header.spice
.include cells.spice
.include $ROOT/circuits/mite_tx.sp
.include $ROOT/channel/channel.sp
.include stimulus.inc

* SUPPLY THROUGH BUMP AND PLANE
vsup vsup 0 {vdd}
Lbump vsup vsup_bump 0.1n
Lplane vsup_bump vsup_plane 0.5n
Rplane vsup_plane vdd_die 20m

* REFERENCE CURRENT
vref_supply vref_supply 0 {vdd}
iref vref_supply iref_die 100u

* LANE
xtx w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ rst_n phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 iref_die
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6
+ padp padn clk500 vdd_die 0 mite_tx

* CHANNEL AND FAR END
xchannel padp padn farp farn channel
Cfarp farp 0 150f
Cfarn farn 0 150f
Rfarp farp far_supply 50
Rfarn farn far_supply 50
vfar far_supply 0 0.7

.control
save v(farp) v(farn) v(padp) v(padn) v(vdd_die) i(vsup) i(vfar) i(vref_supply)
run
set wr_singlescale
set wr_vecnames
wrdata lane.dat v(farp) v(farn) v(padp) v(padn) v(vdd_die) i(vsup) i(vfar) i(vref_supply)
rusage all
echo "lane_sim_done = 1"
.endc
.end
