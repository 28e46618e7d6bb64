MITE bias operating point, the starting state of the lane's bias nets
.include header.spice
.include cells.spice
vsupply vdd 0 {vdd}
iref vdd iref 100u
xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd 0 bias
.control
op
echo "bias_iref = $&v(iref)"
echo "bias_nbias_mux = $&v(nbias_mux)"
echo "bias_nbias_pre = $&v(nbias_pre)"
echo "bias_nbias_drv = $&v(nbias_drv)"
echo "bias_pbias_mux = $&v(pbias_mux)"
echo "bias_pbias_pre = $&v(pbias_pre)"
.endc
.end
