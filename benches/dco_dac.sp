DCO header into a ring-like load, static currents and fine-DAC mismatch

.csparam vsup={vdd}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vdd_dac vdd_dac 0 {vdd}
Xbias vdd 0 en vbias bias

* CODE LINES
* Each source holds the complement of its bit and a kit inverter drives the
* line. All start low except en.
Ven en_b 0 0
Vc4 c4_b c4_s {vdd}
Vc3 c3_b c3_s {vdd}
Vc2 c2_b c2_s {vdd}
Vc1 c1_b c1_s {vdd}
Vc0 c0_b c0_s {vdd}
Vf9 f9_b f9_s {vdd}
Vf8 f8_b f8_s {vdd}
Vf7 f7_b f7_s {vdd}
Vf6 f6_b f6_s {vdd}
Vf5 f5_b f5_s {vdd}
Vf4 f4_b f4_s {vdd}
Vf3 f3_b f3_s {vdd}
Vf2 f2_b f2_s {vdd}
Vf1 f1_b f1_s {vdd}
Vf0 f0_b f0_s {vdd}
Vdi di_b 0 {vdd}

* CODE STEPS
* A second source in each line is zero at every operating point and steps
* the code in the transient only: 13:1023 from the start, 14:0 at 5 ns,
* 16:512 at 25 ns and 8:512 at 45 ns.
Vsc4 c4_s 0 PWL(0 0 25n 0 25.01n {-vdd} 45n {-vdd} 45.01n 0)
Vsc3 c3_s 0 PWL(0 0 25n 0 25.01n {vdd} 45n {vdd} 45.01n 0)
Vsc2 c2_s 0 PWL(0 0 25n 0 25.01n {vdd})
Vsc1 c1_s 0 PWL(0 0 5n 0 5.01n {-vdd} 25n {-vdd} 25.01n 0)
Vsc0 c0_s 0 PWL(0 0 5n 0 5.01n {vdd})
Vsf9 f9_s 0 PWL(0 0 5n 0 5.01n {vdd} 25n {vdd} 25.01n 0)
Vsf8 f8_s 0 PWL(0 0 5n 0 5.01n {vdd})
Vsf7 f7_s 0 PWL(0 0 5n 0 5.01n {vdd})
Vsf6 f6_s 0 PWL(0 0 5n 0 5.01n {vdd})
Vsf5 f5_s 0 PWL(0 0 5n 0 5.01n {vdd})
Vsf4 f4_s 0 PWL(0 0 5n 0 5.01n {vdd})
Vsf3 f3_s 0 PWL(0 0 5n 0 5.01n {vdd})
Vsf2 f2_s 0 PWL(0 0 5n 0 5.01n {vdd})
Vsf1 f1_s 0 PWL(0 0 5n 0 5.01n {vdd})
Vsf0 f0_s 0 PWL(0 0 5n 0 5.01n {vdd})
Xi_en 0 vdd en_b en INVx1_ASAP7_75t_SL
Xi_coarse4 0 vdd c4_b coarse4 INVx1_ASAP7_75t_SL
Xi_coarse3 0 vdd c3_b coarse3 INVx1_ASAP7_75t_SL
Xi_coarse2 0 vdd c2_b coarse2 INVx1_ASAP7_75t_SL
Xi_coarse1 0 vdd c1_b coarse1 INVx1_ASAP7_75t_SL
Xi_coarse0 0 vdd c0_b coarse0 INVx1_ASAP7_75t_SL
Xi_fine9 0 vdd f9_b fine9 INVx1_ASAP7_75t_SL
Xi_fine8 0 vdd f8_b fine8 INVx1_ASAP7_75t_SL
Xi_fine7 0 vdd f7_b fine7 INVx1_ASAP7_75t_SL
Xi_fine6 0 vdd f6_b fine6 INVx1_ASAP7_75t_SL
Xi_fine5 0 vdd f5_b fine5 INVx1_ASAP7_75t_SL
Xi_fine4 0 vdd f4_b fine4 INVx1_ASAP7_75t_SL
Xi_fine3 0 vdd f3_b fine3 INVx1_ASAP7_75t_SL
Xi_fine2 0 vdd f2_b fine2 INVx1_ASAP7_75t_SL
Xi_fine1 0 vdd f1_b fine1 INVx1_ASAP7_75t_SL
Xi_fine0 0 vdd f0_b fine0 INVx1_ASAP7_75t_SL
Xi_dith 0 vdd di_b dith INVx1_ASAP7_75t_SL
Cw_en en 0 {1f*wire*cscale}
Cw_coarse4 coarse4 0 {1f*wire*cscale}
Cw_coarse3 coarse3 0 {1f*wire*cscale}
Cw_coarse2 coarse2 0 {1f*wire*cscale}
Cw_coarse1 coarse1 0 {1f*wire*cscale}
Cw_coarse0 coarse0 0 {1f*wire*cscale}
Cw_fine9 fine9 0 {1f*wire*cscale}
Cw_fine8 fine8 0 {1f*wire*cscale}
Cw_fine7 fine7 0 {1f*wire*cscale}
Cw_fine6 fine6 0 {1f*wire*cscale}
Cw_fine5 fine5 0 {1f*wire*cscale}
Cw_fine4 fine4 0 {1f*wire*cscale}
Cw_fine3 fine3 0 {1f*wire*cscale}
Cw_fine2 fine2 0 {1f*wire*cscale}
Cw_fine1 fine1 0 {1f*wire*cscale}
Cw_fine0 fine0 0 {1f*wire*cscale}
Cw_dith dith 0 {1f*wire*cscale}

