.subckt dco_dac_coarse vdd vddr vbias on fin_area=221e-18 fin_edge=68n
Nc0 d vbias vdd vdd pmos_lvt l=40n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_edge} pdej={17*fin_edge} ; 17 fins: 31 units of 68 fins put the fine range at 1.88 steps
Nc1 d vbias vdd vdd pmos_lvt l=40n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_edge} pdej={17*fin_edge} ; as Nc0
Nc2 d vbias vdd vdd pmos_lvt l=40n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_edge} pdej={17*fin_edge} ; as Nc0
Nc3 d vbias vdd vdd pmos_lvt l=40n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_edge} pdej={17*fin_edge} ; as Nc0
Ns d on vddr vddr nmos_slvt l=20n nfin=136 asej={136*fin_area} adej={136*fin_area} psej={136*fin_edge} pdej={136*fin_edge} ; 2 fins per cell fin, the most one INVx1 line turns on within 1 ns
Nq on vbias on vdd pmos_lvt l=40n nfin=17 asej={17*fin_area/2} adej={17*fin_area/2} psej={17*fin_edge/2} pdej={17*fin_edge/2} ; a quarter of the unit, the best balance at tt
Cw_d d vdd {0.15f*wire*cscale}
.ends dco_dac_coarse

.subckt dco_dac_fine vdd vddr vbias on
Nc0 d vbias vdd vdd pmos_lvt l=40n nfin=1 ; 8 LSB, the smallest cell at l=40n
Nc1 d vbias vdd vdd pmos_lvt l=40n nfin=1 ; as Nc0
Nc2 d vbias vdd vdd pmos_lvt l=40n nfin=1 ; as Nc0
Nc3 d vbias vdd vdd pmos_lvt l=40n nfin=1 ; as Nc0
Nc4 d vbias vdd vdd pmos_lvt l=40n nfin=1 ; as Nc0
Nc5 d vbias vdd vdd pmos_lvt l=40n nfin=1 ; as Nc0
Nc6 d vbias vdd vdd pmos_lvt l=40n nfin=1 ; as Nc0
Nc7 d vbias vdd vdd pmos_lvt l=40n nfin=1 ; as Nc0
Ns d on vddr vddr nmos_slvt l=20n nfin=32 ; 4 fins per cell fin, under 40 mV across it on the top band at ss
Nq on vbias on vdd pmos_lvt l=40n nfin=2 ; a quarter of the unit, as in the coarse unit
Cw_d d vdd {0.15f*wire*cscale}
.ends dco_dac_fine

.subckt dco_dac_prop vdd vddr vbias on
Nc m vbias vdd vdd pmos_lvt l=1640n nfin=1 ; a quarter LSB, 1/32 of a fin at l=40n at every corner
Nk d vddr m vdd pmos_slvt l=20n nfin=1 ; cascode on vddr, holds m so the steering edge never reaches vbias
Ns d on vddr vddr nmos_slvt l=20n nfin=1 ; smallest switch
Nd d on on vdd pmos_slvt l=20n nfin=1 ; dump to the line while it is low
Cw_m m vdd {0.15f*wire*cscale}
Cw_d d vdd {0.15f*wire*cscale}
.ends dco_dac_prop

.subckt dco_dac vdd vddr en ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19
+ ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13
+ ft14 fl5 fl4 fl3 fl2 fl1 fl0 dith pp0 pp1 pp2 pp3 pp4 pp5 pp6 pp7 pp8 pp9 pp10 pp11 pp12 pp13 pp14 pp15 pp16 pp17 pp18
+ pp19 pp20 pp21 pp22 pp23 pp24 pp25 pp26 pp27 pp28 pp29 pp30 pp31 vbias fin_area=221e-18 fin_edge=68n

* BASE
* Every cell keeps its gate on vbias and is switched in its drain, so no code
* change moves gate charge onto vbias except what the drain swing couples.
Ncen den vbias vdd vdd pmos_lvt l=40n nfin=240 asej={240*fin_area} adej={240*fin_area} psej={240*fin_edge} pdej={240*fin_edge} ; puts the lowest code under 2.3 GHz at ff, 125 C and 0.665 V, where the bias current runs 55 % high
Nsen den en vddr vddr nmos_slvt l=20n nfin=1120 asej={1120*fin_area} adej={1120*fin_area} psej={1120*fin_edge} pdej={1120*fin_edge} ; kept from the 560-fin base, since 8 coupled enough of vddr into en to stall its kit driver at ff

