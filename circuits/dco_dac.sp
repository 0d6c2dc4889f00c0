.subckt dco_dac_coarse vdd vddr vbias on
Nc0 d vbias vdd vdd pmos_lvt l=40n nfin=17 ; 17 fins: 31 units of 68 fins put the fine range at 1.88 steps
Nc1 d vbias vdd vdd pmos_lvt l=40n nfin=17 ; as Nc0
Nc2 d vbias vdd vdd pmos_lvt l=40n nfin=17 ; as Nc0
Nc3 d vbias vdd vdd pmos_lvt l=40n nfin=17 ; as Nc0
Ns d on vddr vddr nmos_slvt l=20n nfin=136 ; 2 fins per cell fin, the most one INVx1 line turns on within 1 ns
Nq on vbias on vdd pmos_lvt l=40n nfin=17 ; a quarter of the unit, the best balance at tt
Cw_d d vdd {0.15f*wire*cscale}
.ends dco_dac_coarse

.subckt dco_dac_cell vdd vddr vbias on below tap fin_area=221e-18 fin_edge=68n
Nc d vbias vdd vdd pmos_lvt l=40n nfin=1 asej={1*fin_area/2} adej={1*fin_area/2} psej={1*fin_edge/2} pdej={1*fin_edge/2} ; 8 LSB, the smallest cell at l=40n
Ns d on vddr vddr nmos_slvt l=20n nfin=4 asej={4*fin_area/2} adej={4*fin_area} psej={4*fin_edge/2} pdej={4*fin_edge} ; 4 fins per cell fin, under 40 mV across it on the top band at ss

* dither path, open unless this is the next cell
Np d on x vdd pmos_slvt l=20n nfin=4 asej={4*fin_area/2} adej={4*fin_area} psej={4*fin_edge/2} pdej={4*fin_edge} ; as Ns
Nn x below tap vddr nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area/2} psej={4*fin_edge} pdej={4*fin_edge/2} ; as Ns
Cw_d d vdd {0.15f*wire*cscale}
Cw_x x vdd {0.15f*wire*cscale}
.ends dco_dac_cell

.subckt dco_dac_prop vdd vddr vbias on fin_area=221e-18 fin_edge=68n
Nc m vbias vdd vdd pmos_lvt l=1640n nfin=1 asej={1*fin_area/2} adej={1*fin_area/2} psej={1*fin_edge/2} pdej={1*fin_edge/2} ; a quarter LSB, 1/32 of a fin at l=40n at every corner
Nk d vddr m vdd pmos_slvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area/2} psej={1*fin_edge/2} pdej={1*fin_edge/2} ; cascode on vddr, holds m so the steering edge never reaches vbias
Ns d on vddr vddr nmos_slvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; smallest switch
Nd d on on vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; dump to the line while it is low
Cw_m m vdd {0.15f*wire*cscale}
Cw_d d vdd {0.15f*wire*cscale}
.ends dco_dac_prop

.subckt dco_dac vdd vddr en ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19
+ ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 fc10 fc11 fc12 fc13
+ fc14 fc15 fc16 fc17 fc18 fc19 fc20 fc21 fc22 fc23 fc24 fc25 fc26 fc27 fc28 fc29 fc30 fc31 fc32 fc33 fc34 fc35 fc36
+ fc37 fc38 fc39 fc40 fc41 fc42 fc43 fc44 fc45 fc46 fc47 fc48 fc49 fc50 fc51 fc52 fc53 fc54 fc55 fc56 fc57 fc58 fc59
+ fc60 fc61 fc62 fc63 fc64 fc65 fc66 fc67 fc68 fc69 fc70 fc71 fc72 fc73 fc74 fc75 fc76 fc77 fc78 fc79 fc80 fc81 fc82
+ fc83 fc84 fc85 fc86 fc87 fc88 fc89 fc90 fc91 fc92 fc93 fc94 fc95 fc96 fc97 fc98 fc99 fc100 fc101 fc102 fc103 fc104
+ fc105 fc106 fc107 fc108 fc109 fc110 fc111 fc112 fc113 fc114 fc115 fc116 fc117 fc118 fc119 fc120 fc121 fc122 fc123
+ fc124 fc125 fc126 dith pp0 pp1 pp2 pp3 pp4 pp5 pp6 pp7 pp8 pp9 pp10 pp11 pp12 pp13 pp14 pp15 pp16 pp17 pp18 pp19
+ pp20 pp21 pp22 pp23 pp24 pp25 pp26 pp27 pp28 pp29 pp30 pp31 vbias fin_area=221e-18 fin_edge=68n

