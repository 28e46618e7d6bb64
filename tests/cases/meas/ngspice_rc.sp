RC step for the waveform reader tests
Vdd vdd 0 0.7
Rload vdd 0 100 $ 7 mA drawn from vdd
Va a 0 pulse(0 1 100p 20p 20p 300p)
* The 50 ohm and 2 pF set the time steps in ngspice_rc.txt; another pair with the same
* 100 ps time constant gives other steps, so keep both values.
R1 a b 50
C1 b 0 2p
.tran 20p 1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata ngspice_rc.txt v(a) v(b) i(vdd)
.endc
.end
