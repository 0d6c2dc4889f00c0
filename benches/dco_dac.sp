DCO header into a ring-like load: static currents and code-step settling

.param b0=0 f0=0 k0=0 d0=0 b1=0 f1=0 k1=0 d1=0 ts=1

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vdd_dac vdd_dac 0 {vdd}
Ven_b en_b 0 0
Xl_en 0 vdd en_b en INVx1_ASAP7_75t_SL
Cw_en en 0 {1f*wire*cscale}
Xbias vdd 0 en vbias bias

* CODE LINES
* Each source holds the complement of its line, so a kit inverter drives the
* line. The code is b0, f0, k0, d0 until ts and b1, f1, k1, d1 after it.
Vn_ct0 n_ct0 0 PWL(0 {vdd*(1-(0<b0))} {ts} {vdd*(1-(0<b0))} {ts+10p} {vdd*(1-(0<b1))})
Vn_ct1 n_ct1 0 PWL(0 {vdd*(1-(1<b0))} {ts} {vdd*(1-(1<b0))} {ts+10p} {vdd*(1-(1<b1))})
Vn_ct2 n_ct2 0 PWL(0 {vdd*(1-(2<b0))} {ts} {vdd*(1-(2<b0))} {ts+10p} {vdd*(1-(2<b1))})
Vn_ct3 n_ct3 0 PWL(0 {vdd*(1-(3<b0))} {ts} {vdd*(1-(3<b0))} {ts+10p} {vdd*(1-(3<b1))})
Vn_ct4 n_ct4 0 PWL(0 {vdd*(1-(4<b0))} {ts} {vdd*(1-(4<b0))} {ts+10p} {vdd*(1-(4<b1))})
Vn_ct5 n_ct5 0 PWL(0 {vdd*(1-(5<b0))} {ts} {vdd*(1-(5<b0))} {ts+10p} {vdd*(1-(5<b1))})
Vn_ct6 n_ct6 0 PWL(0 {vdd*(1-(6<b0))} {ts} {vdd*(1-(6<b0))} {ts+10p} {vdd*(1-(6<b1))})
Vn_ct7 n_ct7 0 PWL(0 {vdd*(1-(7<b0))} {ts} {vdd*(1-(7<b0))} {ts+10p} {vdd*(1-(7<b1))})
Vn_ct8 n_ct8 0 PWL(0 {vdd*(1-(8<b0))} {ts} {vdd*(1-(8<b0))} {ts+10p} {vdd*(1-(8<b1))})
Vn_ct9 n_ct9 0 PWL(0 {vdd*(1-(9<b0))} {ts} {vdd*(1-(9<b0))} {ts+10p} {vdd*(1-(9<b1))})
Vn_ct10 n_ct10 0 PWL(0 {vdd*(1-(10<b0))} {ts} {vdd*(1-(10<b0))} {ts+10p} {vdd*(1-(10<b1))})
Vn_ct11 n_ct11 0 PWL(0 {vdd*(1-(11<b0))} {ts} {vdd*(1-(11<b0))} {ts+10p} {vdd*(1-(11<b1))})
Vn_ct12 n_ct12 0 PWL(0 {vdd*(1-(12<b0))} {ts} {vdd*(1-(12<b0))} {ts+10p} {vdd*(1-(12<b1))})
Vn_ct13 n_ct13 0 PWL(0 {vdd*(1-(13<b0))} {ts} {vdd*(1-(13<b0))} {ts+10p} {vdd*(1-(13<b1))})
Vn_ct14 n_ct14 0 PWL(0 {vdd*(1-(14<b0))} {ts} {vdd*(1-(14<b0))} {ts+10p} {vdd*(1-(14<b1))})
Vn_ct15 n_ct15 0 PWL(0 {vdd*(1-(15<b0))} {ts} {vdd*(1-(15<b0))} {ts+10p} {vdd*(1-(15<b1))})
Vn_ct16 n_ct16 0 PWL(0 {vdd*(1-(16<b0))} {ts} {vdd*(1-(16<b0))} {ts+10p} {vdd*(1-(16<b1))})
Vn_ct17 n_ct17 0 PWL(0 {vdd*(1-(17<b0))} {ts} {vdd*(1-(17<b0))} {ts+10p} {vdd*(1-(17<b1))})
Vn_ct18 n_ct18 0 PWL(0 {vdd*(1-(18<b0))} {ts} {vdd*(1-(18<b0))} {ts+10p} {vdd*(1-(18<b1))})
Vn_ct19 n_ct19 0 PWL(0 {vdd*(1-(19<b0))} {ts} {vdd*(1-(19<b0))} {ts+10p} {vdd*(1-(19<b1))})
Vn_ct20 n_ct20 0 PWL(0 {vdd*(1-(20<b0))} {ts} {vdd*(1-(20<b0))} {ts+10p} {vdd*(1-(20<b1))})
Vn_ct21 n_ct21 0 PWL(0 {vdd*(1-(21<b0))} {ts} {vdd*(1-(21<b0))} {ts+10p} {vdd*(1-(21<b1))})
Vn_ct22 n_ct22 0 PWL(0 {vdd*(1-(22<b0))} {ts} {vdd*(1-(22<b0))} {ts+10p} {vdd*(1-(22<b1))})
Vn_ct23 n_ct23 0 PWL(0 {vdd*(1-(23<b0))} {ts} {vdd*(1-(23<b0))} {ts+10p} {vdd*(1-(23<b1))})
Vn_ct24 n_ct24 0 PWL(0 {vdd*(1-(24<b0))} {ts} {vdd*(1-(24<b0))} {ts+10p} {vdd*(1-(24<b1))})
Vn_ct25 n_ct25 0 PWL(0 {vdd*(1-(25<b0))} {ts} {vdd*(1-(25<b0))} {ts+10p} {vdd*(1-(25<b1))})
Vn_ct26 n_ct26 0 PWL(0 {vdd*(1-(26<b0))} {ts} {vdd*(1-(26<b0))} {ts+10p} {vdd*(1-(26<b1))})
Vn_ct27 n_ct27 0 PWL(0 {vdd*(1-(27<b0))} {ts} {vdd*(1-(27<b0))} {ts+10p} {vdd*(1-(27<b1))})
Vn_ct28 n_ct28 0 PWL(0 {vdd*(1-(28<b0))} {ts} {vdd*(1-(28<b0))} {ts+10p} {vdd*(1-(28<b1))})
Vn_ct29 n_ct29 0 PWL(0 {vdd*(1-(29<b0))} {ts} {vdd*(1-(29<b0))} {ts+10p} {vdd*(1-(29<b1))})
Vn_ct30 n_ct30 0 PWL(0 {vdd*(1-(30<b0))} {ts} {vdd*(1-(30<b0))} {ts+10p} {vdd*(1-(30<b1))})
Vn_ft0 n_ft0 0 PWL(0 {vdd*(1-(0<floor(f0/64)))} {ts} {vdd*(1-(0<floor(f0/64)))} {ts+10p} {vdd*(1-(0<floor(f1/64)))})
Vn_ft1 n_ft1 0 PWL(0 {vdd*(1-(1<floor(f0/64)))} {ts} {vdd*(1-(1<floor(f0/64)))} {ts+10p} {vdd*(1-(1<floor(f1/64)))})
Vn_ft2 n_ft2 0 PWL(0 {vdd*(1-(2<floor(f0/64)))} {ts} {vdd*(1-(2<floor(f0/64)))} {ts+10p} {vdd*(1-(2<floor(f1/64)))})
Vn_ft3 n_ft3 0 PWL(0 {vdd*(1-(3<floor(f0/64)))} {ts} {vdd*(1-(3<floor(f0/64)))} {ts+10p} {vdd*(1-(3<floor(f1/64)))})
Vn_ft4 n_ft4 0 PWL(0 {vdd*(1-(4<floor(f0/64)))} {ts} {vdd*(1-(4<floor(f0/64)))} {ts+10p} {vdd*(1-(4<floor(f1/64)))})
Vn_ft5 n_ft5 0 PWL(0 {vdd*(1-(5<floor(f0/64)))} {ts} {vdd*(1-(5<floor(f0/64)))} {ts+10p} {vdd*(1-(5<floor(f1/64)))})
Vn_ft6 n_ft6 0 PWL(0 {vdd*(1-(6<floor(f0/64)))} {ts} {vdd*(1-(6<floor(f0/64)))} {ts+10p} {vdd*(1-(6<floor(f1/64)))})
Vn_ft7 n_ft7 0 PWL(0 {vdd*(1-(7<floor(f0/64)))} {ts} {vdd*(1-(7<floor(f0/64)))} {ts+10p} {vdd*(1-(7<floor(f1/64)))})
Vn_ft8 n_ft8 0 PWL(0 {vdd*(1-(8<floor(f0/64)))} {ts} {vdd*(1-(8<floor(f0/64)))} {ts+10p} {vdd*(1-(8<floor(f1/64)))})
Vn_ft9 n_ft9 0 PWL(0 {vdd*(1-(9<floor(f0/64)))} {ts} {vdd*(1-(9<floor(f0/64)))} {ts+10p} {vdd*(1-(9<floor(f1/64)))})
Vn_ft10 n_ft10 0 PWL(0 {vdd*(1-(10<floor(f0/64)))} {ts} {vdd*(1-(10<floor(f0/64)))} {ts+10p} {vdd*(1-(10<floor(f1/64)))})
Vn_ft11 n_ft11 0 PWL(0 {vdd*(1-(11<floor(f0/64)))} {ts} {vdd*(1-(11<floor(f0/64)))} {ts+10p} {vdd*(1-(11<floor(f1/64)))})
Vn_ft12 n_ft12 0 PWL(0 {vdd*(1-(12<floor(f0/64)))} {ts} {vdd*(1-(12<floor(f0/64)))} {ts+10p} {vdd*(1-(12<floor(f1/64)))})
Vn_ft13 n_ft13 0 PWL(0 {vdd*(1-(13<floor(f0/64)))} {ts} {vdd*(1-(13<floor(f0/64)))} {ts+10p} {vdd*(1-(13<floor(f1/64)))})
Vn_ft14 n_ft14 0 PWL(0 {vdd*(1-(14<floor(f0/64)))} {ts} {vdd*(1-(14<floor(f0/64)))} {ts+10p} {vdd*(1-(14<floor(f1/64)))})
Vn_fl5 n_fl5 0 PWL(0 {vdd*(1-(floor(f0/32)-2*floor(f0/64)))} {ts} {vdd*(1-(floor(f0/32)-2*floor(f0/64)))} {ts+10p} {vdd*(1-(floor(f1/32)-2*floor(f1/64)))})
Vn_fl4 n_fl4 0 PWL(0 {vdd*(1-(floor(f0/16)-2*floor(f0/32)))} {ts} {vdd*(1-(floor(f0/16)-2*floor(f0/32)))} {ts+10p} {vdd*(1-(floor(f1/16)-2*floor(f1/32)))})
Vn_fl3 n_fl3 0 PWL(0 {vdd*(1-(floor(f0/8)-2*floor(f0/16)))} {ts} {vdd*(1-(floor(f0/8)-2*floor(f0/16)))} {ts+10p} {vdd*(1-(floor(f1/8)-2*floor(f1/16)))})
Vn_fl2 n_fl2 0 PWL(0 {vdd*(1-(floor(f0/4)-2*floor(f0/8)))} {ts} {vdd*(1-(floor(f0/4)-2*floor(f0/8)))} {ts+10p} {vdd*(1-(floor(f1/4)-2*floor(f1/8)))})
Vn_fl1 n_fl1 0 PWL(0 {vdd*(1-(floor(f0/2)-2*floor(f0/4)))} {ts} {vdd*(1-(floor(f0/2)-2*floor(f0/4)))} {ts+10p} {vdd*(1-(floor(f1/2)-2*floor(f1/4)))})
Vn_fl0 n_fl0 0 PWL(0 {vdd*(1-(floor(f0/1)-2*floor(f0/2)))} {ts} {vdd*(1-(floor(f0/1)-2*floor(f0/2)))} {ts+10p} {vdd*(1-(floor(f1/1)-2*floor(f1/2)))})
Vn_dith n_dith 0 PWL(0 {vdd*(1-d0)} {ts} {vdd*(1-d0)} {ts+10p} {vdd*(1-d1)})
Vn_pp0 n_pp0 0 PWL(0 {vdd*(1-(0<k0))} {ts} {vdd*(1-(0<k0))} {ts+10p} {vdd*(1-(0<k1))})
Vn_pp1 n_pp1 0 PWL(0 {vdd*(1-(1<k0))} {ts} {vdd*(1-(1<k0))} {ts+10p} {vdd*(1-(1<k1))})
Vn_pp2 n_pp2 0 PWL(0 {vdd*(1-(2<k0))} {ts} {vdd*(1-(2<k0))} {ts+10p} {vdd*(1-(2<k1))})
Vn_pp3 n_pp3 0 PWL(0 {vdd*(1-(3<k0))} {ts} {vdd*(1-(3<k0))} {ts+10p} {vdd*(1-(3<k1))})
Vn_pp4 n_pp4 0 PWL(0 {vdd*(1-(4<k0))} {ts} {vdd*(1-(4<k0))} {ts+10p} {vdd*(1-(4<k1))})
Vn_pp5 n_pp5 0 PWL(0 {vdd*(1-(5<k0))} {ts} {vdd*(1-(5<k0))} {ts+10p} {vdd*(1-(5<k1))})
Vn_pp6 n_pp6 0 PWL(0 {vdd*(1-(6<k0))} {ts} {vdd*(1-(6<k0))} {ts+10p} {vdd*(1-(6<k1))})
Vn_pp7 n_pp7 0 PWL(0 {vdd*(1-(7<k0))} {ts} {vdd*(1-(7<k0))} {ts+10p} {vdd*(1-(7<k1))})
Vn_pp8 n_pp8 0 PWL(0 {vdd*(1-(8<k0))} {ts} {vdd*(1-(8<k0))} {ts+10p} {vdd*(1-(8<k1))})
Vn_pp9 n_pp9 0 PWL(0 {vdd*(1-(9<k0))} {ts} {vdd*(1-(9<k0))} {ts+10p} {vdd*(1-(9<k1))})
Vn_pp10 n_pp10 0 PWL(0 {vdd*(1-(10<k0))} {ts} {vdd*(1-(10<k0))} {ts+10p} {vdd*(1-(10<k1))})
Vn_pp11 n_pp11 0 PWL(0 {vdd*(1-(11<k0))} {ts} {vdd*(1-(11<k0))} {ts+10p} {vdd*(1-(11<k1))})
Vn_pp12 n_pp12 0 PWL(0 {vdd*(1-(12<k0))} {ts} {vdd*(1-(12<k0))} {ts+10p} {vdd*(1-(12<k1))})
Vn_pp13 n_pp13 0 PWL(0 {vdd*(1-(13<k0))} {ts} {vdd*(1-(13<k0))} {ts+10p} {vdd*(1-(13<k1))})
Vn_pp14 n_pp14 0 PWL(0 {vdd*(1-(14<k0))} {ts} {vdd*(1-(14<k0))} {ts+10p} {vdd*(1-(14<k1))})
Vn_pp15 n_pp15 0 PWL(0 {vdd*(1-(15<k0))} {ts} {vdd*(1-(15<k0))} {ts+10p} {vdd*(1-(15<k1))})
Vn_pp16 n_pp16 0 PWL(0 {vdd*(1-(16<k0))} {ts} {vdd*(1-(16<k0))} {ts+10p} {vdd*(1-(16<k1))})
Vn_pp17 n_pp17 0 PWL(0 {vdd*(1-(17<k0))} {ts} {vdd*(1-(17<k0))} {ts+10p} {vdd*(1-(17<k1))})
Vn_pp18 n_pp18 0 PWL(0 {vdd*(1-(18<k0))} {ts} {vdd*(1-(18<k0))} {ts+10p} {vdd*(1-(18<k1))})
Vn_pp19 n_pp19 0 PWL(0 {vdd*(1-(19<k0))} {ts} {vdd*(1-(19<k0))} {ts+10p} {vdd*(1-(19<k1))})
Vn_pp20 n_pp20 0 PWL(0 {vdd*(1-(20<k0))} {ts} {vdd*(1-(20<k0))} {ts+10p} {vdd*(1-(20<k1))})
Vn_pp21 n_pp21 0 PWL(0 {vdd*(1-(21<k0))} {ts} {vdd*(1-(21<k0))} {ts+10p} {vdd*(1-(21<k1))})
Vn_pp22 n_pp22 0 PWL(0 {vdd*(1-(22<k0))} {ts} {vdd*(1-(22<k0))} {ts+10p} {vdd*(1-(22<k1))})
Vn_pp23 n_pp23 0 PWL(0 {vdd*(1-(23<k0))} {ts} {vdd*(1-(23<k0))} {ts+10p} {vdd*(1-(23<k1))})
Vn_pp24 n_pp24 0 PWL(0 {vdd*(1-(24<k0))} {ts} {vdd*(1-(24<k0))} {ts+10p} {vdd*(1-(24<k1))})
Vn_pp25 n_pp25 0 PWL(0 {vdd*(1-(25<k0))} {ts} {vdd*(1-(25<k0))} {ts+10p} {vdd*(1-(25<k1))})
Vn_pp26 n_pp26 0 PWL(0 {vdd*(1-(26<k0))} {ts} {vdd*(1-(26<k0))} {ts+10p} {vdd*(1-(26<k1))})
Vn_pp27 n_pp27 0 PWL(0 {vdd*(1-(27<k0))} {ts} {vdd*(1-(27<k0))} {ts+10p} {vdd*(1-(27<k1))})
Vn_pp28 n_pp28 0 PWL(0 {vdd*(1-(28<k0))} {ts} {vdd*(1-(28<k0))} {ts+10p} {vdd*(1-(28<k1))})
Vn_pp29 n_pp29 0 PWL(0 {vdd*(1-(29<k0))} {ts} {vdd*(1-(29<k0))} {ts+10p} {vdd*(1-(29<k1))})
Vn_pp30 n_pp30 0 PWL(0 {vdd*(1-(30<k0))} {ts} {vdd*(1-(30<k0))} {ts+10p} {vdd*(1-(30<k1))})
Vn_pp31 n_pp31 0 PWL(0 {vdd*(1-(31<k0))} {ts} {vdd*(1-(31<k0))} {ts+10p} {vdd*(1-(31<k1))})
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

