MITE bias bench, mirrored currents and replica loops with the real loads
.include header.spice
.include cells.spice

.param kick=1u

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Vbiassupply vdd vddbias 0
Iref vdd iref 100u
Xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vddbias 0 bias

* MUXES
* Phases 0 to 3 high and 4 to 7 low, so branch 3 conducts; data 3 is one and pulls outn low.
Vhigh hi 0 {vdd}
Vlow lo 0 0
Vmuxmaintail muxmainvss 0 0
Xmuxmain lo lo lo hi lo lo lo lo hi hi hi lo hi hi hi hi hi hi hi hi lo lo lo lo
+ muxmp muxmn nbias_mux pbias_mux vdd muxmainvss mux8
Vmuxposttail muxpostvss 0 0
Xmuxpost lo lo lo hi lo lo lo lo hi hi hi lo hi hi hi hi hi hi hi hi lo lo lo lo
+ muxpp muxpn nbias_mux pbias_mux vdd muxpostvss mux8

* PREDRIVERS
* The post mux outputs are crossed at the post predriver.
Vpremaintail premainvss 0 0
Xpremain muxmp muxmn mainp mainn nbias_pre pbias_pre vdd premainvss predriver
Vpreposttail prepostvss 0 0
Xprepost muxpn muxpp postp postn nbias_pre pbias_pre vdd prepostvss predriver

* DRIVER
Vdrvtail drvvss 0 0
Xdrv mainp mainn postp postn padp padn lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ vdd nbias_drv vdd drvvss driver
Rtermp vdd padp 25
Rtermn vdd padn 25
Cpadp padp 0 150f
Cpadn padn 0 150f

* LOOP STEP
* A current step into each pbias node. The pull-up answers it first, and the slow pull-down path
* then draws the node back toward its operating point, so the bench reads the peak of the step
* and the time to 90% of it. The step stays below the 2 uA that each loop's output stage
* carries, so the loop is read in its linear range.
Ikickpre 0 pbias_pre pulse(0 {kick} 20n 0.1n 0.1n 1 2)
Ikickmux 0 pbias_mux pulse(0 {kick} 20n 0.1n 0.1n 1 2)

.control
op
let mux_tail_ua = i(vmuxmaintail)*1e6
let mux_post_tail_ua = i(vmuxposttail)*1e6
let pre_tail_ua = i(vpremaintail)*1e6
let pre_post_tail_ua = i(vpreposttail)*1e6
let drv_tail_ma = i(vdrvtail)*1e3
let bias_current_ua = -i(vbiassupply)*1e6
let pbias_mux_v = v(pbias_mux)
let pbias_pre_v = v(pbias_pre)
let nbias_mux_v = v(nbias_mux)
let nbias_pre_v = v(nbias_pre)
let nbias_drv_v = v(nbias_drv)
let mux_target_v = v(xbias.targetmux)
let pre_target_v = v(xbias.targetpre)
let mux_replica_low_v = v(xbias.replicamux)
let pre_replica_low_v = v(xbias.replicapre)
let mux_error_mv = (mux_replica_low_v - mux_target_v)*1000
let pre_error_mv = (pre_replica_low_v - pre_target_v)*1000
let mux_low_v = v(muxmn)
let mux_high_v = v(muxmp)
let pre_low_v = v(mainn)
let pre_post_low_v = v(postp)
let pre_high_v = v(mainp)
let drv_source_v = v(xdrv.main)
let mux_tail_vds = v(xmuxmain.tail)
echo "mux_tail_ua = $&mux_tail_ua"
echo "mux_post_tail_ua = $&mux_post_tail_ua"
echo "pre_tail_ua = $&pre_tail_ua"
echo "pre_post_tail_ua = $&pre_post_tail_ua"
echo "drv_tail_ma = $&drv_tail_ma"
echo "bias_current_ua = $&bias_current_ua"
echo "nbias_mux_v = $&nbias_mux_v"
echo "nbias_pre_v = $&nbias_pre_v"
echo "nbias_drv_v = $&nbias_drv_v"
echo "pbias_mux_v = $&pbias_mux_v"
echo "pbias_pre_v = $&pbias_pre_v"
echo "mux_target_v = $&mux_target_v"
echo "mux_replica_low_v = $&mux_replica_low_v"
echo "mux_error_mv = $&mux_error_mv"
echo "mux_low_v = $&mux_low_v"
echo "mux_high_v = $&mux_high_v"
echo "mux_tail_vds = $&mux_tail_vds"
echo "pre_target_v = $&pre_target_v"
echo "pre_replica_low_v = $&pre_replica_low_v"
echo "pre_error_mv = $&pre_error_mv"
echo "pre_low_v = $&pre_low_v"
echo "pre_post_low_v = $&pre_post_low_v"
echo "pre_high_v = $&pre_high_v"
echo "drv_source_v = $&drv_source_v"
* LOOP STEP RESPONSE
tran 10p 60n
meas tran prestart find v(pbias_pre) at=19n
meas tran prepeak max v(pbias_pre) from=20n to=59n
meas tran muxstart find v(pbias_mux) at=19n
meas tran muxpeak max v(pbias_mux) from=20n to=59n
let pre_step_mv = (prepeak - prestart)*1000
let mux_step_mv = (muxpeak - muxstart)*1000
let pre90 = prestart + 0.9*(prepeak - prestart)
let mux90 = muxstart + 0.9*(muxpeak - muxstart)
meas tran pre90t when v(pbias_pre)=$&pre90 cross=1
meas tran mux90t when v(pbias_mux)=$&mux90 cross=1
let pre_loop_settle_ns = (pre90t - 20e-9)*1e9
let mux_loop_settle_ns = (mux90t - 20e-9)*1e9
echo "pre_loop_step_mv = $&pre_step_mv"
echo "mux_loop_step_mv = $&mux_step_mv"
echo "pre_loop_settle_ns = $&pre_loop_settle_ns"
echo "mux_loop_settle_ns = $&mux_loop_settle_ns"
.endc
.end
