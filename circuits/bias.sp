.subckt bias_reference iref vdd vss cwire=0.15f
Ncasdrv0 iref vdd refdrv vss nmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n $ 12 fins at 8.3 uA a fin, near the main pair's density, so refdrv rests near the main node
Ncasdrv1 iref vdd refdrv vss nmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n
Ncasdrv2 iref vdd refdrv vss nmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n
Ncasdrv3 iref vdd refdrv vss nmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n
Nrefdrv0 refdrv iref vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ 16 fins, 100 uA at the unit density of 6.25 uA a fin
Nrefdrv1 refdrv iref vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrefdrv2 refdrv iref vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrefdrv3 refdrv iref vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrefdrv4 refdrv iref vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrefdrv5 refdrv iref vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrefdrv6 refdrv iref vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrefdrv7 refdrv iref vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrefdrv8 refdrv iref vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrefdrv9 refdrv iref vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrefdrv10 refdrv iref vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrefdrv11 refdrv iref vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrefdrv12 refdrv iref vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrefdrv13 refdrv iref vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrefdrv14 refdrv iref vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrefdrv15 refdrv iref vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Cw_refdrv refdrv vss {cwire*cscale}
.ends bias_reference

.subckt bias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd vss cwire=0.15f

* DRIVER AND PREDRIVER REFERENCE
* The reference diode runs at the driver units' density of 6.25 uA a fin, and its cascode holds
* the diode's drain near the driver's main node, so the units copy it with no stage between.
* nbias_drv goes to the unit gates alone, nbias_pre to the predriver tails and their replica.
* The diode is a subcircuit of its own, so that the seeded driver bench can draw its mismatch
* with the driver's.
Xreference iref vdd vss bias_reference cwire={cwire}
Rfiltdrv iref nbias_drv {2k*rscale} $ 1 ns filter with the decoupling below
Cdecdrv nbias_drv vss {500f*cscale} $ holds nbias_drv against Cgd kicks from the driver
Rfiltpre iref nbias_pre {2k*rscale} $ separate line, so predriver kicks stay off the driver's bias
Cdecpre nbias_pre vss {500f*cscale} $ holds nbias_pre against the tail drains' Cgd

* MIRROR TO PMOS
* Two instances a stage in the chain to the mux tail, which moves the mux loop's operating point.
Nmirror0 pmirror iref vss vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ 50 uA at the reference's density
Nmirror1 pmirror iref vss vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Npdiode0 pmirror pmirror vdd vdd pmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n $ 50 uA at low density, so the copy saturates with 0.15 V
Npdiode1 pmirror pmirror vdd vdd pmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Nsrcmux0 nbias_mux pmirror vdd vdd pmos_lvt l=20n nfin=7 asej=3.213f adej=3.213f psej=68n pdej=68n $ 47 uA in 13 fins, one sixteenth of the mux tail, less 10% for its larger drain-source voltage
Nsrcmux1 nbias_mux pmirror vdd vdd pmos_lvt l=20n nfin=6 asej=2.754f adej=2.754f psej=68n pdej=68n

* AMPLIFIER BIAS
* One diode for the tails of both error amplifiers, so their currents track.
Nampsource0 amp_bias pmirror vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ 12 uA, four instances since every amplifier current follows it
Nampsource1 amp_bias pmirror vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nampsource2 amp_bias pmirror vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nampsource3 amp_bias pmirror vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nampdiode0 amp_bias amp_bias vss vss nmos_lvt l=20n nfin=12 asej=5.508f adej=5.508f psej=102n pdej=102n $ 0.25 uA a fin, the tails' density
Nampdiode1 amp_bias amp_bias vss vss nmos_lvt l=20n nfin=12 asej=5.508f adej=5.508f psej=102n pdej=102n
Nampdiode2 amp_bias amp_bias vss vss nmos_lvt l=20n nfin=12 asej=5.508f adej=5.508f psej=102n pdej=102n
Nampdiode3 amp_bias amp_bias vss vss nmos_lvt l=20n nfin=12 asej=5.508f adej=5.508f psej=102n pdej=102n

