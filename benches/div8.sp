FLEBO divide-by-8 Johnson tap testbench

* The dynamic nodes float while the start state is forced, and the operating point then fails
* at ff and at ss -40 C. A 1 Gohm shunt on every node fixes it and moves a held node by under
* 1 mV in half a clock period.
.option method=trap rshunt=1e9
.param fin_area=221e-18 fin_edge=68n
.param tclk=250p
.param s3=0 s2=0 s1=0 s0=0

* SUPPLIES
Vdut vdut 0 {vdd}
Vload vload 0 {vdd}

* CLOCK
* A copy of the output buffer's clk_loc driver (3-fin SLVT pair) behind 1 kohm, with the prescaler on the same
* branch. A kit inverter as the driver stalled the ff runs on its own parasitic nodes. clk starts low and first
* rises half a period in. Vpin reads the tap's own clock charge.
Vck ckin 0 PULSE({vdd} 0 {tclk/2} 20p 20p {tclk/2-20p} {tclk})
Rck ckin ckg {1k*rscale}
Cw_ckg ckg 0 {0.15f*wire*cscale}
Nckn clk ckg 0 0 nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge}
Nckp clk ckg vload vload pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge}
Cw_clk clk 0 {0.5f*wire*cscale}
Xpre vload 0 clk 0 0 pout presc23
Vpin clk clk_tap 0

* DUT AND LOADS
Xdut vdut 0 clk_tap j3 j2 j1 j0 div8
Xl3 0 vload j3 y3 INVx1_ASAP7_75t_SL
Xl2 0 vload j2 y2 INVx1_ASAP7_75t_SL
Xl1 0 vload j1 y1 INVx1_ASAP7_75t_SL
Xl0 0 vload j0 y0 INVx1_ASAP7_75t_SL
Cw_y3 y3 0 {0.15f*wire*cscale}
Cw_y2 y2 0 {0.15f*wire*cscale}
Cw_y1 y1 0 {0.15f*wire*cscale}
Cw_y0 y0 0 {0.15f*wire*cscale}

* START STATE
* The state is held on the third-stage nodes while clk is low, so it is set there and on the outputs.
.ic v(xdut.c3)={vdd*(1-s3)} v(j3)={vdd*s3}
.ic v(xdut.c2)={vdd*(1-s2)} v(j2)={vdd*s2}
.ic v(xdut.c1)={vdd*(1-s1)} v(j1)={vdd*s1}
.ic v(xdut.c0)={vdd*(1-s0)} v(j0)={vdd*s0}

.control
let cycles = 22
let failures = 0

* LOOP VECTORS
* Every vector that the loop sets is made here first, in the const plot, so that it stays
* visible from each transient plot and from the linearized plot made for sampling.
let state = 0
let b3 = 0
let b2 = 0
let b1 = 0
let b0 = 0
let tclock = 0
let tstop = 0
let tstep = 0
let simok = 0
let vmid = 0
let settle = 0
let previous = 0
let expected = 0
let rises = 0
let last3 = 0
let n = 0
let index = 0
let q3 = 0
let q2 = 0
let q1 = 0
let q0 = 0
let code = 0
let changes = 0
let good = 0
let twindow = 0
let period = 0
let ghz = 0
let ok = 0
let tstart = 0
let tlast = 0
let trise = 0
let tfall = 0
let power = 0
let cload = 0

* RUN LIST
* Runs 0 to 15 start from each state at 4 GHz. The rest start from 0000 at rising clock rates.
let rates = vector(21)
let rates = rates*0 + 4e9
let rates[16] = 4.4e9
let rates[17] = 5.5e9
let rates[18] = 7e9
let rates[19] = 8.5e9
let rates[20] = 10e9
let fastest = 0

