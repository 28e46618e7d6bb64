MITE termination replica against the bench reference resistor, every code
.include header.spice
.include cells.spice

* SETTINGS
* The reference resistor is a precise part on the board, so it takes no rscale.
.param rreference=600
.csparam supply={vdd}

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Venable enable 0 {vdd}
Vclock clk 0 0

* CODE BITS
* One swept source gives the code, so a single DC sweep steps through every code from the last solution.
Vcode code 0 0
Bcode0 code0 0 v={vdd}*(floor(v(code)+0.5)-2*floor((v(code)+0.5)/2))
Bcode1 code1 0 v={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
Bcode2 code2 0 v={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
Bcode3 code3 0 v={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
Bcode4 code4 0 v={vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
Bcode5 code5 0 v={vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
Bcode6 code6 0 v={vdd}*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))

* REPLICA, REFERENCE AND DIVIDER
Xreplica node code0 code1 code2 code3 code4 code5 code6 enable vdd 0 term_replica
Rreference node 0 {rreference}
Cpad node 0 150f
Xcomparator node divider 0 clk enable out vdd 0 cal_comparator

* The output latch is bistable with enable high, and the operating point at ff_cold needs a start.
.nodeset v(xcomparator.held)=0 v(xcomparator.held_b)={vdd} v(xreplica.enable_b)=0 v(xcomparator.reset)=0 v(xcomparator.set)=0

.control
* ALL CODES
dc vcode 0 127 1
let level = v(node)
let drawn = -1e6*i(vdd)
let reference = v(divider)[64]
let code = 0
while code < 128
  let reading = level[code]
  echo "replica_v_c$&code = $&reading"
  let code = code+1
end

* NEAREST CODE AND ROOM
let distance = abs(level-reference)
let best = 0
let code = 1
while code < 128
  if distance[code] < distance[best]
    let best = code
  end
  let code = code+1
end
let room_low = 1000*(level[0]-reference)
let room_high = 1000*(reference-level[127])
let room = room_low
if room_high < room
  let room = room_high
end
let lsb_mv = 1000*(level[0]-level[127])/127
let divider_drift_mv = 1000*(vecmax(v(divider))-vecmin(v(divider)))
echo "replica_vdd_v = $&supply"
echo "replica_ref_v = $&reference"
echo "replica_ref_drift_mv = $&divider_drift_mv"
echo "replica_code = $&best"
echo "replica_room_to_0_mv = $&room_low"
echo "replica_room_to_127_mv = $&room_high"
echo "replica_room_mv = $&room"
echo "replica_lsb_mv = $&lsb_mv"

* CURRENT ON AND OFF
* Both at the nearest code, as after calibration. Enable low clears the comparator's latch, so the operating point is unique.
let on_ua = drawn[best]
echo "cal_on_current_ua = $&on_ua"
alter vcode dc = $&best
alter venable dc = 0
op
let off_ua = -1e6*i(vdd)
echo "cal_off_current_ua = $&off_ua"
.endc
.end
