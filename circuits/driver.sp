.subckt driver_unit drain bias vss
Ntail drain bias vss vss nmos_lvt l=20n nfin=20 $ 125 uA at 6.25 uA a fin, Vdsat 0.16 V at ss_hot
.ends driver_unit

.subckt driver_steer main post unit code vdd vss cwire=0.15f
Npost post code unit vss nmos_lvt l=20n nfin=40 $ about 35 mV drop at 125 uA at ss_hot, which leaves the unit 35 mV above Vdsat
Nmain main codeb unit vss nmos_lvt l=20n nfin=40 $ matched to Npost
Ninvp codeb code vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size
Ninvn codeb code vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size
Cw_unit unit vss {cwire*cscale}
Cw_codeb codeb vss {cwire*cscale}
.ends driver_steer

.subckt driver mainp mainn postp postn padp padn code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 en nbias vdd vss cwire=0.15f

* MAIN PAIR
Nmainp padn mainp main vss nmos_lvt l=20n nfin=900 $ 8.9 uA a fin holds the main node near 0.22 V at ss_hot with the gate 40 mV below the rail
Nmainn padp mainn main vss nmos_lvt l=20n nfin=900 $ matched to Nmainp

* POST PAIR
Npostp padn postp post vss nmos_lvt l=20n nfin=281 $ 2.5 mA at code 20, the density of the main pair
Npostn padp postn post vss nmos_lvt l=20n nfin=281 $ matched to Npostp

* LOCAL BIAS
* The units run at half the density of the bias diode for a lower Vdsat, so nbias is copied
* through a PMOS mirror into a local diode. The cascode gate is the enable.
Ncascode pgate en refdrain vss nmos_lvt l=20n nfin=4 $ copy of the bias block's cascode, 12.5 uA a fin
Nref refdrain nbias vss vss nmos_lvt l=20n nfin=4 $ 50 uA, half of the bias diode
Npdiodeupper pdiodemid pgate vdd vdd pmos_lvt l=20n nfin=48 $ stacked pair, so the copy's current moves less with its drain voltage
Npdiodelower pgate pgate pdiodemid vdd pmos_lvt l=20n nfin=48 $ 1 uA a fin keeps pgate high enough for the cascode at ss_cold
Npsourceupper psourcemid pgate vdd vdd pmos_lvt l=20n nfin=50 $ 4% above Npdiodeupper, which trims the total to 8.0 mA at tt
Npsourcelower bias pgate psourcemid vdd pmos_lvt l=20n nfin=50 $ as Npsourceupper
Ndiode bias bias vss vss nmos_lvt l=20n nfin=8 $ 50 uA at the unit density of 6.25 uA a fin
Cbias bias vss {200f*cscale} $ holds the unit gates against the main node's Cgd kicks

* ENABLE
Npoff pgate en vdd vdd pmos_lvt l=20n nfin=2 $ shuts the PMOS copy when disabled
Nbiasoff bias enb vss vss nmos_lvt l=20n nfin=2 $ pulls the unit gates to vss when disabled
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 $ minimum size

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
Cw_refdrain refdrain vss {cwire*cscale}
Cw_pgate pgate vss {cwire*cscale}
Cw_pdiodemid pdiodemid vss {cwire*cscale}
Cw_psourcemid psourcemid vss {cwire*cscale}
Cw_bias bias vss {cwire*cscale}
Cw_enb enb vss {cwire*cscale}
.ends driver
