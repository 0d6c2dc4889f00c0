ring DCO with its header and bias, static codes
.param c=31 f=1023 d=0 k=0
* junction geometry of the top instance, the chosen one until the bound is read
.param fa=221e-18 fe=68n
* start value of vddr, from the header current of the code at tt
.param vr0={0.23+0.0075*(4.5+0.533*c+0.00098*f)}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_dco vdd_dco 0 {vdd}

* BIAS
Xbias vdd 0 en vbias bias

* CODE LINES
* Each line is a kit inverter whose input is the complement of the line.
Ven en_b 0 0
Xien 0 vdd en_b en INVx1_ASAP7_75t_SL
Cw_en en 0 {1f*wire*cscale}
Vn_ct0 n_ct0 0 {vdd*(1-(0<c))}
Vn_ct1 n_ct1 0 {vdd*(1-(1<c))}
Vn_ct2 n_ct2 0 {vdd*(1-(2<c))}
Vn_ct3 n_ct3 0 {vdd*(1-(3<c))}
Vn_ct4 n_ct4 0 {vdd*(1-(4<c))}
Vn_ct5 n_ct5 0 {vdd*(1-(5<c))}
Vn_ct6 n_ct6 0 {vdd*(1-(6<c))}
Vn_ct7 n_ct7 0 {vdd*(1-(7<c))}
Vn_ct8 n_ct8 0 {vdd*(1-(8<c))}
Vn_ct9 n_ct9 0 {vdd*(1-(9<c))}
Vn_ct10 n_ct10 0 {vdd*(1-(10<c))}
Vn_ct11 n_ct11 0 {vdd*(1-(11<c))}
Vn_ct12 n_ct12 0 {vdd*(1-(12<c))}
Vn_ct13 n_ct13 0 {vdd*(1-(13<c))}
Vn_ct14 n_ct14 0 {vdd*(1-(14<c))}
Vn_ct15 n_ct15 0 {vdd*(1-(15<c))}
Vn_ct16 n_ct16 0 {vdd*(1-(16<c))}
Vn_ct17 n_ct17 0 {vdd*(1-(17<c))}
Vn_ct18 n_ct18 0 {vdd*(1-(18<c))}
Vn_ct19 n_ct19 0 {vdd*(1-(19<c))}
Vn_ct20 n_ct20 0 {vdd*(1-(20<c))}
Vn_ct21 n_ct21 0 {vdd*(1-(21<c))}
Vn_ct22 n_ct22 0 {vdd*(1-(22<c))}
Vn_ct23 n_ct23 0 {vdd*(1-(23<c))}
Vn_ct24 n_ct24 0 {vdd*(1-(24<c))}
Vn_ct25 n_ct25 0 {vdd*(1-(25<c))}
Vn_ct26 n_ct26 0 {vdd*(1-(26<c))}
Vn_ct27 n_ct27 0 {vdd*(1-(27<c))}
Vn_ct28 n_ct28 0 {vdd*(1-(28<c))}
Vn_ct29 n_ct29 0 {vdd*(1-(29<c))}
Vn_ct30 n_ct30 0 {vdd*(1-(30<c))}
Vn_ft0 n_ft0 0 {vdd*(1-(0<floor(f/64)))}
Vn_ft1 n_ft1 0 {vdd*(1-(1<floor(f/64)))}
Vn_ft2 n_ft2 0 {vdd*(1-(2<floor(f/64)))}
Vn_ft3 n_ft3 0 {vdd*(1-(3<floor(f/64)))}
Vn_ft4 n_ft4 0 {vdd*(1-(4<floor(f/64)))}
Vn_ft5 n_ft5 0 {vdd*(1-(5<floor(f/64)))}
Vn_ft6 n_ft6 0 {vdd*(1-(6<floor(f/64)))}
Vn_ft7 n_ft7 0 {vdd*(1-(7<floor(f/64)))}
Vn_ft8 n_ft8 0 {vdd*(1-(8<floor(f/64)))}
Vn_ft9 n_ft9 0 {vdd*(1-(9<floor(f/64)))}
Vn_ft10 n_ft10 0 {vdd*(1-(10<floor(f/64)))}
Vn_ft11 n_ft11 0 {vdd*(1-(11<floor(f/64)))}
Vn_ft12 n_ft12 0 {vdd*(1-(12<floor(f/64)))}
Vn_ft13 n_ft13 0 {vdd*(1-(13<floor(f/64)))}
Vn_ft14 n_ft14 0 {vdd*(1-(14<floor(f/64)))}
Vn_fl5 n_fl5 0 {vdd*(1-(floor(f/32)-2*floor(f/64)))}
Vn_fl4 n_fl4 0 {vdd*(1-(floor(f/16)-2*floor(f/32)))}
Vn_fl3 n_fl3 0 {vdd*(1-(floor(f/8)-2*floor(f/16)))}
Vn_fl2 n_fl2 0 {vdd*(1-(floor(f/4)-2*floor(f/8)))}
Vn_fl1 n_fl1 0 {vdd*(1-(floor(f/2)-2*floor(f/4)))}
Vn_fl0 n_fl0 0 {vdd*(1-(floor(f/1)-2*floor(f/2)))}
Vn_dith n_dith 0 {vdd*(1-d)}
Vn_pp0 n_pp0 0 {vdd*(1-(0<k))}
Vn_pp1 n_pp1 0 {vdd*(1-(1<k))}
Vn_pp2 n_pp2 0 {vdd*(1-(2<k))}
Vn_pp3 n_pp3 0 {vdd*(1-(3<k))}
Vn_pp4 n_pp4 0 {vdd*(1-(4<k))}
Vn_pp5 n_pp5 0 {vdd*(1-(5<k))}
Vn_pp6 n_pp6 0 {vdd*(1-(6<k))}
Vn_pp7 n_pp7 0 {vdd*(1-(7<k))}
Vn_pp8 n_pp8 0 {vdd*(1-(8<k))}
Vn_pp9 n_pp9 0 {vdd*(1-(9<k))}
Vn_pp10 n_pp10 0 {vdd*(1-(10<k))}
Vn_pp11 n_pp11 0 {vdd*(1-(11<k))}
Vn_pp12 n_pp12 0 {vdd*(1-(12<k))}
Vn_pp13 n_pp13 0 {vdd*(1-(13<k))}
Vn_pp14 n_pp14 0 {vdd*(1-(14<k))}
Vn_pp15 n_pp15 0 {vdd*(1-(15<k))}
Vn_pp16 n_pp16 0 {vdd*(1-(16<k))}
Vn_pp17 n_pp17 0 {vdd*(1-(17<k))}
Vn_pp18 n_pp18 0 {vdd*(1-(18<k))}
Vn_pp19 n_pp19 0 {vdd*(1-(19<k))}
Vn_pp20 n_pp20 0 {vdd*(1-(20<k))}
Vn_pp21 n_pp21 0 {vdd*(1-(21<k))}
Vn_pp22 n_pp22 0 {vdd*(1-(22<k))}
Vn_pp23 n_pp23 0 {vdd*(1-(23<k))}
Vn_pp24 n_pp24 0 {vdd*(1-(24<k))}
Vn_pp25 n_pp25 0 {vdd*(1-(25<k))}
Vn_pp26 n_pp26 0 {vdd*(1-(26<k))}
Vn_pp27 n_pp27 0 {vdd*(1-(27<k))}
Vn_pp28 n_pp28 0 {vdd*(1-(28<k))}
Vn_pp29 n_pp29 0 {vdd*(1-(29<k))}
Vn_pp30 n_pp30 0 {vdd*(1-(30<k))}
Vn_pp31 n_pp31 0 {vdd*(1-(31<k))}
Xl_ct0 0 vdd n_ct0 ct0 INVx1_ASAP7_75t_SL
Xl_ct1 0 vdd n_ct1 ct1 INVx1_ASAP7_75t_SL
Xl_ct2 0 vdd n_ct2 ct2 INVx1_ASAP7_75t_SL
Xl_ct3 0 vdd n_ct3 ct3 INVx1_ASAP7_75t_SL
Xl_ct4 0 vdd n_ct4 ct4 INVx1_ASAP7_75t_SL
Xl_ct5 0 vdd n_ct5 ct5 INVx1_ASAP7_75t_SL
Xl_ct6 0 vdd n_ct6 ct6 INVx1_ASAP7_75t_SL
Xl_ct7 0 vdd n_ct7 ct7 INVx1_ASAP7_75t_SL
Xl_ct8 0 vdd n_ct8 ct8 INVx1_ASAP7_75t_SL
Xl_ct9 0 vdd n_ct9 ct9 INVx1_ASAP7_75t_SL
Xl_ct10 0 vdd n_ct10 ct10 INVx1_ASAP7_75t_SL
Xl_ct11 0 vdd n_ct11 ct11 INVx1_ASAP7_75t_SL
Xl_ct12 0 vdd n_ct12 ct12 INVx1_ASAP7_75t_SL
Xl_ct13 0 vdd n_ct13 ct13 INVx1_ASAP7_75t_SL
Xl_ct14 0 vdd n_ct14 ct14 INVx1_ASAP7_75t_SL
Xl_ct15 0 vdd n_ct15 ct15 INVx1_ASAP7_75t_SL
Xl_ct16 0 vdd n_ct16 ct16 INVx1_ASAP7_75t_SL
Xl_ct17 0 vdd n_ct17 ct17 INVx1_ASAP7_75t_SL
Xl_ct18 0 vdd n_ct18 ct18 INVx1_ASAP7_75t_SL
Xl_ct19 0 vdd n_ct19 ct19 INVx1_ASAP7_75t_SL
Xl_ct20 0 vdd n_ct20 ct20 INVx1_ASAP7_75t_SL
Xl_ct21 0 vdd n_ct21 ct21 INVx1_ASAP7_75t_SL
Xl_ct22 0 vdd n_ct22 ct22 INVx1_ASAP7_75t_SL
Xl_ct23 0 vdd n_ct23 ct23 INVx1_ASAP7_75t_SL
Xl_ct24 0 vdd n_ct24 ct24 INVx1_ASAP7_75t_SL
Xl_ct25 0 vdd n_ct25 ct25 INVx1_ASAP7_75t_SL
Xl_ct26 0 vdd n_ct26 ct26 INVx1_ASAP7_75t_SL
Xl_ct27 0 vdd n_ct27 ct27 INVx1_ASAP7_75t_SL
Xl_ct28 0 vdd n_ct28 ct28 INVx1_ASAP7_75t_SL
Xl_ct29 0 vdd n_ct29 ct29 INVx1_ASAP7_75t_SL
Xl_ct30 0 vdd n_ct30 ct30 INVx1_ASAP7_75t_SL
Xl_ft0 0 vdd n_ft0 ft0 INVx1_ASAP7_75t_SL
Xl_ft1 0 vdd n_ft1 ft1 INVx1_ASAP7_75t_SL
Xl_ft2 0 vdd n_ft2 ft2 INVx1_ASAP7_75t_SL
Xl_ft3 0 vdd n_ft3 ft3 INVx1_ASAP7_75t_SL
Xl_ft4 0 vdd n_ft4 ft4 INVx1_ASAP7_75t_SL
Xl_ft5 0 vdd n_ft5 ft5 INVx1_ASAP7_75t_SL
Xl_ft6 0 vdd n_ft6 ft6 INVx1_ASAP7_75t_SL
Xl_ft7 0 vdd n_ft7 ft7 INVx1_ASAP7_75t_SL
Xl_ft8 0 vdd n_ft8 ft8 INVx1_ASAP7_75t_SL
Xl_ft9 0 vdd n_ft9 ft9 INVx1_ASAP7_75t_SL
Xl_ft10 0 vdd n_ft10 ft10 INVx1_ASAP7_75t_SL
Xl_ft11 0 vdd n_ft11 ft11 INVx1_ASAP7_75t_SL
Xl_ft12 0 vdd n_ft12 ft12 INVx1_ASAP7_75t_SL
Xl_ft13 0 vdd n_ft13 ft13 INVx1_ASAP7_75t_SL
Xl_ft14 0 vdd n_ft14 ft14 INVx1_ASAP7_75t_SL
Xl_fl5 0 vdd n_fl5 fl5 INVx1_ASAP7_75t_SL
Xl_fl4 0 vdd n_fl4 fl4 INVx1_ASAP7_75t_SL
Xl_fl3 0 vdd n_fl3 fl3 INVx1_ASAP7_75t_SL
Xl_fl2 0 vdd n_fl2 fl2 INVx1_ASAP7_75t_SL
Xl_fl1 0 vdd n_fl1 fl1 INVx1_ASAP7_75t_SL
Xl_fl0 0 vdd n_fl0 fl0 INVx1_ASAP7_75t_SL
Xl_dith 0 vdd n_dith dith INVx1_ASAP7_75t_SL
Xl_pp0 0 vdd n_pp0 pp0 INVx1_ASAP7_75t_SL
Xl_pp1 0 vdd n_pp1 pp1 INVx1_ASAP7_75t_SL
Xl_pp2 0 vdd n_pp2 pp2 INVx1_ASAP7_75t_SL
Xl_pp3 0 vdd n_pp3 pp3 INVx1_ASAP7_75t_SL
Xl_pp4 0 vdd n_pp4 pp4 INVx1_ASAP7_75t_SL
Xl_pp5 0 vdd n_pp5 pp5 INVx1_ASAP7_75t_SL
Xl_pp6 0 vdd n_pp6 pp6 INVx1_ASAP7_75t_SL
Xl_pp7 0 vdd n_pp7 pp7 INVx1_ASAP7_75t_SL
Xl_pp8 0 vdd n_pp8 pp8 INVx1_ASAP7_75t_SL
Xl_pp9 0 vdd n_pp9 pp9 INVx1_ASAP7_75t_SL
Xl_pp10 0 vdd n_pp10 pp10 INVx1_ASAP7_75t_SL
Xl_pp11 0 vdd n_pp11 pp11 INVx1_ASAP7_75t_SL
Xl_pp12 0 vdd n_pp12 pp12 INVx1_ASAP7_75t_SL
Xl_pp13 0 vdd n_pp13 pp13 INVx1_ASAP7_75t_SL
Xl_pp14 0 vdd n_pp14 pp14 INVx1_ASAP7_75t_SL
Xl_pp15 0 vdd n_pp15 pp15 INVx1_ASAP7_75t_SL
Xl_pp16 0 vdd n_pp16 pp16 INVx1_ASAP7_75t_SL
Xl_pp17 0 vdd n_pp17 pp17 INVx1_ASAP7_75t_SL
Xl_pp18 0 vdd n_pp18 pp18 INVx1_ASAP7_75t_SL
Xl_pp19 0 vdd n_pp19 pp19 INVx1_ASAP7_75t_SL
Xl_pp20 0 vdd n_pp20 pp20 INVx1_ASAP7_75t_SL
Xl_pp21 0 vdd n_pp21 pp21 INVx1_ASAP7_75t_SL
Xl_pp22 0 vdd n_pp22 pp22 INVx1_ASAP7_75t_SL
Xl_pp23 0 vdd n_pp23 pp23 INVx1_ASAP7_75t_SL
Xl_pp24 0 vdd n_pp24 pp24 INVx1_ASAP7_75t_SL
Xl_pp25 0 vdd n_pp25 pp25 INVx1_ASAP7_75t_SL
Xl_pp26 0 vdd n_pp26 pp26 INVx1_ASAP7_75t_SL
Xl_pp27 0 vdd n_pp27 pp27 INVx1_ASAP7_75t_SL
Xl_pp28 0 vdd n_pp28 pp28 INVx1_ASAP7_75t_SL
Xl_pp29 0 vdd n_pp29 pp29 INVx1_ASAP7_75t_SL
Xl_pp30 0 vdd n_pp30 pp30 INVx1_ASAP7_75t_SL
Xl_pp31 0 vdd n_pp31 pp31 INVx1_ASAP7_75t_SL
Cw_ct0 ct0 0 {1f*wire*cscale}
Cw_ct1 ct1 0 {1f*wire*cscale}
Cw_ct2 ct2 0 {1f*wire*cscale}
Cw_ct3 ct3 0 {1f*wire*cscale}
Cw_ct4 ct4 0 {1f*wire*cscale}
Cw_ct5 ct5 0 {1f*wire*cscale}
Cw_ct6 ct6 0 {1f*wire*cscale}
Cw_ct7 ct7 0 {1f*wire*cscale}
Cw_ct8 ct8 0 {1f*wire*cscale}
Cw_ct9 ct9 0 {1f*wire*cscale}
Cw_ct10 ct10 0 {1f*wire*cscale}
Cw_ct11 ct11 0 {1f*wire*cscale}
Cw_ct12 ct12 0 {1f*wire*cscale}
Cw_ct13 ct13 0 {1f*wire*cscale}
Cw_ct14 ct14 0 {1f*wire*cscale}
Cw_ct15 ct15 0 {1f*wire*cscale}
Cw_ct16 ct16 0 {1f*wire*cscale}
Cw_ct17 ct17 0 {1f*wire*cscale}
Cw_ct18 ct18 0 {1f*wire*cscale}
Cw_ct19 ct19 0 {1f*wire*cscale}
Cw_ct20 ct20 0 {1f*wire*cscale}
Cw_ct21 ct21 0 {1f*wire*cscale}
Cw_ct22 ct22 0 {1f*wire*cscale}
Cw_ct23 ct23 0 {1f*wire*cscale}
Cw_ct24 ct24 0 {1f*wire*cscale}
Cw_ct25 ct25 0 {1f*wire*cscale}
Cw_ct26 ct26 0 {1f*wire*cscale}
Cw_ct27 ct27 0 {1f*wire*cscale}
Cw_ct28 ct28 0 {1f*wire*cscale}
Cw_ct29 ct29 0 {1f*wire*cscale}
Cw_ct30 ct30 0 {1f*wire*cscale}
Cw_ft0 ft0 0 {1f*wire*cscale}
Cw_ft1 ft1 0 {1f*wire*cscale}
Cw_ft2 ft2 0 {1f*wire*cscale}
Cw_ft3 ft3 0 {1f*wire*cscale}
Cw_ft4 ft4 0 {1f*wire*cscale}
Cw_ft5 ft5 0 {1f*wire*cscale}
Cw_ft6 ft6 0 {1f*wire*cscale}
Cw_ft7 ft7 0 {1f*wire*cscale}
Cw_ft8 ft8 0 {1f*wire*cscale}
Cw_ft9 ft9 0 {1f*wire*cscale}
Cw_ft10 ft10 0 {1f*wire*cscale}
Cw_ft11 ft11 0 {1f*wire*cscale}
Cw_ft12 ft12 0 {1f*wire*cscale}
Cw_ft13 ft13 0 {1f*wire*cscale}
Cw_ft14 ft14 0 {1f*wire*cscale}
Cw_fl5 fl5 0 {1f*wire*cscale}
Cw_fl4 fl4 0 {1f*wire*cscale}
Cw_fl3 fl3 0 {1f*wire*cscale}
Cw_fl2 fl2 0 {1f*wire*cscale}
Cw_fl1 fl1 0 {1f*wire*cscale}
Cw_fl0 fl0 0 {1f*wire*cscale}
Cw_dith dith 0 {1f*wire*cscale}
Cw_pp0 pp0 0 {1f*wire*cscale}
Cw_pp1 pp1 0 {1f*wire*cscale}
Cw_pp2 pp2 0 {1f*wire*cscale}
Cw_pp3 pp3 0 {1f*wire*cscale}
Cw_pp4 pp4 0 {1f*wire*cscale}
Cw_pp5 pp5 0 {1f*wire*cscale}
Cw_pp6 pp6 0 {1f*wire*cscale}
Cw_pp7 pp7 0 {1f*wire*cscale}
Cw_pp8 pp8 0 {1f*wire*cscale}
Cw_pp9 pp9 0 {1f*wire*cscale}
Cw_pp10 pp10 0 {1f*wire*cscale}
Cw_pp11 pp11 0 {1f*wire*cscale}
Cw_pp12 pp12 0 {1f*wire*cscale}
Cw_pp13 pp13 0 {1f*wire*cscale}
Cw_pp14 pp14 0 {1f*wire*cscale}
Cw_pp15 pp15 0 {1f*wire*cscale}
Cw_pp16 pp16 0 {1f*wire*cscale}
Cw_pp17 pp17 0 {1f*wire*cscale}
Cw_pp18 pp18 0 {1f*wire*cscale}
Cw_pp19 pp19 0 {1f*wire*cscale}
Cw_pp20 pp20 0 {1f*wire*cscale}
Cw_pp21 pp21 0 {1f*wire*cscale}
Cw_pp22 pp22 0 {1f*wire*cscale}
Cw_pp23 pp23 0 {1f*wire*cscale}
Cw_pp24 pp24 0 {1f*wire*cscale}
Cw_pp25 pp25 0 {1f*wire*cscale}
Cw_pp26 pp26 0 {1f*wire*cscale}
Cw_pp27 pp27 0 {1f*wire*cscale}
Cw_pp28 pp28 0 {1f*wire*cscale}
Cw_pp29 pp29 0 {1f*wire*cscale}
Cw_pp30 pp30 0 {1f*wire*cscale}
Cw_pp31 pp31 0 {1f*wire*cscale}

