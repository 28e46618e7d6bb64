.subckt decap vdd vss
* STAND-IN: decoupling with its damping resistance
Cdecap vdd mid 100p
Rdecap mid vss 1.5
.ends decap
