bootstrapped inverter in a ring of its own kind on the DCO header

.csparam vsup={vdd}

* SUPPLY
Vdd vdd 0 {vdd}

* BIAS
Ven en_b 0 0
Xien 0 vdd en_b en INVx1_ASAP7_75t_SL
Cw_en en 0 {1f*wire*cscale}
Xbias vdd 0 en vbias bias

* HEADER
* The DCO's header feeds vddr, so it settles where the ring takes the
* header's current: band 31 and fine code 1023 for the top code, band 12
* and fine code 768 for the code near 4 GHz. One kit inverter holds the
* lines on for both codes, one those on for the top code only, and one
* every line that is off.
Vn_on n_on 0 0
Vn_up n_up 0 0
Vn_off n_off 0 {vdd}
Xl_on 0 vdd n_on on INVx1_ASAP7_75t_SL
Xl_up 0 vdd n_up up INVx1_ASAP7_75t_SL
Xl_off 0 vdd n_off off INVx1_ASAP7_75t_SL
Cw_on on 0 {1f*wire*cscale}
Cw_up up 0 {1f*wire*cscale}
Cw_off off 0 {1f*wire*cscale}
Xdac vdd vddr en on on on on on on on on on on on on up up up up up up up up up up up up up up up up up up up on on on
+ on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on
+ on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on
+ on on on on on on on on on on on on on on on up up up up up up up up up up up up up up up up up up up up up up up up
+ up up up up up up up off off off off off off off off off off off off off off off off off off off off off off off off
+ off off off off off off off off off vbias dco_dac
Cdec vddr 0 {60p*cscale}
Cw_vddr vddr 0 {2f*wire*cscale}

* RING
* The stage under test is X3, with two stages before it and two after.
X1 a5 a1 vddr 0 bsinv
X2 a1 a2 vddr 0 bsinv
X3 a2 a3 vddr 0 bsinv
X4 a3 a4 vddr 0 bsinv
X5 a4 a5 vddr 0 bsinv
Cw_a1 a1 0 {0.5f*wire*cscale}
Cw_a2 a2 0 {0.5f*wire*cscale}
Cw_a3 a3 0 {0.5f*wire*cscale}
Cw_a4 a4 0 {0.5f*wire*cscale}
Cw_a5 a5 0 {0.5f*wire*cscale}

* START
* The outputs have no static path while the inputs sit at a rail, so the
* operating point starts from alternating levels.
.ic v(a1)=0.4 v(a2)=0 v(a3)=0.4 v(a4)=0 v(vddr)=0.4

* At ss and -40 C the ring bench found no operating point without a 1 Gohm
* shunt on every node, whose 1 nA a volt is far below any current here.
.option method=trap rshunt=1e9
.control

* TOP CODE
alter vn_up dc=0
tran 1p 8n
meas tran vr avg v(vddr) from=5n to=8n
let half = vr/2
meas tran t0 when v(a2)=half rise=1 td=5n
meas tran td_fall when v(a3)=half fall=1 td=$&t0
meas tran t1 when v(a2)=half fall=1 td=$&t0
meas tran td_rise when v(a3)=half rise=1 td=$&t1
meas tran t2 when v(a2)=half rise=5 td=5n
let f_ghz = 4/(t2-t0)/1e9
let delay_ps = (td_fall-t0+td_rise-t1)/2*1e12
meas tran vlow min v(a3) from=t0 to=t2
meas tran vhigh max v(a3) from=t0 to=t2
let boost_low = -vlow
let boost_high = vhigh-vr
echo "band 31, fine 1023"
print vr f_ghz delay_ps boost_low boost_high

* CODE NEAR 4 GHZ
alter vn_up dc=$&vsup
tran 1p 8n
meas tran vr avg v(vddr) from=5n to=8n
let half = vr/2
meas tran t0 when v(a2)=half rise=1 td=5n
meas tran td_fall when v(a3)=half fall=1 td=$&t0
meas tran t1 when v(a2)=half fall=1 td=$&t0
meas tran td_rise when v(a3)=half rise=1 td=$&t1
meas tran t2 when v(a2)=half rise=5 td=5n
let f_ghz = 4/(t2-t0)/1e9
let delay_ps = (td_fall-t0+td_rise-t1)/2*1e12
meas tran vlow min v(a3) from=t0 to=t2
meas tran vhigh max v(a3) from=t0 to=t2
let boost_low = -vlow
let boost_high = vhigh-vr
echo "band 12, fine 768"
print vr f_ghz delay_ps boost_low boost_high

.endc
.end