* DCO
.include circuits/dco.sp
Xdco vdd_dco 0 en ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21
+ ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fl5 fl4
+ fl3 fl2 fl1 fl0 dith pp0 pp1 pp2 pp3 pp4 pp5 pp6 pp7 pp8 pp9 pp10 pp11 pp12 pp13 pp14 pp15 pp16 pp17 pp18 pp19 pp20
+ pp21 pp22 pp23 pp24 pp25 pp26 pp27 pp28 pp29 pp30 pp31 vbias ph4 ph3 ph2 ph1 ph0 dco fin_area={fa} fin_edge={fe}

* OUTPUT BUFFER
* ph0 drives the buffer with its gate held open, the divider's input and the spine, as in the loop.
Vn_en_gate n_en_gate 0 0
Xl_en_gate 0 vdd n_en_gate en_gate INVx1_ASAP7_75t_SL
Cw_en_gate en_gate 0 {1f*wire*cscale}
Xbuf vdd 0 ph0 en_gate clk_loc spine outbuf
Cdiv clk_loc 0 {3f*cscale}
Cspine spine 0 {20f*cscale}

* START
* The ring starts from alternating levels and settles within 5 ns (10 ns on
* the bottom code), so every figure is taken after that.
.ic v(ph0)=0 v(ph1)={vr0} v(ph2)=0 v(ph3)={vr0} v(xdco.vddr)={vr0} v(xbuf.x)={vdd/2}

