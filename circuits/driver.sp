.subckt driver mainp mainn postp postn padp padn code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 nbias vdd vss cwire=0.15f

* MAIN PAIR
Nmainp padn mainp main vss nmos_lvt l=20n nfin=600 $ 8 mA with 0.48 V gate drive at ss_cold, source node above 0.15 V
Nmainn padp mainn main vss nmos_lvt l=20n nfin=600 $ matched to Nmainp

* POST PAIR
Npostp padn postp post vss nmos_lvt l=20n nfin=200 $ 2.5 mA at code 20, same density as the main pair
Npostn padp postn post vss nmos_lvt l=20n nfin=200 $ matched to Npostp

* FIXED MAIN UNITS
* One instance for each 125 uA unit, so that unit offsets average as on silicon.
Nunit0 main nbias vss vss nmos_lvt l=20n nfin=10 $ 125 uA at 12.5 uA a fin, the density of the bias diode
Nunit1 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit2 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit3 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit4 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit5 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit6 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit7 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit8 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit9 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit10 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit11 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit12 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit13 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit14 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit15 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit16 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit17 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit18 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit19 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit20 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit21 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit22 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit23 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit24 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit25 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit26 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit27 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit28 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit29 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit30 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit31 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit32 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit33 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit34 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit35 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit36 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit37 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit38 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit39 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit40 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit41 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit42 main nbias vss vss nmos_lvt l=20n nfin=10
Nunit43 main nbias vss vss nmos_lvt l=20n nfin=10

