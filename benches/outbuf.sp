FLEBO output buffer testbench

.option method=trap

.param fclk=4g low=-0.1 high=0.43 toff=1
.param period={1/fclk} edge={0.2/fclk} mid={(low+high)/2}

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* RING NODE
* Each edge takes a fifth of the period, about two stage delays of the five-stage ring.
* The wave starts at its mean on a rising edge, so the coupling capacitor begins charged as in steady state.
Vring ring 0 PWL(0 {mid} {edge/2} {high} {period/2-edge/2} {high} {period/2+edge/2} {low}
+ {period-edge/2} {low} {period} {mid}) r=0
Rring ring in {300*rscale}
Cw_in in 0 {0.5f*wire*cscale}

* GATE ENABLE
Ven en_b 0 PULSE({vdd} 0 20p 20p 20p {toff} 1)
Rsrc en_b en_drv {200*rscale}
Xen 0 vlogic en_drv en_gate INVx1_ASAP7_75t_SL
Cw_en en_gate 0 {1f*wire*cscale}

Xdut vdd 0 in en_gate clk_loc spine outbuf

* DIVIDER AND SPINE LOADS
Cdiv clk_loc 0 {3f*cscale}
Cspine spine 0 {20f*cscale}

.csparam passive={cscale}
.control
set num_threads=1

* CASES
* Frequency and the extremes of ph0 at codes 0:0, 15:512 and 31:1023 of the DCO sweep at each corner
* (schematic, 5 ps step limit). The corner is told apart by its passive scale.
foreach k 1 2 3
  if $k = 1
    set case = lo
    set fc = 1.984e+09
    set lo = -0.082
    set hi = 0.338
    if passive > 1.1
      set fc = 2.013e+09
      set lo = -0.076
      set hi = 0.315
    end
    if passive < 0.9
      set fc = 1.948e+09
      set lo = -0.088
      set hi = 0.341
    end
  end
  if $k = 2
    set case = mid
    set fc = 4.02e+09
    set lo = -0.107
    set hi = 0.433
    if passive > 1.1
      set fc = 3.61e+09
      set lo = -0.11
      set hi = 0.429
    end
    if passive < 0.9
      set fc = 4.239e+09
      set lo = -0.1
      set hi = 0.425
    end
  end
  if $k = 3
    set case = top
    set fc = 5.292e+09
    set lo = -0.125
    set hi = 0.504
    if passive > 1.1
      set fc = 4.417e+09
      set lo = -0.126
      set hi = 0.497
    end
    if passive < 0.9
      set fc = 5.855e+09
      set lo = -0.112
      set hi = 0.489
    end
  end

  alterparam fclk = $fc
  alterparam low = $lo
  alterparam high = $hi

  * Scalars are kept in the const plot, where they outlive the next tran.
  setplot const
  let per = 1/$fc

  * Figures are taken from 8 ns on, when the duty cycle has settled to within 0.1 % of its final value.
  let tm = per*ceil(8n/per)
  let tstop = tm+4*per
  alterparam toff = 1

  * en_gate falls two cycles into the 4 GHz window
  if $k = 2
    let tstop = tm+12*per
    let toff = tm+2*per
    alterparam toff = $&toff
  end

  reset
  tran 0.5p $&tstop

  let vh = 0.5*v(vdd)[0]
  let vm = 0.5*($lo+$hi)

  * duty cycle
  meas tran sr when v(spine)=$&vh rise=1 td=$&tm > /dev/null
  meas tran sf when v(spine)=$&vh fall=1 td=$&sr > /dev/null
  meas tran sr2 when v(spine)=$&vh rise=2 td=$&tm > /dev/null
  meas tran lr when v(clk_loc)=$&vh rise=1 td=$&tm > /dev/null
  meas tran lf when v(clk_loc)=$&vh fall=1 td=$&lr > /dev/null
  meas tran lr2 when v(clk_loc)=$&vh rise=2 td=$&tm > /dev/null
  let spine_duty = 100*(sf-sr)/(sr2-sr)
  let loc_duty = 100*(lf-lr)/(lr2-lr)

  * delay
  meas tran tin when v(in)=$&vm rise=1 td=$&tm > /dev/null
  meas tran tsp when v(spine)=$&vh rise=1 td=$&tin > /dev/null
  meas tran tloc when v(clk_loc)=$&vh rise=1 td=$&tin > /dev/null
  let spine_delay = 1e12*(tsp-tin)
  let loc_delay = 1e12*(tloc-tin)

  * supply power
  let tp = tm+2*per
  meas tran iavg avg i(vdd) from=$&tm to=$&tp > /dev/null
  let power = -1e6*iavg*v(vdd)[0]

  * input load
  let ta = tm-0.25*per
  let tb = tm+0.25*per
  meas tran ina find v(in) at=$&ta > /dev/null
  meas tran inb find v(in) at=$&tb > /dev/null
  meas tran xa find v(xdut.x) at=$&ta > /dev/null
  meas tran xb find v(xdut.x) at=$&tb > /dev/null
  let load = 1e15*@c.xdut.cc[capacitance]*(1-(xb-xa)/(inb-ina))

  echo "spine_duty_pct_$case = $&spine_duty"
  echo "clk_loc_duty_pct_$case = $&loc_duty"
  echo "delay_in_spine_ps_$case = $&spine_delay"
  echo "delay_in_clk_loc_ps_$case = $&loc_delay"
  echo "power_uw_$case = $&power"
  echo "in_load_ff_$case = $&load"

  * gate closed
  if $k = 2
    let tg = tm+8*per
    meas tran spine_peak max v(spine) from=$&tg to=$&tstop > /dev/null
    meas tran loc_high max v(clk_loc) from=$&tg to=$&tstop > /dev/null
    meas tran loc_low min v(clk_loc) from=$&tg to=$&tstop > /dev/null
    let spine_gated = 1e3*spine_peak
    let loc_gated = 1e3*(loc_high-loc_low)
    meas tran igated avg i(vdd) from=$&tg to=$&tstop > /dev/null
    let gated_power = -1e6*igated*v(vdd)[0]
    let stopped = (spine_peak lt 0.1*v(vdd)[0]) and (loc_high-loc_low gt 0.9*v(vdd)[0])
    echo "spine_gated_peak_mv = $&spine_gated"
    echo "clk_loc_gated_swing_mv = $&loc_gated"
    echo "gate_stops_spine = $&stopped"
    echo "power_uw_gated = $&gated_power"
  end
end
.endc

.end