* MUX TAIL DIODE
* One sixteenth of a conducting mux branch, so the diode drain rests at the mux tail node.
* The switches are fully on and their offsets barely move the drain, so each is one instance.
Ndatamux nbias_mux vdd upmux vss nmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n $ one sixteenth of the data device
Nuppermux upmux vdd midmux vss nmos_lvt l=20n nfin=13 asej=5.967f adej=5.967f psej=136n pdej=136n $ one sixteenth of the 208-fin upper switch
Nlowermux midmux vdd refmux vss nmos_lvt l=20n nfin=13 asej=5.967f adej=5.967f psej=136n pdej=136n $ one sixteenth of the 208-fin lower switch
Nrefmux0 refmux nbias_mux vss vss nmos_lvt l=20n nfin=6 asej=2.754f adej=2.754f psej=68n pdej=68n $ one sixteenth of the mux tail in 16 fins
Nrefmux1 refmux nbias_mux vss vss nmos_lvt l=20n nfin=5 asej=2.295f adej=2.295f psej=68n pdej=68n
Nrefmux2 refmux nbias_mux vss vss nmos_lvt l=20n nfin=5 asej=2.295f adej=2.295f psej=68n pdej=68n
Cdecmux nbias_mux vss {500f*cscale} $ holds nbias_mux against the tail drain's Cgd

* PREDRIVER REPLICA HALF-CELL
* The tail and load set where pbias_pre rests, which is close to ground at ss_hot, so each is
* eight small instances.
Nreptailpre0 reptailpre nbias_pre vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ one fifteenth of the predriver tail in 16 fins, 100 uA
Nreptailpre1 reptailpre nbias_pre vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nreptailpre2 reptailpre nbias_pre vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nreptailpre3 reptailpre nbias_pre vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nreptailpre4 reptailpre nbias_pre vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nreptailpre5 reptailpre nbias_pre vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nreptailpre6 reptailpre nbias_pre vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nreptailpre7 reptailpre nbias_pre vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nrepinpre0 replicapre vdd reptailpre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ one fifteenth of the 300-fin input device in 20 fins, gate at the high level
Nrepinpre1 replicapre vdd reptailpre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nrepinpre2 replicapre vdd reptailpre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nrepinpre3 replicapre vdd reptailpre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nrepinpre4 replicapre vdd reptailpre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nrepldpre0 replicapre pbias_pre vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ one fifteenth of the load in 8 fins
Nrepldpre1 replicapre pbias_pre vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrepldpre2 replicapre pbias_pre vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrepldpre3 replicapre pbias_pre vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrepldpre4 replicapre pbias_pre vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrepldpre5 replicapre pbias_pre vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrepldpre6 replicapre pbias_pre vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrepldpre7 replicapre pbias_pre vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n
Nrepdiodepre0 replicapre replicapre vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ one fifteenth of the 30-fin diode in 2 fins
Nrepdiodepre1 replicapre replicapre vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n

* PREDRIVER TARGET
* vdd less 0.25 V at 0.7 V, a ratio so that rscale cancels
Rtoppre vdd targetpre {50k*rscale}
Rbotpre targetpre vss {90k*rscale}

