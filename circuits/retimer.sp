.subckt retimer d clk q qb vdd vss cwire=0.15f
* CLOCK PHASES
Nnc1 clkn clk vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ the only load on the clock pin, 0.2 to 0.28 fF
Npc1 clkn clk vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ as Nnc1
Nnc2 clkp clkn vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ drives 8 gate fins where clkn drives 12
Npc2 clkp clkn vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ as Nnc2

* DATA RAILS
Nnd1 dn d vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ writes mb through a 2-fin gate against a 1-fin keeper
Npd1 dn d vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ as Nnd1
Nnd2 dp dn vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ writes m, matched to Nnd1
Npd2 dp dn vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ as Nnd2

* MASTER, OPEN WHILE CLK LOW
* The keepers are ratioed, not clocked, to keep the clock load at one inverter.
* Each side is written by two fins through a 2-fin gate against a 1-fin keeper, and both sides pull at once.
Nnm1 dp clkn m vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ twice the keeper
Npm1 dp clkp m vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ twice the keeper
Nnm2 dn clkn mb vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ matched to Nnm1
Npm2 dn clkp mb vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ matched to Npm1
Nnk1 m mb vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ smallest keeper
Npk1 m mb vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ smallest keeper
Nnk2 mb m vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ smallest keeper
Npk2 mb m vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ smallest keeper

* MASTER OUTPUTS
Nna1 ma m vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ writes the slave against its 1-fin keeper
Npa1 ma m vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ as Nna1
Nna2 mab mb vss vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ matched to Nna1
Npa2 mab mb vdd vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ matched to Npa1

* SLAVE, OPEN WHILE CLK HIGH
* clkn and clkp overlap by one inverter at each edge. At the falling edge a new master value
* needs a gate and an inverter to reach the slave, which has closed by then.
Nns1 ma clkp sn vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ twice the keeper
Nps1 ma clkn sn vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ twice the keeper
Nns2 mab clkp sp vss nmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ matched to Nns1
Nps2 mab clkn sp vdd pmos_lvt l=20n nfin=2 asej=0.918f adej=0.918f psej=34n pdej=34n $ matched to Nps1
Nnk3 sp sn vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ smallest keeper
Npk3 sp sn vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ smallest keeper
Nnk4 sn sp vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ smallest keeper
Npk4 sn sp vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ smallest keeper

* OUTPUTS
* q and qb each drive a 128-fin data device in both multiplexers, too much for the latch nodes, so each
* output is two inverters from the latch node of its own polarity (q from sp, qb from sn).
Nnqd q_drive sp vss vss nmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n $ fanout 5 into the output inverter
Npqd q_drive sp vdd vdd pmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n $ as Nnqd; equal sides put the q and qb crossing at 49 to 51% of vdd
Nnq q q_drive vss vss nmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n $ 12 ps edge at ss_cold into about 10 fF of data gates
Npq q q_drive vdd vdd pmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n $ as Nnq
Nnqbd qb_drive sn vss vss nmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n $ matched to Nnqd
Npqbd qb_drive sn vdd vdd pmos_lvt l=20n nfin=3 asej=1.377f adej=1.377f psej=34n pdej=34n $ matched to Npqd
Nnqb qb qb_drive vss vss nmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n $ matched to Nnq
Npqb qb qb_drive vdd vdd pmos_lvt l=20n nfin=16 asej=7.344f adej=7.344f psej=136n pdej=136n $ matched to Npq

* WIRE LOAD
Cw_clkn clkn vss {cwire*cscale}
Cw_clkp clkp vss {cwire*cscale}
Cw_dn dn vss {cwire*cscale}
Cw_dp dp vss {cwire*cscale}
Cw_m m vss {cwire*cscale}
Cw_mb mb vss {cwire*cscale}
Cw_ma ma vss {cwire*cscale}
Cw_mab mab vss {cwire*cscale}
Cw_sp sp vss {cwire*cscale}
Cw_sn sn vss {cwire*cscale}
Cw_q_drive q_drive vss {cwire*cscale}
Cw_qb_drive qb_drive vss {cwire*cscale}
Cw_q q vss {cwire*cscale}
Cw_qb qb vss {cwire*cscale}
.ends retimer
