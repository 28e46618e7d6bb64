MITE predriver bench, main predriver driving the driver
.include header.spice
.include cells.spice

.param ui=62.5p
.param vcml=0.3
.param rsrc=400

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iref vdd iref 100u
Xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd 0 bias

* CML STIMULUS
* Mux output levels behind the mux load resistance with 18 ps edges. The 40-bit pattern
* holds runs of eight, 1010, 1100 and 111000.
Vsrcp srcp 0 pwl(0p {vdd} 562.5p {vdd} 580.5p {vdd-vcml} 1062.5p {vdd-vcml} 1080.5p {vdd} 1125p {vdd} 1143p {vdd-vcml} 1187.5p {vdd-vcml} 1205.5p {vdd} 1250p {vdd} 1268p {vdd-vcml} 1312.5p {vdd-vcml} 1330.5p {vdd} 1375p {vdd} 1393p {vdd-vcml} 1437.5p {vdd-vcml} 1455.5p {vdd} 1500p {vdd} 1518p {vdd-vcml} 1562.5p {vdd-vcml} 1580.5p {vdd} 1687.5p {vdd} 1705.5p {vdd-vcml} 1812.5p {vdd-vcml} 1830.5p {vdd} 1937.5p {vdd} 1955.5p {vdd-vcml} 2062.5p {vdd-vcml} 2080.5p {vdd} 2250p {vdd} 2268p {vdd-vcml} 2437.5p {vdd-vcml} 2455.5p {vdd} 2500p {vdd} 2518p {vdd-vcml} 2562.5p {vdd-vcml} 2580.5p {vdd} 3062.5p {vdd} 3080.5p {vdd-vcml} 3562.5p {vdd-vcml} 3580.5p {vdd} 3625p {vdd} 3643p {vdd-vcml} 3687.5p {vdd-vcml} 3705.5p {vdd} 3750p {vdd} 3768p {vdd-vcml} 3812.5p {vdd-vcml} 3830.5p {vdd} 3875p {vdd} 3893p {vdd-vcml} 3937.5p {vdd-vcml} 3955.5p {vdd} 4000p {vdd} 4018p {vdd-vcml} 4062.5p {vdd-vcml} 4080.5p {vdd} 4187.5p {vdd} 4205.5p {vdd-vcml} 4312.5p {vdd-vcml} 4330.5p {vdd} 4437.5p {vdd} 4455.5p {vdd-vcml} 4562.5p {vdd-vcml} 4580.5p {vdd} 4750p {vdd} 4768p {vdd-vcml} 4937.5p {vdd-vcml} 4955.5p {vdd} 5000p {vdd} 5018p {vdd-vcml} 5062.5p {vdd-vcml} 5080.5p {vdd} 5562.5p {vdd} 5580.5p {vdd-vcml} 6062.5p {vdd-vcml} 6080.5p {vdd} 6125p {vdd} 6143p {vdd-vcml} 6187.5p {vdd-vcml} 6205.5p {vdd} 6250p {vdd} 6268p {vdd-vcml} 6312.5p {vdd-vcml} 6330.5p {vdd} 6375p {vdd} 6393p {vdd-vcml} 6437.5p {vdd-vcml} 6455.5p {vdd} 6500p {vdd} 6518p {vdd-vcml} 6562.5p {vdd-vcml} 6580.5p {vdd} 6687.5p {vdd} 6705.5p {vdd-vcml} 6812.5p {vdd-vcml} 6830.5p {vdd} 6937.5p {vdd} 6955.5p {vdd-vcml} 7062.5p {vdd-vcml} 7080.5p {vdd} 7250p {vdd} 7268p {vdd-vcml} 7437.5p {vdd-vcml} 7455.5p {vdd} 7500p {vdd} 7518p {vdd-vcml} 7562.5p {vdd-vcml} 7580.5p {vdd} 8062.5p {vdd} 8080.5p {vdd-vcml} 8562.5p {vdd-vcml} 8580.5p {vdd} 8625p {vdd} 8643p {vdd-vcml} 8687.5p {vdd-vcml} 8705.5p {vdd} 8750p {vdd} 8768p {vdd-vcml} 8812.5p {vdd-vcml} 8830.5p {vdd} 8875p {vdd} 8893p {vdd-vcml} 8937.5p {vdd-vcml} 8955.5p {vdd} 9000p {vdd} 9018p {vdd-vcml} 9062.5p {vdd-vcml} 9080.5p {vdd} 9187.5p {vdd} 9205.5p {vdd-vcml} 9312.5p {vdd-vcml} 9330.5p {vdd} 9437.5p {vdd} 9455.5p {vdd-vcml} 9562.5p {vdd-vcml} 9580.5p {vdd} 9750p {vdd} 9768p {vdd-vcml} 9937.5p {vdd-vcml} 9955.5p {vdd} 10000p {vdd} 10018p {vdd-vcml})
Vsrcn srcn 0 pwl(0p {vdd-vcml} 562.5p {vdd-vcml} 580.5p {vdd} 1062.5p {vdd} 1080.5p {vdd-vcml} 1125p {vdd-vcml} 1143p {vdd} 1187.5p {vdd} 1205.5p {vdd-vcml} 1250p {vdd-vcml} 1268p {vdd} 1312.5p {vdd} 1330.5p {vdd-vcml} 1375p {vdd-vcml} 1393p {vdd} 1437.5p {vdd} 1455.5p {vdd-vcml} 1500p {vdd-vcml} 1518p {vdd} 1562.5p {vdd} 1580.5p {vdd-vcml} 1687.5p {vdd-vcml} 1705.5p {vdd} 1812.5p {vdd} 1830.5p {vdd-vcml} 1937.5p {vdd-vcml} 1955.5p {vdd} 2062.5p {vdd} 2080.5p {vdd-vcml} 2250p {vdd-vcml} 2268p {vdd} 2437.5p {vdd} 2455.5p {vdd-vcml} 2500p {vdd-vcml} 2518p {vdd} 2562.5p {vdd} 2580.5p {vdd-vcml} 3062.5p {vdd-vcml} 3080.5p {vdd} 3562.5p {vdd} 3580.5p {vdd-vcml} 3625p {vdd-vcml} 3643p {vdd} 3687.5p {vdd} 3705.5p {vdd-vcml} 3750p {vdd-vcml} 3768p {vdd} 3812.5p {vdd} 3830.5p {vdd-vcml} 3875p {vdd-vcml} 3893p {vdd} 3937.5p {vdd} 3955.5p {vdd-vcml} 4000p {vdd-vcml} 4018p {vdd} 4062.5p {vdd} 4080.5p {vdd-vcml} 4187.5p {vdd-vcml} 4205.5p {vdd} 4312.5p {vdd} 4330.5p {vdd-vcml} 4437.5p {vdd-vcml} 4455.5p {vdd} 4562.5p {vdd} 4580.5p {vdd-vcml} 4750p {vdd-vcml} 4768p {vdd} 4937.5p {vdd} 4955.5p {vdd-vcml} 5000p {vdd-vcml} 5018p {vdd} 5062.5p {vdd} 5080.5p {vdd-vcml} 5562.5p {vdd-vcml} 5580.5p {vdd} 6062.5p {vdd} 6080.5p {vdd-vcml} 6125p {vdd-vcml} 6143p {vdd} 6187.5p {vdd} 6205.5p {vdd-vcml} 6250p {vdd-vcml} 6268p {vdd} 6312.5p {vdd} 6330.5p {vdd-vcml} 6375p {vdd-vcml} 6393p {vdd} 6437.5p {vdd} 6455.5p {vdd-vcml} 6500p {vdd-vcml} 6518p {vdd} 6562.5p {vdd} 6580.5p {vdd-vcml} 6687.5p {vdd-vcml} 6705.5p {vdd} 6812.5p {vdd} 6830.5p {vdd-vcml} 6937.5p {vdd-vcml} 6955.5p {vdd} 7062.5p {vdd} 7080.5p {vdd-vcml} 7250p {vdd-vcml} 7268p {vdd} 7437.5p {vdd} 7455.5p {vdd-vcml} 7500p {vdd-vcml} 7518p {vdd} 7562.5p {vdd} 7580.5p {vdd-vcml} 8062.5p {vdd-vcml} 8080.5p {vdd} 8562.5p {vdd} 8580.5p {vdd-vcml} 8625p {vdd-vcml} 8643p {vdd} 8687.5p {vdd} 8705.5p {vdd-vcml} 8750p {vdd-vcml} 8768p {vdd} 8812.5p {vdd} 8830.5p {vdd-vcml} 8875p {vdd-vcml} 8893p {vdd} 8937.5p {vdd} 8955.5p {vdd-vcml} 9000p {vdd-vcml} 9018p {vdd} 9062.5p {vdd} 9080.5p {vdd-vcml} 9187.5p {vdd-vcml} 9205.5p {vdd} 9312.5p {vdd} 9330.5p {vdd-vcml} 9437.5p {vdd-vcml} 9455.5p {vdd} 9562.5p {vdd} 9580.5p {vdd-vcml} 9750p {vdd-vcml} 9768p {vdd} 9937.5p {vdd} 9955.5p {vdd-vcml} 10000p {vdd-vcml} 10018p {vdd})
Rsrcp srcp inp {rsrc}
Rsrcn srcn inn {rsrc}
Cinp inp 0 10f
Cinn inn 0 10f

