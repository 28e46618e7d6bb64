.subckt decap vdd vss cwire=0.15f
* 100 pF on the die node, 650 MHz with the 0.6 nH package
Cdecap vdd middle {100p*cscale}
* damps the package resonance to a Q of about 1.6
Rdecap middle vss {1.5*rscale}
Cw_middle middle vss {cwire*cscale}
.ends decap