* HEADER
Xdac vdd_dac vddr en coarse4 coarse3 coarse2 coarse1 coarse0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith vbias dco_dac

* RING-LIKE LOAD
* A diode-connected NMOS follows the ring's own curve at tt within about
* 10 mV: vddr 0.23 V at 3.5 mA, 0.33 V at 14 mA and 0.39 V at 23 mA.
Cw_vddr vddr 0 {2f*wire*cscale}
Vmeas vddr vload 0
Nload vload vload 0 0 nmos_slvt l=20n nfin=1500
Cdec vddr 0 {60p*cscale} ; the dco's own decoupling, for the code steps

* The steps are differences of a few mA, so the operating point is solved
* to a relative 1e-7. The first Newton pass from zero can run off to NaN at
* ff, so every operating point starts with gmin stepping.
.option reltol=1e-7 abstol=1e-14 noopiter

.control

* NOMINAL CODES
op
let ix = i(vmeas)
let vx = v(vddr)
alter vf0 dc=0
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=0
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=0
op
let ix = i(vmeas)
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=vsup
alter vdi dc=0
op
let ix = i(vmeas)
alter vdi dc=vsup
alter vc0 dc=0
op
let ix = i(vmeas)
alter vc0 dc=vsup
alter vc1 dc=vsup
alter vc2 dc=vsup
alter vc3 dc=vsup
alter vc4 dc=0
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=0
op
let ix = i(vmeas)
let vx = v(vddr)
alter vc0 dc=0
alter vc1 dc=0
alter vc2 dc=0
alter vc3 dc=0
alter vc4 dc=0
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=0
op
let ix = i(vmeas)
let vx = v(vddr)
alter vc0 dc=vsup
alter vc1 dc=vsup
alter vc2 dc=vsup
alter vc3 dc=vsup
alter vc4 dc=vsup

let v_base = op1.vx
let v_mid = op8.vx
let v_top = op9.vx
let base_ma = op1.ix*1e3
let mid_ma = op8.ix*1e3
let top_ma = op9.ix*1e3
let coarse_step_ua = (op7.ix-op1.ix)*1e6
let fine_lsb_ua = (op5.ix-op1.ix)/1023*1e6
let first_lsb_ua = (op2.ix-op1.ix)*1e6
let dith_ua = (op6.ix-op1.ix)*1e6
let fine_range_steps = (op5.ix-op1.ix)/(op7.ix-op1.ix)
let carry_step_lsb = (op4.ix-op3.ix)/(op5.ix-op1.ix)*1023
print base_ma mid_ma top_ma v_base v_mid v_top coarse_step_ua fine_lsb_ua first_lsb_ua dith_ua fine_range_steps carry_step_lsb

* FINE-DAC MISMATCH AT THE MAJOR CARRY
* Ten fixed draws of a 15 mV sigma threshold offset, one for each fine cell
* (fine0 first), written here so every run uses the same numbers. The step
* from code 511 to 512 is given in the draw's own mean LSB.

