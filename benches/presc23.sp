FLEBO 2/3 prescaler testbench

.option method=trap
.param fin_area=221e-18 fin_edge=68n
.param tclk=227.27p
.param modulus=0

* SUPPLIES
Vdut vdut 0 {vdd}
Vaux vaux 0 {vdd}

* CLOCK
* A copy of the output buffer's clk_loc driver (3-fin SLVT pair) behind 1 kohm, with the divide-by-8 tap on the
* same branch. The tap starts from zero on every node and settles into its cycle within five clocks.
Vck ckin 0 PULSE({vdd} 0 {tclk/2} 20p 20p {tclk/2-20p} {tclk})
Rck ckin ckg {1k*rscale}
Cw_ckg ckg 0 {0.15f*wire*cscale}
Nckn clk ckg 0 0 nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge}
Nckp clk ckg vaux vaux pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge}
Cw_clk clk 0 {0.5f*wire*cscale}
Xtap vaux 0 clk j3 j2 j1 j0 div8

* CONTROLS
Vmc mcin 0 {vdd*(1-modulus)}
Xmc 0 vaux mcin mc INVx1_ASAP7_75t_SL
Cw_mc mc 0 {0.5f*wire*cscale}
Vrs rsin 0 PWL(0 0 1n 0 1.02n {vdd})
Xrs 0 vaux rsin restart INVx1_ASAP7_75t_SL
Cw_restart restart 0 {1f*wire*cscale}

* DUT AND LOAD
* The counter is the real load on pout. It runs at P = 8 with its own mc output left open.
Xdut vdut 0 clk mc restart pout presc23
Xcount vaux 0 pout vaux 0 0 0 0 restart mc_open fb_open fbb_open pcount

.control
* Every transient uses uic because the TSPC outputs float at DC with clk low, and the operating point
* does not converge.
let rates = vector(4)
let rates[0] = 4.4e9
let rates[1] = 4.4e9
let rates[2] = 7e9
let rates[3] = 7e9
let misses = 0

let run = 0
while run lt 4
  let mode = run - 2*floor(run/2)
  let tclock = 1/rates[run]
  let ghz = rates[run]/1e9
  let tstop = 1.2e-9 + 40*tclock
  alterparam modulus = $&mode
  alterparam tclk = $&tclock
  reset
  tran 1p $&tstop 0 1p uic
  let vmid = v(vdut)[length(v(vdut)) - 1]/2

  * RATIO OVER EIGHT POUT PERIODS
  meas tran tfirst when v(pout)=$&vmid rise=3
  meas tran tlast when v(pout)=$&vmid rise=11
  let ratio = (tlast - tfirst)/(8*tclock)
  let expected = 2 + mode
  if abs(ratio - expected) gt 0.01
    let misses = misses + 1
    echo "MISS divide by $&expected at $&ghz GHz gave $&ratio"
  end

  * CLK TO POUT
  meas tran tclk1 when v(clk)=$&vmid rise=1
  let edge = tclk1 + floor((tlast - tclk1)/tclock)*tclock
  let delay = (tlast - edge)*1e12

  * SUPPLY POWER
  meas tran idut avg i(vdut) from=$&tfirst to=$&tlast
  let power = -idut*v(vdut)[0]*1e6

  if ghz lt 5
    echo "ratio_div{$&expected}_4g4 = $&ratio"
    echo "delay_clk_pout_ps_div{$&expected}_4g4 = $&delay"
    echo "power_uw_div{$&expected}_4g4 = $&power"
  else
    echo "ratio_div{$&expected}_7g = $&ratio"
    echo "delay_clk_pout_ps_div{$&expected}_7g = $&delay"
  end
  let run = run + 1
end
echo "misses = $&misses"
.endc

.end
