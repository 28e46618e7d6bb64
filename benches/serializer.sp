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
* released between the rising edges at 0.75 and 1.25 ns
Vrst rst_src 0 pwl(0 0 1n 0 1.02n {vdd})
Rrst rst_src rst_n 1k

* WORDS
* 0x96C35AF1, 0x3E1DA487 and 0xC05B7E29 from a word register on the serializer's own clk500, as the
* logic's registered words arrive: a two-bit count of clk500 rising edges, cleared while rst_n is
* low, picks zero and then each word in turn, so every word is captured two clk2g cycles after it
* changes, wherever the divider's first edge falls.
aclk500 [clk500 rst_n] [clk500_bit rst_bit] threshold
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aclear rst_bit clear inverter
.model inverter d_inverter(rise_delay=1p fall_delay=1p input_load=0)
acount0 count0_next clk500_bit NULL clear count0 count0_next counter
acount1 count1_next clk500_bit NULL clear count1 NULL counter
.model counter d_dff(clk_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0 data_load=0 clk_load=0 reset_load=0)
acarry [count0 count1] count1_next carry
.model carry d_xor(rise_delay=1p fall_delay=1p input_load=0)
* table entries for counts 0 to 3: zero, then bit n of each word
.model bits_0000 d_lut(table_values="0000" rise_delay=1p fall_delay=1p input_load=0)
.model bits_0001 d_lut(table_values="0001" rise_delay=1p fall_delay=1p input_load=0)
.model bits_0010 d_lut(table_values="0010" rise_delay=1p fall_delay=1p input_load=0)
.model bits_0011 d_lut(table_values="0011" rise_delay=1p fall_delay=1p input_load=0)
.model bits_0100 d_lut(table_values="0100" rise_delay=1p fall_delay=1p input_load=0)
.model bits_0101 d_lut(table_values="0101" rise_delay=1p fall_delay=1p input_load=0)
.model bits_0110 d_lut(table_values="0110" rise_delay=1p fall_delay=1p input_load=0)
.model bits_0111 d_lut(table_values="0111" rise_delay=1p fall_delay=1p input_load=0)
aw0 [count0 count1] wbit0 bits_0111
aw1 [count0 count1] wbit1 bits_0010
aw2 [count0 count1] wbit2 bits_0010
aw3 [count0 count1] wbit3 bits_0001
aw4 [count0 count1] wbit4 bits_0100
aw5 [count0 count1] wbit5 bits_0101
aw6 [count0 count1] wbit6 bits_0100
aw7 [count0 count1] wbit7 bits_0110
aw8 [count0 count1] wbit8 bits_0000
aw9 [count0 count1] wbit9 bits_0101
aw10 [count0 count1] wbit10 bits_0011
aw11 [count0 count1] wbit11 bits_0101
aw12 [count0 count1] wbit12 bits_0101
aw13 [count0 count1] wbit13 bits_0011
aw14 [count0 count1] wbit14 bits_0101
aw15 [count0 count1] wbit15 bits_0010
aw16 [count0 count1] wbit16 bits_0111
aw17 [count0 count1] wbit17 bits_0101
aw18 [count0 count1] wbit18 bits_0010
aw19 [count0 count1] wbit19 bits_0011
aw20 [count0 count1] wbit20 bits_0011
aw21 [count0 count1] wbit21 bits_0000
aw22 [count0 count1] wbit22 bits_0101
aw23 [count0 count1] wbit23 bits_0100
aw24 [count0 count1] wbit24 bits_0000
aw25 [count0 count1] wbit25 bits_0110
aw26 [count0 count1] wbit26 bits_0110
aw27 [count0 count1] wbit27 bits_0010
aw28 [count0 count1] wbit28 bits_0110
aw29 [count0 count1] wbit29 bits_0010
aw30 [count0 count1] wbit30 bits_0001
aw31 [count0 count1] wbit31 bits_0101
* 20 ps edges behind 1k
aword [wbit0 wbit1 wbit2 wbit3 wbit4 wbit5 wbit6 wbit7 wbit8 wbit9 wbit10 wbit11 wbit12 wbit13 wbit14 wbit15 wbit16 wbit17 wbit18 wbit19 wbit20 wbit21 wbit22 wbit23 wbit24 wbit25 wbit26 wbit27 wbit28 wbit29 wbit30 wbit31]
+ [ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 ws10 ws11 ws12 ws13 ws14 ws15 ws16 ws17 ws18 ws19 ws20 ws21 ws22 ws23 ws24 ws25 ws26 ws27 ws28 ws29 ws30 ws31] word_driver
.model word_driver dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p input_load=0)
Rw0 ws0 w0 1k
Rw1 ws1 w1 1k
Rw2 ws2 w2 1k
Rw3 ws3 w3 1k
Rw4 ws4 w4 1k
Rw5 ws5 w5 1k
Rw6 ws6 w6 1k
Rw7 ws7 w7 1k
Rw8 ws8 w8 1k
Rw9 ws9 w9 1k
Rw10 ws10 w10 1k
Rw11 ws11 w11 1k
Rw12 ws12 w12 1k
Rw13 ws13 w13 1k
Rw14 ws14 w14 1k
Rw15 ws15 w15 1k
Rw16 ws16 w16 1k
Rw17 ws17 w17 1k
Rw18 ws18 w18 1k
Rw19 ws19 w19 1k
Rw20 ws20 w20 1k
Rw21 ws21 w21 1k
Rw22 ws22 w22 1k
Rw23 ws23 w23 1k
Rw24 ws24 w24 1k
Rw25 ws25 w25 1k
Rw26 ws26 w26 1k
Rw27 ws27 w27 1k
Rw28 ws28 w28 1k
Rw29 ws29 w29 1k
Rw30 ws30 w30 1k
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
.tran 0.5p 10n 0 {max_step} uic
.param max_step=1p
.save v(clk2g) v(clk500) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vdd) i(Vdd) i(Vclk)

.control
run
let half = 0.5 * vecmax(v(vdd))
let word = vector(3)
let word[0] = 2529385201
let word[1] = 1042130055
let word[2] = 3227221545
let ui = 62.5p
let period = 500p

* FIRST CYCLE
* R1 is the clk2g rising edge a period before the one that first raises clk500 after reset, so that
* R4m is a capture edge wherever reset leaves the divider.
let released = -1
meas tran released when v(rst_n)=$&half rise=1 > /dev/null
let clk500_first = -1
meas tran clk500_first when v(clk500)=$&half rise=1 from=$&released > /dev/null
let start = clk500_first - period/2
let raising = -1
meas tran raising when v(clk2g)=$&half rise=1 from=$&start > /dev/null
let first = raising - period
if released < 0 or clk500_first < 0 or raising < 0 or raising > clk500_first
  echo "error: no clk500 rising edge after reset and its clk2g edge"
end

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
  if edge < 0
    echo "error: no clk2g rising edge R$&j"
  end
  if j < 16
    let start = start + 250p
    let edge = -1
    meas tran edge when v(clk2g)=$&half fall=1 from=$&start > /dev/null
    let fall[j] = edge
    if edge < 0
      echo "error: no clk2g falling edge after R$&j"
    end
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
      if change < 0
        echo "error: d$&k did not change after R$&j"
      end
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
  meas tran level find v($node) at=0.95n > /dev/null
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
rusage all
.endc
.end
