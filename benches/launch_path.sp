MITE launch path bench: phase buffers, main mux, predrivers and driver at code 0 into the reference load
.include header.spice
.include cells.spice

* The pad step that the link model takes: the driver at code 0 driven through its own mux and
* predriver, so that the mux output's settling over a run (a long creep after each edge) and the
* data-dependent delay it gives reach the pad, which the driver bench's CML sources do not show.
.param ui=62.5p
.param tphase=20p
* Termination code of the corner, the one nearest 50 ohm; 71 is the typical code.
.param tcode=71
.param bit0={tcode-2*floor(tcode/2)}
.param bit1={floor(tcode/2)-2*floor(tcode/4)}
.param bit2={floor(tcode/4)-2*floor(tcode/8)}
.param bit3={floor(tcode/8)-2*floor(tcode/16)}
.param bit4={floor(tcode/16)-2*floor(tcode/32)}
.param bit5={floor(tcode/32)-2*floor(tcode/64)}
.param bit6={floor(tcode/64)-2*floor(tcode/128)}
.param n=0
* dvdd moves the supply alone (the phases and data keep their levels), for the path's delay against vdd
.param dvdd=0

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd+dvdd}
Iref vdd iref 100u
Xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd 0 bias

* PHASES
* 2 GHz, 50% duty, phase k rising at k UI, each behind 100 ohm and its own phase buffer. Phases 4 to 7
* start high, so the operating point is the steady state of branch 7 sending a long run of zeros.
Vph0 srcph0 0 pulse(0 {vdd} 0 {tphase} {tphase} {4*ui-tphase} {8*ui})
Vph1 srcph1 0 pulse(0 {vdd} {1*ui} {tphase} {tphase} {4*ui-tphase} {8*ui})
Vph2 srcph2 0 pulse(0 {vdd} {2*ui} {tphase} {tphase} {4*ui-tphase} {8*ui})
Vph3 srcph3 0 pulse(0 {vdd} {3*ui} {tphase} {tphase} {4*ui-tphase} {8*ui})
Vph4 srcph4 0 pulse({vdd} 0 0 {tphase} {tphase} {4*ui-tphase} {8*ui})
Vph5 srcph5 0 pulse({vdd} 0 {1*ui} {tphase} {tphase} {4*ui-tphase} {8*ui})
Vph6 srcph6 0 pulse({vdd} 0 {2*ui} {tphase} {tphase} {4*ui-tphase} {8*ui})
Vph7 srcph7 0 pulse({vdd} 0 {3*ui} {tphase} {tphase} {4*ui-tphase} {8*ui})
Rph0 srcph0 phase0 100
Rph1 srcph1 phase1 100
Rph2 srcph2 phase2 100
Rph3 srcph3 phase3 100
Rph4 srcph4 phase4 100
Rph5 srcph5 phase5 100
Rph6 srcph6 phase6 100
Rph7 srcph7 phase7 100
* one phase buffer a phase, as in the transmitter
Xpb0 phase0 ph0 vdd 0 phase_buffer
Xpb1 phase1 ph1 vdd 0 phase_buffer
Xpb2 phase2 ph2 vdd 0 phase_buffer
Xpb3 phase3 ph3 vdd 0 phase_buffer
Xpb4 phase4 ph4 vdd 0 phase_buffer
Xpb5 phase5 ph5 vdd 0 phase_buffer
Xpb6 phase6 ph6 vdd 0 phase_buffer
Xpb7 phase7 ph7 vdd 0 phase_buffer

* RETIMER CLOCK PINS
* each phase also clocks one retimer, whose clock input is a 2-fin inverter
Nclkn0 clkn0 ph0 0 0 nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nclkp0 clkn0 ph0 vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nclkn1 clkn1 ph1 0 0 nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nclkp1 clkn1 ph1 vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nclkn2 clkn2 ph2 0 0 nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nclkp2 clkn2 ph2 vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nclkn3 clkn3 ph3 0 0 nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nclkp3 clkn3 ph3 vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nclkn4 clkn4 ph4 0 0 nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nclkp4 clkn4 ph4 vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nclkn5 clkn5 ph5 0 0 nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nclkp5 clkn5 ph5 vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nclkn6 clkn6 ph6 0 0 nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nclkp6 clkn6 ph6 vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nclkn7 clkn7 ph7 0 0 nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n
Nclkp7 clkn7 ph7 vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n

