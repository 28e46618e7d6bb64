.subckt predriver inp inn outp outn nbias pbias vdd vss cwire=0.15f

* INPUT PAIR
* Every matched device is four instances, to average their threshold offsets.
Ninp0 outn inp tail vss nmos_lvt l=20n nfin=75 asej=34.43f adej=34.43f psej=646n pdej=646n $ 5 uA a fin over the four, so the tail node stays 30 mV above the tail's Vdsat at ss_hot
Ninp1 outn inp tail vss nmos_lvt l=20n nfin=75 asej=34.43f adej=34.43f psej=646n pdej=646n
Ninp2 outn inp tail vss nmos_lvt l=20n nfin=75 asej=34.43f adej=34.43f psej=646n pdej=646n
Ninp3 outn inp tail vss nmos_lvt l=20n nfin=75 asej=34.43f adej=34.43f psej=646n pdej=646n
Ninn0 outp inn tail vss nmos_lvt l=20n nfin=75 asej=34.43f adej=34.43f psej=646n pdej=646n $ matched to Ninp
Ninn1 outp inn tail vss nmos_lvt l=20n nfin=75 asej=34.43f adej=34.43f psej=646n pdej=646n
Ninn2 outp inn tail vss nmos_lvt l=20n nfin=75 asej=34.43f adej=34.43f psej=646n pdej=646n
Ninn3 outp inn tail vss nmos_lvt l=20n nfin=75 asej=34.43f adej=34.43f psej=646n pdej=646n

* TAIL
Ntail0 tail nbias vss vss nmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n $ 1.5 mA over the four at 12.5 uA a fin, the density of the bias diode
Ntail1 tail nbias vss vss nmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n
Ntail2 tail nbias vss vss nmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n
Ntail3 tail nbias vss vss nmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n

* HIGH-LEVEL OFFSET
* A crossed pair puts a small current into the off side, so the high level sits below the rail
* and the driver's on-side main device stays out of triode at the low pad level. Its tail gate is
* a fixed fraction of vdd, so the offset is about 0.1 V at ff_hot and 15 mV at ss_cold. Every
* device is four or eight instances: one 29 mV draw on a single offset tail took a fifth of the
* switched current at ff_hot.
Noffp0 outp inp offtail vss nmos_lvt l=20n nfin=20 asej=9.18f adej=9.18f psej=170n pdej=170n $ 80 fins over the four, switches with the input pair at lower current
Noffp1 outp inp offtail vss nmos_lvt l=20n nfin=20 asej=9.18f adej=9.18f psej=170n pdej=170n
Noffp2 outp inp offtail vss nmos_lvt l=20n nfin=20 asej=9.18f adej=9.18f psej=170n pdej=170n
Noffp3 outp inp offtail vss nmos_lvt l=20n nfin=20 asej=9.18f adej=9.18f psej=170n pdej=170n
Noffn0 outn inn offtail vss nmos_lvt l=20n nfin=20 asej=9.18f adej=9.18f psej=170n pdej=170n $ matched to Noffp
Noffn1 outn inn offtail vss nmos_lvt l=20n nfin=20 asej=9.18f adej=9.18f psej=170n pdej=170n
Noffn2 outn inn offtail vss nmos_lvt l=20n nfin=20 asej=9.18f adej=9.18f psej=170n pdej=170n
Noffn3 outn inn offtail vss nmos_lvt l=20n nfin=20 asej=9.18f adej=9.18f psej=170n pdej=170n
Nofftail0 offtail offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n $ 120 fins over the eight, 40 mV offset at ss_hot, where the driver units need the room
Nofftail1 offtail offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nofftail2 offtail offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nofftail3 offtail offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nofftail4 offtail offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nofftail5 offtail offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nofftail6 offtail offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nofftail7 offtail offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Rofftop vdd offbias {22k*rscale} $ gate at 0.45 vdd, a ratio so that rscale cancels
Roffbottom offbias vss {18k*rscale}
Coffbias offbias vss {100f*cscale} $ holds the gate against the offset tail's Cgd

* ACTIVE-INDUCTOR LOADS
Nloadp0 outp gatep vdd vdd pmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n $ 0.25 V drop at 1.5 mA in triode over the four, gate 0.11 V at ss_hot to 0.29 V at ff
Nloadp1 outp gatep vdd vdd pmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n
Nloadp2 outp gatep vdd vdd pmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n
Nloadp3 outp gatep vdd vdd pmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n
Nloadn0 outn gaten vdd vdd pmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n $ matched to Nloadp
Nloadn1 outn gaten vdd vdd pmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n
Nloadn2 outn gaten vdd vdd pmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n
Nloadn3 outn gaten vdd vdd pmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n
Rgatep gatep pbias {2k*rscale} $ Rs with Cgg and the cross capacitor: zero near 6 GHz, gate recovers in 25 ps
Rgaten gaten pbias {2k*rscale} $ matched to Rgatep

* Each load gate is coupled to the opposite output through more than the load's Cgd, so above
* the Rs corner the gate moves against its own drain and the load impedance rises. The
* capacitor scales with cscale and Cgd does not, so it is sized to stay above Cgd at ff; at
* ss_cold, where the load nears saturation, the low side then undershoots by about 0.1 V.
Ccrossp gatep outn {5f*cscale} $ 1.2 times Cgd of the load at the crossing at ff
Ccrossn gaten outp {5f*cscale} $ matched to Ccrossp

* WIRE LOAD
Cw_outp outp vss {cwire*cscale}
Cw_outn outn vss {cwire*cscale}
Cw_tail tail vss {cwire*cscale}
Cw_offtail offtail vss {cwire*cscale}
Cw_offbias offbias vss {cwire*cscale}
Cw_gatep gatep vss {cwire*cscale}
Cw_gaten gaten vss {cwire*cscale}
.ends predriver
