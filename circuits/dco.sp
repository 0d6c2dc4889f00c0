.subckt dco vdd vss en ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20
+ ct21 ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fl5
+ fl4 fl3 fl2 fl1 fl0 dith pp0 pp1 pp2 pp3 pp4 pp5 pp6 pp7 pp8 pp9 pp10 pp11 pp12 pp13 pp14 pp15 pp16 pp17 pp18 pp19
+ pp20 pp21 pp22 pp23 pp24 pp25 pp26 pp27 pp28 pp29 pp30 pp31 vbias ph4 ph3 ph2 ph1 ph0 fin_area=221e-18 fin_edge=68n

* HEADER
Xdac vdd vddr en ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21
+ ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fl5 fl4
+ fl3 fl2 fl1 fl0 dith pp0 pp1 pp2 pp3 pp4 pp5 pp6 pp7 pp8 pp9 pp10 pp11 pp12 pp13 pp14 pp15 pp16 pp17 pp18 pp19 pp20
+ pp21 pp22 pp23 pp24 pp25 pp26 pp27 pp28 pp29 pp30 pp31 vbias dco_dac fin_area={fin_area} fin_edge={fin_edge}

* RING
Xs0 ph4 ph0 vddr vss bsinv fin_area={fin_area} fin_edge={fin_edge}
Xs1 ph0 ph1 vddr vss bsinv fin_area={fin_area} fin_edge={fin_edge}
Xs2 ph1 ph2 vddr vss bsinv fin_area={fin_area} fin_edge={fin_edge}
Xs3 ph2 ph3 vddr vss bsinv fin_area={fin_area} fin_edge={fin_edge}
Xs4 ph3 ph4 vddr vss bsinv fin_area={fin_area} fin_edge={fin_edge}

* SUPPLY DECOUPLING
* 60 pF holds the ripple near 4 GHz under 1 mV, and a code step still makes
* 90 % of its frequency change within 1.5 ns.
Cdec vddr vss {60p*cscale}

* WIRE LOADS
Cw_vddr vddr vss {2f*wire*cscale}
Cw_ph0 ph0 vss {0.5f*wire*cscale}
Cw_ph1 ph1 vss {0.5f*wire*cscale}
Cw_ph2 ph2 vss {0.5f*wire*cscale}
Cw_ph3 ph3 vss {0.5f*wire*cscale}
Cw_ph4 ph4 vss {0.5f*wire*cscale}
.ends dco
