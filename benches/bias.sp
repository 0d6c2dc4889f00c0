bias reference into the DCO header, supply ramp and disable

* SUPPLIES
* vdd ramps up in 20 ns. The header has its own source so the bias current
* can be read apart from the header current.
Vdd vdd 0 PWL(0 0 20n {vdd})
Vdd_dac vdd_dac 0 PWL(0 0 20n {vdd})

* RING
* The header feeds the DCO's own ring and decoupling, so vddr sits at the
* ring's level for the code at every corner.
Xs0 ph4 ph0 vddr 0 bsinv
Xs1 ph0 ph1 vddr 0 bsinv
Xs2 ph1 ph2 vddr 0 bsinv
Xs3 ph2 ph3 vddr 0 bsinv
Xs4 ph3 ph4 vddr 0 bsinv
Cdec vddr 0 {60p*cscale}
Cw_vddr vddr 0 {2f*wire*cscale}
Cw_ph0 ph0 0 {0.5f*wire*cscale}
Cw_ph1 ph1 0 {0.5f*wire*cscale}
Cw_ph2 ph2 0 {0.5f*wire*cscale}
Cw_ph3 ph3 0 {0.5f*wire*cscale}
Cw_ph4 ph4 0 {0.5f*wire*cscale}

* START KICK
* A ring released from rest keeps its five nodes together in simulation, so
* 1 fF from a 50 ps step into ph0 just after the enable sets it going.
Vkick kick 0 PWL(0 0 42n 0 42.05n {vdd})
Ckick kick ph0 {1f*cscale}

* ENABLE
* en stays low through the supply ramp, rises at 40 ns and drops at 250 ns.
Ven en_b 0 PWL(0 0 20n {vdd} 40n {vdd} 40.02n 0 250n 0 250.02n {vdd})
Xien 0 vdd en_b en INVx1_ASAP7_75t_SL
Cw_en en 0 {1f*wire*cscale}

* BIAS
Xbias vdd 0 en vbias bias

* HEADER AS LOAD
* Band 15 and fine code 511, the middle of the range, with the dither cell on.
* One kit inverter holds every line that is on and another every line that is off.
Vlo lo 0 0
Vhi hi 0 PWL(0 0 20n {vdd})
Xion 0 vdd lo on INVx1_ASAP7_75t_SL
Xioff 0 vdd hi off INVx1_ASAP7_75t_SL
Cw_on on 0 {1f*wire*cscale}
Cw_off off 0 {1f*wire*cscale}
Xdac vdd_dac vddr en on on on on on on on on on on on on on on on off off off off off off off off off off off off off
+ off off off on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on
+ on on on on on on on on on on on on on on on on on on on on on off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off off off off off off off on on on on on on on on off
+ off off off off off off off off off off off off off off off off off off off off off off off off off off off off off
+ off off vbias dco_dac

* a 1 Gohm shunt on every node, as in the ring bench
.option method=trap rshunt=1e9
.control
tran 10p 300n 0 5p

* HELD OFF THROUGH THE RAMP
meas tran vbias_held find v(vbias) at=39n
meas tran iheader_held avg i(vdd_dac) from=30n to=39n
let iheader_held_ua = -iheader_held*1e6

* RUNNING
meas tran vbias_on find v(vbias) at=240n
meas tran ibias avg i(vdd) from=200n to=240n
meas tran iheader avg i(vdd_dac) from=200n to=240n
meas tran vddr_on avg v(vddr) from=200n to=240n
let ibias_ua = -ibias*1e6
let pbias_uw = -ibias*v(vdd)[length(v(vdd))-1]*1e6
let iheader_ma = -iheader*1e3
let herr = abs(i(vdd_dac)/iheader-1)
meas tran t_settle when herr=0.01 cross=last from=40n to=240n
let settle_ns = t_settle*1e9-40
let verr = abs(v(vbias)-vbias_on)
meas tran t_vbias when verr=1e-4 cross=last from=40n to=240n
let vbias_settle_ns = t_vbias*1e9-40

* DISABLED
meas tran vbias_off find v(vbias) at=299n
meas tran iheader_off avg i(vdd_dac) from=290n to=300n
let iheader_off_ua = -iheader_off*1e6
print vbias_held iheader_held_ua vbias_on ibias_ua pbias_uw iheader_ma vddr_on settle_ns vbias_settle_ns vbias_off iheader_off_ua
.endc
.end