* PREDRIVER ERROR AMPLIFIER
* A two-stage amplifier with a tail, so the first stage holds its gain wherever the output
* must sit. Its offset is the replica error, and the input pair's threshold mismatch is most
* of it, so the pair takes most of the instances.
Ntailpre0 tailpre amp_bias vss vss nmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n $ about 9 uA a side, both inputs in weak inversion
Ntailpre1 tailpre amp_bias vss vss nmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n
Ntailpre2 tailpre amp_bias vss vss nmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n
Ntailpre3 tailpre amp_bias vss vss nmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n
* input pair, 9 instances a side in 32 fins for about 4.7 mV of the offset sigma
Ntargetpre0 mirrorpre targetpre tailpre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ 0.3 uA a fin, so the tail keeps 55 mV above its Vdsat at ss_cold
Ntargetpre1 mirrorpre targetpre tailpre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ntargetpre2 mirrorpre targetpre tailpre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ntargetpre3 mirrorpre targetpre tailpre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ntargetpre4 mirrorpre targetpre tailpre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ntargetpre5 mirrorpre targetpre tailpre vss nmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n
Ntargetpre6 mirrorpre targetpre tailpre vss nmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n
Ntargetpre7 mirrorpre targetpre tailpre vss nmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n
Ntargetpre8 mirrorpre targetpre tailpre vss nmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n
Nsensepre0 gainpre replicapre tailpre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsensepre1 gainpre replicapre tailpre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsensepre2 gainpre replicapre tailpre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsensepre3 gainpre replicapre tailpre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsensepre4 gainpre replicapre tailpre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsensepre5 gainpre replicapre tailpre vss nmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n
Nsensepre6 gainpre replicapre tailpre vss nmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n
Nsensepre7 gainpre replicapre tailpre vss nmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n
Nsensepre8 gainpre replicapre tailpre vss nmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n
* mirror load in 16 fins a side, degenerated to cut its share of the offset
Rdiodepre vdd diodesourcepre {8k*rscale} $ about 70 mV of degeneration at 9 uA
Rmirrorpre vdd mirrorsourcepre {8k*rscale} $ matched to Rdiodepre
Ndiodepre0 mirrorpre mirrorpre diodesourcepre vdd pmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n $ low density, so the input drains sit 0.14 V above the tail node at ss_cold
Ndiodepre1 mirrorpre mirrorpre diodesourcepre vdd pmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Nmirrorpre0 gainpre mirrorpre mirrorsourcepre vdd pmos_lvt l=20n nfin=6 asej=2.754f adej=2.754f psej=68n pdej=68n $ three instances, since it moves the offset more than the diode
Nmirrorpre1 gainpre mirrorpre mirrorsourcepre vdd pmos_lvt l=20n nfin=5 asej=2.295f adej=2.295f psej=68n pdej=68n
Nmirrorpre2 gainpre mirrorpre mirrorsourcepre vdd pmos_lvt l=20n nfin=5 asej=2.295f adej=2.295f psej=68n pdej=68n
Rbalancepre gainpre mirrorpre {200k*rscale} $ first-stage gain for 60 degrees of phase margin at ff_cold, no current at balance

* PREDRIVER OUTPUT STAGE
* At ss_hot pbias_pre rests at 52 mV (mismatch_bias nominal, transistors), where a pull-down on
* a fixed gate would be in triode and the loop would lose its gain. The pull-down gate is driven
* from flippre instead, where a copy of the mirror output meets a copy of the mirror diode, so
* the pull-down keeps its current almost down to ground. Cflippre keeps that path slow, so the
* pull-up still sets the crossover.
Routpre vdd outsourcepre {32k*rscale} $ four times Rdiodepre for a quarter of its current
Npulluppre pbias_pre gainpre outsourcepre vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ 2 uA, a quarter of one mirror load
Rcopypre vdd copysourcepre {8k*rscale} $ matched to Rmirrorpre
Ncopypre0 flippre gainpre copysourcepre vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ matched to Nmirrorpre, four instances since the pair's offset moves gainpre
Ncopypre1 flippre gainpre copysourcepre vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ncopypre2 flippre gainpre copysourcepre vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ncopypre3 flippre gainpre copysourcepre vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Rcopyrefpre vdd copyrefsourcepre {8k*rscale} $ matched to Rmirrorpre
Ncopyrefpre0 copydiodepre mirrorpre copyrefsourcepre vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ matched to Ncopypre
Ncopyrefpre1 copydiodepre mirrorpre copyrefsourcepre vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ncopyrefpre2 copydiodepre mirrorpre copyrefsourcepre vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ncopyrefpre3 copydiodepre mirrorpre copyrefsourcepre vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Rcopydiodepre copydiodesourcepre vss {8k*rscale} $ degenerated like the PMOS copies
Rsinkpre sinksourcepre vss {8k*rscale} $ matched to Rcopydiodepre
Ncopydiodepre0 copydiodepre copydiodepre copydiodesourcepre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ takes the mirror side's current, so flippre balances at gainpre = mirrorpre on every seed
Ncopydiodepre1 copydiodepre copydiodepre copydiodesourcepre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ncopydiodepre2 copydiodepre copydiodepre copydiodesourcepre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ncopydiodepre3 copydiodepre copydiodepre copydiodesourcepre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsinkpre0 flippre copydiodepre sinksourcepre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ takes the mirror side's current, as Ncopydiodepre
Nsinkpre1 flippre copydiodepre sinksourcepre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsinkpre2 flippre copydiodepre sinksourcepre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsinkpre3 flippre copydiodepre sinksourcepre vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Cflippre flippre vss {1.5p*cscale} $ slow pole of the pull-down path
Nflippre pulldowngatepre flippre vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ 2 uA in two fins, so flippre sits low enough for the copy to stay saturated
Npulldowndiodepre0 pulldowngatepre pulldowngatepre vss vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ matched to the pull-down
Npulldowndiodepre1 pulldowngatepre pulldowngatepre vss vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Npulldownpre0 pbias_pre pulldowngatepre vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ 2 uA at rest, four instances
Npulldownpre1 pbias_pre pulldowngatepre vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Npulldownpre2 pbias_pre pulldowngatepre vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Npulldownpre3 pbias_pre pulldowngatepre vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Cdompre pbias_pre vdd {2p*cscale} $ dominant pole, and the load gates follow vdd