* draw 1
alter @n.xdac.ncf0[delvtrand]=-3.8m
alter @n.xdac.ncf1[delvtrand]=7.7m
alter @n.xdac.ncf2[delvtrand]=-3.4m
alter @n.xdac.ncf3[delvtrand]=-4.7m
alter @n.xdac.ncf4[delvtrand]=-14.0m
alter @n.xdac.ncf5[delvtrand]=-3.2m
alter @n.xdac.ncf6[delvtrand]=16.7m
alter @n.xdac.ncf7[delvtrand]=6.4m
alter @n.xdac.ncf8[delvtrand]=15.6m
alter @n.xdac.ncf9[delvtrand]=3.7m
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=0
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=0
op
let ix = i(vmeas)

* draw 2
alter @n.xdac.ncf0[delvtrand]=5.9m
alter @n.xdac.ncf1[delvtrand]=2.8m
alter @n.xdac.ncf2[delvtrand]=-25.0m
alter @n.xdac.ncf3[delvtrand]=12.8m
alter @n.xdac.ncf4[delvtrand]=7.6m
alter @n.xdac.ncf5[delvtrand]=7.5m
alter @n.xdac.ncf6[delvtrand]=-25.4m
alter @n.xdac.ncf7[delvtrand]=-26.2m
alter @n.xdac.ncf8[delvtrand]=-13.3m
alter @n.xdac.ncf9[delvtrand]=-7.0m
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=0
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=0
op
let ix = i(vmeas)

* draw 3
alter @n.xdac.ncf0[delvtrand]=4.6m
alter @n.xdac.ncf1[delvtrand]=-0.7m
alter @n.xdac.ncf2[delvtrand]=7.8m
alter @n.xdac.ncf3[delvtrand]=-9.6m
alter @n.xdac.ncf4[delvtrand]=4.6m
alter @n.xdac.ncf5[delvtrand]=5.9m
alter @n.xdac.ncf6[delvtrand]=-9.9m
alter @n.xdac.ncf7[delvtrand]=25.8m
alter @n.xdac.ncf8[delvtrand]=8.3m
alter @n.xdac.ncf9[delvtrand]=18.0m
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=0
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=0
op
let ix = i(vmeas)

* draw 4
alter @n.xdac.ncf0[delvtrand]=-9.3m
alter @n.xdac.ncf1[delvtrand]=-11.1m
alter @n.xdac.ncf2[delvtrand]=-5.2m
alter @n.xdac.ncf3[delvtrand]=-1.6m
alter @n.xdac.ncf4[delvtrand]=9.5m
alter @n.xdac.ncf5[delvtrand]=3.7m
alter @n.xdac.ncf6[delvtrand]=-6.7m
alter @n.xdac.ncf7[delvtrand]=-14.4m
alter @n.xdac.ncf8[delvtrand]=-7.8m
alter @n.xdac.ncf9[delvtrand]=18.3m
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=0
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=0
op
let ix = i(vmeas)

* draw 5
alter @n.xdac.ncf0[delvtrand]=-12.1m
alter @n.xdac.ncf1[delvtrand]=3.7m
alter @n.xdac.ncf2[delvtrand]=6.4m
alter @n.xdac.ncf3[delvtrand]=-22.3m
alter @n.xdac.ncf4[delvtrand]=0.7m
alter @n.xdac.ncf5[delvtrand]=19.6m
alter @n.xdac.ncf6[delvtrand]=-30.2m
alter @n.xdac.ncf7[delvtrand]=-4.8m
alter @n.xdac.ncf8[delvtrand]=-1.6m
alter @n.xdac.ncf9[delvtrand]=-12.3m
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=0
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=0
op
let ix = i(vmeas)

* draw 6
alter @n.xdac.ncf0[delvtrand]=7.5m
alter @n.xdac.ncf1[delvtrand]=-0.9m
alter @n.xdac.ncf2[delvtrand]=-22.0m
alter @n.xdac.ncf3[delvtrand]=12.4m
alter @n.xdac.ncf4[delvtrand]=10.0m
alter @n.xdac.ncf5[delvtrand]=14.2m
alter @n.xdac.ncf6[delvtrand]=21.6m
alter @n.xdac.ncf7[delvtrand]=5.4m
alter @n.xdac.ncf8[delvtrand]=1.8m
alter @n.xdac.ncf9[delvtrand]=-19.5m
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=0
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=0
op
let ix = i(vmeas)