* HEADER
Xdac vdd_dac vddr en ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 
+ ct21 ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 
+ fl5 fl4 fl3 fl2 fl1 fl0 dith pp0 pp1 pp2 pp3 pp4 pp5 pp6 pp7 pp8 pp9 pp10 pp11 pp12 pp13 pp14 pp15 pp16 pp17 pp18 
+ pp19 pp20 pp21 pp22 pp23 pp24 pp25 pp26 pp27 pp28 pp29 pp30 pp31 vbias dco_dac

* RING-LIKE LOAD
* A diode-connected NMOS follows the ring's own curve at tt within about
* 10 mV: vddr 0.23 V at 3.5 mA, 0.33 V at 14 mA and 0.39 V at 23 mA.
Cw_vddr vddr 0 {2f*wire*cscale}
Vmeas vddr vload 0
Nload vload vload 0 0 nmos_slvt l=20n nfin=1500
Cdec vddr 0 {60p*cscale} ; the dco's own decoupling, for the code steps

.option method=trap

.control
set num_threads=1

* STATIC CURRENTS
* Each operating point is a code; currents are in mA into vddr.
alterparam b0=0
alterparam f0=0
reset
op
let i_base = i(vmeas)*1e3
let v_base = v(vddr)
alterparam b0=1
reset
op
let i_coarse = i(vmeas)*1e3
alterparam b0=0
alterparam f0=1023
reset
op
let i_fine = i(vmeas)*1e3
alterparam f0=1
reset
op
let i_lsb = i(vmeas)*1e3
alterparam f0=0
alterparam d0=1
reset
op
let i_dith = i(vmeas)*1e3
alterparam d0=0
alterparam k0=32
reset
op
let i_prop = i(vmeas)*1e3
alterparam k0=0
alterparam b0=16
alterparam f0=511
reset
op
let i_511 = i(vmeas)*1e3
alterparam f0=512
reset
op
let i_512 = i(vmeas)*1e3
alterparam b0=31
alterparam f0=1023
reset
op
let i_top = i(vmeas)*1e3
let v_top = v(vddr)
setplot const
let base_ma = op1.i_base
let top_ma = op9.i_top
let vddr_base_v = op1.v_base
let vddr_top_v = op9.v_top
let coarse_step_ua = (op2.i_coarse-op1.i_base)*1e3
let fine_lsb_ua = (op3.i_fine-op1.i_base)/1023*1e3
let fine_range_steps = (op3.i_fine-op1.i_base)/(op2.i_coarse-op1.i_base)
let first_lsb = (op4.i_lsb-op1.i_base)*1e3/fine_lsb_ua
let dith_lsb = (op5.i_dith-op1.i_base)*1e3/fine_lsb_ua
let prop_cell_lsb = (op6.i_prop-op1.i_base)*1e3/fine_lsb_ua/32
let carry_511_lsb = (op8.i_512-op7.i_511)*1e3/fine_lsb_ua
echo "base_ma = $&base_ma"
echo "top_ma = $&top_ma"
echo "vddr_base_v = $&vddr_base_v"
echo "vddr_top_v = $&vddr_top_v"
echo "coarse_step_ua = $&coarse_step_ua"
echo "fine_lsb_ua = $&fine_lsb_ua"
echo "fine_range_steps = $&fine_range_steps"
echo "first_lsb = $&first_lsb"
echo "dith_lsb = $&dith_lsb"
echo "prop_cell_lsb = $&prop_cell_lsb"
echo "carry_511_lsb = $&carry_511_lsb"

