bbpd decisions around the reference edge, flip point and supply power

* TIMING
.param fin_area=221e-18 fin_edge=68n
.param per=4n t0=1n edge=20p width=1n
.param o0=100p ; cycle 0 leaves a late decision behind
.param lead=0 ; q0 to fb delay, measured first
.param o1=-5p o2=5p o3=-2p o4=2p o5=-1p o6=1p o7=-0.5p o8=0.5p o9=0

* SUPPLIES
* Both supplies ramp up from zero, because the operating point of this deck does not converge at tt
* with the supplies already up.
Vdd vdd 0 PWL(0 0 200p {vdd})
Vload vddl 0 PWL(0 0 200p {vdd})

* REFERENCE
Vref refs 0 PULSE(0 {vdd} {t0} {edge} {edge} {per/2-edge} {per})
Rref refs ref {200*rscale}
Cw_ref ref 0 {1f*wire*cscale}

* FEEDBACK PAIR
* The pair comes from a copy of the programmable counter's output stage, driven from its q0 node, so fbb lags fb
* as it does in the divider. The skew is read on fb.
Vq0 q0s 0 PWL(0 0
+ {t0+0*per+o0-lead} 0 {t0+0*per+o0-lead+edge} {vdd} {t0+0*per+o0-lead+width} {vdd} {t0+0*per+o0-lead+width+edge} 0
+ {t0+1*per+o1-lead} 0 {t0+1*per+o1-lead+edge} {vdd} {t0+1*per+o1-lead+width} {vdd} {t0+1*per+o1-lead+width+edge} 0
+ {t0+2*per+o2-lead} 0 {t0+2*per+o2-lead+edge} {vdd} {t0+2*per+o2-lead+width} {vdd} {t0+2*per+o2-lead+width+edge} 0
+ {t0+3*per+o3-lead} 0 {t0+3*per+o3-lead+edge} {vdd} {t0+3*per+o3-lead+width} {vdd} {t0+3*per+o3-lead+width+edge} 0
+ {t0+4*per+o4-lead} 0 {t0+4*per+o4-lead+edge} {vdd} {t0+4*per+o4-lead+width} {vdd} {t0+4*per+o4-lead+width+edge} 0
+ {t0+5*per+o5-lead} 0 {t0+5*per+o5-lead+edge} {vdd} {t0+5*per+o5-lead+width} {vdd} {t0+5*per+o5-lead+width+edge} 0
+ {t0+6*per+o6-lead} 0 {t0+6*per+o6-lead+edge} {vdd} {t0+6*per+o6-lead+width} {vdd} {t0+6*per+o6-lead+width+edge} 0
+ {t0+7*per+o7-lead} 0 {t0+7*per+o7-lead+edge} {vdd} {t0+7*per+o7-lead+width} {vdd} {t0+7*per+o7-lead+width+edge} 0
+ {t0+8*per+o8-lead} 0 {t0+8*per+o8-lead+edge} {vdd} {t0+8*per+o8-lead+width} {vdd} {t0+8*per+o8-lead+width+edge} 0
+ {t0+9*per+o9-lead} 0 {t0+9*per+o9-lead+edge} {vdd} {t0+9*per+o9-lead+width} {vdd} {t0+9*per+o9-lead+width+edge} 0)
Rq0 q0s q0 {200*rscale}
Cw_q0 q0 0 {0.15f*wire*cscale}
Np33 fb_n q0 vddl vddl pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge}
Nn37 fb_n q0 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge}
Np34 fb fb_n vddl vddl pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge}
Nn38 fb fb_n 0 0 nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge}
Np35 fbb_in 0 q0 vddl pmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge}
Nn39 fbb_in vddl q0 0 nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge}
Np36 fbb fbb_in vddl vddl pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge}
Nn40 fbb fbb_in 0 0 nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge}
Cw_fb_n fb_n 0 {0.15f*wire*cscale}
Cw_fbb_in fbb_in 0 {0.15f*wire*cscale}
Cw_fb fb 0 {1f*wire*cscale}
Cw_fbb fbb 0 {1f*wire*cscale}

* DETECTOR AND LOAD
* The 1 fF wire on up sits inside the cell, which drives it.
Xdut vdd 0 ref fb fbb up bbpd
Xload 0 vddl up upb INVx1_ASAP7_75t_SL

.option method=trap
.csparam half={vdd/2}