let run = 0
while run lt 21
  let state = run
  if run gt 15
    let state = 0
  end
  let b3 = floor(state/8)
  let b2 = floor(state/4) - 2*b3
  let b1 = floor(state/2) - 4*b3 - 2*b2
  let b0 = state - 8*b3 - 4*b2 - 2*b1
  let tclock = 1/rates[run]
  let tstop = (cycles + 0.5)*tclock
  let tstep = tclock/50
  alterparam s3 = $&b3
  alterparam s2 = $&b2
  alterparam s1 = $&b1
  alterparam s0 = $&b0
  alterparam tclk = $&tclock
  reset
  let simok = 0
  tran $&tstep $&tstop 0 2p
  let simok = time[length(time) - 1] gt 0.999*tstop
  let settle = -1
  let rises = 0
  let period = 0

  * SAMPLE THE STATE BEFORE EACH RISING EDGE
  if simok
    let vmid = v(vdut)[0]/2
    set tranplot = $curplot
    linearize v(j3) v(j2) v(j1) v(j0)
    let previous = -1
    let last3 = 0
    let n = 0
    while n le cycles
      let index = 50*n + 20
      let q3 = v(j3)[index] gt vmid
      let q2 = v(j2)[index] gt vmid
      let q1 = v(j1)[index] gt vmid
      let q0 = v(j0)[index] gt vmid
      let code = 8*q3 + 4*q2 + 2*q1 + q0
      let changes = abs(q3 - q2) + abs(q2 - q1) + abs(q1 - q0)
      let good = changes lt 2
      if previous ge 0
        let expected = 8*(1 - (previous - 2*floor(previous/2))) + floor(previous/2)
        if code ne expected
          let good = 0
        end
      end
      if good
        if settle lt 0
          let settle = n
        end
      else
        let settle = -1
      end
      if n gt cycles - 8
        if q3 gt last3
          let rises = rises + 1
        end
      end
      let last3 = q3
      let previous = -1
      if changes lt 2
        let previous = code
      end
      let n = n + 1
    end
    destroy
    setplot $tranplot

    * J3 PERIOD OVER THE LAST CYCLES
    let tperiod = 0
    let twindow = (cycles - 16)*tclock
    meas tran tperiod trig v(j3) val=$&vmid td=$&twindow rise=1 targ v(j3) val=$&vmid td=$&twindow rise=2
    let period = tperiod/tclock
  end

  * REPORT
  if run lt 16
    if simok eq 0
      echo "FAIL start state $&b3$&b2$&b1$&b0 did not finish its transient"
    end
    if settle lt 0
      let failures = failures + 1
      echo "FAIL start state $&b3$&b2$&b1$&b0 never reached the Johnson cycle"
    else
      if rises ne 1
        let failures = failures + 1
        echo "FAIL start state $&b3$&b2$&b1$&b0 gave $&rises j3 rises in the last 8 cycles"
      end
    end
    echo "settle_$&b3$&b2$&b1$&b0 = $&settle"
    echo "period_$&b3$&b2$&b1$&b0 = $&period"
  else
    let ghz = rates[run]/1e9
    let ok = (settle eq 0) and (rises eq 1) and (abs(period - 8) lt 0.05)
    echo "toggle_ghz_$&run = $&ghz"
    echo "toggle_ok_$&run = $&ok"
    echo "toggle_period_$&run = $&period"
    if ok
      if ghz gt fastest
        let fastest = ghz
      end
    end
  end

  * SUPPLY POWER AND CLOCK LOAD AT 4 GHZ
  if run eq 0
    if simok
      let isupply = 0
      let qclock = 0
      let tstart = (cycles - 16)*tclock
      let tlast = cycles*tclock
      let trise = (cycles - 3.5)*tclock
      let tfall = (cycles - 3)*tclock
      meas tran isupply avg i(vdut) from=$&tstart to=$&tlast
      meas tran qclock integ i(vpin) from=$&trise to=$&tfall
      let power = -isupply*v(vdut)[0]*1e6
      let cload = qclock/v(vdut)[0]*1e15
    end
    echo "power_uw = $&power"
    echo "clk_pin_ff = $&cload"
  end

  let run = run + 1
end

echo "states_failed = $&failures"
echo "fmax_ghz = $&fastest"
.endc

.end
