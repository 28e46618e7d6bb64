MITE die supply through the package, AC
.include header.spice
.include cells.spice

.param lbump=0.1n
.param lplane=0.5n
.param rpackage=20m
.param cideal=100p
.csparam lpackage={lbump+lplane}
.csparam cideal={cideal}
.csparam rpackage={rpackage}

* IDEAL CAPACITOR, LOOP CURRENT
* The AC drive on the supply source makes the loop current the admittance of the series R-L-C.
Videal supply_ideal 0 dc {vdd} ac 1
Rideal supply_ideal plane_ideal {rpackage}
Lplane_ideal plane_ideal bump_ideal {lplane}
Lbump_ideal bump_ideal die_ideal {lbump}
Cideal die_ideal 0 {cideal}

* DECAP BLOCK, LOOP CURRENT
Vloop supply_loop 0 dc {vdd} ac 1
Rloop supply_loop plane_loop {rpackage}
Lplane_loop plane_loop bump_loop {lplane}
Lbump_loop bump_loop die_loop {lbump}
Xdecap_loop die_loop 0 decap

* DECAP BLOCK, DIE IMPEDANCE
Vdie supply_die 0 dc {vdd} ac 0
Rdie supply_die plane_die {rpackage}
Lplane_die plane_die bump_die {lplane}
Lbump_die bump_die die {lbump}
Xdecap die 0 decap
Iprobe 0 die dc 0 ac 1

.control
ac lin 20001 100meg 2.1g
let current_ideal = (v(supply_ideal)-v(plane_ideal))/rpackage
let current_loop = mag(v(supply_loop)-v(plane_loop))/rpackage
let phase_ideal = ph(current_ideal)
let magnitude_ideal = mag(current_ideal)
let impedance = mag(v(die))

* MEASURES
* Each result starts negative, so a measure that did not run stays visible.
let f_ideal = -1
let peak_ideal = -1
let low_ideal = -1
let high_ideal = -1
let peak_loop = -1
let f_loop = -1
let low_loop = -1
let high_loop = -1
let z_peak = -1
let f_peak = -1
meas ac f_ideal when phase_ideal=0 fall=1
meas ac peak_ideal max magnitude_ideal
let half_ideal = peak_ideal/sqrt(2)
meas ac low_ideal when magnitude_ideal=half_ideal rise=1
meas ac high_ideal when magnitude_ideal=half_ideal fall=1
meas ac peak_loop max current_loop
meas ac f_loop max_at current_loop
let half_loop = peak_loop/sqrt(2)
meas ac low_loop when current_loop=half_loop rise=1
meas ac high_loop when current_loop=half_loop fall=1
meas ac z_peak max impedance
meas ac f_peak max_at impedance

let missing = 0
foreach name f_ideal peak_ideal low_ideal high_ideal peak_loop f_loop low_loop high_loop z_peak f_peak
  if $name <= 0
    echo "measure $name did not run"
    let missing = missing+1
  end
end

* FIGURES
let expected = 1/(2*pi*sqrt(lpackage*cideal))
let res_mhz_ideal = f_ideal/1e6
let res_error_pct = 100*(f_ideal-expected)/expected
let q_ideal = f_ideal/(high_ideal-low_ideal)
let res_mhz = f_loop/1e6
let q = f_loop/(high_loop-low_loop)
let decay_ns = 1e9*q/(pi*f_loop)
let peak_mhz = f_peak/1e6
let check_ok = 0
if missing = 0
  if abs(res_error_pct) < 2
    let check_ok = 1
  end
end
echo "supply_res_mhz_ideal = $&res_mhz_ideal"
echo "supply_res_error_pct = $&res_error_pct"
echo "supply_q_ideal = $&q_ideal"
echo "supply_res_mhz = $&res_mhz"
echo "supply_q = $&q"
echo "supply_decay_ns = $&decay_ns"
echo "supply_z_peak_ohm = $&z_peak"
echo "supply_z_peak_mhz = $&peak_mhz"
echo "supply_meas_missing = $&missing"
echo "supply_check_ok = $&check_ok"
.endc
.end