* PREDRIVER START-UP
* Cdompre lifts pbias_pre with the supply ramp, and the 2 uA pull-down alone would take
* several hundred ns to bring it back. Nstartpre pulls it down while the replica sits below
* about 0.3 V, which it never does once the loop has settled.
Nstartuppre startgatepre replicapre vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ skewed inverter, trip near 0.3 V
Nstartdownpre startgatepre replicapre vss vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ holds the start gate at ground in operation
Nstartpre pbias_pre startgatepre vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n

* MUX REPLICA HALF-CELL
Nreptailmux0 reptailmux nbias_mux vss vss nmos_lvt l=20n nfin=6 asej=2.754f adej=2.754f psej=68n pdej=68n $ one sixteenth of the mux in 16 fins, 47 uA
Nreptailmux1 reptailmux nbias_mux vss vss nmos_lvt l=20n nfin=5 asej=2.295f adej=2.295f psej=68n pdej=68n
Nreptailmux2 reptailmux nbias_mux vss vss nmos_lvt l=20n nfin=5 asej=2.295f adej=2.295f psej=68n pdej=68n
Nreplomux repmidmux vdd reptailmux vss nmos_lvt l=20n nfin=13 asej=5.967f adej=5.967f psej=136n pdej=136n $ one sixteenth of the 208-fin lower switch
Nrepupmux reptopmux vdd repmidmux vss nmos_lvt l=20n nfin=13 asej=5.967f adej=5.967f psej=136n pdej=136n $ one sixteenth of the 208-fin upper switch
Nrepdatmux replicamux vdd reptopmux vss nmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n $ one sixteenth of the data device
Nrepldmux0 replicamux pbias_mux vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ one sixteenth of the load
Nrepldmux1 replicamux pbias_mux vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nrepdiodemux0 replicamux replicamux vdd vdd pmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n $ one sixteenth of the 96-fin diode
Nrepdiodemux1 replicamux replicamux vdd vdd pmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n

* MUX TARGET
* vdd less 0.3 V at 0.7 V, a ratio so that rscale cancels
Rtopmux vdd targetmux {60k*rscale}
Rbotmux targetmux vss {80k*rscale}