* BASE
* Every cell keeps its gate on vbias and is switched in its drain, so no code
* change moves gate charge onto vbias except what the drain swing couples.
Ncen den vbias vdd vdd pmos_lvt l=40n nfin=560 ; puts the top code at 4.44 GHz at ss while the lowest stays at 1.95 GHz at ff
Nsen den en vddr vddr nmos_slvt l=20n nfin=1120 ; 2 fins per cell fin as in the coarse units, since 8 coupled enough of vddr into en to stall its kit driver at ff

* COARSE
* 31 equal units in thermometer order, ct0 first. A unit is four cells with a
* shared drain switch and a charge-compensation device on its line.
Xct0 vdd vddr vbias ct0 dco_dac_coarse
Xct1 vdd vddr vbias ct1 dco_dac_coarse
Xct2 vdd vddr vbias ct2 dco_dac_coarse
Xct3 vdd vddr vbias ct3 dco_dac_coarse
Xct4 vdd vddr vbias ct4 dco_dac_coarse
Xct5 vdd vddr vbias ct5 dco_dac_coarse
Xct6 vdd vddr vbias ct6 dco_dac_coarse
Xct7 vdd vddr vbias ct7 dco_dac_coarse
Xct8 vdd vddr vbias ct8 dco_dac_coarse
Xct9 vdd vddr vbias ct9 dco_dac_coarse
Xct10 vdd vddr vbias ct10 dco_dac_coarse
Xct11 vdd vddr vbias ct11 dco_dac_coarse
Xct12 vdd vddr vbias ct12 dco_dac_coarse
Xct13 vdd vddr vbias ct13 dco_dac_coarse
Xct14 vdd vddr vbias ct14 dco_dac_coarse
Xct15 vdd vddr vbias ct15 dco_dac_coarse
Xct16 vdd vddr vbias ct16 dco_dac_coarse
Xct17 vdd vddr vbias ct17 dco_dac_coarse
Xct18 vdd vddr vbias ct18 dco_dac_coarse
Xct19 vdd vddr vbias ct19 dco_dac_coarse
Xct20 vdd vddr vbias ct20 dco_dac_coarse
Xct21 vdd vddr vbias ct21 dco_dac_coarse
Xct22 vdd vddr vbias ct22 dco_dac_coarse
Xct23 vdd vddr vbias ct23 dco_dac_coarse
Xct24 vdd vddr vbias ct24 dco_dac_coarse
Xct25 vdd vddr vbias ct25 dco_dac_coarse
Xct26 vdd vddr vbias ct26 dco_dac_coarse
Xct27 vdd vddr vbias ct27 dco_dac_coarse
Xct28 vdd vddr vbias ct28 dco_dac_coarse
Xct29 vdd vddr vbias ct29 dco_dac_coarse
Xct30 vdd vddr vbias ct30 dco_dac_coarse

