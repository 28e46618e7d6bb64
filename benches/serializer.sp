serializer check at 2 GHz on the kit cell schematics
.include header.spice
.include cells.spice

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK AND RESET
* 18 ps edges behind 100 ohm; rising edges start at 0.25 ns + k 0.5 ns
Vclk clk_src 0 pulse(0 {vdd} 250p 18p 18p 232p 500p)
Rclk clk_src clk2g 100
* Release between the rising edges at 1.75 and 2.25 ns, so R1 = 2.25 ns
Vrst rst_src 0 pwl(0 0 2n 0 2.02n {vdd})
Rrst rst_src rst_n 1k

* WORDS
* 0x96C35AF1, 0x3E1DA487 and 0xC05B7E29, each applied mid-way before its capture edge
* (R4 = 3.75 ns, R8 = 5.75 ns, R12 = 7.75 ns)
Vw0 ws0 0 pwl(0 0 2.75n 0 2.77n {vdd})
Rw0 ws0 w0 1k
Vw1 ws1 0 pwl(0 0 4.75n 0 4.77n {vdd} 6.75n {vdd} 6.77n 0)
Rw1 ws1 w1 1k
Vw2 ws2 0 pwl(0 0 4.75n 0 4.77n {vdd} 6.75n {vdd} 6.77n 0)
Rw2 ws2 w2 1k
Vw3 ws3 0 pwl(0 0 6.75n 0 6.77n {vdd})
Rw3 ws3 w3 1k
Vw4 ws4 0 pwl(0 0 2.75n 0 2.77n {vdd} 4.75n {vdd} 4.77n 0)
Rw4 ws4 w4 1k
Vw5 ws5 0 pwl(0 0 2.75n 0 2.77n {vdd} 4.75n {vdd} 4.77n 0 6.75n 0 6.77n {vdd})
Rw5 ws5 w5 1k
Vw6 ws6 0 pwl(0 0 2.75n 0 2.77n {vdd} 4.75n {vdd} 4.77n 0)
Rw6 ws6 w6 1k
Vw7 ws7 0 pwl(0 0 2.75n 0 2.77n {vdd} 6.75n {vdd} 6.77n 0)
Rw7 ws7 w7 1k
Vw8 ws8 0 pwl(0 0)
Rw8 ws8 w8 1k
Vw9 ws9 0 pwl(0 0 2.75n 0 2.77n {vdd} 4.75n {vdd} 4.77n 0 6.75n 0 6.77n {vdd})
Rw9 ws9 w9 1k
Vw10 ws10 0 pwl(0 0 4.75n 0 4.77n {vdd})
Rw10 ws10 w10 1k
Vw11 ws11 0 pwl(0 0 2.75n 0 2.77n {vdd} 4.75n {vdd} 4.77n 0 6.75n 0 6.77n {vdd})
Rw11 ws11 w11 1k
Vw12 ws12 0 pwl(0 0 2.75n 0 2.77n {vdd} 4.75n {vdd} 4.77n 0 6.75n 0 6.77n {vdd})
Rw12 ws12 w12 1k
Vw13 ws13 0 pwl(0 0 4.75n 0 4.77n {vdd})
Rw13 ws13 w13 1k
Vw14 ws14 0 pwl(0 0 2.75n 0 2.77n {vdd} 4.75n {vdd} 4.77n 0 6.75n 0 6.77n {vdd})
Rw14 ws14 w14 1k
Vw15 ws15 0 pwl(0 0 4.75n 0 4.77n {vdd} 6.75n {vdd} 6.77n 0)
Rw15 ws15 w15 1k
Vw16 ws16 0 pwl(0 0 2.75n 0 2.77n {vdd})
Rw16 ws16 w16 1k
Vw17 ws17 0 pwl(0 0 2.75n 0 2.77n {vdd} 4.75n {vdd} 4.77n 0 6.75n 0 6.77n {vdd})
Rw17 ws17 w17 1k
Vw18 ws18 0 pwl(0 0 4.75n 0 4.77n {vdd} 6.75n {vdd} 6.77n 0)
Rw18 ws18 w18 1k
Vw19 ws19 0 pwl(0 0 4.75n 0 4.77n {vdd})
Rw19 ws19 w19 1k
Vw20 ws20 0 pwl(0 0 4.75n 0 4.77n {vdd})
Rw20 ws20 w20 1k
Vw21 ws21 0 pwl(0 0)
Rw21 ws21 w21 1k
Vw22 ws22 0 pwl(0 0 2.75n 0 2.77n {vdd} 4.75n {vdd} 4.77n 0 6.75n 0 6.77n {vdd})
Rw22 ws22 w22 1k
Vw23 ws23 0 pwl(0 0 2.75n 0 2.77n {vdd} 4.75n {vdd} 4.77n 0)
Rw23 ws23 w23 1k
Vw24 ws24 0 pwl(0 0)
Rw24 ws24 w24 1k
Vw25 ws25 0 pwl(0 0 2.75n 0 2.77n {vdd} 6.75n {vdd} 6.77n 0)
Rw25 ws25 w25 1k
Vw26 ws26 0 pwl(0 0 2.75n 0 2.77n {vdd} 6.75n {vdd} 6.77n 0)
Rw26 ws26 w26 1k
Vw27 ws27 0 pwl(0 0 4.75n 0 4.77n {vdd} 6.75n {vdd} 6.77n 0)
Rw27 ws27 w27 1k
Vw28 ws28 0 pwl(0 0 2.75n 0 2.77n {vdd} 6.75n {vdd} 6.77n 0)
Rw28 ws28 w28 1k
Vw29 ws29 0 pwl(0 0 4.75n 0 4.77n {vdd} 6.75n {vdd} 6.77n 0)
Rw29 ws29 w29 1k
Vw30 ws30 0 pwl(0 0 6.75n 0 6.77n {vdd})
Rw30 ws30 w30 1k
Vw31 ws31 0 pwl(0 0 2.75n 0 2.77n {vdd} 4.75n {vdd} 4.77n 0 6.75n 0 6.77n {vdd})
Rw31 ws31 w31 1k