* draw 7
alter @n.xdac.ncf0[delvtrand]=9.2m
alter @n.xdac.ncf1[delvtrand]=-9.2m
alter @n.xdac.ncf2[delvtrand]=-6.8m
alter @n.xdac.ncf3[delvtrand]=-19.0m
alter @n.xdac.ncf4[delvtrand]=-14.5m
alter @n.xdac.ncf5[delvtrand]=-8.0m
alter @n.xdac.ncf6[delvtrand]=19.3m
alter @n.xdac.ncf7[delvtrand]=-30.5m
alter @n.xdac.ncf8[delvtrand]=-21.9m
alter @n.xdac.ncf9[delvtrand]=3.6m
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=0
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=0
op
let ix = i(vmeas)

* draw 8
alter @n.xdac.ncf0[delvtrand]=21.7m
alter @n.xdac.ncf1[delvtrand]=8.7m
alter @n.xdac.ncf2[delvtrand]=-28.5m
alter @n.xdac.ncf3[delvtrand]=-37.8m
alter @n.xdac.ncf4[delvtrand]=5.4m
alter @n.xdac.ncf5[delvtrand]=-11.0m
alter @n.xdac.ncf6[delvtrand]=-16.8m
alter @n.xdac.ncf7[delvtrand]=14.7m
alter @n.xdac.ncf8[delvtrand]=16.5m
alter @n.xdac.ncf9[delvtrand]=2.4m
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=0
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=0
op
let ix = i(vmeas)

* draw 9
alter @n.xdac.ncf0[delvtrand]=3.7m
alter @n.xdac.ncf1[delvtrand]=6.5m
alter @n.xdac.ncf2[delvtrand]=23.9m
alter @n.xdac.ncf3[delvtrand]=9.3m
alter @n.xdac.ncf4[delvtrand]=7.8m
alter @n.xdac.ncf5[delvtrand]=8.2m
alter @n.xdac.ncf6[delvtrand]=-23.5m
alter @n.xdac.ncf7[delvtrand]=19.2m
alter @n.xdac.ncf8[delvtrand]=14.3m
alter @n.xdac.ncf9[delvtrand]=7.9m
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=0
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=0
op
let ix = i(vmeas)

* draw 10
alter @n.xdac.ncf0[delvtrand]=-29.6m
alter @n.xdac.ncf1[delvtrand]=-9.5m
alter @n.xdac.ncf2[delvtrand]=12.6m
alter @n.xdac.ncf3[delvtrand]=-27.2m
alter @n.xdac.ncf4[delvtrand]=-2.8m
alter @n.xdac.ncf5[delvtrand]=15.3m
alter @n.xdac.ncf6[delvtrand]=-19.7m
alter @n.xdac.ncf7[delvtrand]=24.2m
alter @n.xdac.ncf8[delvtrand]=8.3m
alter @n.xdac.ncf9[delvtrand]=-2.3m
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=vsup
op
let ix = i(vmeas)
alter vf0 dc=vsup
alter vf1 dc=vsup
alter vf2 dc=vsup
alter vf3 dc=vsup
alter vf4 dc=vsup
alter vf5 dc=vsup
alter vf6 dc=vsup
alter vf7 dc=vsup
alter vf8 dc=vsup
alter vf9 dc=0
op
let ix = i(vmeas)
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=0
op
let ix = i(vmeas)

let step_lsb_1 = (op12.ix-op11.ix)/(op13.ix-op10.ix)*1023
let step_lsb_2 = (op16.ix-op15.ix)/(op17.ix-op14.ix)*1023
let step_lsb_3 = (op20.ix-op19.ix)/(op21.ix-op18.ix)*1023
let step_lsb_4 = (op24.ix-op23.ix)/(op25.ix-op22.ix)*1023
let step_lsb_5 = (op28.ix-op27.ix)/(op29.ix-op26.ix)*1023
let step_lsb_6 = (op32.ix-op31.ix)/(op33.ix-op30.ix)*1023
let step_lsb_7 = (op36.ix-op35.ix)/(op37.ix-op34.ix)*1023
let step_lsb_8 = (op40.ix-op39.ix)/(op41.ix-op38.ix)*1023
let step_lsb_9 = (op44.ix-op43.ix)/(op45.ix-op42.ix)*1023
let step_lsb_10 = (op48.ix-op47.ix)/(op49.ix-op46.ix)*1023
print step_lsb_1 step_lsb_2 step_lsb_3 step_lsb_4 step_lsb_5 step_lsb_6 step_lsb_7 step_lsb_8 step_lsb_9 step_lsb_10