* FINE ARRAY
* 127 equal cells of 8 LSB in thermometer order, fc0 first, each switched in its
* own drain. The dither switches the next cell, the lowest one whose line is low,
* through its path to tap: the cell's line must be low and the line below it high.
* Every step of the dithered code then moves part of one cell, so the mean is
* monotonic at every LSB. A separate dither cell would leave a carry of the cell
* less seven eighths of the dither cell, a step of 1.2 LSB sigma.
Xfc0 vdd vddr vbias fc0 vdd tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc1 vdd vddr vbias fc1 fc0 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc2 vdd vddr vbias fc2 fc1 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc3 vdd vddr vbias fc3 fc2 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc4 vdd vddr vbias fc4 fc3 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc5 vdd vddr vbias fc5 fc4 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc6 vdd vddr vbias fc6 fc5 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc7 vdd vddr vbias fc7 fc6 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc8 vdd vddr vbias fc8 fc7 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc9 vdd vddr vbias fc9 fc8 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc10 vdd vddr vbias fc10 fc9 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc11 vdd vddr vbias fc11 fc10 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc12 vdd vddr vbias fc12 fc11 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc13 vdd vddr vbias fc13 fc12 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc14 vdd vddr vbias fc14 fc13 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc15 vdd vddr vbias fc15 fc14 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc16 vdd vddr vbias fc16 fc15 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc17 vdd vddr vbias fc17 fc16 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc18 vdd vddr vbias fc18 fc17 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc19 vdd vddr vbias fc19 fc18 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc20 vdd vddr vbias fc20 fc19 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc21 vdd vddr vbias fc21 fc20 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc22 vdd vddr vbias fc22 fc21 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc23 vdd vddr vbias fc23 fc22 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc24 vdd vddr vbias fc24 fc23 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc25 vdd vddr vbias fc25 fc24 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc26 vdd vddr vbias fc26 fc25 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc27 vdd vddr vbias fc27 fc26 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc28 vdd vddr vbias fc28 fc27 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc29 vdd vddr vbias fc29 fc28 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc30 vdd vddr vbias fc30 fc29 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc31 vdd vddr vbias fc31 fc30 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc32 vdd vddr vbias fc32 fc31 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc33 vdd vddr vbias fc33 fc32 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc34 vdd vddr vbias fc34 fc33 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc35 vdd vddr vbias fc35 fc34 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc36 vdd vddr vbias fc36 fc35 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc37 vdd vddr vbias fc37 fc36 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc38 vdd vddr vbias fc38 fc37 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc39 vdd vddr vbias fc39 fc38 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc40 vdd vddr vbias fc40 fc39 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc41 vdd vddr vbias fc41 fc40 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc42 vdd vddr vbias fc42 fc41 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc43 vdd vddr vbias fc43 fc42 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc44 vdd vddr vbias fc44 fc43 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc45 vdd vddr vbias fc45 fc44 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc46 vdd vddr vbias fc46 fc45 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc47 vdd vddr vbias fc47 fc46 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc48 vdd vddr vbias fc48 fc47 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc49 vdd vddr vbias fc49 fc48 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc50 vdd vddr vbias fc50 fc49 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc51 vdd vddr vbias fc51 fc50 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc52 vdd vddr vbias fc52 fc51 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc53 vdd vddr vbias fc53 fc52 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc54 vdd vddr vbias fc54 fc53 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc55 vdd vddr vbias fc55 fc54 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc56 vdd vddr vbias fc56 fc55 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc57 vdd vddr vbias fc57 fc56 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc58 vdd vddr vbias fc58 fc57 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc59 vdd vddr vbias fc59 fc58 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc60 vdd vddr vbias fc60 fc59 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc61 vdd vddr vbias fc61 fc60 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc62 vdd vddr vbias fc62 fc61 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc63 vdd vddr vbias fc63 fc62 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc64 vdd vddr vbias fc64 fc63 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc65 vdd vddr vbias fc65 fc64 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc66 vdd vddr vbias fc66 fc65 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc67 vdd vddr vbias fc67 fc66 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc68 vdd vddr vbias fc68 fc67 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc69 vdd vddr vbias fc69 fc68 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc70 vdd vddr vbias fc70 fc69 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc71 vdd vddr vbias fc71 fc70 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc72 vdd vddr vbias fc72 fc71 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc73 vdd vddr vbias fc73 fc72 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc74 vdd vddr vbias fc74 fc73 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc75 vdd vddr vbias fc75 fc74 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc76 vdd vddr vbias fc76 fc75 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc77 vdd vddr vbias fc77 fc76 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc78 vdd vddr vbias fc78 fc77 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc79 vdd vddr vbias fc79 fc78 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc80 vdd vddr vbias fc80 fc79 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc81 vdd vddr vbias fc81 fc80 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc82 vdd vddr vbias fc82 fc81 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc83 vdd vddr vbias fc83 fc82 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc84 vdd vddr vbias fc84 fc83 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc85 vdd vddr vbias fc85 fc84 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc86 vdd vddr vbias fc86 fc85 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc87 vdd vddr vbias fc87 fc86 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc88 vdd vddr vbias fc88 fc87 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc89 vdd vddr vbias fc89 fc88 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc90 vdd vddr vbias fc90 fc89 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc91 vdd vddr vbias fc91 fc90 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc92 vdd vddr vbias fc92 fc91 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc93 vdd vddr vbias fc93 fc92 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc94 vdd vddr vbias fc94 fc93 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc95 vdd vddr vbias fc95 fc94 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc96 vdd vddr vbias fc96 fc95 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc97 vdd vddr vbias fc97 fc96 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc98 vdd vddr vbias fc98 fc97 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc99 vdd vddr vbias fc99 fc98 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc100 vdd vddr vbias fc100 fc99 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc101 vdd vddr vbias fc101 fc100 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc102 vdd vddr vbias fc102 fc101 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc103 vdd vddr vbias fc103 fc102 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc104 vdd vddr vbias fc104 fc103 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc105 vdd vddr vbias fc105 fc104 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc106 vdd vddr vbias fc106 fc105 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc107 vdd vddr vbias fc107 fc106 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc108 vdd vddr vbias fc108 fc107 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc109 vdd vddr vbias fc109 fc108 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc110 vdd vddr vbias fc110 fc109 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc111 vdd vddr vbias fc111 fc110 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc112 vdd vddr vbias fc112 fc111 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc113 vdd vddr vbias fc113 fc112 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc114 vdd vddr vbias fc114 fc113 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc115 vdd vddr vbias fc115 fc114 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc116 vdd vddr vbias fc116 fc115 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc117 vdd vddr vbias fc117 fc116 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc118 vdd vddr vbias fc118 fc117 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc119 vdd vddr vbias fc119 fc118 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc120 vdd vddr vbias fc120 fc119 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc121 vdd vddr vbias fc121 fc120 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc122 vdd vddr vbias fc122 fc121 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc123 vdd vddr vbias fc123 fc122 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc124 vdd vddr vbias fc124 fc123 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc125 vdd vddr vbias fc125 fc124 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}
Xfc126 vdd vddr vbias fc126 fc125 tap dco_dac_cell fin_area={fin_area} fin_edge={fin_edge}