* STEERED UNITS
Nunit44 unit44 nbias vss vss nmos_lvt l=20n nfin=10 $ as the fixed units
Nsteerpost44 post code0 unit44 vss nmos_lvt l=20n nfin=16 $ 30 mV drop at 125 uA with the gate at the rail
Nsteermain44 main codeb0 unit44 vss nmos_lvt l=20n nfin=16 $ matched to Nsteerpost
Ninvp0 codeb0 code0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size
Ninvn0 codeb0 code0 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size
Nunit45 unit45 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost45 post code1 unit45 vss nmos_lvt l=20n nfin=16
Nsteermain45 main codeb1 unit45 vss nmos_lvt l=20n nfin=16
Ninvp1 codeb1 code1 vdd vdd pmos_lvt l=20n nfin=1
Ninvn1 codeb1 code1 vss vss nmos_lvt l=20n nfin=1
Nunit46 unit46 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost46 post code2 unit46 vss nmos_lvt l=20n nfin=16
Nsteermain46 main codeb2 unit46 vss nmos_lvt l=20n nfin=16
Ninvp2 codeb2 code2 vdd vdd pmos_lvt l=20n nfin=1
Ninvn2 codeb2 code2 vss vss nmos_lvt l=20n nfin=1
Nunit47 unit47 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost47 post code3 unit47 vss nmos_lvt l=20n nfin=16
Nsteermain47 main codeb3 unit47 vss nmos_lvt l=20n nfin=16
Ninvp3 codeb3 code3 vdd vdd pmos_lvt l=20n nfin=1
Ninvn3 codeb3 code3 vss vss nmos_lvt l=20n nfin=1
Nunit48 unit48 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost48 post code4 unit48 vss nmos_lvt l=20n nfin=16
Nsteermain48 main codeb4 unit48 vss nmos_lvt l=20n nfin=16
Ninvp4 codeb4 code4 vdd vdd pmos_lvt l=20n nfin=1
Ninvn4 codeb4 code4 vss vss nmos_lvt l=20n nfin=1
Nunit49 unit49 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost49 post code5 unit49 vss nmos_lvt l=20n nfin=16
Nsteermain49 main codeb5 unit49 vss nmos_lvt l=20n nfin=16
Ninvp5 codeb5 code5 vdd vdd pmos_lvt l=20n nfin=1
Ninvn5 codeb5 code5 vss vss nmos_lvt l=20n nfin=1
Nunit50 unit50 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost50 post code6 unit50 vss nmos_lvt l=20n nfin=16
Nsteermain50 main codeb6 unit50 vss nmos_lvt l=20n nfin=16
Ninvp6 codeb6 code6 vdd vdd pmos_lvt l=20n nfin=1
Ninvn6 codeb6 code6 vss vss nmos_lvt l=20n nfin=1
Nunit51 unit51 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost51 post code7 unit51 vss nmos_lvt l=20n nfin=16
Nsteermain51 main codeb7 unit51 vss nmos_lvt l=20n nfin=16
Ninvp7 codeb7 code7 vdd vdd pmos_lvt l=20n nfin=1
Ninvn7 codeb7 code7 vss vss nmos_lvt l=20n nfin=1
Nunit52 unit52 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost52 post code8 unit52 vss nmos_lvt l=20n nfin=16
Nsteermain52 main codeb8 unit52 vss nmos_lvt l=20n nfin=16
Ninvp8 codeb8 code8 vdd vdd pmos_lvt l=20n nfin=1
Ninvn8 codeb8 code8 vss vss nmos_lvt l=20n nfin=1
Nunit53 unit53 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost53 post code9 unit53 vss nmos_lvt l=20n nfin=16
Nsteermain53 main codeb9 unit53 vss nmos_lvt l=20n nfin=16
Ninvp9 codeb9 code9 vdd vdd pmos_lvt l=20n nfin=1
Ninvn9 codeb9 code9 vss vss nmos_lvt l=20n nfin=1
Nunit54 unit54 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost54 post code10 unit54 vss nmos_lvt l=20n nfin=16
Nsteermain54 main codeb10 unit54 vss nmos_lvt l=20n nfin=16
Ninvp10 codeb10 code10 vdd vdd pmos_lvt l=20n nfin=1
Ninvn10 codeb10 code10 vss vss nmos_lvt l=20n nfin=1
Nunit55 unit55 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost55 post code11 unit55 vss nmos_lvt l=20n nfin=16
Nsteermain55 main codeb11 unit55 vss nmos_lvt l=20n nfin=16
Ninvp11 codeb11 code11 vdd vdd pmos_lvt l=20n nfin=1
Ninvn11 codeb11 code11 vss vss nmos_lvt l=20n nfin=1
Nunit56 unit56 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost56 post code12 unit56 vss nmos_lvt l=20n nfin=16
Nsteermain56 main codeb12 unit56 vss nmos_lvt l=20n nfin=16
Ninvp12 codeb12 code12 vdd vdd pmos_lvt l=20n nfin=1
Ninvn12 codeb12 code12 vss vss nmos_lvt l=20n nfin=1
Nunit57 unit57 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost57 post code13 unit57 vss nmos_lvt l=20n nfin=16
Nsteermain57 main codeb13 unit57 vss nmos_lvt l=20n nfin=16
Ninvp13 codeb13 code13 vdd vdd pmos_lvt l=20n nfin=1
Ninvn13 codeb13 code13 vss vss nmos_lvt l=20n nfin=1
Nunit58 unit58 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost58 post code14 unit58 vss nmos_lvt l=20n nfin=16
Nsteermain58 main codeb14 unit58 vss nmos_lvt l=20n nfin=16
Ninvp14 codeb14 code14 vdd vdd pmos_lvt l=20n nfin=1
Ninvn14 codeb14 code14 vss vss nmos_lvt l=20n nfin=1
Nunit59 unit59 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost59 post code15 unit59 vss nmos_lvt l=20n nfin=16
Nsteermain59 main codeb15 unit59 vss nmos_lvt l=20n nfin=16
Ninvp15 codeb15 code15 vdd vdd pmos_lvt l=20n nfin=1
Ninvn15 codeb15 code15 vss vss nmos_lvt l=20n nfin=1
Nunit60 unit60 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost60 post code16 unit60 vss nmos_lvt l=20n nfin=16
Nsteermain60 main codeb16 unit60 vss nmos_lvt l=20n nfin=16
Ninvp16 codeb16 code16 vdd vdd pmos_lvt l=20n nfin=1
Ninvn16 codeb16 code16 vss vss nmos_lvt l=20n nfin=1
Nunit61 unit61 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost61 post code17 unit61 vss nmos_lvt l=20n nfin=16
Nsteermain61 main codeb17 unit61 vss nmos_lvt l=20n nfin=16
Ninvp17 codeb17 code17 vdd vdd pmos_lvt l=20n nfin=1
Ninvn17 codeb17 code17 vss vss nmos_lvt l=20n nfin=1
Nunit62 unit62 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost62 post code18 unit62 vss nmos_lvt l=20n nfin=16
Nsteermain62 main codeb18 unit62 vss nmos_lvt l=20n nfin=16
Ninvp18 codeb18 code18 vdd vdd pmos_lvt l=20n nfin=1
Ninvn18 codeb18 code18 vss vss nmos_lvt l=20n nfin=1
Nunit63 unit63 nbias vss vss nmos_lvt l=20n nfin=10
Nsteerpost63 post code19 unit63 vss nmos_lvt l=20n nfin=16
Nsteermain63 main codeb19 unit63 vss nmos_lvt l=20n nfin=16
Ninvp19 codeb19 code19 vdd vdd pmos_lvt l=20n nfin=1
Ninvn19 codeb19 code19 vss vss nmos_lvt l=20n nfin=1

