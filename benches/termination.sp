MITE termination leg against its code
.include header.spice
.include cells.spice

* SETTINGS
* sweep=1 searches all 128 codes for the one nearest 50 ohm; sweep=0 reads the code tcode alone.
.param sweep=1
.param tcode=64
.param vpad={vdd-0.1}
.param bit0={tcode-2*floor(tcode/2)}
.param bit1={floor(tcode/2)-2*floor(tcode/4)}
.param bit2={floor(tcode/4)-2*floor(tcode/8)}
.param bit3={floor(tcode/8)-2*floor(tcode/16)}
.param bit4={floor(tcode/16)-2*floor(tcode/32)}
.param bit5={floor(tcode/32)-2*floor(tcode/64)}
.param bit6={floor(tcode/64)-2*floor(tcode/128)}
.csparam sweep={sweep}
.csparam vdd={vdd}
.csparam vpad={vpad}
.csparam rscale={rscale}

* SUPPLY AND PAD
Vdd vdd 0 {vdd}
Vpad pad 0 dc {vpad} ac 1

* CODE BITS
Vcode0 code0 0 {bit0*vdd}
Vcode1 code1 0 {bit1*vdd}
Vcode2 code2 0 {bit2*vdd}
Vcode3 code3 0 {bit3*vdd}
Vcode4 code4 0 {bit4*vdd}
Vcode5 code5 0 {bit5*vdd}
Vcode6 code6 0 {bit6*vdd}

Xterm pad code0 code1 code2 code3 code4 code5 code6 vdd termination

.control
* The loop keeps its tables in the const plot and removes each operating point after reading it.
let target = 50
let gnominal = 1/target
let conductance = vector(128)

if sweep = 0
  op
  let ohm = (vdd-vpad)/i(vpad)
  echo "term_ohm = $&ohm"
else
  * ALL CODES AT MID-SWING
  let code = 0
  while code < 128
    let weight = 1
    let bit = 0
    while bit < 7
      let level = vdd*(floor(code/weight)-2*floor(code/(2*weight)))
      alter vcode$&bit dc = $&level
      let weight = 2*weight
      let bit = bit+1
    end
    op
    let reading = i(vpad)/(vdd-vpad)
    set reading = "$&reading"
    setplot const
    let conductance[code] = $reading
    destroy all
    let code = code+1
  end

  * NEAREST CODE
  let best = 0
  let error = abs(1/conductance[0]-target)
  let reversals = 0
  let step = 0
  let code = 1
  while code < 128
    if abs(1/conductance[code]-target) < error
      let best = code
      let error = abs(1/conductance[code]-target)
    end
    if conductance[code] >= conductance[code-1]
      let reversals = reversals+1
    end
    if conductance[code-1]-conductance[code] > step
      let step = conductance[code-1]-conductance[code]
    end
    let code = code+1
  end
  let ohm = 1/conductance[best]
  let error_pct = 100*(ohm-target)/target
  let lsb_pct = 100*(conductance[0]-conductance[127])/127/gnominal
  let lsb_max_pct = 100*step/gnominal
  let span_top = conductance[0]*rscale/gnominal
  let span_bottom = conductance[127]*rscale/gnominal
  let room_bottom = best
  let room_top = 127-best
  echo "term_code = $&best"
  echo "term_ohm = $&ohm"
  echo "term_error_pct = $&error_pct"
  echo "term_room_to_0 = $&room_bottom"
  echo "term_room_to_127 = $&room_top"
  echo "term_lsb_pct = $&lsb_pct"
  echo "term_lsb_max_pct = $&lsb_max_pct"
  echo "term_reversals = $&reversals"
  echo "term_span_top = $&span_top"
  echo "term_span_bottom = $&span_bottom"

  * SWING AT THE NEAREST CODE
  let weight = 1
  let bit = 0
  while bit < 7
    let level = vdd*(floor(best/weight)-2*floor(best/(2*weight)))
    alter vcode$&bit dc = $&level
    let weight = 2*weight
    let bit = bit+1
  end
  let drops = vector(3)
  let drops[0] = 0.01
  let drops[1] = 0.1
  let drops[2] = 0.22
  let swing = vector(3)
  let switch_share = 0
  let index = 0
  while index < 3
    let level = vdd-drops[index]
    alter vpad dc = $&level
    op
    let reading = (vdd-v(pad))/i(vpad)
    set reading = "$&reading"
    let share = 0
    let weight = 1
    let bit = 0
    while bit < 7
      if floor(best/weight)-2*floor(best/(2*weight)) = 0
        let part = (vdd-v(xterm.leg$&bit))/(vdd-v(pad))
        if part > share
          let share = part
        end
      end
      let weight = 2*weight
      let bit = bit+1
    end
    set share = "$&share"
    setplot const
    let swing[index] = $reading
    if $share > switch_share
      let switch_share = $share
    end
    destroy all
    let index = index+1
  end
  let swing_pct = 100*(vecmax(swing)-vecmin(swing))/swing[1]
  let ohm_idle = swing[0]
  let ohm_mid = swing[1]
  let ohm_low = swing[2]
  echo "term_ohm_idle = $&ohm_idle"
  echo "term_ohm_mid = $&ohm_mid"
  echo "term_ohm_low = $&ohm_low"
  let switch_pct = 100*switch_share
  echo "term_swing_pct = $&swing_pct"
  echo "term_switch_pct = $&switch_pct"

  * PAD CAPACITANCE AT 8 GHZ
  alter vpad dc = $&vpad
  ac lin 1 8g 8g
  let pad_ff = -1e15*imag(i(vpad))/(2*pi*frequency)
  echo "term_pad_ff = $&pad_ff"
end
.endc
.end
