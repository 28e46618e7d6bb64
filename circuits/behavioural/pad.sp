.subckt pad pad vss cwire=0.15f
* STAND-IN: pad and ESD capacitance
Cpad pad vss 150f
.ends pad