* PREDRIVER AND ITS LOAD
Vpretail prevss 0 0
Xpre inp inn outp outn nbias_pre pbias_pre vdd prevss predriver
Xdrv outp outn vdd vdd padp padn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd nbias_drv vdd 0 driver
Rtermp vdd padp 25
Rtermn vdd padn 25
Cpadp padp 0 150f
Cpadn padn 0 150f

.tran 0.5p 7.5n 0 0.5p

.control
run
let vdiff = v(outp) - v(outn)
* The third pattern repeat starts at 5.0625 ns; its eight ones are followed by eight zeros.
meas tran tfall when vdiff=0 fall=1 from=5.3n
let t8one = tfall - 0.5*62.5e-12
let t8zero = tfall + 7.5*62.5e-12
let t1zero = tfall + 0.5*62.5e-12
meas tran pre_high_v find v(outp) at=$&t8one
meas tran pre_low_v find v(outp) at=$&t8zero
meas tran pre_first_low_v find v(outp) at=$&t1zero
meas tran pre_min_v min v(outp) from=5n to=7n
meas tran dhigh find vdiff at=$&t8one
meas tran dlow find vdiff at=$&t8zero
let pre_swing_v = pre_high_v - pre_low_v
let v10 = dlow + 0.1*(dhigh - dlow)
let v90 = dlow + 0.9*(dhigh - dlow)
let tstart = tfall - 0.5*62.5e-12
meas tran fall90 when vdiff=$&v90 fall=1 from=$&tstart
meas tran fall10 when vdiff=$&v10 fall=1 from=$&tstart
meas tran rise10 when vdiff=$&v10 rise=1 from=$&t8zero
meas tran rise90 when vdiff=$&v90 rise=1 from=$&t8zero
let pre_fall_ps = (fall10 - fall90)*1e12
let pre_rise_ps = (rise90 - rise10)*1e12
let pre_edge_ps = max(pre_fall_ps, pre_rise_ps)
let pre_undershoot_v = pre_low_v - pre_min_v
meas tran pre_tail avg i(vpretail) from=5n to=7n
let pre_tail_ma = pre_tail*1000
echo "pre_swing_v = $&pre_swing_v"
echo "pre_undershoot_v = $&pre_undershoot_v"
echo "pre_fall_ps = $&pre_fall_ps"
echo "pre_rise_ps = $&pre_rise_ps"
echo "pre_edge_ps = $&pre_edge_ps"
echo "pre_tail_ma = $&pre_tail_ma"
set edgev = $&pre_edge_ps

* THE SAME WITH RS SHORTED
alter @r.xpre.rgatep[resistance]=1m
alter @r.xpre.rgaten[resistance]=1m
run
let vdiffs = v(outp) - v(outn)
meas tran tfalls when vdiffs=0 fall=1 from=5.3n
let t8ones = tfalls - 0.5*62.5e-12
let t8zeros = tfalls + 7.5*62.5e-12
meas tran dhighs find vdiffs at=$&t8ones
meas tran dlows find vdiffs at=$&t8zeros
let v10s = dlows + 0.1*(dhighs - dlows)
let v90s = dlows + 0.9*(dhighs - dlows)
let tstarts = tfalls - 0.5*62.5e-12
meas tran fall90s when vdiffs=$&v90s fall=1 from=$&tstarts
meas tran fall10s when vdiffs=$&v10s fall=1 from=$&tstarts
meas tran rise10s when vdiffs=$&v10s rise=1 from=$&t8zeros
meas tran rise90s when vdiffs=$&v90s rise=1 from=$&t8zeros
let pre_edge_shorted_ps = max(fall10s - fall90s, rise90s - rise10s)*1e12
echo "pre_edge_shorted_ps = $&pre_edge_shorted_ps"
.endc
.end