* DATA
* Retimed CMOS data, bit n changing 4 UI before its window plus 20 ps clock to output. After the
* zeros of the operating point the bits are 00, eight ones, 01010101, 10101010 and 11, so every
* branch boundary sees a rising and a falling edge.
Vd0 srcd0 0 pwl(0 0 270p 0 288p {vdd} 770p {vdd} 788p 0 1270p 0 1288p {vdd})
Rd0 srcd0 d0 100
Vdb0 srcdb0 0 pwl(0 {vdd} 270p {vdd} 288p 0 770p 0 788p {vdd} 1270p {vdd} 1288p 0)
Rdb0 srcdb0 db0 100
Vd1 srcd1 0 pwl(0 0 332.5p 0 350.5p {vdd} 1332.5p {vdd} 1350.5p 0)
Rd1 srcd1 d1 100
Vdb1 srcdb1 0 pwl(0 {vdd} 332.5p {vdd} 350.5p 0 1332.5p 0 1350.5p {vdd})
Rdb1 srcdb1 db1 100
Vd2 srcd2 0 pwl(0 {vdd} 395p {vdd} 413p 0 895p 0 913p {vdd})
Rd2 srcd2 d2 100
Vdb2 srcdb2 0 pwl(0 0 395p 0 413p {vdd} 895p {vdd} 913p 0)
Rdb2 srcdb2 db2 100
Vd3 srcd3 0 pwl(0 {vdd} 957.5p {vdd} 975.5p 0 1457.5p 0 1475.5p {vdd})
Rd3 srcd3 d3 100
Vdb3 srcdb3 0 pwl(0 0 957.5p 0 975.5p {vdd} 1457.5p {vdd} 1475.5p 0)
Rdb3 srcdb3 db3 100
Vd4 srcd4 0 pwl(0 0 20p 0 38p {vdd} 520p {vdd} 538p 0 1020p 0 1038p {vdd})
Rd4 srcd4 d4 100
Vdb4 srcdb4 0 pwl(0 {vdd} 20p {vdd} 38p 0 520p 0 538p {vdd} 1020p {vdd} 1038p 0)
Rdb4 srcdb4 db4 100
Vd5 srcd5 0 pwl(0 0 82.5p 0 100.5p {vdd} 1082.5p {vdd} 1100.5p 0)
Rd5 srcd5 d5 100
Vdb5 srcdb5 0 pwl(0 {vdd} 82.5p {vdd} 100.5p 0 1082.5p 0 1100.5p {vdd})
Rdb5 srcdb5 db5 100
Vd6 srcd6 0 pwl(0 0 145p 0 163p {vdd} 645p {vdd} 663p 0 1145p 0 1163p {vdd})
Rd6 srcd6 d6 100
Vdb6 srcdb6 0 pwl(0 {vdd} 145p {vdd} 163p 0 645p 0 663p {vdd} 1145p {vdd} 1163p 0)
Rdb6 srcdb6 db6 100
Vd7 srcd7 0 pwl(0 0 207.5p 0 225.5p {vdd} 1207.5p {vdd} 1225.5p 0)
Rd7 srcd7 d7 100
Vdb7 srcdb7 0 pwl(0 {vdd} 207.5p {vdd} 225.5p 0 1207.5p 0 1225.5p {vdd})
Rdb7 srcdb7 db7 100

* MULTIPLEXERS
Xmuxm d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ muxm_p muxm_n nbias_mux pbias_mux vdd 0 mux8
* the post mux holds fixed data; at code 0 the post pair carries no unit
Xmuxp vdd 0 vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph0
+ muxp_p muxp_n nbias_mux pbias_mux vdd 0 mux8

* PREDRIVERS
Xpremain muxm_p muxm_n mainp mainn nbias_pre pbias_pre vdd 0 predriver
Xprepost muxp_n muxp_p postp postn nbias_pre pbias_pre vdd 0 predriver

