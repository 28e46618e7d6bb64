.subckt phase_buffer in out vdd vss cwire=0.15f
* INPUT STAGE
* Written as unit instances, because its trip point on the input edge sets delay and high time under mismatch.
Nnin1 inb in vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ 2 fins in all, light load on the phase source
Nnin2 inb in vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ as Nnin1
Npin1 inb in vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ 3 fins in all, trip point near vdd/2
Npin2 inb in vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ as Npin1
Npin3 inb in vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ as Npin1

* OVERLAP STAGE
* The output must rise early and fall late, so that at each handover the incoming mux switch conducts
* before the outgoing one stops. This stage pulls up with twice the fins it pulls down with, so skew
* rises fast and falls slowly; the output stays high about 6.5 ps longer than its input (3 and 3 fins
* would make it symmetric).
Nnov1 skew inb vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ 2 fins in all, the slow side, sets the late fall
Nnov2 skew inb vss vss nmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ as Nnov1
Npov1 skew inb vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ 4 fins in all, the fast side, sets the early rise
Npov2 skew inb vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ as Npov1
Npov3 skew inb vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ as Npov1
Npov4 skew inb vdd vdd pmos_lvt l=20n nfin=1 asej=0.459f adej=0.459f psej=34n pdej=34n $ as Npov1

* DRIVER STAGE
Nndr1 drive skew vss vss nmos_lvt l=20n nfin=10 asej=4.59f adej=4.59f psej=102n pdej=102n $ 20 fins in all, fanout 4 into the output stage
Nndr2 drive skew vss vss nmos_lvt l=20n nfin=10 asej=4.59f adej=4.59f psej=102n pdej=102n $ as Nndr1
Npdr1 drive skew vdd vdd pmos_lvt l=20n nfin=14 asej=6.426f adej=6.426f psej=136n pdej=136n $ 28 fins in all, equal edges at drive
Npdr2 drive skew vdd vdd pmos_lvt l=20n nfin=14 asej=6.426f adej=6.426f psej=136n pdej=136n $ as Npdr1

* OUTPUT STAGE
* Each phase line carries four mux switch gates and a retimer clock, about 17 fF of gate charge.
Nnout1 out drive vss vss nmos_lvt l=20n nfin=18 asej=8.262f adej=8.262f psej=170n pdej=170n $ 72 fins in all, 9 ps fall at ss_hot
Nnout2 out drive vss vss nmos_lvt l=20n nfin=18 asej=8.262f adej=8.262f psej=170n pdej=170n $ as Nnout1
Nnout3 out drive vss vss nmos_lvt l=20n nfin=18 asej=8.262f adej=8.262f psej=170n pdej=170n $ as Nnout1
Nnout4 out drive vss vss nmos_lvt l=20n nfin=18 asej=8.262f adej=8.262f psej=170n pdej=170n $ as Nnout1
* The switch channels form near 0.45 V and hold the rising edge there, so the pull-up is the larger side.
Npout1 out drive vdd vdd pmos_lvt l=20n nfin=20 asej=9.18f adej=9.18f psej=170n pdej=170n $ 120 fins in all, 11.5 ps rise at ss_hot
Npout2 out drive vdd vdd pmos_lvt l=20n nfin=20 asej=9.18f adej=9.18f psej=170n pdej=170n $ as Npout1
Npout3 out drive vdd vdd pmos_lvt l=20n nfin=20 asej=9.18f adej=9.18f psej=170n pdej=170n $ as Npout1
Npout4 out drive vdd vdd pmos_lvt l=20n nfin=20 asej=9.18f adej=9.18f psej=170n pdej=170n $ as Npout1
Npout5 out drive vdd vdd pmos_lvt l=20n nfin=20 asej=9.18f adej=9.18f psej=170n pdej=170n $ as Npout1
Npout6 out drive vdd vdd pmos_lvt l=20n nfin=20 asej=9.18f adej=9.18f psej=170n pdej=170n $ as Npout1

* WIRE LOAD
Cw_inb inb vss {cwire*cscale}
Cw_skew skew vss {cwire*cscale}
Cw_drive drive vss {cwire*cscale}
Cw_out out vss {cwire*cscale}
.ends phase_buffer
