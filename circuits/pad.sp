.subckt pad pad vss cwire=0.15f
* pad, bump and ESD at 0.45 to 0.7 V, held flat since ASAP7 has no capacitor device
Cpad pad vss {150f*cscale}
.ends pad