* DRIVER
* Static code bits come from logic, so each is given a source resistance.
Vcode0 codesrc0 0 {n > 0 ? vdd : 0}
Rcode0 codesrc0 code0 1k
Vcode1 codesrc1 0 {n > 1 ? vdd : 0}
Rcode1 codesrc1 code1 1k
Vcode2 codesrc2 0 {n > 2 ? vdd : 0}
Rcode2 codesrc2 code2 1k
Vcode3 codesrc3 0 {n > 3 ? vdd : 0}
Rcode3 codesrc3 code3 1k
Vcode4 codesrc4 0 {n > 4 ? vdd : 0}
Rcode4 codesrc4 code4 1k
Vcode5 codesrc5 0 {n > 5 ? vdd : 0}
Rcode5 codesrc5 code5 1k
Vcode6 codesrc6 0 {n > 6 ? vdd : 0}
Rcode6 codesrc6 code6 1k
Vcode7 codesrc7 0 {n > 7 ? vdd : 0}
Rcode7 codesrc7 code7 1k
Vcode8 codesrc8 0 {n > 8 ? vdd : 0}
Rcode8 codesrc8 code8 1k
Vcode9 codesrc9 0 {n > 9 ? vdd : 0}
Rcode9 codesrc9 code9 1k
Vcode10 codesrc10 0 {n > 10 ? vdd : 0}
Rcode10 codesrc10 code10 1k
Vcode11 codesrc11 0 {n > 11 ? vdd : 0}
Rcode11 codesrc11 code11 1k
Vcode12 codesrc12 0 {n > 12 ? vdd : 0}
Rcode12 codesrc12 code12 1k
Vcode13 codesrc13 0 {n > 13 ? vdd : 0}
Rcode13 codesrc13 code13 1k
Vcode14 codesrc14 0 {n > 14 ? vdd : 0}
Rcode14 codesrc14 code14 1k
Vcode15 codesrc15 0 {n > 15 ? vdd : 0}
Rcode15 codesrc15 code15 1k
Vcode16 codesrc16 0 {n > 16 ? vdd : 0}
Rcode16 codesrc16 code16 1k
Vcode17 codesrc17 0 {n > 17 ? vdd : 0}
Rcode17 codesrc17 code17 1k
Vcode18 codesrc18 0 {n > 18 ? vdd : 0}
Rcode18 codesrc18 code18 1k
Vcode19 codesrc19 0 {n > 19 ? vdd : 0}
Rcode19 codesrc19 code19 1k
Vensrc ensrc 0 {vdd}
Ren ensrc en 1k
Vtail drvss 0 0
Vsensep padp drvpadp 0
Vsensen padn drvpadn 0
Xdrv mainp mainn postp postn drvpadp drvpadn code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 en nbias_drv vdd drvss driver

* PADS AND REFERENCE LOAD
* Termination at code tcode, pad capacitance, and a matched lossless line into 50 ohm to 0.7 V.
Vterm0 tcsrc0 0 {bit0*vdd}
Rterm0 tcsrc0 tc0 1k
Vterm1 tcsrc1 0 {bit1*vdd}
Rterm1 tcsrc1 tc1 1k
Vterm2 tcsrc2 0 {bit2*vdd}
Rterm2 tcsrc2 tc2 1k
Vterm3 tcsrc3 0 {bit3*vdd}
Rterm3 tcsrc3 tc3 1k
Vterm4 tcsrc4 0 {bit4*vdd}
Rterm4 tcsrc4 tc4 1k
Vterm5 tcsrc5 0 {bit5*vdd}
Rterm5 tcsrc5 tc5 1k
Vterm6 tcsrc6 0 {bit6*vdd}
Rterm6 tcsrc6 tc6 1k
Xtermp padp tc0 tc1 tc2 tc3 tc4 tc5 tc6 vdd termination
Xtermn padn tc0 tc1 tc2 tc3 tc4 tc5 tc6 vdd termination
Xpadp padp 0 pad
Xpadn padn 0 pad
Tlinep padp 0 farp 0 z0=50 td=100p
Tlinen padn 0 farn 0 z0=50 td=100p
Vfar far 0 0.7
Rloadp farp far 50
Rloadn farn far 50

* The operating point is the settled state of long zeros. The run of eight ones starts at bit 2.
.option rshunt=1e12
.option method=gear
* to the crossing of the last change, at bit 26 (1.625 ns and the path's delay)
.tran 0.5p 1.8n 0 1p

.control
run
let end_time = time[length(time) - 1]
if end_time lt 1.79e-9
  echo "error: run ended at $&end_time"
else
  let vdiff = v(padp) - v(padn)
  meas tran tcross when vdiff=0 rise=1
  set wr_singlescale
  set wr_vecnames
  option numdgt=9
  wrdata pad_path.txt v(padp) v(padn) v(mainp) v(mainn) v(muxm_p) v(muxm_n)
  echo "pad_path_written = 1"
end
.endc
.end
