.subckt retimer d clk q qb vdd vss cwire=0.15f
* STAND-IN: master-slave sample and hold with ideal switches
.model sw_clk sw vt=0.35 vh=0.01 ron=100 roff=1e12
Smaster d master clklow vss sw_clk
Bclklow clklow vss V = v(vdd,vss) - v(clk,vss)
Cmaster master vss 5f
Emaster master_buf vss master vss 1
Sslave master_buf slave clk vss sw_clk
Cslave slave vss 5f
Bq qraw vss V = v(vdd,vss)*(1 + tanh((v(slave,vss) - v(vdd,vss)/2)*60))/2
Bqb qbraw vss V = v(vdd,vss)*(1 - tanh((v(slave,vss) - v(vdd,vss)/2)*60))/2
Rq qraw q 100
Cq q vss 50f
Rqb qbraw qb 100
Cqb qb vss 50f
.ends retimer
