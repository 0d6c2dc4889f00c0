.subckt outbuf vdd vss in en_gate clk_loc spine fin_area=221e-18 fin_edge=68n

* LEVEL RESTORER
* The ring node is AC-coupled because its mid-level follows vddr (0.22 to 0.34 V) while the restorer trips near vdd/2.
* Rf holds x at the inverter's own trip point, so the duty cycle does not depend on the band.
Cc in x {1.5f*cscale} ; 1.5 fF: the ring node sees about 0.23 fF and x keeps 85 % of its swing
Rf x a {1meg*rscale} ; 1 Mohm: 1.9 ns time constant on x, seven half-periods at 1.8 GHz
Nn1 a x vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: least gate on the coupled node, trip 0.33 V at tt
Np1 a x vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: matches Nn1 so the trip stays near vdd/2

* LOCAL BRANCH
Nn2 clk_loc a vss vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} ; 3 fins: 30 ps edges into 4.2 fF at ss, 5.5 GHz
Np2 clk_loc a vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} ; 3 fins: equal to Nn2, duty within 1 % at tt

* OUTPUT GATE
* SE is tied low. The cell latches en_gate while c is low, so en_gate may change at any phase without a runt on the spine.
Nn3 c a vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} ; 2 fins: one fin left the ICG clock at 49 ps edges at ss
Np3 c a vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} ; 2 fins: equal to Nn3
Xicg vss vdd en_gate vss c gclk ICGx1_ASAP7_75t_SL ; x1: the two stages behind it carry the spine

* SPINE DRIVER
Nn4 d gclk vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} ; 4 fins: fanout of 4 into the output stage
Np4 d gclk vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} ; 4 fins: equal to Nn4
Nn5 spine d vss vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge} pdej={16*fin_edge} ; 16 fins: 15 to 18 ps edges into the 20.5 fF spine at tt
Np5 spine d vdd vdd pmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge} pdej={16*fin_edge} ; 16 fins: 20 fins pushed the spine duty to 51.4 % at tt

* WIRE LOADS
Cw_x x vss {0.15f*wire*cscale}
Cw_a a vss {0.15f*wire*cscale}
Cw_c c vss {0.15f*wire*cscale}
Cw_gclk gclk vss {0.15f*wire*cscale}
Cw_d d vss {0.15f*wire*cscale}
Cw_clk_loc clk_loc vss {0.5f*wire*cscale}
Cw_spine spine vss {0.5f*wire*cscale}

.ends outbuf
