.subckt driver_unit drain bias vss
Ntail drain bias vss vss nmos_lvt l=20n nfin=20 asej=9.18f adej=9.18f psej=170n pdej=170n $ 125 uA at 6.25 uA a fin, Vdsat 0.16 V at ss_hot
.ends driver_unit

.subckt driver_steer main post unit code vdd vss cwire=0.15f
Npost post code unit vss nmos_lvt l=20n nfin=64 asej=29.38f adej=29.38f psej=544n pdej=544n $ 64 fins for about 21 mV of drop at 125 uA at ss_hot, so a unit keeps 30 mV above Vdsat with the driver current at 8 mA
Nmain main codeb unit vss nmos_lvt l=20n nfin=64 asej=29.38f adej=29.38f psej=544n pdej=544n $ matched to Npost
Ninvp codeb code vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ static code, minimum size
Ninvn codeb code vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ static code, minimum size
Cw_unit unit vss {cwire*cscale}
Cw_codeb codeb vss {cwire*cscale}
.ends driver_steer

.subckt driver mainp mainn postp postn padp padn code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 en nbias vdd vss cwire=0.15f

* MAIN PAIR
* Ten instances a side: the pair steers only part of its current on the predriver's swing at
* ff_hot, so one device's threshold offset moved the pad current by a third.
Nmainp0 padn mainp main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n $ 900 fins at 8.9 uA a fin hold the main node near 0.22 V at ss_hot with the gate 40 mV below the rail
Nmainp1 padn mainp main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n
Nmainp2 padn mainp main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n
Nmainp3 padn mainp main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n
Nmainp4 padn mainp main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n
Nmainp5 padn mainp main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n
Nmainp6 padn mainp main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n
Nmainp7 padn mainp main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n
Nmainp8 padn mainp main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n
Nmainp9 padn mainp main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n
Nmainn0 padp mainn main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n $ matched to Nmainp
Nmainn1 padp mainn main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n
Nmainn2 padp mainn main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n
Nmainn3 padp mainn main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n
Nmainn4 padp mainn main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n
Nmainn5 padp mainn main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n
Nmainn6 padp mainn main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n
Nmainn7 padp mainn main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n
Nmainn8 padp mainn main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n
Nmainn9 padp mainn main vss nmos_lvt l=20n nfin=90 asej=41.31f adej=41.31f psej=782n pdej=782n

* POST PAIR
Npostp0 padn postp post vss nmos_lvt l=20n nfin=29 asej=13.31f adej=13.31f psej=272n pdej=272n $ 281 fins, 2.5 mA at code 20, the density of the main pair
Npostp1 padn postp post vss nmos_lvt l=20n nfin=28 asej=12.85f adej=12.85f psej=238n pdej=238n
Npostp2 padn postp post vss nmos_lvt l=20n nfin=28 asej=12.85f adej=12.85f psej=238n pdej=238n
Npostp3 padn postp post vss nmos_lvt l=20n nfin=28 asej=12.85f adej=12.85f psej=238n pdej=238n
Npostp4 padn postp post vss nmos_lvt l=20n nfin=28 asej=12.85f adej=12.85f psej=238n pdej=238n
Npostp5 padn postp post vss nmos_lvt l=20n nfin=28 asej=12.85f adej=12.85f psej=238n pdej=238n
Npostp6 padn postp post vss nmos_lvt l=20n nfin=28 asej=12.85f adej=12.85f psej=238n pdej=238n
Npostp7 padn postp post vss nmos_lvt l=20n nfin=28 asej=12.85f adej=12.85f psej=238n pdej=238n
Npostp8 padn postp post vss nmos_lvt l=20n nfin=28 asej=12.85f adej=12.85f psej=238n pdej=238n
Npostp9 padn postp post vss nmos_lvt l=20n nfin=28 asej=12.85f adej=12.85f psej=238n pdej=238n
Npostn0 padp postn post vss nmos_lvt l=20n nfin=29 asej=13.31f adej=13.31f psej=272n pdej=272n $ matched to Npostp
Npostn1 padp postn post vss nmos_lvt l=20n nfin=28 asej=12.85f adej=12.85f psej=238n pdej=238n
Npostn2 padp postn post vss nmos_lvt l=20n nfin=28 asej=12.85f adej=12.85f psej=238n pdej=238n
Npostn3 padp postn post vss nmos_lvt l=20n nfin=28 asej=12.85f adej=12.85f psej=238n pdej=238n
Npostn4 padp postn post vss nmos_lvt l=20n nfin=28 asej=12.85f adej=12.85f psej=238n pdej=238n
Npostn5 padp postn post vss nmos_lvt l=20n nfin=28 asej=12.85f adej=12.85f psej=238n pdej=238n
Npostn6 padp postn post vss nmos_lvt l=20n nfin=28 asej=12.85f adej=12.85f psej=238n pdej=238n
Npostn7 padp postn post vss nmos_lvt l=20n nfin=28 asej=12.85f adej=12.85f psej=238n pdej=238n
Npostn8 padp postn post vss nmos_lvt l=20n nfin=28 asej=12.85f adej=12.85f psej=238n pdej=238n
Npostn9 padp postn post vss nmos_lvt l=20n nfin=28 asej=12.85f adej=12.85f psej=238n pdej=238n

