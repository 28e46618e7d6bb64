.subckt phase_buffer in out vdd vss cwire=0.15f
* STAND-IN: restoring buffer with a 5 ps output pole
Bbuf raw vss V = v(vdd,vss)*(1 + tanh((v(in,vss) - v(vdd,vss)/2)*60))/2
Rout raw out 100
Cout out vss 50f
.ends phase_buffer