* WIRE LOAD
Cw_padp padp vss {cwire*cscale}
Cw_padn padn vss {cwire*cscale}
Cw_main main vss {cwire*cscale}
Cw_post post vss {cwire*cscale}
Cw_unit44 unit44 vss {cwire*cscale}
Cw_unit45 unit45 vss {cwire*cscale}
Cw_unit46 unit46 vss {cwire*cscale}
Cw_unit47 unit47 vss {cwire*cscale}
Cw_unit48 unit48 vss {cwire*cscale}
Cw_unit49 unit49 vss {cwire*cscale}
Cw_unit50 unit50 vss {cwire*cscale}
Cw_unit51 unit51 vss {cwire*cscale}
Cw_unit52 unit52 vss {cwire*cscale}
Cw_unit53 unit53 vss {cwire*cscale}
Cw_unit54 unit54 vss {cwire*cscale}
Cw_unit55 unit55 vss {cwire*cscale}
Cw_unit56 unit56 vss {cwire*cscale}
Cw_unit57 unit57 vss {cwire*cscale}
Cw_unit58 unit58 vss {cwire*cscale}
Cw_unit59 unit59 vss {cwire*cscale}
Cw_unit60 unit60 vss {cwire*cscale}
Cw_unit61 unit61 vss {cwire*cscale}
Cw_unit62 unit62 vss {cwire*cscale}
Cw_unit63 unit63 vss {cwire*cscale}
Cw_codeb0 codeb0 vss {cwire*cscale}
Cw_codeb1 codeb1 vss {cwire*cscale}
Cw_codeb2 codeb2 vss {cwire*cscale}
Cw_codeb3 codeb3 vss {cwire*cscale}
Cw_codeb4 codeb4 vss {cwire*cscale}
Cw_codeb5 codeb5 vss {cwire*cscale}
Cw_codeb6 codeb6 vss {cwire*cscale}
Cw_codeb7 codeb7 vss {cwire*cscale}
Cw_codeb8 codeb8 vss {cwire*cscale}
Cw_codeb9 codeb9 vss {cwire*cscale}
Cw_codeb10 codeb10 vss {cwire*cscale}
Cw_codeb11 codeb11 vss {cwire*cscale}
Cw_codeb12 codeb12 vss {cwire*cscale}
Cw_codeb13 codeb13 vss {cwire*cscale}
Cw_codeb14 codeb14 vss {cwire*cscale}
Cw_codeb15 codeb15 vss {cwire*cscale}
Cw_codeb16 codeb16 vss {cwire*cscale}
Cw_codeb17 codeb17 vss {cwire*cscale}
Cw_codeb18 codeb18 vss {cwire*cscale}
Cw_codeb19 codeb19 vss {cwire*cscale}
.ends driver