* COARSE
* 31 equal units in thermometer order, ct0 first. A unit is four cells with a
* shared drain switch and a charge-compensation device on its line.
Xct0 vdd vddr vbias ct0 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct1 vdd vddr vbias ct1 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct2 vdd vddr vbias ct2 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct3 vdd vddr vbias ct3 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct4 vdd vddr vbias ct4 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct5 vdd vddr vbias ct5 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct6 vdd vddr vbias ct6 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct7 vdd vddr vbias ct7 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct8 vdd vddr vbias ct8 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct9 vdd vddr vbias ct9 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct10 vdd vddr vbias ct10 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct11 vdd vddr vbias ct11 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct12 vdd vddr vbias ct12 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct13 vdd vddr vbias ct13 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct14 vdd vddr vbias ct14 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct15 vdd vddr vbias ct15 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct16 vdd vddr vbias ct16 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct17 vdd vddr vbias ct17 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct18 vdd vddr vbias ct18 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct19 vdd vddr vbias ct19 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct20 vdd vddr vbias ct20 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct21 vdd vddr vbias ct21 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct22 vdd vddr vbias ct22 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct23 vdd vddr vbias ct23 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct24 vdd vddr vbias ct24 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct25 vdd vddr vbias ct25 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct26 vdd vddr vbias ct26 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct27 vdd vddr vbias ct27 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct28 vdd vddr vbias ct28 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct29 vdd vddr vbias ct29 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}
Xct30 vdd vddr vbias ct30 dco_dac_coarse fin_area={fin_area} fin_edge={fin_edge}

* FINE, UPPER SEGMENTS
* 15 equal units of 64 LSB in thermometer order, ft0 first, each eight cells
* of 8 LSB.
Xft0 vdd vddr vbias ft0 dco_dac_fine
Xft1 vdd vddr vbias ft1 dco_dac_fine
Xft2 vdd vddr vbias ft2 dco_dac_fine
Xft3 vdd vddr vbias ft3 dco_dac_fine
Xft4 vdd vddr vbias ft4 dco_dac_fine
Xft5 vdd vddr vbias ft5 dco_dac_fine
Xft6 vdd vddr vbias ft6 dco_dac_fine
Xft7 vdd vddr vbias ft7 dco_dac_fine
Xft8 vdd vddr vbias ft8 dco_dac_fine
Xft9 vdd vddr vbias ft9 dco_dac_fine
Xft10 vdd vddr vbias ft10 dco_dac_fine
Xft11 vdd vddr vbias ft11 dco_dac_fine
Xft12 vdd vddr vbias ft12 dco_dac_fine
Xft13 vdd vddr vbias ft13 dco_dac_fine
Xft14 vdd vddr vbias ft14 dco_dac_fine

* FINE, LOWER BITS AND DITHER
* These cells steer their current into their own line while it is low, so the
* cell stays saturated and its drain moves only between vddr and a threshold
* above ground. A drain-switched cell at l=390n would put about 40 times the
* gate charge of a 40 nm fin on vbias at every edge.
Nc5a d5 vbias vdd vdd pmos_lvt l=40n nfin=1 ; 8 LSB, the fine unit cell
Nc5b d5 vbias vdd vdd pmos_lvt l=40n nfin=1 ; as Nc5a
Nc5c d5 vbias vdd vdd pmos_lvt l=40n nfin=1 ; as Nc5a
Nc5d d5 vbias vdd vdd pmos_lvt l=40n nfin=1 ; as Nc5a
Ns5 d5 fl5 vddr vddr nmos_slvt l=20n nfin=16 ; 4 fins per cell fin, as the fine units
Nd5 d5 fl5 fl5 vdd pmos_slvt l=20n nfin=4 ; dump, 1 fin per cell fin
Nc4a d4 vbias vdd vdd pmos_lvt l=40n nfin=1 ; as Nc5a
Nc4b d4 vbias vdd vdd pmos_lvt l=40n nfin=1 ; as Nc5a
Ns4 d4 fl4 vddr vddr nmos_slvt l=20n nfin=8 ; as Ns5
Nd4 d4 fl4 fl4 vdd pmos_slvt l=20n nfin=2 ; as Nd5
Nc3 d3 vbias vdd vdd pmos_lvt l=40n nfin=1 ; as Nc5a
Ns3 d3 fl3 vddr vddr nmos_slvt l=20n nfin=4 ; as Ns5
Nd3 d3 fl3 fl3 vdd pmos_slvt l=20n nfin=1 ; as Nd5
Nc2a m2 vbias vdd vdd pmos_lvt l=390n nfin=1 ; 1 LSB, an eighth of a fin at l=40n at every corner
Nc2b m2 vbias vdd vdd pmos_lvt l=390n nfin=1 ; as Nc2a
Nc2c m2 vbias vdd vdd pmos_lvt l=390n nfin=1 ; as Nc2a
Nc2d m2 vbias vdd vdd pmos_lvt l=390n nfin=1 ; as Nc2a
Nk2 d2 vddr m2 vdd pmos_slvt l=20n nfin=4 ; cascode on vddr, 1 fin per cell
Ns2 d2 fl2 vddr vddr nmos_slvt l=20n nfin=2 ; 4 uA needs no more
Nd2 d2 fl2 fl2 vdd pmos_slvt l=20n nfin=1 ; smallest dump
Nc1a m1 vbias vdd vdd pmos_lvt l=390n nfin=1 ; as Nc2a
Nc1b m1 vbias vdd vdd pmos_lvt l=390n nfin=1 ; as Nc2a
Nk1 d1 vddr m1 vdd pmos_slvt l=20n nfin=2 ; as Nk2
Ns1 d1 fl1 vddr vddr nmos_slvt l=20n nfin=1 ; smallest switch
Nd1 d1 fl1 fl1 vdd pmos_slvt l=20n nfin=1 ; smallest dump
Nc0 m0 vbias vdd vdd pmos_lvt l=390n nfin=1 ; as Nc2a
Nk0 d0 vddr m0 vdd pmos_slvt l=20n nfin=1 ; as Nk2
Ns0 d0 fl0 vddr vddr nmos_slvt l=20n nfin=1 ; smallest switch
Nd0 d0 fl0 fl0 vdd pmos_slvt l=20n nfin=1 ; smallest dump
Ncd md vbias vdd vdd pmos_lvt l=390n nfin=1 ; dither cell, equal to Nc0
Nkd dd vddr md vdd pmos_slvt l=20n nfin=1 ; as Nk2
Nsd dd dith vddr vddr nmos_slvt l=20n nfin=1 ; as Ns0
Ndd dd dith dith vdd pmos_slvt l=20n nfin=1 ; as Nd0