.csparam vsup={vdd}
* At ss and -40 C the top code finds no operating point without a 1 Gohm shunt on every node, whose 1 nA a volt
* is far below any current of the ring.
.option method=trap rshunt=1e9

.control

* TOP CODE
alterparam c=31
alterparam f=1023
reset
tran 2p 8n
let vq = vsup/4
meas tran t1 when v(ph0)=vq td=5n rise=1
meas tran t2 when v(ph0)=vq td=5n rise=9
let f_top_ghz = 8/(t2-t1)/1e9
meas tran vddr_top avg v(xdco.vddr) from=t1 to=t2
meas tran idco avg i(vdd_dco) from=t1 to=t2
let p_top_mw = -idco*vsup*1e3
meas tran vlow min v(ph0) from=t1 to=t2
meas tran vhigh max v(ph0) from=t1 to=t2
let boost_low_top = -vlow
let boost_high_top = vhigh-vddr_top
* stage 0 terminal pairs
let d0 = abs(v(xdco.xs0.x)-v(ph4))
meas tran s0 max d0 from=t1 to=t2
let d1 = abs(v(xdco.xs0.x)-v(xdco.vddr))
meas tran s1 max d1 from=t1 to=t2
let d2 = abs(v(ph4)-v(xdco.vddr))
meas tran s2 max d2 from=t1 to=t2
let d3 = abs(v(xdco.xs0.x))
meas tran s3 max d3 from=t1 to=t2
let d4 = abs(v(ph4))
meas tran s4 max d4 from=t1 to=t2
let d5 = abs(v(xdco.xs0.x)-v(xdco.xs0.q))
meas tran s5 max d5 from=t1 to=t2
let d6 = abs(v(xdco.xs0.q)-v(xdco.vddr))
meas tran s6 max d6 from=t1 to=t2
let d7 = abs(v(xdco.xs0.x)-v(xdco.xs0.p))
meas tran s7 max d7 from=t1 to=t2
let d8 = abs(v(xdco.xs0.p))
meas tran s8 max d8 from=t1 to=t2
let d9 = abs(v(ph0)-v(ph4))
meas tran s9 max d9 from=t1 to=t2
let d10 = abs(v(ph0)-v(xdco.xs0.q))
meas tran s10 max d10 from=t1 to=t2
let d11 = abs(v(ph0))
meas tran s11 max d11 from=t1 to=t2
let d12 = abs(v(ph4)-v(xdco.xs0.q))
meas tran s12 max d12 from=t1 to=t2
let d13 = abs(v(ph0)-v(xdco.xs0.p))
meas tran s13 max d13 from=t1 to=t2
let d14 = abs(v(ph0)-v(xdco.vddr))
meas tran s14 max d14 from=t1 to=t2
let d15 = abs(v(ph4)-v(xdco.xs0.p))
meas tran s15 max d15 from=t1 to=t2
let d16 = abs(v(xdco.xs0.p)-v(xdco.vddr))
meas tran s16 max d16 from=t1 to=t2
let d17 = abs(v(xdco.xs0.q))
meas tran s17 max d17 from=t1 to=t2
let vdev_top = s0
let vdev_top = (vdev_top+s1+abs(vdev_top-s1))/2
let vdev_top = (vdev_top+s2+abs(vdev_top-s2))/2
let vdev_top = (vdev_top+s3+abs(vdev_top-s3))/2
let vdev_top = (vdev_top+s4+abs(vdev_top-s4))/2
let vdev_top = (vdev_top+s5+abs(vdev_top-s5))/2
let vdev_top = (vdev_top+s6+abs(vdev_top-s6))/2
let vdev_top = (vdev_top+s7+abs(vdev_top-s7))/2
let vdev_top = (vdev_top+s8+abs(vdev_top-s8))/2
let vdev_top = (vdev_top+s9+abs(vdev_top-s9))/2
let vdev_top = (vdev_top+s10+abs(vdev_top-s10))/2
let vdev_top = (vdev_top+s11+abs(vdev_top-s11))/2
let vdev_top = (vdev_top+s12+abs(vdev_top-s12))/2
let vdev_top = (vdev_top+s13+abs(vdev_top-s13))/2
let vdev_top = (vdev_top+s14+abs(vdev_top-s14))/2
let vdev_top = (vdev_top+s15+abs(vdev_top-s15))/2
let vdev_top = (vdev_top+s16+abs(vdev_top-s16))/2
let vdev_top = (vdev_top+s17+abs(vdev_top-s17))/2
print f_top_ghz vddr_top p_top_mw boost_low_top boost_high_top vdev_top

