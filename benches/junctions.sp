MITE junction geometry on the ASAP7 BSIM-CMG devices
.include header.spice

* SETTINGS
* The cards leave the junction section empty, so CJS (5e-4 F/m^2), CJSWS (5e-10 F/m) and
* JSS take the model's defaults and only the instance geometry decides the junction.
* Layout estimate per source or drain, as on the circuits' device lines: half of the 27 nm by
* 34 nm diffusion between two 54 nm pitch gates for each fin, and the diffusion's two 34 nm ends
* for each finger of four fins, shared by the two gates beside it (8.5 nm a fin).
.param area_fin=0.459e-15
.param perimeter_fin=8.5n
.param large=10
.param squares=10
.param ui=62.5p
.csparam ui={ui}
.csparam supply={vdd}

* SUPPLY AND INPUT
Vdd vdd 0 {vdd}
Vin source 0 pulse(0 {vdd} 100p 10p 10p {4*ui-10p} {8*ui})
Rin source in 100

* INVERTER, JUNCTION GEOMETRY PER FIN
.subckt junction_inverter in out vdd vss area=0 perimeter=0
Nn out in vss vss nmos_lvt l=20n nfin=2 asej={2*area} adej={2*area} psej={2*perimeter} pdej={2*perimeter} $ kit cell ratio
Np out in vdd vdd pmos_lvt l=20n nfin=3 asej={3*area} adej={3*area} psej={3*perimeter} pdej={3*perimeter} $ kit cell ratio
Cwire out vss {0.15f*cscale}
.ends

* FAN-OUT-OF-FOUR STAGE
.subckt junction_stage in out vdd vss area=0 perimeter=0
Xdrive in out vdd vss junction_inverter area={area} perimeter={perimeter}
Xload1 out dummy1 vdd vss junction_inverter area={area} perimeter={perimeter}
Xload2 out dummy2 vdd vss junction_inverter area={area} perimeter={perimeter}
Xload3 out dummy3 vdd vss junction_inverter area={area} perimeter={perimeter}
.ends

* CHAINS: NONE, LAYOUT ESTIMATE, LARGE
Xnone1 in none1 vdd 0 junction_stage
Xnone2 none1 none2 vdd 0 junction_stage
Xnone3 none2 none3 vdd 0 junction_stage
Xnone4 none3 none4 vdd 0 junction_stage
Xnone5 none4 none5 vdd 0 junction_stage
Xlayout1 in layout1 vdd 0 junction_stage area={area_fin} perimeter={perimeter_fin}
Xlayout2 layout1 layout2 vdd 0 junction_stage area={area_fin} perimeter={perimeter_fin}
Xlayout3 layout2 layout3 vdd 0 junction_stage area={area_fin} perimeter={perimeter_fin}
Xlayout4 layout3 layout4 vdd 0 junction_stage area={area_fin} perimeter={perimeter_fin}
Xlayout5 layout4 layout5 vdd 0 junction_stage area={area_fin} perimeter={perimeter_fin}
Xlarge1 in large1 vdd 0 junction_stage area={large*area_fin} perimeter={large*perimeter_fin}
Xlarge2 large1 large2 vdd 0 junction_stage area={large*area_fin} perimeter={large*perimeter_fin}
Xlarge3 large2 large3 vdd 0 junction_stage area={large*area_fin} perimeter={large*perimeter_fin}
Xlarge4 large3 large4 vdd 0 junction_stage area={large*area_fin} perimeter={large*perimeter_fin}
Xlarge5 large4 large5 vdd 0 junction_stage area={large*area_fin} perimeter={large*perimeter_fin}

* DRAIN CAPACITANCE, 10 FINS OFF, DRAIN AT VDD/2
Vdn_none dn_none 0 dc {vdd/2} ac 1
Nd_none dn_none 0 0 0 nmos_lvt l=20n nfin=10
Vdn_large dn_large 0 dc {vdd/2} ac 1
Nd_large dn_large 0 0 0 nmos_lvt l=20n nfin=10 asej={10*large*area_fin} adej={10*large*area_fin} psej={10*large*perimeter_fin} pdej={10*large*perimeter_fin}
Vdn_layout dn_layout 0 dc {vdd/2} ac 1
Nd_layout dn_layout 0 0 0 nmos_lvt l=20n nfin=10 asej={10*area_fin} adej={10*area_fin} psej={10*perimeter_fin} pdej={10*perimeter_fin}
Vdp_none dp_none 0 dc {vdd/2} ac 1
Nd_pnone dp_none vdd vdd vdd pmos_lvt l=20n nfin=10
Vdp_layout dp_layout 0 dc {vdd/2} ac 1
Nd_playout dp_layout vdd vdd vdd pmos_lvt l=20n nfin=10 asej={10*area_fin} adej={10*area_fin} psej={10*perimeter_fin} pdej={10*perimeter_fin}
Vdp_large dp_large 0 dc {vdd/2} ac 1
Nd_plarge dp_large vdd vdd vdd pmos_lvt l=20n nfin=10 asej={10*large*area_fin} adej={10*large*area_fin} psej={10*large*perimeter_fin} pdej={10*large*perimeter_fin}