* PROPORTIONAL BANK
* 32 equal cells of a quarter LSB, steered like the lower bits.
Xpp0 vdd vddr vbias pp0 dco_dac_prop
Xpp1 vdd vddr vbias pp1 dco_dac_prop
Xpp2 vdd vddr vbias pp2 dco_dac_prop
Xpp3 vdd vddr vbias pp3 dco_dac_prop
Xpp4 vdd vddr vbias pp4 dco_dac_prop
Xpp5 vdd vddr vbias pp5 dco_dac_prop
Xpp6 vdd vddr vbias pp6 dco_dac_prop
Xpp7 vdd vddr vbias pp7 dco_dac_prop
Xpp8 vdd vddr vbias pp8 dco_dac_prop
Xpp9 vdd vddr vbias pp9 dco_dac_prop
Xpp10 vdd vddr vbias pp10 dco_dac_prop
Xpp11 vdd vddr vbias pp11 dco_dac_prop
Xpp12 vdd vddr vbias pp12 dco_dac_prop
Xpp13 vdd vddr vbias pp13 dco_dac_prop
Xpp14 vdd vddr vbias pp14 dco_dac_prop
Xpp15 vdd vddr vbias pp15 dco_dac_prop
Xpp16 vdd vddr vbias pp16 dco_dac_prop
Xpp17 vdd vddr vbias pp17 dco_dac_prop
Xpp18 vdd vddr vbias pp18 dco_dac_prop
Xpp19 vdd vddr vbias pp19 dco_dac_prop
Xpp20 vdd vddr vbias pp20 dco_dac_prop
Xpp21 vdd vddr vbias pp21 dco_dac_prop
Xpp22 vdd vddr vbias pp22 dco_dac_prop
Xpp23 vdd vddr vbias pp23 dco_dac_prop
Xpp24 vdd vddr vbias pp24 dco_dac_prop
Xpp25 vdd vddr vbias pp25 dco_dac_prop
Xpp26 vdd vddr vbias pp26 dco_dac_prop
Xpp27 vdd vddr vbias pp27 dco_dac_prop
Xpp28 vdd vddr vbias pp28 dco_dac_prop
Xpp29 vdd vddr vbias pp29 dco_dac_prop
Xpp30 vdd vddr vbias pp30 dco_dac_prop
Xpp31 vdd vddr vbias pp31 dco_dac_prop

* BIAS DECOUPLING
Cb vbias vdd {1p*cscale}

* WIRE LOADS
* No vss here, so the local loads return to vdd.
Cw_den den vdd {0.15f*wire*cscale}
Cw_d5 d5 vdd {0.15f*wire*cscale}
Cw_d4 d4 vdd {0.15f*wire*cscale}
Cw_d3 d3 vdd {0.15f*wire*cscale}
Cw_m2 m2 vdd {0.15f*wire*cscale}
Cw_d2 d2 vdd {0.15f*wire*cscale}
Cw_m1 m1 vdd {0.15f*wire*cscale}
Cw_d1 d1 vdd {0.15f*wire*cscale}
Cw_m0 m0 vdd {0.15f*wire*cscale}
Cw_d0 d0 vdd {0.15f*wire*cscale}
Cw_md md vdd {0.15f*wire*cscale}
Cw_dd dd vdd {0.15f*wire*cscale}
.ends dco_dac