* DITHER
* A 128th cell has only the dither path, for the codes with every line high.
Ncd dd vbias vdd vdd pmos_lvt l=40n nfin=1 asej={1*fin_area/2} adej={1*fin_area/2} psej={1*fin_edge/2} pdej={1*fin_edge/2} ; as a fine cell
Nnd dd fc126 tap vddr nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area/2} psej={4*fin_edge} pdej={4*fin_edge/2} ; as Nn of a fine cell
Nsd tap dith vddr vddr nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area/2} psej={8*fin_edge} pdej={8*fin_edge/2} ; one cell at a time, twice a cell switch since it is third in the path

* PROPORTIONAL BANK
* 32 equal cells of a quarter LSB, each steered into its own line while it is
* low and held by a cascode on vddr.
Xpp0 vdd vddr vbias pp0 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp1 vdd vddr vbias pp1 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp2 vdd vddr vbias pp2 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp3 vdd vddr vbias pp3 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp4 vdd vddr vbias pp4 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp5 vdd vddr vbias pp5 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp6 vdd vddr vbias pp6 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp7 vdd vddr vbias pp7 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp8 vdd vddr vbias pp8 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp9 vdd vddr vbias pp9 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp10 vdd vddr vbias pp10 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp11 vdd vddr vbias pp11 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp12 vdd vddr vbias pp12 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp13 vdd vddr vbias pp13 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp14 vdd vddr vbias pp14 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp15 vdd vddr vbias pp15 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp16 vdd vddr vbias pp16 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp17 vdd vddr vbias pp17 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp18 vdd vddr vbias pp18 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp19 vdd vddr vbias pp19 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp20 vdd vddr vbias pp20 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp21 vdd vddr vbias pp21 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp22 vdd vddr vbias pp22 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp23 vdd vddr vbias pp23 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp24 vdd vddr vbias pp24 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp25 vdd vddr vbias pp25 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp26 vdd vddr vbias pp26 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp27 vdd vddr vbias pp27 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp28 vdd vddr vbias pp28 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp29 vdd vddr vbias pp29 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp30 vdd vddr vbias pp30 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}
Xpp31 vdd vddr vbias pp31 dco_dac_prop fin_area={fin_area} fin_edge={fin_edge}

* BIAS DECOUPLING
Cb vbias vdd {1p*cscale}

* WIRE LOADS
* No vss here, so the local loads return to vdd.
Cw_den den vdd {0.15f*wire*cscale}
Cw_dd dd vdd {0.15f*wire*cscale}
Cw_tap tap vdd {0.15f*wire*cscale}
.ends dco_dac
