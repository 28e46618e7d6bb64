.subckt predriver inp inn outp outn nbias pbias vdd vss cwire=0.15f
* STAND-IN: limiting stage, 0.25 V swing below the rail
Bsel sel vss V = tanh((v(inp,vss) - v(inn,vss))*12)
Bp rawp vss V = v(vdd,vss) - 0.25*(1 - v(sel,vss))/2
Bn rawn vss V = v(vdd,vss) - 0.25*(1 + v(sel,vss))/2
Rp rawp outp 200
Cp outp vss 25f
Rn rawn outn 200
Cn outn vss 25f
.ends predriver