* CODE NEAR 4 GHZ
alterparam c=12
alterparam f=768
reset
tran 2p 8.5n
let vq = vsup/4
meas tran t1 when v(ph0)=vq td=5n rise=1
meas tran t2 when v(ph0)=vq td=5n rise=9
let f_mid_ghz = 8/(t2-t1)/1e9
meas tran vddr_mid avg v(xdco.vddr) from=t1 to=t2
meas tran idco avg i(vdd_dco) from=t1 to=t2
let p_mid_mw = -idco*vsup*1e3
meas tran vlow min v(ph0) from=t1 to=t2
meas tran vhigh max v(ph0) from=t1 to=t2
let boost_low_mid = -vlow
let boost_high_mid = vhigh-vddr_mid
* stage 0 terminal pairs
let d0 = abs(v(xdco.xs0.x)-v(ph4))
meas tran s0 max d0 from=t1 to=t2
let d1 = abs(v(xdco.xs0.x)-v(xdco.vddr))
meas tran s1 max d1 from=t1 to=t2
let d2 = abs(v(ph4)-v(xdco.vddr))
meas tran s2 max d2 from=t1 to=t2
let d3 = abs(v(xdco.xs0.x))
meas tran s3 max d3 from=t1 to=t2
let d4 = abs(v(ph4))
meas tran s4 max d4 from=t1 to=t2
let d5 = abs(v(xdco.xs0.x)-v(xdco.xs0.q))
meas tran s5 max d5 from=t1 to=t2
let d6 = abs(v(xdco.xs0.q)-v(xdco.vddr))
meas tran s6 max d6 from=t1 to=t2
let d7 = abs(v(xdco.xs0.x)-v(xdco.xs0.p))
meas tran s7 max d7 from=t1 to=t2
let d8 = abs(v(xdco.xs0.p))
meas tran s8 max d8 from=t1 to=t2
let d9 = abs(v(ph0)-v(ph4))
meas tran s9 max d9 from=t1 to=t2
let d10 = abs(v(ph0)-v(xdco.xs0.q))
meas tran s10 max d10 from=t1 to=t2
let d11 = abs(v(ph0))
meas tran s11 max d11 from=t1 to=t2
let d12 = abs(v(ph4)-v(xdco.xs0.q))
meas tran s12 max d12 from=t1 to=t2
let d13 = abs(v(ph0)-v(xdco.xs0.p))
meas tran s13 max d13 from=t1 to=t2
let d14 = abs(v(ph0)-v(xdco.vddr))
meas tran s14 max d14 from=t1 to=t2
let d15 = abs(v(ph4)-v(xdco.xs0.p))
meas tran s15 max d15 from=t1 to=t2
let d16 = abs(v(xdco.xs0.p)-v(xdco.vddr))
meas tran s16 max d16 from=t1 to=t2
let d17 = abs(v(xdco.xs0.q))
meas tran s17 max d17 from=t1 to=t2
let vdev_mid = s0
let vdev_mid = (vdev_mid+s1+abs(vdev_mid-s1))/2
let vdev_mid = (vdev_mid+s2+abs(vdev_mid-s2))/2
let vdev_mid = (vdev_mid+s3+abs(vdev_mid-s3))/2
let vdev_mid = (vdev_mid+s4+abs(vdev_mid-s4))/2
let vdev_mid = (vdev_mid+s5+abs(vdev_mid-s5))/2
let vdev_mid = (vdev_mid+s6+abs(vdev_mid-s6))/2
let vdev_mid = (vdev_mid+s7+abs(vdev_mid-s7))/2
let vdev_mid = (vdev_mid+s8+abs(vdev_mid-s8))/2
let vdev_mid = (vdev_mid+s9+abs(vdev_mid-s9))/2
let vdev_mid = (vdev_mid+s10+abs(vdev_mid-s10))/2
let vdev_mid = (vdev_mid+s11+abs(vdev_mid-s11))/2
let vdev_mid = (vdev_mid+s12+abs(vdev_mid-s12))/2
let vdev_mid = (vdev_mid+s13+abs(vdev_mid-s13))/2
let vdev_mid = (vdev_mid+s14+abs(vdev_mid-s14))/2
let vdev_mid = (vdev_mid+s15+abs(vdev_mid-s15))/2
let vdev_mid = (vdev_mid+s16+abs(vdev_mid-s16))/2
let vdev_mid = (vdev_mid+s17+abs(vdev_mid-s17))/2
print f_mid_ghz vddr_mid p_mid_mw boost_low_mid boost_high_mid vdev_mid