* ON CURRENT WITH DIFFUSION SQUARES
Vsat_none sat_none 0 {vdd}
Non_none sat_none vdd 0 0 nmos_lvt l=20n nfin=10
Vsat_squares sat_squares 0 {vdd}
Non_squares sat_squares vdd 0 0 nmos_lvt l=20n nfin=10 nrs={squares} nrd={squares}

.control
op
let ion_none_ua = -1e6*i(vsat_none)
let ion_squares_ua = -1e6*i(vsat_squares)
let ion_squares_change_pct = 100*(ion_squares_ua/ion_none_ua - 1)
let drain_leak_none_na = -1e9*i(vdn_none)
let drain_leak_large_na = -1e9*i(vdn_large)
echo "ion_none_ua = $&ion_none_ua"
echo "ion_squares_ua = $&ion_squares_ua"
echo "ion_squares_change_pct = $&ion_squares_change_pct"
echo "drain_leak_none_na = $&drain_leak_none_na"
echo "drain_leak_large_na = $&drain_leak_large_na"

* DRAIN CAPACITANCE PER FIN
ac lin 1 1e9 1e9
let scale = 1e18/(10*2*pi*1e9)
let ndrain_none_af_per_fin = -scale*imag(i(vdn_none))
let ndrain_layout_af_per_fin = -scale*imag(i(vdn_layout))
let ndrain_large_af_per_fin = -scale*imag(i(vdn_large))
let pdrain_none_af_per_fin = -scale*imag(i(vdp_none))
let pdrain_layout_af_per_fin = -scale*imag(i(vdp_layout))
let pdrain_large_af_per_fin = -scale*imag(i(vdp_large))
let njunction_af_per_fin = ndrain_layout_af_per_fin - ndrain_none_af_per_fin
let pjunction_af_per_fin = pdrain_layout_af_per_fin - pdrain_none_af_per_fin
echo "ndrain_none_af_per_fin = $&ndrain_none_af_per_fin"
echo "ndrain_layout_af_per_fin = $&ndrain_layout_af_per_fin"
echo "ndrain_large_af_per_fin = $&ndrain_large_af_per_fin"
echo "pdrain_none_af_per_fin = $&pdrain_none_af_per_fin"
echo "pdrain_layout_af_per_fin = $&pdrain_layout_af_per_fin"
echo "pdrain_large_af_per_fin = $&pdrain_large_af_per_fin"
echo "njunction_layout_af_per_fin = $&njunction_af_per_fin"
echo "pjunction_layout_af_per_fin = $&pjunction_af_per_fin"

* FAN-OUT-OF-FOUR DELAY
tran 0.2p 1.2n
let sentinel = 1e30
let half = supply/2
let failed = 0
let start = 100e-12 + 4*ui
let rise_none = sentinel
let fall_none = sentinel
meas tran rise_none trig v(none2) val=$&half rise=1 td=$&start targ v(none4) val=$&half rise=1 td=$&start
meas tran fall_none trig v(none2) val=$&half fall=1 td=$&start targ v(none4) val=$&half fall=1 td=$&start
let delay_none = (rise_none + fall_none)/4
let rise_layout = sentinel
let fall_layout = sentinel
meas tran rise_layout trig v(layout2) val=$&half rise=1 td=$&start targ v(layout4) val=$&half rise=1 td=$&start
meas tran fall_layout trig v(layout2) val=$&half fall=1 td=$&start targ v(layout4) val=$&half fall=1 td=$&start
let delay_layout = (rise_layout + fall_layout)/4
let rise_large = sentinel
let fall_large = sentinel
meas tran rise_large trig v(large2) val=$&half rise=1 td=$&start targ v(large4) val=$&half rise=1 td=$&start
meas tran fall_large trig v(large2) val=$&half fall=1 td=$&start targ v(large4) val=$&half fall=1 td=$&start
let delay_large = (rise_large + fall_large)/4
foreach name rise_none fall_none rise_layout fall_layout rise_large fall_large
  let value = $name
  if value gt 1e29
    echo "error: measure $name did not run"
    let failed = failed + 1
  end
end

if failed eq 0
  let inv_fo4_none_ps = 1e12*delay_none
  let inv_fo4_layout_ps = 1e12*delay_layout
  let inv_fo4_large_ps = 1e12*delay_large
  let inv_fo4_layout_change_pct = 100*(delay_layout/delay_none - 1)
  let inv_fo4_large_change_pct = 100*(delay_large/delay_none - 1)
  echo "inv_fo4_none_ps = $&inv_fo4_none_ps"
  echo "inv_fo4_layout_ps = $&inv_fo4_layout_ps"
  echo "inv_fo4_large_ps = $&inv_fo4_large_ps"
  echo "inv_fo4_layout_change_pct = $&inv_fo4_layout_change_pct"
  echo "inv_fo4_large_change_pct = $&inv_fo4_large_change_pct"
else
  echo "error: $&failed delay measures failed"
end
.endc
.end