* CODE STEP TRANSIENT
* vbias and the header current 2 ns after each step, against the end of its
* segment, and the largest vbias excursion from 2 ns on. Tolerances are
* eased to what a 0.1 mV kick needs.
alter @n.xdac.ncf0[delvtrand]=0
alter @n.xdac.ncf1[delvtrand]=0
alter @n.xdac.ncf2[delvtrand]=0
alter @n.xdac.ncf3[delvtrand]=0
alter @n.xdac.ncf4[delvtrand]=0
alter @n.xdac.ncf5[delvtrand]=0
alter @n.xdac.ncf6[delvtrand]=0
alter @n.xdac.ncf7[delvtrand]=0
alter @n.xdac.ncf8[delvtrand]=0
alter @n.xdac.ncf9[delvtrand]=0
alter vc4 dc=vsup
alter vc3 dc=0
alter vc2 dc=0
alter vc1 dc=vsup
alter vc0 dc=0
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
alter vf8 dc=0
alter vf9 dc=0
option reltol=1e-4 abstol=1e-12
tran 2p 65n 0 5p

meas tran vb_end_a avg v(vbias) from=24n to=25n
meas tran vb_2ns_a avg v(vbias) from=6.9n to=7.1n
meas tran vb_hi_a max v(vbias) from=7n to=25n
meas tran vb_lo_a min v(vbias) from=7n to=25n
meas tran ih_end_a avg i(vdd_dac) from=24n to=25n
meas tran ih_2ns_a avg i(vdd_dac) from=6.9n to=7.1n
meas tran vb_end_b avg v(vbias) from=44n to=45n
meas tran vb_2ns_b avg v(vbias) from=26.9n to=27.1n
meas tran vb_hi_b max v(vbias) from=27n to=45n
meas tran vb_lo_b min v(vbias) from=27n to=45n
meas tran ih_end_b avg i(vdd_dac) from=44n to=45n
meas tran ih_2ns_b avg i(vdd_dac) from=26.9n to=27.1n
meas tran vb_end_c avg v(vbias) from=64n to=65n
meas tran vb_2ns_c avg v(vbias) from=46.9n to=47.1n
meas tran vb_hi_c max v(vbias) from=47n to=65n
meas tran vb_lo_c min v(vbias) from=47n to=65n
meas tran ih_end_c avg i(vdd_dac) from=64n to=65n
meas tran ih_2ns_c avg i(vdd_dac) from=46.9n to=47.1n

let vbias_2ns_to14_mv = (vb_2ns_a-vb_end_a)*1e3
let vbias_2ns_to16_mv = (vb_2ns_b-vb_end_b)*1e3
let vbias_2ns_to8_mv = (vb_2ns_c-vb_end_c)*1e3
let up = vb_hi_a-vb_end_a
let down = vb_end_a-vb_lo_a
let vbias_peak_to14_mv = (up+down+abs(up-down))/2*1e3
let up = vb_hi_b-vb_end_b
let down = vb_end_b-vb_lo_b
let vbias_peak_to16_mv = (up+down+abs(up-down))/2*1e3
let up = vb_hi_c-vb_end_c
let down = vb_end_c-vb_lo_c
let vbias_peak_to8_mv = (up+down+abs(up-down))/2*1e3
let current_2ns_to14_pct = (ih_2ns_a-ih_end_a)/ih_end_a*100
let current_2ns_to16_pct = (ih_2ns_b-ih_end_b)/ih_end_b*100
let current_2ns_to8_pct = (ih_2ns_c-ih_end_c)/ih_end_c*100
print vbias_2ns_to14_mv vbias_2ns_to16_mv vbias_2ns_to8_mv vbias_peak_to14_mv vbias_peak_to16_mv vbias_peak_to8_mv current_2ns_to14_pct current_2ns_to16_pct current_2ns_to8_pct
.endc
.end
