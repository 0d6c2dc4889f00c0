.subckt bbpd vdd vss ref fb fbb up fin_area=221e-18 fin_edge=68n

* REFERENCE BUFFER
Nrp clkb ref vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} ; 4 fins: 11 fins of clock gates with a 7 ps edge
Nrn clkb ref vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} ; 4 fins: as above

* DATA BUFFERS
* The trim load on ina and inb delays the data by the clock buffer plus the sense amplifier's
* aperture (about 10 ps with junctions), so the decision flips at the pins' 50 % crossings. The load is the gate of a
* dummy inverter, so it follows the devices as the clock buffer and the aperture do: 1.52 fF of ideal capacitance
* flipped at -0.04 ps at tt but -6.33 ps at ss and +2.27 ps at ff, the 13-fin gate at +0.62, -0.44 and -0.03 ps.
* A gate-capacitor half (PMOS with drain, source and bulk on vdd) stopped the loop deck with a time step too small
* at a reference edge, so the dummy is a whole inverter whose output swings.
Nap ina fb vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: smallest, the trim sets the delay
Nan ina fb vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: as above
Nbp inb fbb vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: mirror of the fb side
Nbn inb fbb vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: mirror of the fb side
Ndap da ina vdd vdd pmos_slvt l=20n nfin=13 asej={13*fin_area} adej={13*fin_area} psej={13*fin_edge} pdej={13*fin_edge} ; 13 fins: trim, about 0.72 ps a fin at tt; 13 reads +0.62 ps and 14 -0.22 ps
Ndan da ina vss vss nmos_slvt l=20n nfin=13 asej={13*fin_area} adej={13*fin_area} psej={13*fin_edge} pdej={13*fin_edge} ; 13 fins: the other half of the trim inverter
Ndbp db inb vdd vdd pmos_slvt l=20n nfin=13 asej={13*fin_area} adej={13*fin_area} psej={13*fin_edge} pdej={13*fin_edge} ; 13 fins: mirror of the ina trim
Ndbn db inb vss vss nmos_slvt l=20n nfin=13 asej={13*fin_area} adej={13*fin_area} psej={13*fin_edge} pdej={13*fin_edge} ; 13 fins: as above

* SENSE AMPLIFIER
* Rsh links pa with pb. Without a link a side whose input turns off during evaluation floats,
* and near balance both outputs can stall at mid-rail until the input changes again. The link was
* an always-on PMOS, but at balance it sat at zero drain-source voltage, where the loop deck
* stopped with a time step too small on reference edges in lock.
Nt tail clkb vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} ; 3 fins: decision in about 25 ps
Nia pa ina tail vdd pmos_slvt l=20n nfin=2 asej={2*fin_area/2} adej={2*fin_area/2} psej={2*fin_edge/2} pdej={2*fin_edge/2} ; 2 fins: input pair, light load on the data buffers
Nib pb inb tail vdd pmos_slvt l=20n nfin=2 asej={2*fin_area/2} adej={2*fin_area/2} psej={2*fin_edge/2} pdej={2*fin_edge/2} ; 2 fins: as above
Rsh pa pb {20k*rscale} ; weak link, the 1-fin PMOS's resistance with its source near 0.3 V
Nxpa oa ob pa vdd pmos_slvt l=20n nfin=2 asej={2*fin_area/2} adej={2*fin_area} psej={2*fin_edge/2} pdej={2*fin_edge} ; 2 fins: latch, matched to the input pair
Nxpb ob oa pb vdd pmos_slvt l=20n nfin=2 asej={2*fin_area/2} adej={2*fin_area} psej={2*fin_edge/2} pdej={2*fin_edge} ; 2 fins: as above
Nxna oa ob vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area/2} psej={2*fin_edge} pdej={2*fin_edge/2} ; 2 fins: latch pull-down
Nxnb ob oa vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area/2} psej={2*fin_edge} pdej={2*fin_edge/2} ; 2 fins: as above
Nroa oa clkb vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: reset has the whole low phase
Nrob ob clkb vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as above
Nrpa pa clkb vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: as above
Nrpb pb clkb vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: as above

* SR LATCH
Nsa1 sa1 oa vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area/2} psej={2*fin_edge} pdej={2*fin_edge/2} ; 2 fins: stacked pull-up of the NOR
Nsa2 qa qb sa1 vdd pmos_slvt l=20n nfin=2 asej={2*fin_area/2} adej={2*fin_area} psej={2*fin_edge/2} pdej={2*fin_edge} ; 2 fins: as above
Nsa3 qa oa vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: set input
Nsa4 qa qb vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: feedback
Nsb1 sb1 ob vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area/2} psej={2*fin_edge} pdej={2*fin_edge/2} ; 2 fins: mirror of the qa side
Nsb2 qb qa sb1 vdd pmos_slvt l=20n nfin=2 asej={2*fin_area/2} adej={2*fin_area} psej={2*fin_edge/2} pdej={2*fin_edge} ; 2 fins: mirror of the qa side
Nsb3 qb ob vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: mirror of the qa side
Nsb4 qb qa vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: mirror of the qa side

* RETIMING FLOP
* TSPC on the rising edge of clkb, so up changes on the falling reference edge.
Nf1 f1 qa vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin LVT: dynamic nodes hold for 2 ns
Nf2 x clkb f1 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin LVT: as above
Nf3 x qa vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin LVT: as above
Nf4 y clkb vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin LVT: as above
Nf5 y x f2 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin LVT: as above
Nf6 f2 clkb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin LVT: as above
Nf7 z y vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin LVT: as above
Nf8 z clkb f3 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin LVT: as above
Nf9 f3 y vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin LVT: as above
Nop up z vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} ; 2 fins: 1 fF wire and one logic input
Non up z vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} ; 2 fins: as above

* WIRE LOADS
Cw_clkb clkb vss {0.15f*wire*cscale}
Cw_ina ina vss {0.15f*wire*cscale}
Cw_inb inb vss {0.15f*wire*cscale}
Cw_da da vss {0.15f*wire*cscale}
Cw_db db vss {0.15f*wire*cscale}
Cw_tail tail vss {0.15f*wire*cscale}
Cw_pa pa vss {0.15f*wire*cscale}
Cw_pb pb vss {0.15f*wire*cscale}
Cw_oa oa vss {0.15f*wire*cscale}
Cw_ob ob vss {0.15f*wire*cscale}
Cw_sa1 sa1 vss {0.15f*wire*cscale}
Cw_sb1 sb1 vss {0.15f*wire*cscale}
Cw_qa qa vss {0.15f*wire*cscale}
Cw_qb qb vss {0.15f*wire*cscale}
Cw_f1 f1 vss {0.15f*wire*cscale}
Cw_f2 f2 vss {0.15f*wire*cscale}
Cw_f3 f3 vss {0.15f*wire*cscale}
Cw_x x vss {0.15f*wire*cscale}
Cw_y y vss {0.15f*wire*cscale}
Cw_z z vss {0.15f*wire*cscale}
Cw_up up vss {1f*wire*cscale}

.ends bbpd