* MUX ERROR AMPLIFIER
* The same amplifier as the predriver loop's, with one instance less a side in the pair
* because the mux loop keeps more room at ss_hot.
Ntailmux0 tailmux amp_bias vss vss nmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n $ about 9 uA a side, both inputs in weak inversion
Ntailmux1 tailmux amp_bias vss vss nmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n
Ntailmux2 tailmux amp_bias vss vss nmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n
Ntailmux3 tailmux amp_bias vss vss nmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n
* input pair, 8 instances a side in 32 fins for 5 mV of the offset sigma
Ntargetmux0 mirrormux targetmux tailmux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ 0.3 uA a fin, so the tail keeps 55 mV above its Vdsat at ss_cold
Ntargetmux1 mirrormux targetmux tailmux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ntargetmux2 mirrormux targetmux tailmux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ntargetmux3 mirrormux targetmux tailmux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ntargetmux4 mirrormux targetmux tailmux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ntargetmux5 mirrormux targetmux tailmux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ntargetmux6 mirrormux targetmux tailmux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ntargetmux7 mirrormux targetmux tailmux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsensemux0 gainmux replicamux tailmux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsensemux1 gainmux replicamux tailmux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsensemux2 gainmux replicamux tailmux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsensemux3 gainmux replicamux tailmux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsensemux4 gainmux replicamux tailmux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsensemux5 gainmux replicamux tailmux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsensemux6 gainmux replicamux tailmux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsensemux7 gainmux replicamux tailmux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
* mirror load in 16 fins a side, degenerated to cut its share of the offset
Rdiodemux vdd diodesourcemux {8k*rscale} $ about 70 mV of degeneration at 9 uA
Rmirrormux vdd mirrorsourcemux {8k*rscale} $ matched to Rdiodemux
Ndiodemux0 mirrormux mirrormux diodesourcemux vdd pmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n $ low density, so the input drains sit 0.14 V above the tail node at ss_cold
Ndiodemux1 mirrormux mirrormux diodesourcemux vdd pmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Nmirrormux0 gainmux mirrormux mirrorsourcemux vdd pmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Nmirrormux1 gainmux mirrormux mirrorsourcemux vdd pmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n
Rbalancemux gainmux mirrormux {200k*rscale} $ first-stage gain for 60 degrees of phase margin at ff_cold, no current at balance

* MUX OUTPUT STAGE
* The same stage as the predriver loop's, because pbias_mux also comes within 50 mV of ground
* at ss_hot on some seeds (mismatch_bias, transistors).
Routmux vdd outsourcemux {32k*rscale} $ four times Rdiodemux for a quarter of its current
Npullupmux pbias_mux gainmux outsourcemux vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ 2 uA, a quarter of one mirror load
Rcopymux vdd copysourcemux {8k*rscale} $ matched to Rmirrormux
Ncopymux0 flipmux gainmux copysourcemux vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ matched to Nmirrormux
Ncopymux1 flipmux gainmux copysourcemux vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ncopymux2 flipmux gainmux copysourcemux vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ncopymux3 flipmux gainmux copysourcemux vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Rcopyrefmux vdd copyrefsourcemux {8k*rscale} $ matched to Rmirrormux
Ncopyrefmux0 copydiodemux mirrormux copyrefsourcemux vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ matched to Ncopymux
Ncopyrefmux1 copydiodemux mirrormux copyrefsourcemux vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ncopyrefmux2 copydiodemux mirrormux copyrefsourcemux vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ncopyrefmux3 copydiodemux mirrormux copyrefsourcemux vdd pmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Rcopydiodemux copydiodesourcemux vss {8k*rscale} $ degenerated like the PMOS copies
Rsinkmux sinksourcemux vss {8k*rscale} $ matched to Rcopydiodemux
Ncopydiodemux0 copydiodemux copydiodemux copydiodesourcemux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ takes the mirror side's current, as Ncopydiodepre
Ncopydiodemux1 copydiodemux copydiodemux copydiodesourcemux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ncopydiodemux2 copydiodemux copydiodemux copydiodesourcemux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Ncopydiodemux3 copydiodemux copydiodemux copydiodesourcemux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsinkmux0 flipmux copydiodemux sinksourcemux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ matched to Ncopydiodemux
Nsinkmux1 flipmux copydiodemux sinksourcemux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsinkmux2 flipmux copydiodemux sinksourcemux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Nsinkmux3 flipmux copydiodemux sinksourcemux vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Cflipmux flipmux vss {1.5p*cscale} $ matched to Cflippre
Nflipmux pulldowngatemux flipmux vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ matched to Nflippre
Npulldowndiodemux0 pulldowngatemux pulldowngatemux vss vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ matched to the pull-down
Npulldowndiodemux1 pulldowngatemux pulldowngatemux vss vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n
Npulldownmux0 pbias_mux pulldowngatemux vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ 2 uA at rest, four instances
Npulldownmux1 pbias_mux pulldowngatemux vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Npulldownmux2 pbias_mux pulldowngatemux vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Npulldownmux3 pbias_mux pulldowngatemux vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Cdommux pbias_mux vdd {2p*cscale} $ dominant pole, and the load gates follow vdd