* SERIALIZER AND RETIMER LOADS
Xser clk2g rst_n w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ d0 d1 d2 d3 d4 d5 d6 d7 clk500 vdd vss serializer
Cd0 d0 vss 2f
Cd1 d1 vss 2f
Cd2 d2 vss 2f
Cd3 d3 vss 2f
Cd4 d4 vss 2f
Cd5 d5 vss 2f
Cd6 d6 vss 2f
Cd7 d7 vss 2f
Cclk500 clk500 vss 2f

* The operating point of the flops does not converge at the cold corners, so the run
* starts from zero with uic and the reset cycles clear the state.
.tran 0.5p 10n uic

.control
run
let half = 0.5 * vecmax(v(vdd))
let word = vector(3)
let word[0] = 2529385201
let word[1] = 1042130055
let word[2] = 3227221545
let ui = 62.5p
let period = 500p
let first = 2.25n

* CLOCK EDGES
* rise[j] and fall[j] are the mid-swing times of R(j) and of the falling edge after it;
* meas prints go to /dev/null so that only the figures read as name = number.
let rise = vector(17)
let fall = vector(17)
let j = 1
while j < 17
  let start = first + (j - 1) * period - 50p
  let edge = -1
  meas tran edge when v(clk2g)=$&half rise=1 from=$&start > /dev/null
  let rise[j] = edge
  if j < 16
    let start = start + 250p
    let edge = -1
    meas tran edge when v(clk2g)=$&half fall=1 from=$&start > /dev/null
    let fall[j] = edge
  end
  let j = j + 1
end

