.subckt termination pad code0 code1 code2 code3 code4 code5 code6 vdd cwire=0.15f
* STAND-IN: ideal 50 ohm leg
Rleg pad vdd 50
.ends termination
