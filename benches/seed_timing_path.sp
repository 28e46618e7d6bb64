phase buffers, main mux and predriver under mismatch: UI widths at the predriver output
.include header.spice
.include cells.spice
.include seeded.spice

.param ui=62.5p
.param tphase=20p

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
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
* one seeded copy a buffer, so that each phase has its own draw
Xpb0 phase0 ph0 vdd 0 phase_buffer_seed0
Xpb1 phase1 ph1 vdd 0 phase_buffer_seed1
Xpb2 phase2 ph2 vdd 0 phase_buffer_seed2
Xpb3 phase3 ph3 vdd 0 phase_buffer_seed3
Xpb4 phase4 ph4 vdd 0 phase_buffer_seed4
Xpb5 phase5 ph5 vdd 0 phase_buffer_seed5
Xpb6 phase6 ph6 vdd 0 phase_buffer_seed6
Xpb7 phase7 ph7 vdd 0 phase_buffer_seed7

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
+ muxm_p muxm_n nbias_mux pbias_mux vdd 0 mux8_seed
* the post mux is a load on the phases here, with fixed data
Xmuxp vdd 0 vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph0
+ muxp_p muxp_n nbias_mux pbias_mux vdd 0 mux8

* PREDRIVER AND ITS LOAD
Xprem muxm_p muxm_n mainp mainn nbias_pre pbias_pre vdd 0 predriver_seed
* The driver's main pair as in circuits/driver.sp, at code 0, on one tail at the bias diode's density
* in place of its 64 units, which keeps the bench short.
Nmainp padn mainp main 0 nmos_lvt l=20n nfin=900 asej=413.1f adej=413.1f psej=7.65u pdej=7.65u
Nmainn padp mainn main 0 nmos_lvt l=20n nfin=900 asej=413.1f adej=413.1f psej=7.65u pdej=7.65u
Nmaintail main nbias_drv 0 0 nmos_lvt l=20n nfin=640 asej=293.8f adej=293.8f psej=5.44u pdej=5.44u
Rtermp vdd padp 25
Rtermn vdd padn 25
Cpadp padp 0 150f
Cpadn padn 0 150f

* Every node gets 1e12 ohm to ground, so the stack nodes between two off switches have a DC path.
* Without it the operating point failed at ss_cold on one seed.
.option rshunt=1e12
.tran 0.5p 1.75n 0 1p

.control
run
let end_time = time[length(time) - 1]
if end_time lt 1.74e-9
  echo "error: run ended at $&end_time"
else
  let pre = v(mainp) - v(mainn)
  let mux = v(muxm_p) - v(muxm_n)
  set wr_singlescale
  set wr_vecnames
  option numdgt=9
  wrdata waves.txt pre mux v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
  echo "waves_written = 1"
end
.endc
.end
