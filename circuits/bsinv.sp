.subckt bsinv in out vddr vss fin_area=221e-18 fin_edge=68n

* FRONT INVERTER
Nmp0 x in vddr vddr pmos_lvt l=20n nfin=985 asej={985*fin_area} adej={985*fin_area} psej={985*fin_edge} pdej={985*fin_edge} ; 8 units of 123 fins
Nmn0 x in vss vss nmos_lvt l=20n nfin=985 asej={985*fin_area} adej={985*fin_area} psej={985*fin_edge} pdej={985*fin_edge} ; equal to Nmp0, so both kicks on x arrive together

* BOOST VARACTORS
* Each is inverted while its preset holds vddr across it. LVT fins leave
* inversion near 0.3 V, which cuts the boost on the low bands and widens
* the tuning range.
* The gate is on x and the shared diffusions are on q and p, so the
* junctions sit on the boosted nodes, which move by the boost alone, and
* not on x, which swings the whole of vddr at every edge. At l=100n a fin
* carries 2.9 times the gate capacitance of a 20 nm fin for the same
* junction. At l=150n the ring stalled at its mid-level on band 0 at ff,
* 125 C and 0.665 V when released above its running vddr.
Nmc1 q x q vss nmos_lvt l=100n nfin=18500 asej={18500*fin_area/2} adej={18500*fin_area/2} psej={18500*fin_edge/2} pdej={18500*fin_edge/2} ; about 2.5 pF inverted, pulls out 0.1 V below vss on the top code at tt
Nmc2 p x p vddr pmos_lvt l=100n nfin=13400 asej={13400*fin_area/2} adej={13400*fin_area/2} psej={13400*fin_edge/2} pdej={13400*fin_edge/2} ; 0.72 times Nmc1, which evens the two excursions at tt

* OUTPUT SWITCHES
Nmn2 out in q vss nmos_slvt l=20n nfin=491 asej={491*fin_area} adej={491*fin_area} psej={491*fin_edge} pdej={491*fin_edge} ; 4 units, SLVT keeps the lowest band running at vddr = 0.23 V
Nmp2 out in p vddr pmos_slvt l=20n nfin=491 asej={491*fin_area} adej={491*fin_area} psej={491*fin_edge} pdej={491*fin_edge} ; equal to Nmn2

* PRESETS
* The x-gated pair refills each varactor in the opposite half-cycle and lets
* go when x kicks it. The weaker out-gated pair keeps both levels defined
* while the ring is stopped, so it starts from rest.
Nmn1 q x vss vss nmos_slvt l=20n nfin=368 asej={368*fin_area} adej={368*fin_area} psej={368*fin_edge} pdej={368*fin_edge} ; 3 units, the best low-supply margin at ff, -40 C in the sizing sweep
Nmp1 p x vddr vddr pmos_slvt l=20n nfin=368 asej={368*fin_area} adej={368*fin_area} psej={368*fin_edge} pdej={368*fin_edge} ; equal to Nmn1
Nmn3 q out vss vss nmos_lvt l=20n nfin=246 asej={246*fin_area} adej={246*fin_area} psej={246*fin_edge} pdej={246*fin_edge} ; 2 units, enough to start from rest without fighting the kick
Nmp3 p out vddr vddr pmos_lvt l=20n nfin=246 asej={246*fin_area} adej={246*fin_area} psej={246*fin_edge} pdej={246*fin_edge} ; equal to Nmn3

* LOAD
* The gate sits at vss, so overlap and junctions load out and it stays
* nearly linear over the whole swing.
Nml out vss out vss nmos_slvt l=20n nfin=800 asej={800*fin_area/2} adej={800*fin_area/2} psej={800*fin_edge/2} pdej={800*fin_edge/2} ; about 43 fF with its junctions, sets the top code at 4.7 GHz at ss and -40 C

* WIRE LOADS
Cw_x x vss {0.15f*wire*cscale}
Cw_q q vss {0.15f*wire*cscale}
Cw_p p vss {0.15f*wire*cscale}
.ends bsinv
