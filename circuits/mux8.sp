.subckt mux8 d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 outp outn nbias pbias vdd vss cwire=0.15f

* TAIL
* Eight instances, so one device's threshold offset moves the tail current an eighth as much.
Ntail0 tail nbias vss vss nmos_lvt l=20n nfin=32 asej=14.69f adej=14.69f psej=272n pdej=272n $ 0.75 mA in all at 2.9 uA a fin, vdsat 0.13 V at ss_hot
Ntail1 tail nbias vss vss nmos_lvt l=20n nfin=32 asej=14.69f adej=14.69f psej=272n pdej=272n
Ntail2 tail nbias vss vss nmos_lvt l=20n nfin=32 asej=14.69f adej=14.69f psej=272n pdej=272n
Ntail3 tail nbias vss vss nmos_lvt l=20n nfin=32 asej=14.69f adej=14.69f psej=272n pdej=272n
Ntail4 tail nbias vss vss nmos_lvt l=20n nfin=32 asej=14.69f adej=14.69f psej=272n pdej=272n
Ntail5 tail nbias vss vss nmos_lvt l=20n nfin=32 asej=14.69f adej=14.69f psej=272n pdej=272n
Ntail6 tail nbias vss vss nmos_lvt l=20n nfin=32 asej=14.69f adej=14.69f psej=272n pdej=272n
Ntail7 tail nbias vss vss nmos_lvt l=20n nfin=32 asej=14.69f adej=14.69f psej=272n pdej=272n

* BRANCHES
* Branch k conducts while ph k is high and ph k+5 is high, the UI window [k, k+1).
Nd0 outn d0 top0 vss nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u $ larger would lower its gate-source voltage but loads the outputs and slows the edge
Ndb0 outp db0 top0 vss nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u $ matched to Nd0
Nupper0 top0 ph0 mid0 vss nmos_lvt l=20n nfin=208 asej=95.47f adej=95.47f psej=1.768u pdej=1.768u $ keeps the tail 41 mV above Vdsat at mid-bit at ss_hot (benches/mux8.sp, transistors), where 160 fins left 26 mV
Nlower0 mid0 ph5 tail vss nmos_lvt l=20n nfin=208 asej=95.47f adej=95.47f psej=1.768u pdej=1.768u $ as the upper switch
Nd1 outn d1 top1 vss nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u
Ndb1 outp db1 top1 vss nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u
Nupper1 top1 ph1 mid1 vss nmos_lvt l=20n nfin=208 asej=95.47f adej=95.47f psej=1.768u pdej=1.768u
Nlower1 mid1 ph6 tail vss nmos_lvt l=20n nfin=208 asej=95.47f adej=95.47f psej=1.768u pdej=1.768u
Nd2 outn d2 top2 vss nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u
Ndb2 outp db2 top2 vss nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u
Nupper2 top2 ph2 mid2 vss nmos_lvt l=20n nfin=208 asej=95.47f adej=95.47f psej=1.768u pdej=1.768u
Nlower2 mid2 ph7 tail vss nmos_lvt l=20n nfin=208 asej=95.47f adej=95.47f psej=1.768u pdej=1.768u
Nd3 outn d3 top3 vss nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u
Ndb3 outp db3 top3 vss nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u
Nupper3 top3 ph3 mid3 vss nmos_lvt l=20n nfin=208 asej=95.47f adej=95.47f psej=1.768u pdej=1.768u
Nlower3 mid3 ph0 tail vss nmos_lvt l=20n nfin=208 asej=95.47f adej=95.47f psej=1.768u pdej=1.768u
Nd4 outn d4 top4 vss nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u
Ndb4 outp db4 top4 vss nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u
Nupper4 top4 ph4 mid4 vss nmos_lvt l=20n nfin=208 asej=95.47f adej=95.47f psej=1.768u pdej=1.768u
Nlower4 mid4 ph1 tail vss nmos_lvt l=20n nfin=208 asej=95.47f adej=95.47f psej=1.768u pdej=1.768u
Nd5 outn d5 top5 vss nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u
Ndb5 outp db5 top5 vss nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u
Nupper5 top5 ph5 mid5 vss nmos_lvt l=20n nfin=208 asej=95.47f adej=95.47f psej=1.768u pdej=1.768u
Nlower5 mid5 ph2 tail vss nmos_lvt l=20n nfin=208 asej=95.47f adej=95.47f psej=1.768u pdej=1.768u
Nd6 outn d6 top6 vss nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u
Ndb6 outp db6 top6 vss nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u
Nupper6 top6 ph6 mid6 vss nmos_lvt l=20n nfin=208 asej=95.47f adej=95.47f psej=1.768u pdej=1.768u
Nlower6 mid6 ph3 tail vss nmos_lvt l=20n nfin=208 asej=95.47f adej=95.47f psej=1.768u pdej=1.768u
Nd7 outn d7 top7 vss nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u
Ndb7 outp db7 top7 vss nmos_lvt l=20n nfin=128 asej=58.75f adej=58.75f psej=1.088u pdej=1.088u
Nupper7 top7 ph7 mid7 vss nmos_lvt l=20n nfin=208 asej=95.47f adej=95.47f psej=1.768u pdej=1.768u
Nlower7 mid7 ph4 tail vss nmos_lvt l=20n nfin=208 asej=95.47f adej=95.47f psej=1.768u pdej=1.768u

