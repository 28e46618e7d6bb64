.subckt mux8 d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 outp outn nbias pbias vdd vss cwire=0.15f
* STAND-IN: window-weighted data, 0.3 V swing below the rail
Bsel sel vss V = (1 + tanh((v(ph0,vss) - v(vdd,vss)/2)*60))/2*(1 + tanh((v(ph5,vss) - v(vdd,vss)/2)*60))/2*tanh((v(d0,vss) - v(db0,vss))*20)
+ + (1 + tanh((v(ph1,vss) - v(vdd,vss)/2)*60))/2*(1 + tanh((v(ph6,vss) - v(vdd,vss)/2)*60))/2*tanh((v(d1,vss) - v(db1,vss))*20)
+ + (1 + tanh((v(ph2,vss) - v(vdd,vss)/2)*60))/2*(1 + tanh((v(ph7,vss) - v(vdd,vss)/2)*60))/2*tanh((v(d2,vss) - v(db2,vss))*20)
+ + (1 + tanh((v(ph3,vss) - v(vdd,vss)/2)*60))/2*(1 + tanh((v(ph0,vss) - v(vdd,vss)/2)*60))/2*tanh((v(d3,vss) - v(db3,vss))*20)
+ + (1 + tanh((v(ph4,vss) - v(vdd,vss)/2)*60))/2*(1 + tanh((v(ph1,vss) - v(vdd,vss)/2)*60))/2*tanh((v(d4,vss) - v(db4,vss))*20)
+ + (1 + tanh((v(ph5,vss) - v(vdd,vss)/2)*60))/2*(1 + tanh((v(ph2,vss) - v(vdd,vss)/2)*60))/2*tanh((v(d5,vss) - v(db5,vss))*20)
+ + (1 + tanh((v(ph6,vss) - v(vdd,vss)/2)*60))/2*(1 + tanh((v(ph3,vss) - v(vdd,vss)/2)*60))/2*tanh((v(d6,vss) - v(db6,vss))*20)
+ + (1 + tanh((v(ph7,vss) - v(vdd,vss)/2)*60))/2*(1 + tanh((v(ph4,vss) - v(vdd,vss)/2)*60))/2*tanh((v(d7,vss) - v(db7,vss))*20)
Bp rawp vss V = v(vdd,vss) - 0.3*(1 - v(sel,vss))/2
Bn rawn vss V = v(vdd,vss) - 0.3*(1 + v(sel,vss))/2
Rp rawp outp 200
Cp outp vss 25f
Rn rawn outn 200
Cn outn vss 25f
.ends mux8