* BITS AT THE RETIMER SAMPLE POINTS
* Bit k of the cycle that starts on R(j) is sampled (k+4) UI after R(j).
let checks = 0
let errors = 0
let transitions = 0
let tcq_min = 1
let tcq_max = 0
let j = 4
while j < 16
  let m = floor(j / 4) - 1
  let c = j - 4 * floor(j / 4)
  let k = 0
  while k < 8
    set node = d{$&k}
    let n = 8 * c + k
    let bit = floor(word[m] / 2^n) - 2 * floor(word[m] / 2^(n + 1))
    if j > 4
      let p = n - 8
      let pm = m
      if c = 0
        let p = n + 24
        let pm = m - 1
      end
      let before = floor(word[pm] / 2^p) - 2 * floor(word[pm] / 2^(p + 1))
    else
      let before = 0
    end
    let at = rise[j] + (k + 4) * ui
    let level = -1
    meas tran level find v($node) at=$&at > /dev/null
    let checks = checks + 1
    if abs(level - bit * 2 * half) > 0.2 * half
      let errors = errors + 1
      echo "bit error: cycle R$&j bit $&k level $&level expected $&bit"
    end
    if bit <> before
      if k < 4
        let edge = rise[j]
      else
        let edge = fall[j]
      end
      let change = -1
      meas tran change when v($node)=$&half cross=1 from=$&edge > /dev/null
      let tcq = change - edge
      let transitions = transitions + 1
      if tcq < tcq_min
        let tcq_min = tcq
      end
      if tcq > tcq_max
        let tcq_max = tcq
      end
    end
    let k = k + 1
  end
  let j = j + 1
end

* CLK500 PHASE
* High after R(4m+2) and R(4m+3), low in reset and after R(4m) and R(4m+1).
let j = 1
while j < 16
  let at = rise[j] + 250p
  let high = 0
  if j - 4 * floor(j / 4) >= 2
    let high = 1
  end
  let level = -1
  meas tran level find v(clk500) at=$&at > /dev/null
  let checks = checks + 1
  if abs(level - high * 2 * half) > 0.2 * half
    let errors = errors + 1
    echo "clk500 error after R$&j level $&level"
  end
  let j = j + 1
end
let k = 0
while k < 8
  set node = d{$&k}
  let level = -1
  meas tran level find v($node) at=1.9n > /dev/null
  let checks = checks + 1
  if abs(level) > 0.2 * half
    let errors = errors + 1
    echo "d$&k not cleared in reset"
  end
  let k = k + 1
end

* FIGURES
* Output delays from the clk2g pin: d0 rising at R4 and d4 rising on the falling edge after R4.
let edge = rise[4]
let change = -1
meas tran change when v(d0)=$&half cross=1 from=$&edge > /dev/null
let tcq_rise = change - edge
let edge = fall[4]
let change = -1
meas tran change when v(d4)=$&half cross=1 from=$&edge > /dev/null
let tcq_fall = change - edge
let start = rise[4]
let stop = rise[16]
let isup = 0
meas tran isup avg i(Vdd) from=$&start to=$&stop > /dev/null
let qclk = 0
let start = rise[8] - 30p
let stop = rise[8] + 220p
meas tran qclk integ i(Vclk) from=$&start to=$&stop > /dev/null
let tcq_rise_ps = tcq_rise * 1e12
let tcq_fall_ps = tcq_fall * 1e12
let tcq_min_ps = tcq_min * 1e12
let tcq_max_ps = tcq_max * 1e12
let supply_ma = -isup * 1e3
let clk_cin_ff = -qclk / (2 * half) * 1e15
echo "ser_tcq_rise_ps = $&tcq_rise_ps"
echo "ser_tcq_fall_ps = $&tcq_fall_ps"
echo "ser_tcq_min_ps = $&tcq_min_ps"
echo "ser_tcq_max_ps = $&tcq_max_ps"
echo "ser_supply_ma = $&supply_ma"
echo "ser_clk_cin_ff = $&clk_cin_ff"
echo "ser_transitions = $&transitions"
echo "ser_checks = $&checks"
echo "ser_errors = $&errors"
rusage time
.endc
.end