* LOADS
* Four instances a side, to average their threshold offsets. The gate-biased loads are saturated
* at the low level at every corner but ss_hot, so each output also carries a diode-connected
* device, whose small-signal resistance stays near its large-signal one over a run.
Nloadp0 outp pbias vdd vdd pmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n $ 0.3 V drop at 0.75 mA shared with the diodes, gate set by the replica
Nloadp1 outp pbias vdd vdd pmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n
Nloadp2 outp pbias vdd vdd pmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n
Nloadp3 outp pbias vdd vdd pmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n
Nloadn0 outn pbias vdd vdd pmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n $ matched to Nloadp
Nloadn1 outn pbias vdd vdd pmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n
Nloadn2 outn pbias vdd vdd pmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n
Nloadn3 outn pbias vdd vdd pmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n
Ndiodep0 outp outp vdd vdd pmos_lvt l=20n nfin=24 asej=11.02f adej=11.02f psej=204n pdej=204n $ 96 fins a side for 62 ps at the low level at ss_cold; 128 slowed the replica loop's start-up past half the bias wait at ss_hot
Ndiodep1 outp outp vdd vdd pmos_lvt l=20n nfin=24 asej=11.02f adej=11.02f psej=204n pdej=204n
Ndiodep2 outp outp vdd vdd pmos_lvt l=20n nfin=24 asej=11.02f adej=11.02f psej=204n pdej=204n
Ndiodep3 outp outp vdd vdd pmos_lvt l=20n nfin=24 asej=11.02f adej=11.02f psej=204n pdej=204n
Ndioden0 outn outn vdd vdd pmos_lvt l=20n nfin=24 asej=11.02f adej=11.02f psej=204n pdej=204n $ matched to Ndiodep
Ndioden1 outn outn vdd vdd pmos_lvt l=20n nfin=24 asej=11.02f adej=11.02f psej=204n pdej=204n
Ndioden2 outn outn vdd vdd pmos_lvt l=20n nfin=24 asej=11.02f adej=11.02f psej=204n pdej=204n
Ndioden3 outn outn vdd vdd pmos_lvt l=20n nfin=24 asej=11.02f adej=11.02f psej=204n pdej=204n

* WIRE LOAD
Cw_outp outp vss {cwire*cscale}
Cw_outn outn vss {cwire*cscale}
Cw_tail tail vss {cwire*cscale}
Cw_top0 top0 vss {cwire*cscale}
Cw_top1 top1 vss {cwire*cscale}
Cw_top2 top2 vss {cwire*cscale}
Cw_top3 top3 vss {cwire*cscale}
Cw_top4 top4 vss {cwire*cscale}
Cw_top5 top5 vss {cwire*cscale}
Cw_top6 top6 vss {cwire*cscale}
Cw_top7 top7 vss {cwire*cscale}
Cw_mid0 mid0 vss {cwire*cscale}
Cw_mid1 mid1 vss {cwire*cscale}
Cw_mid2 mid2 vss {cwire*cscale}
Cw_mid3 mid3 vss {cwire*cscale}
Cw_mid4 mid4 vss {cwire*cscale}
Cw_mid5 mid5 vss {cwire*cscale}
Cw_mid6 mid6 vss {cwire*cscale}
Cw_mid7 mid7 vss {cwire*cscale}
.ends mux8
