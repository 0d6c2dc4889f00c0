.subckt dco vdd vss en ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20
+ ct21 ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 fc10 fc11 fc12 fc13 fc14
+ fc15 fc16 fc17 fc18 fc19 fc20 fc21 fc22 fc23 fc24 fc25 fc26 fc27 fc28 fc29 fc30 fc31 fc32 fc33 fc34 fc35 fc36 fc37
+ fc38 fc39 fc40 fc41 fc42 fc43 fc44 fc45 fc46 fc47 fc48 fc49 fc50 fc51 fc52 fc53 fc54 fc55 fc56 fc57 fc58 fc59 fc60
+ fc61 fc62 fc63 fc64 fc65 fc66 fc67 fc68 fc69 fc70 fc71 fc72 fc73 fc74 fc75 fc76 fc77 fc78 fc79 fc80 fc81 fc82 fc83
+ fc84 fc85 fc86 fc87 fc88 fc89 fc90 fc91 fc92 fc93 fc94 fc95 fc96 fc97 fc98 fc99 fc100 fc101 fc102 fc103 fc104 fc105
+ fc106 fc107 fc108 fc109 fc110 fc111 fc112 fc113 fc114 fc115 fc116 fc117 fc118 fc119 fc120 fc121 fc122 fc123 fc124
+ fc125 fc126 dith pp0 pp1 pp2 pp3 pp4 pp5 pp6 pp7 pp8 pp9 pp10 pp11 pp12 pp13 pp14 pp15 pp16 pp17 pp18 pp19 pp20 pp21
+ pp22 pp23 pp24 pp25 pp26 pp27 pp28 pp29 pp30 pp31 vbias ph4 ph3 ph2 ph1 ph0 fin_area=221e-18 fin_edge=68n

* HEADER
Xdac vdd vddr en ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21
+ ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 fc10 fc11 fc12 fc13 fc14 fc15
+ fc16 fc17 fc18 fc19 fc20 fc21 fc22 fc23 fc24 fc25 fc26 fc27 fc28 fc29 fc30 fc31 fc32 fc33 fc34 fc35 fc36 fc37 fc38
+ fc39 fc40 fc41 fc42 fc43 fc44 fc45 fc46 fc47 fc48 fc49 fc50 fc51 fc52 fc53 fc54 fc55 fc56 fc57 fc58 fc59 fc60 fc61
+ fc62 fc63 fc64 fc65 fc66 fc67 fc68 fc69 fc70 fc71 fc72 fc73 fc74 fc75 fc76 fc77 fc78 fc79 fc80 fc81 fc82 fc83 fc84
+ fc85 fc86 fc87 fc88 fc89 fc90 fc91 fc92 fc93 fc94 fc95 fc96 fc97 fc98 fc99 fc100 fc101 fc102 fc103 fc104 fc105 fc106
+ fc107 fc108 fc109 fc110 fc111 fc112 fc113 fc114 fc115 fc116 fc117 fc118 fc119 fc120 fc121 fc122 fc123 fc124 fc125
+ fc126 dith pp0 pp1 pp2 pp3 pp4 pp5 pp6 pp7 pp8 pp9 pp10 pp11 pp12 pp13 pp14 pp15 pp16 pp17 pp18 pp19 pp20 pp21 pp22
+ pp23 pp24 pp25 pp26 pp27 pp28 pp29 pp30 pp31 vbias dco_dac fin_area={fin_area} fin_edge={fin_edge}

* RING
Xs0 ph4 ph0 vddr vss bsinv
Xs1 ph0 ph1 vddr vss bsinv
Xs2 ph1 ph2 vddr vss bsinv
Xs3 ph2 ph3 vddr vss bsinv
Xs4 ph3 ph4 vddr vss bsinv

* SUPPLY DECOUPLING
* 40 pF puts vddr's time constant with the ring near 0.5 ns at ss, so a fine step
* settles within 4 ns. The ripple near 4 GHz rises from under 1 mV at 60 pF to
* about 1.5 mV.
Cdec vddr vss {40p*cscale}

* WIRE LOADS
Cw_vddr vddr vss {2f*wire*cscale}
Cw_ph0 ph0 vss {0.5f*wire*cscale}
Cw_ph1 ph1 vss {0.5f*wire*cscale}
Cw_ph2 ph2 vss {0.5f*wire*cscale}
Cw_ph3 ph3 vss {0.5f*wire*cscale}
Cw_ph4 ph4 vss {0.5f*wire*cscale}
.ends dco
