FLEBO feedback divider testbench

.option method=trap
.param fin_area=221e-18 fin_edge=68n
.param tclk=227.27p
.param b3=1 b2=0 b1=0 b0=0 sw=0
.param trelease=1n tassert=1 tagain=2

* SUPPLIES
Vdut vdut 0 {vdd}
Vaux vaux 0 {vdd}
Vclk vclk 0 {vdd}

* CLOCK
* A copy of the output buffer's clk_loc driver (3-fin SLVT pair) behind 1 kohm, with the divide-by-8 tap on the
* same branch. The tap starts from zero on every node and settles into its cycle within five clocks.
Vck ckin 0 PULSE({vdd} 0 {tclk/2} 20p 20p {tclk/2-20p} {tclk})
Rck ckin ckg {1k*rscale}
Cw_ckg ckg 0 {0.15f*wire*cscale}
Nckn clk ckg 0 0 nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge}
Nckp clk ckg vclk vclk pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge}
Cw_clk clk 0 {0.5f*wire*cscale}
Xtap vaux 0 clk j3 j2 j1 j0 div8

* DIVISOR
V3 p3in 0 {vdd*(1-b3)}
V2 p2in 0 {vdd*(1-b2)}
V1 p1in 0 {vdd*(1-b1)}
V0 p0in 0 {vdd*(1-b0)}
Vs sin 0 {vdd*(1-sw)}
X3 0 vaux p3in p3 INVx1_ASAP7_75t_SL
X2 0 vaux p2in p2 INVx1_ASAP7_75t_SL
X1 0 vaux p1in p1 INVx1_ASAP7_75t_SL
X0 0 vaux p0in p0 INVx1_ASAP7_75t_SL
Xs 0 vaux sin s INVx1_ASAP7_75t_SL
Cw_p3 p3 0 {1f*wire*cscale}
Cw_p2 p2 0 {1f*wire*cscale}
Cw_p1 p1 0 {1f*wire*cscale}
Cw_p0 p0 0 {1f*wire*cscale}
Cw_s s 0 {1f*wire*cscale}

* RESTART
* Released at trelease, asserted again at tassert and released again at tagain. The last two lie past
* the end of every run except the one that restarts a running divider.
Vrs rsin 0 PWL(0 0 {trelease} 0 {trelease+20p} {vdd} {tassert} {vdd} {tassert+20p} 0 {tagain} 0 {tagain+20p} {vdd})
Xrs 0 vaux rsin restart INVx1_ASAP7_75t_SL
Cw_restart restart 0 {1f*wire*cscale}

* DUT
Xpre vdut 0 clk mc restart pout presc23
Xcount vdut 0 pout p3 p2 p1 p0 s restart mc fb fbb pcount

* DETECTOR
* fb and fbb drive the detector itself, with its 250 MHz reference behind 50 ohm and a logic input on up.
Vref refin 0 PULSE(0 {vdd} 0.5n 20p 20p 1.98n 4n)
Rref refin ref {50*rscale}
Cw_ref ref 0 {1f*wire*cscale}
Xpd vaux 0 ref fb fbb up bbpd
Xup 0 vaux up upl INVx1_ASAP7_75t_SL
Cw_upl upl 0 {0.15f*wire*cscale}

.control
* Every transient uses uic because the TSPC outputs float at DC with their clock low, and the operating
* point does not converge.
let misses = 0
let tassert_s = 0
let tagain_s = 0
let thold = 0
let tclock = 227.27e-12