* BOTTOM CODE
alterparam c=0
alterparam f=0
reset
tran 2p 16n
let vq = vsup/4
meas tran t1 when v(ph0)=vq td=10n rise=1
meas tran t2 when v(ph0)=vq td=10n rise=5
let f_bottom_ghz = 4/(t2-t1)/1e9
meas tran vddr_bottom avg v(xdco.vddr) from=t1 to=t2
meas tran idco avg i(vdd_dco) from=t1 to=t2
let p_bottom_mw = -idco*vsup*1e3
meas tran vlow min v(ph0) from=t1 to=t2
meas tran vhigh max v(ph0) from=t1 to=t2
let boost_low_bottom = -vlow
let boost_high_bottom = vhigh-vddr_bottom
* stage 0 terminal pairs
let d0 = abs(v(xdco.xs0.x)-v(ph4))
meas tran s0 max d0 from=t1 to=t2
let d1 = abs(v(xdco.xs0.x)-v(xdco.vddr))
meas tran s1 max d1 from=t1 to=t2
let d2 = abs(v(ph4)-v(xdco.vddr))
meas tran s2 max d2 from=t1 to=t2
let d3 = abs(v(xdco.xs0.x))
meas tran s3 max d3 from=t1 to=t2
let d4 = abs(v(ph4))
meas tran s4 max d4 from=t1 to=t2
let d5 = abs(v(xdco.xs0.x)-v(xdco.xs0.q))
meas tran s5 max d5 from=t1 to=t2
let d6 = abs(v(xdco.xs0.q)-v(xdco.vddr))
meas tran s6 max d6 from=t1 to=t2
let d7 = abs(v(xdco.xs0.x)-v(xdco.xs0.p))
meas tran s7 max d7 from=t1 to=t2
let d8 = abs(v(xdco.xs0.p))
meas tran s8 max d8 from=t1 to=t2
let d9 = abs(v(ph0)-v(ph4))
meas tran s9 max d9 from=t1 to=t2
let d10 = abs(v(ph0)-v(xdco.xs0.q))
meas tran s10 max d10 from=t1 to=t2
let d11 = abs(v(ph0))
meas tran s11 max d11 from=t1 to=t2
let d12 = abs(v(ph4)-v(xdco.xs0.q))
meas tran s12 max d12 from=t1 to=t2
let d13 = abs(v(ph0)-v(xdco.xs0.p))
meas tran s13 max d13 from=t1 to=t2
let d14 = abs(v(ph0)-v(xdco.vddr))
meas tran s14 max d14 from=t1 to=t2
let d15 = abs(v(ph4)-v(xdco.xs0.p))
meas tran s15 max d15 from=t1 to=t2
let d16 = abs(v(xdco.xs0.p)-v(xdco.vddr))
meas tran s16 max d16 from=t1 to=t2
let d17 = abs(v(xdco.xs0.q))
meas tran s17 max d17 from=t1 to=t2
let vdev_bottom = s0
let vdev_bottom = (vdev_bottom+s1+abs(vdev_bottom-s1))/2
let vdev_bottom = (vdev_bottom+s2+abs(vdev_bottom-s2))/2
let vdev_bottom = (vdev_bottom+s3+abs(vdev_bottom-s3))/2
let vdev_bottom = (vdev_bottom+s4+abs(vdev_bottom-s4))/2
let vdev_bottom = (vdev_bottom+s5+abs(vdev_bottom-s5))/2
let vdev_bottom = (vdev_bottom+s6+abs(vdev_bottom-s6))/2
let vdev_bottom = (vdev_bottom+s7+abs(vdev_bottom-s7))/2
let vdev_bottom = (vdev_bottom+s8+abs(vdev_bottom-s8))/2
let vdev_bottom = (vdev_bottom+s9+abs(vdev_bottom-s9))/2
let vdev_bottom = (vdev_bottom+s10+abs(vdev_bottom-s10))/2
let vdev_bottom = (vdev_bottom+s11+abs(vdev_bottom-s11))/2
let vdev_bottom = (vdev_bottom+s12+abs(vdev_bottom-s12))/2
let vdev_bottom = (vdev_bottom+s13+abs(vdev_bottom-s13))/2
let vdev_bottom = (vdev_bottom+s14+abs(vdev_bottom-s14))/2
let vdev_bottom = (vdev_bottom+s15+abs(vdev_bottom-s15))/2
let vdev_bottom = (vdev_bottom+s16+abs(vdev_bottom-s16))/2
let vdev_bottom = (vdev_bottom+s17+abs(vdev_bottom-s17))/2
print f_bottom_ghz vddr_bottom p_bottom_mw boost_low_bottom boost_high_bottom vdev_bottom

* LARGEST TERMINAL VOLTAGE IN ONE STAGE, ALL THREE CODES
let vdev_max = (tran1.vdev_top+tran2.vdev_mid+abs(tran1.vdev_top-tran2.vdev_mid))/2
let vdev_max = (vdev_max+vdev_bottom+abs(vdev_max-vdev_bottom))/2
print vdev_max

* TOP CODE, FULL-PERIMETER BOUND
* The same code with the bound geometry on the top instance. No row reads it.
alterparam c=31
alterparam f=1023
alterparam fa=918e-18
alterparam fe=122n
reset
tran 2p 10n
let vq = vsup/4
meas tran t1 when v(ph0)=vq td=6n rise=1
meas tran t2 when v(ph0)=vq td=6n rise=5
let fmax_bound_ghz = 4/(t2-t1)/1e9
print fmax_bound_ghz
.endc
.end
