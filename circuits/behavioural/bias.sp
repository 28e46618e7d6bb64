.subckt bias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd vss cwire=0.15f
* STAND-IN: fixed levels, read by no stand-in
Rref iref vss 3k
Vnm nbias_mux vss 0.4
Vnp nbias_pre vss 0.4
Vnd nbias_drv vss 0.4
Vpm pbias_mux vss 0.2
Vpp pbias_pre vss 0.2
.ends bias
