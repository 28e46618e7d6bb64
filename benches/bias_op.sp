MITE bias operating point, the starting state of the lane's bias nets and the room of the replica loops
.include header.spice
.include cells.spice

.param room_growth=2m
.param room_step=4u
.param pre_rail_stop=72u
.param mux_rail_stop=32u
.csparam room_growth={room_growth}
.csparam room_step={room_step}
.csparam pre_rail_stop={pre_rail_stop}
.csparam mux_rail_stop={mux_rail_stop}

vsupply vdd 0 {vdd}
iref vdd iref 100u
xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd 0 bias

* REPLICA FORCING
* A current drawn from a replica node asks its loop for a stronger load, so a DC sweep walks
* the loop output toward its floor. A negative current walks it toward the rail.
iforcepre xbias.replicapre 0 dc 0
iforcemux xbias.replicamux 0 dc 0

.control
op
echo "bias_iref = $&v(iref)"
echo "bias_nbias_mux = $&v(nbias_mux)"
echo "bias_nbias_pre = $&v(nbias_pre)"
echo "bias_nbias_drv = $&v(nbias_drv)"
echo "bias_pbias_mux = $&v(pbias_mux)"
echo "bias_pbias_pre = $&v(pbias_pre)"
echo "bias_flippre = $&v(xbias.flippre)"
echo "bias_flipmux = $&v(xbias.flipmux)"
let pre_error_mv = (v(xbias.replicapre) - v(xbias.targetpre))*1000
let mux_error_mv = (v(xbias.replicamux) - v(xbias.targetmux))*1000
let bias_current_ua = -i(vsupply)*1e6
echo "pre_error_mv = $&pre_error_mv"
echo "mux_error_mv = $&mux_error_mv"
echo "bias_current_ua = $&bias_current_ua"

* REPLICA TAIL MARGIN
* Vds - Vdsat of the predriver replica tail, the smallest of its instances
let pre_tail_margin_mv = 1e9
foreach index 0 1 2 3 4 5 6 7
  let margin = (v(xbias.reptailpre) - @n.xbias.nreptailpre{$index}[vdssat])*1000
  if margin < pre_tail_margin_mv
    let pre_tail_margin_mv = margin
  end
end
echo "pre_tail_margin_mv = $&pre_tail_margin_mv"
let pre_op_v = v(pbias_pre)
let mux_op_v = v(pbias_mux)
setplot const
let pre_op_v = op1.pre_op_v
let mux_op_v = op1.mux_op_v

* LOOP ROOM
* Each sweep starts at the operating point. The loop's floor or rail is its output where the
* replica error has grown by room_growth, and its gain is read over the first step.
* The rail sweeps stop near 70% of the replica tail current, because past the tail current the
* replica node leaves the supply and the sweep fails to converge at ff_cold. A loop that holds
* over the whole sweep is given the output's excursion as its room, which is a lower bound. The
* floor sweeps do the same: with the diode copies the loads rest weaker, and at ff_cold the mux
* loop held over all 150 uA on one seed.
dc iforcepre 0 300u $&room_step
let error = v(xbias.replicapre) - v(xbias.targetpre)
let growth = abs(error - error[0])
let points = length(growth)
let pre_floor_held = 0
if points < 300u/$&room_step + 0.5
  echo "error: pre floor sweep stopped after $&points points"
end
if vecmax(growth) < $&room_growth
  let pre_floor_held = 1
  let pre_floor_v = v(pbias_pre)[points - 1]
else
  meas dc pre_floor_v find v(pbias_pre) when growth=$&room_growth cross=1
end
let pre_loop_gain_vv = abs((v(pbias_pre)[1] - v(pbias_pre)[0])/(error[1] - error[0]))
let pre_room_floor_mv = (pre_op_v - pre_floor_v)*1000
echo "pre_loop_gain_vv = $&pre_loop_gain_vv"
echo "pre_room_floor_mv = $&pre_room_floor_mv"
echo "pre_floor_held = $&pre_floor_held"
dc iforcepre 0 -$&pre_rail_stop -$&room_step
let error = v(xbias.replicapre) - v(xbias.targetpre)
let growth = abs(error - error[0])
let points = length(growth)
let pre_rail_held = 0
if points < $&pre_rail_stop/$&room_step + 0.5
  echo "pre rail sweep stopped after $&points points"
else
  if vecmax(growth) < $&room_growth
    let pre_rail_held = 1
    let pre_rail_v = v(pbias_pre)[points - 1]
  else
    meas dc pre_rail_v find v(pbias_pre) when growth=$&room_growth cross=1
  end
end
let pre_room_rail_mv = (pre_rail_v - pre_op_v)*1000
echo "pre_room_rail_mv = $&pre_room_rail_mv"
echo "pre_rail_held = $&pre_rail_held"
dc iforcemux 0 150u $&room_step
let error = v(xbias.replicamux) - v(xbias.targetmux)
let growth = abs(error - error[0])
let points = length(growth)
let mux_floor_held = 0
if points < 150u/$&room_step + 0.5
  echo "error: mux floor sweep stopped after $&points points"
end
if vecmax(growth) < $&room_growth
  let mux_floor_held = 1
  let mux_floor_v = v(pbias_mux)[points - 1]
else
  meas dc mux_floor_v find v(pbias_mux) when growth=$&room_growth cross=1
end
let mux_loop_gain_vv = abs((v(pbias_mux)[1] - v(pbias_mux)[0])/(error[1] - error[0]))
let mux_room_floor_mv = (mux_op_v - mux_floor_v)*1000
echo "mux_loop_gain_vv = $&mux_loop_gain_vv"
echo "mux_room_floor_mv = $&mux_room_floor_mv"
echo "mux_floor_held = $&mux_floor_held"
dc iforcemux 0 -$&mux_rail_stop -$&room_step
let error = v(xbias.replicamux) - v(xbias.targetmux)
let growth = abs(error - error[0])
let points = length(growth)
let mux_rail_held = 0
if points < $&mux_rail_stop/$&room_step + 0.5
  echo "mux rail sweep stopped after $&points points"
else
  if vecmax(growth) < $&room_growth
    let mux_rail_held = 1
    let mux_rail_v = v(pbias_mux)[points - 1]
  else
    meas dc mux_rail_v find v(pbias_mux) when growth=$&room_growth cross=1
  end
end
let mux_room_rail_mv = (mux_rail_v - mux_op_v)*1000
echo "mux_room_rail_mv = $&mux_room_rail_mv"
echo "mux_rail_held = $&mux_rail_held"
.endc
.end
