MITE termination leg resistance at the pad's data levels, every code
.include header.spice
.include cells.spice

* SETTINGS
* The reference load returns to 0.7 V at every corner, as the far end does. The driver's 8 mA sets the low level and 4 mA the mean.
.param vreference=0.7
.param rload=50
.param ilow=8m
.csparam supply={vdd}
.csparam rload={rload}
.csparam ilow={ilow}

* SUPPLY AND LOAD
Vdd vdd 0 {vdd}
Vreference reference 0 {vreference}
Rload pad reference {rload}
* The sink carries the driver's DC current and the 1 A test current of the AC analysis, so v(pad) reads minus the impedance.
Isink pad 0 dc 0 ac 1

* CODE BITS
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcode6 code6 0 0

Xterm pad code0 code1 code2 code3 code4 code5 code6 vdd termination

.control
* The small-signal leg resistance is the pad impedance at 1 MHz with the load taken out.
let sinks = vector(3)
let sinks[0] = 0
let sinks[1] = ilow/2
let sinks[2] = ilow
let code = 0
while code < 128
  let weight = 1
  let bit = 0
  while bit < 7
    let gate = supply*(floor(code/weight)-2*floor(code/(2*weight)))
    alter vcode$&bit dc = $&gate
    let weight = 2*weight
    let bit = bit+1
  end
  let index = 0
  while index < 3
    let sink = sinks[index]
    alter isink dc = $&sink
    ac lin 1 1meg 1meg
    let ohm = real(1/(-1/v(pad)-1/rload))
    if index = 0
      echo "term_high_ohm_c$&code = $&ohm"
    end
    if index = 1
      echo "term_mid_ohm_c$&code = $&ohm"
    end
    if index = 2
      echo "term_low_ohm_c$&code = $&ohm"
    end
    destroy all
    let index = index+1
  end
  let code = code+1
end

* LOW LEVEL AT CODE 127
op
let low_v = v(pad)
echo "term_low_level_v_c127 = $&low_v"
.endc
.end