* MUX START-UP
* Cdommux lifts pbias_mux with the supply ramp, and the 2 uA pull-down alone would take
* several hundred ns to bring it back. Nstartmux pulls it down while the replica sits below
* about 0.3 V, which it never does once the loop has settled.
Nstartupmux startgatemux replicamux vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ skewed inverter, trip near 0.3 V
Nstartdownmux startgatemux replicamux vss vss nmos_lvt l=20n nfin=4 asej=1.836f adej=1.836f psej=34n pdej=34n $ holds the start gate at ground in operation
Nstartmux pbias_mux startgatemux vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n

* WIRE LOAD
Cw_pmirror pmirror vss {cwire*cscale}
Cw_amp_bias amp_bias vss {cwire*cscale}
Cw_upmux upmux vss {cwire*cscale}
Cw_midmux midmux vss {cwire*cscale}
Cw_refmux refmux vss {cwire*cscale}
Cw_reptailpre reptailpre vss {cwire*cscale}
Cw_replicapre replicapre vss {cwire*cscale}
Cw_targetpre targetpre vss {cwire*cscale}
Cw_pbias_pre pbias_pre vss {cwire*cscale}
Cw_tailpre tailpre vss {cwire*cscale}
Cw_mirrorpre mirrorpre vss {cwire*cscale}
Cw_gainpre gainpre vss {cwire*cscale}
Cw_diodesourcepre diodesourcepre vss {cwire*cscale}
Cw_mirrorsourcepre mirrorsourcepre vss {cwire*cscale}
Cw_outsourcepre outsourcepre vss {cwire*cscale}
Cw_copysourcepre copysourcepre vss {cwire*cscale}
Cw_flippre flippre vss {cwire*cscale}
Cw_copyrefsourcepre copyrefsourcepre vss {cwire*cscale}
Cw_copydiodepre copydiodepre vss {cwire*cscale}
Cw_copydiodesourcepre copydiodesourcepre vss {cwire*cscale}
Cw_sinksourcepre sinksourcepre vss {cwire*cscale}
Cw_pulldowngatepre pulldowngatepre vss {cwire*cscale}
Cw_startgatepre startgatepre vss {cwire*cscale}
Cw_reptailmux reptailmux vss {cwire*cscale}
Cw_repmidmux repmidmux vss {cwire*cscale}
Cw_reptopmux reptopmux vss {cwire*cscale}
Cw_replicamux replicamux vss {cwire*cscale}
Cw_targetmux targetmux vss {cwire*cscale}
Cw_pbias_mux pbias_mux vss {cwire*cscale}
Cw_tailmux tailmux vss {cwire*cscale}
Cw_mirrormux mirrormux vss {cwire*cscale}
Cw_gainmux gainmux vss {cwire*cscale}
Cw_diodesourcemux diodesourcemux vss {cwire*cscale}
Cw_mirrorsourcemux mirrorsourcemux vss {cwire*cscale}
Cw_outsourcemux outsourcemux vss {cwire*cscale}
Cw_copysourcemux copysourcemux vss {cwire*cscale}
Cw_flipmux flipmux vss {cwire*cscale}
Cw_copyrefsourcemux copyrefsourcemux vss {cwire*cscale}
Cw_copydiodemux copydiodemux vss {cwire*cscale}
Cw_copydiodesourcemux copydiodesourcemux vss {cwire*cscale}
Cw_sinksourcemux sinksourcemux vss {cwire*cscale}
Cw_pulldowngatemux pulldowngatemux vss {cwire*cscale}
Cw_startgatemux startgatemux vss {cwire*cscale}
Cw_nbias_drv nbias_drv vss {cwire*cscale}
Cw_nbias_pre nbias_pre vss {cwire*cscale}
Cw_nbias_mux nbias_mux vss {cwire*cscale}
.ends bias
