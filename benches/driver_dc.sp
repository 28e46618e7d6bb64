MITE driver operating points, tail currents and tail headroom at every code
.include header.spice
.include cells.spice

* The driver's local bias loop left some operating points of the ss_cold sweep without a
* solution (trouble at node iref after gmin and source stepping). 1 pA a volt on every node
* lets them converge and moves no current that the deck reads.
.option rshunt=1e12
* At ff_cold with termination code 99 one operating point of the sweep (code 8, second data
* state) ended with iref at nan after gmin and source stepping. A node set on iref, within the
* corners' 0.31 to 0.39 V, lets it converge.
.nodeset v(iref)=0.33

.param tcode=71
.param bit0={tcode-2*floor(tcode/2)}
.param bit1={floor(tcode/2)-2*floor(tcode/4)}
.param bit2={floor(tcode/4)-2*floor(tcode/8)}
.param bit3={floor(tcode/8)-2*floor(tcode/16)}
.param bit4={floor(tcode/16)-2*floor(tcode/32)}
.param bit5={floor(tcode/32)-2*floor(tcode/64)}
.param bit6={floor(tcode/64)-2*floor(tcode/128)}
.param vcml={0.3*vdd/0.7}
.csparam vdd={vdd}
.csparam vcml={vcml}

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iref vdd iref 100u
Xbias iref nbias_mux nbias_pre nbias_drv pbias_mux pbias_pre vdd 0 bias

* STATIC MUX LEVELS
* The loop below sets both data states; post carries the same bit as main, as in a long run.
Vmp muxmp 0 {vdd}
Vmn muxmn 0 {vdd-vcml}
Vpp muxpp 0 {vdd}
Vpn muxpn 0 {vdd-vcml}

* PREDRIVERS
* The post mux outputs are crossed here.
Xpremain muxmp muxmn mainp mainn nbias_pre pbias_pre vdd 0 predriver
Xprepost muxpn muxpp postp postn nbias_pre pbias_pre vdd 0 predriver

* DRIVER
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcode6 code6 0 0
Vcode7 code7 0 0
Vcode8 code8 0 0
Vcode9 code9 0 0
Vcode10 code10 0 0
Vcode11 code11 0 0
Vcode12 code12 0 0
Vcode13 code13 0 0
Vcode14 code14 0 0
Vcode15 code15 0 0
Vcode16 code16 0 0
Vcode17 code17 0 0
Vcode18 code18 0 0
Vcode19 code19 0 0
Vensrc ensrc 0 {vdd}
Ren ensrc en 1k
Xdrv mainp mainn postp postn padp padn code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 en nbias_drv vdd 0 driver

* TERMINATION AND REFERENCE LOAD
Vterm0 tc0 0 {bit0*vdd}
Vterm1 tc1 0 {bit1*vdd}
Vterm2 tc2 0 {bit2*vdd}
Vterm3 tc3 0 {bit3*vdd}
Vterm4 tc4 0 {bit4*vdd}
Vterm5 tc5 0 {bit5*vdd}
Vterm6 tc6 0 {bit6*vdd}
Xtermp padp tc0 tc1 tc2 tc3 tc4 tc5 tc6 vdd termination
Xtermn padn tc0 tc1 tc2 tc3 tc4 tc5 tc6 vdd termination
Vfar far 0 0.7
Rloadp padp far 50
Rloadn padn far 50

.control
* Results are kept in the const plot and each operating point is removed after reading it.
let imain = vector(21)
let ipost = vector(21)
let worst = 1
let worstdevice = 0
let worstcode = 0
let worststate = 0
let ioff = 0