.control
save v(vdd) i(vdd) v(ref) v(q0) v(fb) v(up) v(xdut.oa) v(xdut.ob)
set cases = ( warmup m5 p5 m2 p2 m1 p1 m0p5 p0p5 zero )
let k = 1
let wrong = 0
let worst = 0
let pass = 1
let step = 0
let lo = 0
let hi = 0
let mid = 0
let skew_lo = 0
let skew_hi = 0
let flip_late = 0
let flip_early = 0
let bracketed = 1
let lead = 0
let lead_ps = 0

* DRIVER DELAY
* Every q0 edge is moved earlier by the delay of the counter's output stage, so the offsets land on fb.
tran 0.1p 2n 0 1p
meas tran tq0 when v(q0)=$&half rise=1
meas tran tfb0 when v(fb)=$&half rise=1
let lead = tfb0 - tq0
let lead_ps = lead*1e12
echo "q0_to_fb_ps = $&lead_ps"
destroy all
alterparam lead = $&lead
reset

* OFFSET SWEEP
tran 0.1p 42n 0 1p
let pwr = -v(vdd)*i(vdd)
meas tran pavg avg pwr from=1n to=41n
let power_uw = pavg*1e6
let dsa = abs(v(xdut.oa)-v(xdut.ob))
while k lt 10
  let rise_ref = k + 1
  let rise_next = k + 2
  let index = k + 1
  meas tran tref when v(ref)=$&half rise=$&rise_ref
  meas tran tfb when v(fb)=$&half rise=$&rise_ref
  meas tran vup find v(up) when v(ref)=$&half rise=$&rise_next
  meas tran tdec when dsa=$&half rise=1 from=$&tref
  let skew = (tfb - tref)*1e12
  let decision = vup gt half
  let resolve = (tdec - tref)*1e12
  if resolve gt worst
    let worst = resolve
  end
  if k lt 9
    if decision ne (skew gt 0)
      let wrong = wrong + 1
    end
  end
  echo "skew_$cases[$&index]_ps = $&skew"
  echo "up_$cases[$&index] = $&decision"
  let k = k + 1
end
echo "wrong_decisions = $&wrong"
echo "power_uw = $&power_uw"

* FLIP POINT
* Bisection on the skew of cycle 1 over the first two cycles only, once after a late and once
* after an early decision in cycle 0. Each run is destroyed once it is read, and the loop state
* lives in the const plot, which survives this.
destroy all
while pass le 2
  if pass eq 1
    alterparam o0 = 100p
  else
    alterparam o0 = -100p
  end
  let lo = -16e-12
  let hi = 16e-12
  let skew_lo = -99
  let skew_hi = 99
  let step = 0
  while step lt 12
    let mid = 0.5*(lo + hi)
    alterparam o1 = $&mid
    reset
    tran 0.1p 9.5n 0 1p
    let dsa = abs(v(xdut.oa)-v(xdut.ob))
    meas tran tref when v(ref)=$&half rise=2
    meas tran tfb when v(fb)=$&half rise=2
    meas tran vup find v(up) when v(ref)=$&half rise=3
    meas tran tdec when dsa=$&half rise=1 from=$&tref
    let resolve = (tdec - tref)*1e12
    if resolve gt worst
      let worst = resolve
    end
    if vup gt half
      let hi = mid
      let skew_hi = (tfb - tref)*1e12
    else
      let lo = mid
      let skew_lo = (tfb - tref)*1e12
    end
    destroy all
    let step = step + 1
  end
  if (skew_lo lt -90) or (skew_hi gt 90)
    let bracketed = 0
  end
  if pass eq 1
    let flip_late = 0.5*(skew_lo + skew_hi)
  else
    let flip_early = 0.5*(skew_lo + skew_hi)
  end
  let pass = pass + 1
end
let flip = 0.5*(flip_late + flip_early)
let hysteresis = flip_late - flip_early
* A flip outside the +-16 ps bracket gives no flip point.
echo "bracketed = $&bracketed"
if bracketed eq 0
  echo "Error: the decision did not flip within +-16 ps"
else
  echo "flip_ps = $&flip"
end
echo "flip_after_late_ps = $&flip_late"
echo "flip_after_early_ps = $&flip_early"
echo "hysteresis_ps = $&hysteresis"
echo "resolve_worst_ps = $&worst"
.endc

.end