* CODE STEPS
* Each step starts from the operating point of its first code at 5 ns. The
* error of the current into vddr is given in fine LSB against its mean over
* the last 5 ns, at 4 ns and 8 ns after the step, and its integral over the
* 20 ns after the step in LSB times ns.
foreach k 1 2 3 4 5
  alterparam ts=5n
  alterparam b0=16
  alterparam b1=16
  alterparam f0=512
  alterparam f1=512
  alterparam k0=0
  alterparam k1=0
  alterparam d0=0
  alterparam d1=0
  if $k = 1
    set case = coarse
    alterparam b0=15
  end
  if $k = 2
    set case = search
    alterparam b0=8
    alterparam b1=24
  end
  if $k = 3
    set case = fine
    alterparam f0=480
    alterparam f1=543
  end
  if $k = 4
    set case = prop
    alterparam k1=32
  end
  if $k = 5
    set case = dith
    alterparam d1=1
  end
  reset
  tran 10p 30n 0 10p
  let lsb = fine_lsb_ua*1e-6
  meas tran i_end avg i(vmeas) from=25n to=30n
  meas tran i_4 find i(vmeas) at=9n
  meas tran i_8 find i(vmeas) at=13n
  let e = i(vmeas)-i_end
  meas tran area integ e from=5n to=25n
  meas tran i_start find i(vmeas) at=4.9n
  let err4 = (i_4-i_end)/lsb
  let err8 = (i_8-i_end)/lsb
  let step_lsb = (i_end-i_start)/lsb
  let area_lsb_ns = area/lsb*1e9
  echo "step_lsb_$case = $&step_lsb"
  echo "error_4ns_lsb_$case = $&err4"
  echo "error_8ns_lsb_$case = $&err8"
  echo "error_area_lsb_ns_$case = $&area_lsb_ns"
end
.endc
.end
