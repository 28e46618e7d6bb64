.subckt termination pad code0 code1 code2 code3 code4 code5 code6 vdd cwire=0.15f

* BASE LEG
* 0.60 of 20 mS, the floor at code 127
Rbase pad vdd {83.33*rscale}

* TRIM LEGS
* Code bit k at vdd turns trim leg k off, so the resistance rises with the code.
* The switch gates take the code bits directly, since the block has no ground for an inverter.
* LSB 141.7 uS, 0.90 of 20 mS over 127 steps, less the switch
Rtrim0 pad leg0 {6406.9*rscale}
* 649 ohm, 9% of the leg at tt and 12% at ss_hot
Nswitch0 leg0 code0 vdd vdd pmos_lvt l=20n nfin=11 asej=5.049f adej=5.049f psej=102n pdej=102n
Cw_leg0 leg0 vdd {cwire*cscale}

* 2 LSB
Rtrim1 pad leg1 {3203.5*rscale}
* 2x leg 0, same switch share
Nswitch1 leg1 code1 vdd vdd pmos_lvt l=20n nfin=22 asej=10.1f adej=10.1f psej=204n pdej=204n
Cw_leg1 leg1 vdd {cwire*cscale}

* 4 LSB
Rtrim2 pad leg2 {1601.7*rscale}
* 4x leg 0, same switch share
Nswitch2 leg2 code2 vdd vdd pmos_lvt l=20n nfin=44 asej=20.2f adej=20.2f psej=374n pdej=374n
Cw_leg2 leg2 vdd {cwire*cscale}

* 8 LSB
Rtrim3 pad leg3 {800.86*rscale}
* 8x leg 0, same switch share
Nswitch3 leg3 code3 vdd vdd pmos_lvt l=20n nfin=88 asej=40.39f adej=40.39f psej=748n pdej=748n
Cw_leg3 leg3 vdd {cwire*cscale}

* 16 LSB
Rtrim4 pad leg4 {400.43*rscale}
* 16x leg 0, same switch share
Nswitch4 leg4 code4 vdd vdd pmos_lvt l=20n nfin=176 asej=80.78f adej=80.78f psej=1.496u pdej=1.496u
Cw_leg4 leg4 vdd {cwire*cscale}

* 32 LSB
Rtrim5 pad leg5 {200.22*rscale}
* 32x leg 0, same switch share
Nswitch5 leg5 code5 vdd vdd pmos_lvt l=20n nfin=352 asej=161.6f adej=161.6f psej=2.992u pdej=2.992u
Cw_leg5 leg5 vdd {cwire*cscale}

* 64 LSB
Rtrim6 pad leg6 {100.11*rscale}
* 64x leg 0, same switch share
Nswitch6 leg6 code6 vdd vdd pmos_lvt l=20n nfin=704 asej=323.1f adej=323.1f psej=5.984u pdej=5.984u
Cw_leg6 leg6 vdd {cwire*cscale}
.ends termination