let state = 0
while state < 2
  if state = 0
    alter vmp dc = $&vdd
    alter vpp dc = $&vdd
    let low = vdd - vcml
    alter vmn dc = $&low
    alter vpn dc = $&low
  else
    alter vmn dc = $&vdd
    alter vpn dc = $&vdd
    let low = vdd - vcml
    alter vmp dc = $&low
    alter vpp dc = $&low
  end
  let n = 0
  while n < 21
    let bit = 0
    while bit < 20
      if bit < n
        alter vcode$&bit dc = $&vdd
      else
        alter vcode$&bit dc = 0
      end
      let bit = bit+1
    end
    op

    * MARGINS OF THIS POINT
    * device index: 0 to 63 driver units, 64 and 65 the main and post predriver tails,
    * 66 to 69 the offset sinks of the main and post predrivers
    let margin = vector(70)
    let k = 0
    while k < 44
      set index = "$&k"
      let margin[k] = v(xdrv.main) - @n.xdrv.xunit{$index}.ntail[vdssat]
      let k = k+1
    end
    while k < 64
      set index = "$&k"
      let margin[k] = v(xdrv.unit{$index}) - @n.xdrv.xunit{$index}.ntail[vdssat]
      let k = k+1
    end
    let margin[64] = v(xpremain.tail) - @n.xpremain.ntail0[vdssat]
    let margin[65] = v(xprepost.tail) - @n.xprepost.ntail0[vdssat]
    let margin[66] = v(mainp) - @n.xpremain.noffp0[vdssat]
    let margin[67] = v(mainn) - @n.xpremain.noffn0[vdssat]
    let margin[68] = v(postp) - @n.xprepost.noffp0[vdssat]
    let margin[69] = v(postn) - @n.xprepost.noffn0[vdssat]
    let main_a = @n.xdrv.nmainp0[ids] + @n.xdrv.nmainp1[ids] + @n.xdrv.nmainp2[ids] + @n.xdrv.nmainp3[ids] + @n.xdrv.nmainp4[ids] + @n.xdrv.nmainp5[ids] + @n.xdrv.nmainp6[ids] + @n.xdrv.nmainp7[ids] + @n.xdrv.nmainp8[ids] + @n.xdrv.nmainp9[ids] + @n.xdrv.nmainn0[ids] + @n.xdrv.nmainn1[ids] + @n.xdrv.nmainn2[ids] + @n.xdrv.nmainn3[ids] + @n.xdrv.nmainn4[ids] + @n.xdrv.nmainn5[ids] + @n.xdrv.nmainn6[ids] + @n.xdrv.nmainn7[ids] + @n.xdrv.nmainn8[ids] + @n.xdrv.nmainn9[ids]
    let post_a = @n.xdrv.npostp0[ids] + @n.xdrv.npostp1[ids] + @n.xdrv.npostp2[ids] + @n.xdrv.npostp3[ids] + @n.xdrv.npostp4[ids] + @n.xdrv.npostp5[ids] + @n.xdrv.npostp6[ids] + @n.xdrv.npostp7[ids] + @n.xdrv.npostp8[ids] + @n.xdrv.npostp9[ids] + @n.xdrv.npostn0[ids] + @n.xdrv.npostn1[ids] + @n.xdrv.npostn2[ids] + @n.xdrv.npostn3[ids] + @n.xdrv.npostn4[ids] + @n.xdrv.npostn5[ids] + @n.xdrv.npostn6[ids] + @n.xdrv.npostn7[ids] + @n.xdrv.npostn8[ids] + @n.xdrv.npostn9[ids]
    let smallest = vecmin(margin)
    set low = "$&smallest"
    set where = 0
    let k = 0
    while k < 70
      if margin[k] = smallest
        set where = "$&k"
      end
      let k = k+1
    end
    let off_a = @n.xdrv.nmainn0[ids] + @n.xdrv.nmainn1[ids] + @n.xdrv.nmainn2[ids] + @n.xdrv.nmainn3[ids] + @n.xdrv.nmainn4[ids] + @n.xdrv.nmainn5[ids] + @n.xdrv.nmainn6[ids] + @n.xdrv.nmainn7[ids] + @n.xdrv.nmainn8[ids] + @n.xdrv.nmainn9[ids]
    set main_a = "$&main_a"
    set post_a = "$&post_a"
    set off_a = "$&off_a"
    setplot const
    if state = 0
      let imain[n] = $main_a
      let ipost[n] = $post_a
      if n = 0
        let ioff = $off_a
      end
    end
    if $low < worst
      let worst = $low
      let worstdevice = $where
      let worstcode = n
      let worststate = state
    end
    destroy all
    let n = n+1
  end
  let state = state+1
end

* DRIVER DISABLED
alter vensrc dc = 0
op
let off_ua = 1e6*abs(@n.xdrv.nmainp0[ids] + @n.xdrv.nmainp1[ids] + @n.xdrv.nmainp2[ids] + @n.xdrv.nmainp3[ids] + @n.xdrv.nmainp4[ids] + @n.xdrv.nmainp5[ids] + @n.xdrv.nmainp6[ids] + @n.xdrv.nmainp7[ids] + @n.xdrv.nmainp8[ids] + @n.xdrv.nmainp9[ids] + @n.xdrv.nmainn0[ids] + @n.xdrv.nmainn1[ids] + @n.xdrv.nmainn2[ids] + @n.xdrv.nmainn3[ids] + @n.xdrv.nmainn4[ids] + @n.xdrv.nmainn5[ids] + @n.xdrv.nmainn6[ids] + @n.xdrv.nmainn7[ids] + @n.xdrv.nmainn8[ids] + @n.xdrv.nmainn9[ids] + @n.xdrv.npostp0[ids] + @n.xdrv.npostp1[ids] + @n.xdrv.npostp2[ids] + @n.xdrv.npostp3[ids] + @n.xdrv.npostp4[ids] + @n.xdrv.npostp5[ids] + @n.xdrv.npostp6[ids] + @n.xdrv.npostp7[ids] + @n.xdrv.npostp8[ids] + @n.xdrv.npostp9[ids] + @n.xdrv.npostn0[ids] + @n.xdrv.npostn1[ids] + @n.xdrv.npostn2[ids] + @n.xdrv.npostn3[ids] + @n.xdrv.npostn4[ids] + @n.xdrv.npostn5[ids] + @n.xdrv.npostn6[ids] + @n.xdrv.npostn7[ids] + @n.xdrv.npostn8[ids] + @n.xdrv.npostn9[ids])
let off_padp_v = v(padp)
let off_padn_v = v(padn)
set off_ua = "$&off_ua"
set off_padp_v = "$&off_padp_v"
set off_padn_v = "$&off_padn_v"
setplot const
destroy all

* REPORT
let n = 0
while n < 21
  let main_ma = 1000*abs(imain[n])
  let post_ma = 1000*abs(ipost[n])
  echo "i_main_ma_n$&n = $&main_ma"
  echo "i_post_ma_n$&n = $&post_ma"
  let n = n+1
end
* Nmainp is on in state 0, so Nmainn is the off side
let off_main_ma = 1000*abs(ioff)
echo "i_off_main_ma_n0 = $&off_main_ma"
echo "i_disabled_ua = $off_ua"
echo "pad_disabled_p_v = $off_padp_v"
echo "pad_disabled_n_v = $off_padn_v"
let tail_margin_mv = 1000*worst
echo "tail_margin_mv = $&tail_margin_mv"
echo "tail_margin_device = $&worstdevice"
echo "tail_margin_code = $&worstcode"
echo "tail_margin_state = $&worststate"
set index = "$&worstdevice"
if worstdevice < 64
  echo "tail_margin_at xdrv.xunit{$index}.ntail"
else
  echo "tail_margin_at predriver tail, 64 main, 65 post, 66 to 69 their offset sinks"
end
.endc
.end