* DIVISORS 10 TO 16 AT 4.4 GHZ
alterparam tclk = $&tclock
let n = 10
while n le 16
  let pval = floor(n/2)
  let sval = n - 2*pval
  let bit3 = floor(pval/8)
  let bit2 = floor(pval/4) - 2*bit3
  let bit1 = floor(pval/2) - 4*bit3 - 2*bit2
  let bit0 = pval - 8*bit3 - 4*bit2 - 2*bit1
  let tstop = 1.4e-9 + (2*n + 1)*tclock
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  alterparam sw = $&sval
  alterparam tassert = 1
  alterparam tagain = 2
  reset
  tran 1p $&tstop 0 1p uic
  let vmid = v(vdut)[length(v(vdut)) - 1]/2

  * RATIO AND DUTY OVER TWO FB PERIODS
  meas tran trs when v(restart)=$&vmid fall=1
  meas tran tck when v(clk)=$&vmid rise=1
  meas tran tfb1 when v(fb)=$&vmid rise=1 td=$&trs
  meas tran tfb3 when v(fb)=$&vmid rise=3 td=$&trs
  meas tran tfall when v(fb)=$&vmid fall=1 td=$&tfb1
  meas tran tfbb when v(fbb)=$&vmid fall=1 td=$&trs
  let count = floor((tfb3 - tck)/tclock) - floor((tfb1 - tck)/tclock)
  let ratio = count/2
  let spread = ((tfb3 - tfb1)/2 - n*tclock)*1e12
  let duty = 2*(tfall - tfb1)/(tfb3 - tfb1)
  if ratio ne n
    let misses = misses + 1
    echo "MISS N = $&n gave a ratio of $&ratio"
  end

  * RESTART LATENCY AND CLK TO FB
  * Latency counts the clk rising edges from the fall of restart to the first fb rising edge.
  let edges = floor((tfb1 - tck)/tclock) - floor((trs - tck)/tclock)
  let edge = tck + floor((tfb1 - tck)/tclock)*tclock
  let delay = (tfb1 - edge)*1e12
  let delayb = (tfbb - edge)*1e12

  echo "ratio_n{$&n} = $&ratio"
  echo "period_error_ps_n{$&n} = $&spread"
  echo "duty_n{$&n} = $&duty"
  echo "restart_edges_n{$&n} = $&edges"
  echo "delay_clk_fb_ps_n{$&n} = $&delay"
  echo "delay_clk_fbb_ps_n{$&n} = $&delayb"

  * EDGE RATES AT N = 16
  if n eq 16
    let vlow = 0.2*vmid
    let vhigh = 1.8*vmid
    meas tran trise trig v(fb) val=$&vlow rise=1 td=$&tfall targ v(fb) val=$&vhigh rise=1 td=$&tfall
    meas tran tfallb trig v(fbb) val=$&vhigh fall=1 td=$&tfall targ v(fbb) val=$&vlow fall=1 td=$&tfall
    let rise_ps = trise*1e12
    let fall_ps = tfallb*1e12
    echo "fb_rise_10_90_ps = $&rise_ps"
    echo "fbb_fall_10_90_ps = $&fall_ps"
  end
  let n = n + 1
end

* RESTART WHILE RUNNING, N = 13
* restart is asserted again halfway through the third fb period and released at another clk phase.
let n = 13
let tassert_s = 1e-9 + 2.5*n*tclock
let tagain_s = tassert_s + 2e-9 + 0.37*tclock
let tstop = tagain_s + 0.4e-9 + (2*n + 1)*tclock
alterparam b3 = 0
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 0
alterparam sw = 1
alterparam tassert = $&tassert_s
alterparam tagain = $&tagain_s
reset
tran 1p $&tstop 0 1p uic
let vmid = v(vdut)[length(v(vdut)) - 1]/2
let thold = tassert_s + 0.5e-9
meas tran poutmax max v(pout) from=$&thold to=$&tagain_s
meas tran fbmax max v(fb) from=$&thold to=$&tagain_s
meas tran fbbmin min v(fbb) from=$&thold to=$&tagain_s
meas tran trs2 when v(restart)=$&vmid fall=2
meas tran tck when v(clk)=$&vmid rise=1
meas tran tfb1 when v(fb)=$&vmid rise=1 td=$&trs2
meas tran tfb3 when v(fb)=$&vmid rise=3 td=$&trs2
let ratio = (floor((tfb3 - tck)/tclock) - floor((tfb1 - tck)/tclock))/2
let edges = floor((tfb1 - tck)/tclock) - floor((trs2 - tck)/tclock)
let phase = (trs2 - tck)/tclock - floor((trs2 - tck)/tclock)
let held = (poutmax lt vmid) and (fbmax lt vmid) and (fbbmin gt vmid)
if held eq 0
  let misses = misses + 1
  echo "MISS the divider moved while restart was high"
end
echo "hold_static = $&held"
echo "hold_pout_max = $&poutmax"
echo "rerelease_phase = $&phase"
echo "rerelease_edges_n13 = $&edges"
echo "rerelease_ratio_n13 = $&ratio"

* SUPPLY POWER AT N = 16 AND 4 GHZ
* Vclk feeds the clk_loc driver alone, so clock_uw is the clk_loc branch with both dividers on it.
let tclock = 250e-12
let n = 16
let tstop = 1.4e-9 + (2*n + 1)*tclock
alterparam tclk = $&tclock
alterparam b3 = 1
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
alterparam sw = 0
alterparam tassert = 1
alterparam tagain = 2
reset
tran 1p $&tstop 0 1p uic
let vmid = v(vdut)[length(v(vdut)) - 1]/2
meas tran trs when v(restart)=$&vmid fall=1
meas tran tfb1 when v(fb)=$&vmid rise=1 td=$&trs
meas tran tfb3 when v(fb)=$&vmid rise=3 td=$&trs
meas tran idut avg i(vdut) from=$&tfb1 to=$&tfb3
meas tran iclk avg i(vclk) from=$&tfb1 to=$&tfb3
let power = -idut*v(vdut)[0]*1e6
let clock = -iclk*v(vclk)[0]*1e6
meas tran tck when v(clk)=$&vmid rise=1
let ratio = (floor((tfb3 - tck)/tclock) - floor((tfb1 - tck)/tclock))/2
echo "ratio_n16_4g = $&ratio"
echo "power_uw_n16_4g = $&power"
echo "clock_uw_n16_4g = $&clock"
echo "misses = $&misses"
.endc

.end
