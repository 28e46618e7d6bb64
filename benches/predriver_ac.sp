MITE predriver small-signal bench, load impedance and peaking against Rs shorted
.include header.spice
.include cells.spice

.param vcml=0.3

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iref vdd iref 100u
Xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd 0 bias

* BALANCED INPUTS AT THE MUX MID LEVEL
Vinp inp 0 dc {vdd-vcml/2} ac 0.5
Vinn inn 0 dc {vdd-vcml/2} ac -0.5

* RESPONSE COPY, LOADED BY THE DRIVER
Xpre inp inn outp outn nbias_pre pbias_pre vdd 0 predriver

* IMPEDANCE COPY
* The same predriver without the driver's gates, so that the test current sees the load
* network and the stage's own capacitance alone.
Vzinp zinp 0 {vdd-vcml/2}
Vzinn zinn 0 {vdd-vcml/2}
Xprez zinp zinn zoutp zoutn nbias_pre pbias_pre vdd 0 predriver
Itestp 0 zoutp dc 0 ac 0.5
Itestn 0 zoutn dc 0 ac -0.5

* IMPEDANCE COPY WITH RS ALONE
* Its cross capacitors are removed below, which shows the falling impedance of Rs alone.
Xprers zinp zinn routp routn nbias_pre pbias_pre vdd 0 predriver
Itestrp 0 routp dc 0 ac 0.5
Itestrn 0 routn dc 0 ac -0.5

* IMPEDANCE COPY AT THE LOW LEVEL
* Inputs fully switched, so that outn carries the whole tail current at the low level.
Vlinp linp 0 {vdd}
Vlinn linn 0 {vdd-vcml}
Xprelow linp linn loutp loutn nbias_pre pbias_pre vdd 0 predriver
Itestlp 0 loutp dc 0 ac -0.5
Itestln 0 loutn dc 0 ac 0.5

* DRIVER AND REFERENCE LOAD
Xdrv outp outn vdd vdd padp padn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd nbias_drv vdd 0 driver
Rtermp vdd padp 50
Rtermn vdd padn 50
Cpadp padp 0 150f
Cpadn padn 0 150f
Rloadp padp vdd 50
Rloadn padn vdd 50

.control
alter @c.xprers.ccrossp[capacitance]=1e-21
alter @c.xprers.ccrossn[capacitance]=1e-21
op
let pre_mid_v = v(outp)
echo "pre_mid_v = $&pre_mid_v"
* load state at the low level, the sinks' current included
let pre_low_drop_v = v(vdd) - v(loutn)
let pre_load_low_vdsat_v = @n.xprelow.nloadn0[vdssat]
echo "pre_low_drop_v = $&pre_low_drop_v"
echo "pre_load_low_vdsat_v = $&pre_load_low_vdsat_v"

* RESPONSE AND LOAD IMPEDANCE WITH RS
ac dec 40 10meg 50g
let h = v(outp) - v(outn)
meas ac hdc find vm(h) at=10meg
meas ac hmax max vm(h)
let hcut = hdc*0.7071
meas ac hbw when vm(h)=$&hcut fall=last
let pre_gain_db = 20*log10(hdc)
let pre_peaking_db = 20*log10(hmax/hdc)
let pre_bw_ghz = hbw/1e9
set gaindb = $&pre_gain_db
set peakdb = $&pre_peaking_db
set bwghz = $&pre_bw_ghz

let z = v(zoutp)/0.5
meas ac zdc find vm(z) at=10meg
meas ac z1g find vm(z) at=1g
meas ac z5g find vm(z) at=5g
meas ac z10g find vm(z) at=10g
let ratio10 = z10g/zdc
let ratio5 = z5g/zdc
let zr = v(routp)/0.5
meas ac zrdc find vm(zr) at=10meg
meas ac zr10g find vm(zr) at=10g
let ratio10r = zr10g/zrdc
set ratio10rv = $&ratio10r
let zl = v(loutn)/0.5
meas ac zldc find vm(zl) at=10meg
meas ac zl10g find vm(zl) at=10g
let ratiol10 = zl10g/zldc
set zldcv = $&zldc
set ratiol10v = $&ratiol10
set zdcv = $&zdc
set ratio10v = $&ratio10
set ratio5v = $&ratio5

* THE SAME WITH RS SHORTED
alter @r.xpre.rgatep[resistance]=1m
alter @r.xpre.rgaten[resistance]=1m
alter @r.xprez.rgatep[resistance]=1m
alter @r.xprez.rgaten[resistance]=1m
alter @r.xprelow.rgatep[resistance]=1m
alter @r.xprelow.rgaten[resistance]=1m
ac dec 40 10meg 50g
let zs = v(zoutp)/0.5
meas ac zsdc find vm(zs) at=10meg
meas ac zs10g find vm(zs) at=10g
let ratio10s = zs10g/zsdc
set ratio10sv = $&ratio10s
let zls = v(loutn)/0.5
meas ac zlsdc find vm(zls) at=10meg
meas ac zls10g find vm(zls) at=10g
let ratiol10s = zls10g/zlsdc
set ratiol10sv = $&ratiol10s
let hs = v(outp) - v(outn)
meas ac hsdc find vm(hs) at=10meg
meas ac hsmax max vm(hs)
let hscut = hsdc*0.7071
meas ac hsbw when vm(hs)=$&hscut fall=last
let pre_peaking_shorted_db = 20*log10(hsmax/hsdc)
let pre_bw_shorted_ghz = hsbw/1e9

echo "pre_gain_db = $gaindb"
echo "pre_peaking_db = $peakdb"
echo "pre_bw_ghz = $bwghz"
echo "pre_zload_dc_ohm = $zdcv"
echo "pre_zload_ratio_5g = $ratio5v"
echo "pre_zload_ratio_10g = $ratio10v"
echo "pre_zload_ratio_10g_shorted = $ratio10sv"
echo "pre_zload_ratio_10g_rs_only = $ratio10rv"
echo "pre_zload_low_dc_ohm = $zldcv"
echo "pre_zload_low_ratio_10g = $ratiol10v"
echo "pre_zload_low_ratio_10g_shorted = $ratiol10sv"
echo "pre_peaking_shorted_db = $&pre_peaking_shorted_db"
echo "pre_bw_shorted_ghz = $&pre_bw_shorted_ghz"
.endc
.end
