.subckt term_replica node code0 code1 code2 code3 code4 code5 code6 enable vdd vss cwire=0.15f

* ENABLE
* The series switch cuts the whole replica, so it needs enable inverted and a vss port that the termination leg lacks.
Nenableinvp enable_b enable vdd vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ drives the switch gate in a few ns, speed unimportant
Nenableinvn enable_b enable vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ matched to the PMOS strength
Cw_enable_b enable_b vss {cwire*cscale}
Nenable top enable_b vdd vdd pmos_lvt l=20n nfin=4800 asej=2203f adej=2203f psej=40.8u pdej=40.8u $ 1.5 ohm at tt, 0.75% of the 200 ohm replica, 1.2% at ss_hot
Cw_top top vss {cwire*cscale}

* BASE LEG
* Four times every resistor of the termination leg and a quarter of its switch fins, so the replica carries a quarter of the leg's current at the same drop.
* The base alone is 1.25% below four times 83.33 ohm, which returns the enable switch's 1.5 ohm in series at the calibration point.
Rbase node top {329.2*rscale}

* TRIM LEGS
* Code bit k at vdd turns trim leg k off, as in the termination leg.
* 2.75 fins rounded up to 3, which lowers this leg by 0.7% and the replica by under 0.01%
Rtrim0 node leg0 {25627.6*rscale}
Nswitch0 leg0 code0 top vdd pmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n $ a quarter of the leg's 11 fins, rounded up
Cw_leg0 leg0 vss {cwire*cscale}

* 5.5 fins rounded up to 6
Rtrim1 node leg1 {12814*rscale}
Nswitch1 leg1 code1 top vdd pmos_lvt l=20n nfin=6 asej=2.754f adej=2.754f psej=68n pdej=68n $ a quarter of 22 fins, rounded up
Cw_leg1 leg1 vss {cwire*cscale}

Rtrim2 node leg2 {6406.8*rscale}
Nswitch2 leg2 code2 top vdd pmos_lvt l=20n nfin=11 asej=5.049f adej=5.049f psej=102n pdej=102n $ a quarter of 44 fins
Cw_leg2 leg2 vss {cwire*cscale}

Rtrim3 node leg3 {3203.44*rscale}
Nswitch3 leg3 code3 top vdd pmos_lvt l=20n nfin=22 asej=10.1f adej=10.1f psej=204n pdej=204n $ a quarter of 88 fins
Cw_leg3 leg3 vss {cwire*cscale}

Rtrim4 node leg4 {1601.72*rscale}
Nswitch4 leg4 code4 top vdd pmos_lvt l=20n nfin=44 asej=20.2f adej=20.2f psej=374n pdej=374n $ a quarter of 176 fins
Cw_leg4 leg4 vss {cwire*cscale}

Rtrim5 node leg5 {800.88*rscale}
Nswitch5 leg5 code5 top vdd pmos_lvt l=20n nfin=88 asej=40.39f adej=40.39f psej=748n pdej=748n $ a quarter of 352 fins
Cw_leg5 leg5 vss {cwire*cscale}

Rtrim6 node leg6 {400.44*rscale}
Nswitch6 leg6 code6 top vdd pmos_lvt l=20n nfin=176 asej=80.78f adej=80.78f psej=1.496u pdej=1.496u $ a quarter of 704 fins
Cw_leg6 leg6 vss {cwire*cscale}
.ends term_replica