* UNIT GATE LINE
* nbias is the gate of the bias block's reference diode, which runs at the unit density with
* its drain near the main node, so the units copy it with no stage between them. The switch
* carries no current, so it drops nothing while enabled.
Nbiason bias en nbias vss nmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n $ with Nbiasonp, about 3 kohm into the unit gates at ss_cold
Nbiasonp bias enb nbias vdd pmos_lvt l=20n nfin=8 asej=3.672f adej=3.672f psej=68n pdej=68n $ matched to Nbiason, since neither alone has 0.3 V of drive at ss_cold
Cbias bias vss {200f*cscale} $ holds the unit gates against the main node's Cgd kicks

* ENABLE
Nbiasoff bias enb vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ pulls the unit gates to vss when disabled
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ minimum size
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ minimum size

* FIXED MAIN UNITS
Xunit0 main bias vss driver_unit
Xunit1 main bias vss driver_unit
Xunit2 main bias vss driver_unit
Xunit3 main bias vss driver_unit
Xunit4 main bias vss driver_unit
Xunit5 main bias vss driver_unit
Xunit6 main bias vss driver_unit
Xunit7 main bias vss driver_unit
Xunit8 main bias vss driver_unit
Xunit9 main bias vss driver_unit
Xunit10 main bias vss driver_unit
Xunit11 main bias vss driver_unit
Xunit12 main bias vss driver_unit
Xunit13 main bias vss driver_unit
Xunit14 main bias vss driver_unit
Xunit15 main bias vss driver_unit
Xunit16 main bias vss driver_unit
Xunit17 main bias vss driver_unit
Xunit18 main bias vss driver_unit
Xunit19 main bias vss driver_unit
Xunit20 main bias vss driver_unit
Xunit21 main bias vss driver_unit
Xunit22 main bias vss driver_unit
Xunit23 main bias vss driver_unit
Xunit24 main bias vss driver_unit
Xunit25 main bias vss driver_unit
Xunit26 main bias vss driver_unit
Xunit27 main bias vss driver_unit
Xunit28 main bias vss driver_unit
Xunit29 main bias vss driver_unit
Xunit30 main bias vss driver_unit
Xunit31 main bias vss driver_unit
Xunit32 main bias vss driver_unit
Xunit33 main bias vss driver_unit
Xunit34 main bias vss driver_unit
Xunit35 main bias vss driver_unit
Xunit36 main bias vss driver_unit
Xunit37 main bias vss driver_unit
Xunit38 main bias vss driver_unit
Xunit39 main bias vss driver_unit
Xunit40 main bias vss driver_unit
Xunit41 main bias vss driver_unit
Xunit42 main bias vss driver_unit
Xunit43 main bias vss driver_unit

* STEERED UNITS
Xunit44 unit44 bias vss driver_unit
Xsteer44 main post unit44 code0 vdd vss driver_steer cwire={cwire}
Xunit45 unit45 bias vss driver_unit
Xsteer45 main post unit45 code1 vdd vss driver_steer cwire={cwire}
Xunit46 unit46 bias vss driver_unit
Xsteer46 main post unit46 code2 vdd vss driver_steer cwire={cwire}
Xunit47 unit47 bias vss driver_unit
Xsteer47 main post unit47 code3 vdd vss driver_steer cwire={cwire}
Xunit48 unit48 bias vss driver_unit
Xsteer48 main post unit48 code4 vdd vss driver_steer cwire={cwire}
Xunit49 unit49 bias vss driver_unit
Xsteer49 main post unit49 code5 vdd vss driver_steer cwire={cwire}
Xunit50 unit50 bias vss driver_unit
Xsteer50 main post unit50 code6 vdd vss driver_steer cwire={cwire}
Xunit51 unit51 bias vss driver_unit
Xsteer51 main post unit51 code7 vdd vss driver_steer cwire={cwire}
Xunit52 unit52 bias vss driver_unit
Xsteer52 main post unit52 code8 vdd vss driver_steer cwire={cwire}
Xunit53 unit53 bias vss driver_unit
Xsteer53 main post unit53 code9 vdd vss driver_steer cwire={cwire}
Xunit54 unit54 bias vss driver_unit
Xsteer54 main post unit54 code10 vdd vss driver_steer cwire={cwire}
Xunit55 unit55 bias vss driver_unit
Xsteer55 main post unit55 code11 vdd vss driver_steer cwire={cwire}
Xunit56 unit56 bias vss driver_unit
Xsteer56 main post unit56 code12 vdd vss driver_steer cwire={cwire}
Xunit57 unit57 bias vss driver_unit
Xsteer57 main post unit57 code13 vdd vss driver_steer cwire={cwire}
Xunit58 unit58 bias vss driver_unit
Xsteer58 main post unit58 code14 vdd vss driver_steer cwire={cwire}
Xunit59 unit59 bias vss driver_unit
Xsteer59 main post unit59 code15 vdd vss driver_steer cwire={cwire}
Xunit60 unit60 bias vss driver_unit
Xsteer60 main post unit60 code16 vdd vss driver_steer cwire={cwire}
Xunit61 unit61 bias vss driver_unit
Xsteer61 main post unit61 code17 vdd vss driver_steer cwire={cwire}
Xunit62 unit62 bias vss driver_unit
Xsteer62 main post unit62 code18 vdd vss driver_steer cwire={cwire}
Xunit63 unit63 bias vss driver_unit
Xsteer63 main post unit63 code19 vdd vss driver_steer cwire={cwire}

* WIRE LOAD
Cw_padp padp vss {cwire*cscale}
Cw_padn padn vss {cwire*cscale}
Cw_main main vss {cwire*cscale}
Cw_post post vss {cwire*cscale}
Cw_bias bias vss {cwire*cscale}
Cw_enb enb vss {cwire*cscale}
.ends driver
