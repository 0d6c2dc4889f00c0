.subckt div8 vdd vss clk j3 j2 j1 j0 fin_area=221e-18 fin_edge=68n

* The counter is dynamic and has no DC operating point of its own. A deck that starts it must
* set a Johnson state with .ic on the c and j nodes (0000 is c3 to c0 at vdd, j3 to j0 at 0).

* STAGE J3
N3pd s13 c0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: the input stage has half a clk period to settle
N3pc a3 clk s13 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: keeps the load on the shared clk_loc branch small
N3nd a3 c0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: as N3pd
N3pp b3 clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: precharge has the whole low phase
N3ne b3 a3 s23 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: evaluate, the stack still toggles at 10 GHz at ss
N3nc s23 clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: clk load
N3po c3 b3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: drives the output inverter and the j0 stage only
N3nk c3 clk s33 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: clk load
N3no s33 b3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: matches N3nk
N3pi j3 c3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} ; 2 fins: 1 fF wire, a logic input and two stage inputs, clean tap clock edges
N3ni j3 c3 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} ; 2 fins: as N3pi

* STAGE J2
N2pd s12 j3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: input stage
N2pc a2 clk s12 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: clk load
N2nd a2 j3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: input stage
N2pp b2 clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: precharge
N2ne b2 a2 s22 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: evaluate
N2nc s22 clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: clk load
N2po c2 b2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: drives the output inverter only
N2nk c2 clk s32 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: clk load
N2no s32 b2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: matches N2nk
N2pi j2 c2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} ; 2 fins: 1 fF wire, a logic input and two stage inputs
N2ni j2 c2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} ; 2 fins: as N2pi

* STAGE J1 WITH CORRECTION
* The input is j2 & (j3 | j1) in place of j2, because the counter has no reset. It equals j2 on
* the eight Johnson states and brings each of the other eight into the cycle within five clocks.
N1pa s11 j2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: input stage
N1pb t11 j3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: the three-high stack still toggles at 10 GHz at ss
N1pq s11 j1 t11 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area/2} psej={1*fin_edge/2} pdej={1*fin_edge/2} ; 1 fin: as N1pb
N1pc a1 clk s11 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: clk load
N1na a1 j2 u11 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: input stage
N1nb u11 j3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: input stage
N1nq u11 j1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: input stage
N1pp b1 clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: precharge
N1ne b1 a1 s21 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: evaluate
N1nc s21 clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: clk load
N1po c1 b1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: drives the output inverter only
N1nk c1 clk s31 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: clk load
N1no s31 b1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: matches N1nk
N1pi j1 c1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} ; 2 fins: 1 fF wire, a logic input and three stage inputs
N1ni j1 c1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} ; 2 fins: as N1pi

* STAGE J0
N0pd s10 j1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: input stage
N0pc a0 clk s10 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: clk load
N0nd a0 j1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: input stage
N0pp b0 clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: precharge
N0ne b0 a0 s20 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: evaluate
N0nc s20 clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: clk load
N0po c0 b0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: drives the output inverter and the j3 stage only
N0nk c0 clk s30 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: clk load
N0no s30 b0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: matches N0nk
N0pi j0 c0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} ; 2 fins: 1 fF wire and a logic input
N0ni j0 c0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} ; 2 fins: as N0pi

* WIRE LOADS
Cw_j3 j3 vss {1f*wire*cscale}
Cw_j2 j2 vss {1f*wire*cscale}
Cw_j1 j1 vss {1f*wire*cscale}
Cw_j0 j0 vss {1f*wire*cscale}
Cw_a3 a3 vss {0.15f*wire*cscale}
Cw_a2 a2 vss {0.15f*wire*cscale}
Cw_a1 a1 vss {0.15f*wire*cscale}
Cw_a0 a0 vss {0.15f*wire*cscale}
Cw_b3 b3 vss {0.15f*wire*cscale}
Cw_b2 b2 vss {0.15f*wire*cscale}
Cw_b1 b1 vss {0.15f*wire*cscale}
Cw_b0 b0 vss {0.15f*wire*cscale}
Cw_c3 c3 vss {0.15f*wire*cscale}
Cw_c2 c2 vss {0.15f*wire*cscale}
Cw_c1 c1 vss {0.15f*wire*cscale}
Cw_c0 c0 vss {0.15f*wire*cscale}
Cw_s13 s13 vss {0.15f*wire*cscale}
Cw_s12 s12 vss {0.15f*wire*cscale}
Cw_s11 s11 vss {0.15f*wire*cscale}
Cw_s10 s10 vss {0.15f*wire*cscale}
Cw_t11 t11 vss {0.15f*wire*cscale}
Cw_u11 u11 vss {0.15f*wire*cscale}
Cw_s23 s23 vss {0.15f*wire*cscale}
Cw_s22 s22 vss {0.15f*wire*cscale}
Cw_s21 s21 vss {0.15f*wire*cscale}
Cw_s20 s20 vss {0.15f*wire*cscale}
Cw_s33 s33 vss {0.15f*wire*cscale}
Cw_s32 s32 vss {0.15f*wire*cscale}
Cw_s31 s31 vss {0.15f*wire*cscale}
Cw_s30 s30 vss {0.15f*wire*cscale}

.ends div8
