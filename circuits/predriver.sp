.subckt predriver inp inn outp outn nbias pbias vdd vss cwire=0.15f

* INPUT PAIR
* Every matched device is four or eight instances, to average their threshold offsets.
Ninp0 outn inp tail vss nmos_lvt l=20n nfin=75 asej=34.43f adej=34.43f psej=646n pdej=646n $ 5 uA a fin over the four, so the tail node stays 30 mV above the tail's Vdsat at ss_hot
Ninp1 outn inp tail vss nmos_lvt l=20n nfin=75 asej=34.43f adej=34.43f psej=646n pdej=646n
Ninp2 outn inp tail vss nmos_lvt l=20n nfin=75 asej=34.43f adej=34.43f psej=646n pdej=646n
Ninp3 outn inp tail vss nmos_lvt l=20n nfin=75 asej=34.43f adej=34.43f psej=646n pdej=646n
Ninn0 outp inn tail vss nmos_lvt l=20n nfin=75 asej=34.43f adej=34.43f psej=646n pdej=646n $ matched to Ninp
Ninn1 outp inn tail vss nmos_lvt l=20n nfin=75 asej=34.43f adej=34.43f psej=646n pdej=646n
Ninn2 outp inn tail vss nmos_lvt l=20n nfin=75 asej=34.43f adej=34.43f psej=646n pdej=646n
Ninn3 outp inn tail vss nmos_lvt l=20n nfin=75 asej=34.43f adej=34.43f psej=646n pdej=646n

* TAIL
Ntail0 tail nbias vss vss nmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n $ 1.5 mA over the eight at 6.25 uA a fin, the density of the bias diode
Ntail1 tail nbias vss vss nmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n
Ntail2 tail nbias vss vss nmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n
Ntail3 tail nbias vss vss nmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n
Ntail4 tail nbias vss vss nmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n
Ntail5 tail nbias vss vss nmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n
Ntail6 tail nbias vss vss nmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n
Ntail7 tail nbias vss vss nmos_lvt l=20n nfin=30 asej=13.77f adej=13.77f psej=272n pdej=272n

* HIGH-LEVEL OFFSET
* A fixed sink on each output lowers both levels, so the high level sits below the rail and the
* driver's on-side main device stays out of triode at the low pad level. The sinks' gate is a
* fixed fraction of vdd, so the high level is about 90 mV below the rail at ff_hot, 25 mV at
* ss_hot and 5 mV at ss_cold (driver_dc bench, transistors). Both outputs move, so the main pair
* keeps the full swing. A crossed pair that put the current into the off side alone left 0.15 V
* of swing at ff_hot, and the off-side main device's leakage then moved with every predriver
* offset (mismatch_driver bench, up to 16.8% between the data states).
Noffp0 outp offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n $ 120 fins over the eight, 0.66 mA at ff_hot and 0.23 mA at ss_hot
Noffp1 outp offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Noffp2 outp offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Noffp3 outp offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Noffp4 outp offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Noffp5 outp offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Noffp6 outp offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Noffp7 outp offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Noffn0 outn offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n $ matched to Noffp
Noffn1 outn offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Noffn2 outn offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Noffn3 outn offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Noffn4 outn offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Noffn5 outn offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Noffn6 outn offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Noffn7 outn offbias vss vss nmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Rofftop vdd offbias {24k*rscale} $ gate at 0.40 vdd, a ratio so that rscale cancels
Roffbottom offbias vss {16k*rscale}
Coffbias offbias vss {100f*cscale} $ holds the gate against the sinks' Cgd

* ACTIVE-INDUCTOR LOADS
* With the offset sinks' current the gate-biased loads are saturated at the low level at tt and
* the fast corners, and the output crept about 20% over a run at ff_hot. A diode-connected
* device on each output, copied in the replica, holds the low side there. It is off at the high
* level.
Nloadp0 outp gatep vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n $ 0.25 V drop at 1.5 mA over the eight and the diodes, gate set by the replica
Nloadp1 outp gatep vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nloadp2 outp gatep vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nloadp3 outp gatep vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nloadp4 outp gatep vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nloadp5 outp gatep vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nloadp6 outp gatep vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nloadp7 outp gatep vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nloadn0 outn gaten vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n $ matched to Nloadp
Nloadn1 outn gaten vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nloadn2 outn gaten vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nloadn3 outn gaten vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nloadn4 outn gaten vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nloadn5 outn gaten vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nloadn6 outn gaten vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Nloadn7 outn gaten vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Ndiodep0 outp outp vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n $ 30 fins a side, a run's creep 2.4% at ff_hot; 60 fins gave 0.2% but cost 33 mV of swing
Ndiodep1 outp outp vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
Ndioden0 outn outn vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n $ matched to Ndiodep
Ndioden1 outn outn vdd vdd pmos_lvt l=20n nfin=15 asej=6.885f adej=6.885f psej=136n pdej=136n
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
Cw_offbias offbias vss {cwire*cscale}
Cw_gatep gatep vss {cwire*cscale}
Cw_gaten gaten vss {cwire*cscale}
.ends predriver
