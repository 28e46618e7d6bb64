.subckt driver mainp mainn postp postn padp padn code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 en nbias vdd vss cwire=0.15f
* STAND-IN: steered tail currents, 8 mA in total
Bn ncode vss V = (v(code0,vss) > v(vdd,vss)/2) + (v(code1,vss) > v(vdd,vss)/2) + (v(code2,vss) > v(vdd,vss)/2) + (v(code3,vss) > v(vdd,vss)/2) + (v(code4,vss) > v(vdd,vss)/2) + (v(code5,vss) > v(vdd,vss)/2) + (v(code6,vss) > v(vdd,vss)/2) + (v(code7,vss) > v(vdd,vss)/2) + (v(code8,vss) > v(vdd,vss)/2) + (v(code9,vss) > v(vdd,vss)/2) + (v(code10,vss) > v(vdd,vss)/2) + (v(code11,vss) > v(vdd,vss)/2) + (v(code12,vss) > v(vdd,vss)/2) + (v(code13,vss) > v(vdd,vss)/2) + (v(code14,vss) > v(vdd,vss)/2) + (v(code15,vss) > v(vdd,vss)/2) + (v(code16,vss) > v(vdd,vss)/2) + (v(code17,vss) > v(vdd,vss)/2) + (v(code18,vss) > v(vdd,vss)/2) + (v(code19,vss) > v(vdd,vss)/2)
Bmain smain vss V = tanh((v(mainp,vss) - v(mainn,vss))*16)
Bpost spost vss V = tanh((v(postp,vss) - v(postn,vss))*16)
Bpadn padn vss I = 8m*((64 - v(ncode,vss))/64*(1 + v(smain,vss))/2 + v(ncode,vss)/64*(1 + v(spost,vss))/2)
Bpadp padp vss I = 8m*((64 - v(ncode,vss))/64*(1 - v(smain,vss))/2 + v(ncode,vss)/64*(1 - v(spost,vss))/2)
.ends driver
