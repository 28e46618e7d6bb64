.subckt bias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd vss cwire=0.15f

* DRIVER AND PREDRIVER REFERENCE
* The diode sits under a copy of a driver switch at its current density, so its drain rests
* near the driver source node and the predriver tail node. The 64 driver tail units and the
* predriver tails, all at 12.5 uA a fin, then mirror it without a drain-voltage error.
Ncasdrv iref vdd refdrv vss nmos_lvt l=20n nfin=8 $ 12.5 uA a fin like the main pair at 8 mA
Nrefdrv refdrv iref vss vss nmos_lvt l=20n nfin=8 $ 100 uA at the tail density of 12.5 uA a fin
Rfiltdrv iref nbias_drv {2k*rscale} $ 1 ns filter with the decoupling below
Cdecdrv nbias_drv vss {500f*cscale} $ holds nbias_drv against the tail drains' Cgd
Rfiltpre iref nbias_pre {2k*rscale} $ separate line, so predriver kicks stay off the driver tails
Cdecpre nbias_pre vss {500f*cscale} $ holds nbias_pre against the tail drains' Cgd

* MIRROR TO PMOS
Nmirror pmirror iref vss vss nmos_lvt l=20n nfin=4 $ 50 uA
Npdiode pmirror pmirror vdd vdd pmos_lvt l=20n nfin=16 $ 50 uA at low density, so the copy saturates with 0.15 V
Nsrcmux nbias_mux pmirror vdd vdd pmos_lvt l=20n nfin=13 $ 47 uA, one sixteenth of the mux tail, less 10% for its larger drain-source voltage

* MUX TAIL DIODE
* One sixteenth of a conducting mux branch, so the diode drain rests at the mux tail node.
Ndatamux nbias_mux vdd upmux vss nmos_lvt l=20n nfin=8 $ one sixteenth of the data device
Nuppermux upmux vdd midmux vss nmos_lvt l=20n nfin=10 $ one sixteenth of the upper switch
Nlowermux midmux vdd refmux vss nmos_lvt l=20n nfin=10 $ one sixteenth of the lower switch
Nrefmux refmux nbias_mux vss vss nmos_lvt l=20n nfin=16 $ one sixteenth of the mux tail
Cdecmux nbias_mux vss {500f*cscale} $ holds nbias_mux against the tail drain's Cgd

* PREDRIVER REPLICA HALF-CELL
Nreptailpre reptailpre nbias_pre vss vss nmos_lvt l=20n nfin=8 $ one fifteenth of the predriver, 100 uA
Nrepinpre reppre vdd reptailpre vss nmos_lvt l=20n nfin=8 $ one fifteenth of the input device, gate at the high level
Nrepldpre reppre pbias_pre vdd vdd pmos_lvt l=20n nfin=8 $ one fifteenth of the load

* PREDRIVER TARGET
* vdd less 0.25 V at 0.7 V, a ratio so that rscale cancels
Rtoppre vdd tgtpre {50k*rscale}
Rbotpre tgtpre vss {90k*rscale}

* PREDRIVER ERROR AMPLIFIER
* The first stage has no tail because its inputs sit too low for one. The second stage sinks
* through a copy of the target-side input device, so both stages track and leave no offset.
Namp1pre amp1pre tgtpre vss vss nmos_lvt l=20n nfin=2 $ two fins to halve the offset
Namp2pre amp2pre reppre vss vss nmos_lvt l=20n nfin=2 $ matched to Namp1pre
Nmld1pre amp1pre amp1pre vdd vdd pmos_lvt l=20n nfin=2 $ mirror load
Nmld2pre amp2pre amp1pre vdd vdd pmos_lvt l=20n nfin=2 $ matched to Nmld1pre
Nouthipre pbias_pre amp2pre vdd vdd pmos_lvt l=20n nfin=1 $ half the first-stage current
Noutlopre pbias_pre tgtpre vss vss nmos_lvt l=20n nfin=1 $ tracks Namp1pre
Cdompre pbias_pre vdd {1p*cscale} $ dominant pole, and the load gates follow vdd

* MUX REPLICA HALF-CELL
Nreptailmux reptailmux nbias_mux vss vss nmos_lvt l=20n nfin=16 $ one sixteenth of the mux, 47 uA
Nreplomux repmidmux vdd reptailmux vss nmos_lvt l=20n nfin=10 $ one sixteenth of the lower switch
Nrepupmux reptopmux vdd repmidmux vss nmos_lvt l=20n nfin=10 $ one sixteenth of the upper switch
Nrepdatmux repmux vdd reptopmux vss nmos_lvt l=20n nfin=8 $ one sixteenth of the data device
Nrepldmux repmux pbias_mux vdd vdd pmos_lvt l=20n nfin=4 $ one sixteenth of the load

* MUX TARGET
* vdd less 0.3 V at 0.7 V, a ratio so that rscale cancels
Rtopmux vdd tgtmux {60k*rscale}
Rbotmux tgtmux vss {80k*rscale}

* MUX ERROR AMPLIFIER
Namp1mux amp1mux tgtmux vss vss nmos_lvt l=20n nfin=2 $ two fins to halve the offset
Namp2mux amp2mux repmux vss vss nmos_lvt l=20n nfin=2 $ matched to Namp1mux
Nmld1mux amp1mux amp1mux vdd vdd pmos_lvt l=20n nfin=2 $ mirror load
Nmld2mux amp2mux amp1mux vdd vdd pmos_lvt l=20n nfin=2 $ matched to Nmld1mux
Nouthimux pbias_mux amp2mux vdd vdd pmos_lvt l=20n nfin=1 $ half the first-stage current
Noutlomux pbias_mux tgtmux vss vss nmos_lvt l=20n nfin=1 $ tracks Namp1mux
Cdommux pbias_mux vdd {2p*cscale} $ dominant pole, 2 pF for phase margin at ff_cold where the loop gain is highest

* WIRE LOAD
Cw_refdrv refdrv vss {cwire*cscale}
Cw_pmirror pmirror vss {cwire*cscale}
Cw_upmux upmux vss {cwire*cscale}
Cw_midmux midmux vss {cwire*cscale}
Cw_refmux refmux vss {cwire*cscale}
Cw_reptailpre reptailpre vss {cwire*cscale}
Cw_reppre reppre vss {cwire*cscale}
Cw_tgtpre tgtpre vss {cwire*cscale}
Cw_amp1pre amp1pre vss {cwire*cscale}
Cw_amp2pre amp2pre vss {cwire*cscale}
Cw_pbias_pre pbias_pre vss {cwire*cscale}
Cw_reptailmux reptailmux vss {cwire*cscale}
Cw_repmidmux repmidmux vss {cwire*cscale}
Cw_reptopmux reptopmux vss {cwire*cscale}
Cw_repmux repmux vss {cwire*cscale}
Cw_tgtmux tgtmux vss {cwire*cscale}
Cw_amp1mux amp1mux vss {cwire*cscale}
Cw_amp2mux amp2mux vss {cwire*cscale}
Cw_pbias_mux pbias_mux vss {cwire*cscale}
Cw_nbias_drv nbias_drv vss {cwire*cscale}
Cw_nbias_pre nbias_pre vss {cwire*cscale}
Cw_nbias_mux nbias_mux vss {cwire*cscale}
.ends bias
