.subckt presc23 vdd vss clk mc restart pout fin_area=221e-18 fin_edge=68n

* RESTART SYNCHRONISER
* hold is restart sampled on clk, so the prescaler leaves its held state on a clk edge.
Npri restart_n restart vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: static input
Nnri restart_n restart vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: static input
Nps1 sync_p1 restart_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: restart settles long before it is sampled
Nps2 sync_in clk sync_p1 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: keeps the clk_loc load small
Nns1 sync_in restart_n vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: as Nps1
Nps3 sync_pre clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: precharge has the whole low phase
Nns2 sync_pre sync_in sync_n2 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: drives one stage
Nns3 sync_n2 clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: clk load
Nps4 hold sync_pre vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: drives two gates in stage A
Nns4 sync_n3 sync_pre vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as Nps4
Nns5 hold clk sync_n3 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: clk load

* STATE A
* The next A is NOR(A, B and mc, hold). A is high for one clk period in every pout cycle.
Npa1 a_p1 hold vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area/2} psej={2*fin_edge} pdej={2*fin_edge/2} ; 2 fins: four in series charge a_in within half a period at 7 GHz
Npa2 a_p2 b a_p1 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area/2} adej={2*fin_area/2} psej={2*fin_edge/2} pdej={2*fin_edge/2} ; 2 fins: as Npa1
Npa3 a_p2 mc a_p1 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area/2} psej={2*fin_edge} pdej={2*fin_edge/2} ; 2 fins: as Npa1
Npa4 a_p3 a a_p2 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area/2} psej={2*fin_edge} pdej={2*fin_edge/2} ; 2 fins: as Npa1
Npa5 a_in clk a_p3 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area/2} adej={2*fin_area} psej={2*fin_edge/2} pdej={2*fin_edge} ; 2 fins: as Npa1
Nna1 a_in a vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: has the whole high phase
Nna2 a_in mc a_n1 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area/2} psej={1*fin_edge/2} pdej={1*fin_edge/2} ; 1 fin: mc sits above b so that a_in never shares charge with a_n1 while mc is low
Nna3 a_n1 b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as Nna1
Nna4 a_in hold vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: as Nna1
Npa6 a_pre clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: precharge has the whole low phase
Nna5 a_pre a_in a_n2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area/2} adej={2*fin_area} psej={2*fin_edge/2} pdej={2*fin_edge} ; 2 fins: a_pre also drives pout, so it sets clk to pout
Nna6 a_n2 clk vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area/2} psej={2*fin_edge} pdej={2*fin_edge/2} ; 2 fins: as Nna5
Npa7 a a_pre vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} ; 2 fins: A feeds back into its own input stage within one period
Nna7 a_n3 a_pre vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area/2} psej={2*fin_edge} pdej={2*fin_edge/2} ; 2 fins: as Npa7
Nna8 a clk a_n3 vss nmos_lvt l=20n nfin=2 asej={2*fin_area/2} adej={2*fin_area} psej={2*fin_edge/2} pdej={2*fin_edge} ; 2 fins: clk on top keeps A off a_n3 while A floats high
Npa8 a_n a vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: drives the B input stage only
Nna9 a_n a vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: as Npa8

* STATE B
Npb1 b_p1 a_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: B has a whole clk period
Npb2 b_in clk b_p1 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: clk load
Nnb1 b_in a_n vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: as Npb1
Npb3 b_pre clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: precharge
Nnb2 b_pre b_in b_n2 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: as Npb1
Nnb3 b_n2 clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: clk load
Npb4 b b_pre vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: drives two gates in stage A
Nnb4 b_n3 b_pre vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as Npb4
Nnb5 b clk b_n3 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: clk load

* OUTPUT
* pout is taken from a_pre, so it is a pulse as wide as the clk high phase that rises with A.
Npo pout a_pre vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} ; 3 fins: 21 clock fins of the counter and 0.5 fF wire
Nno pout a_pre vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} ; 3 fins: as Npo

* WIRE LOADS
Cw_pout pout vss {0.5f*wire*cscale}
Cw_restart_n restart_n vss {0.15f*wire*cscale}
Cw_sync_p1 sync_p1 vss {0.15f*wire*cscale}
Cw_sync_in sync_in vss {0.15f*wire*cscale}
Cw_sync_pre sync_pre vss {0.15f*wire*cscale}
Cw_sync_n2 sync_n2 vss {0.15f*wire*cscale}
Cw_sync_n3 sync_n3 vss {0.15f*wire*cscale}
Cw_hold hold vss {0.15f*wire*cscale}
Cw_a_p1 a_p1 vss {0.15f*wire*cscale}
Cw_a_p2 a_p2 vss {0.15f*wire*cscale}
Cw_a_p3 a_p3 vss {0.15f*wire*cscale}
Cw_a_n1 a_n1 vss {0.15f*wire*cscale}
Cw_a_in a_in vss {0.15f*wire*cscale}
Cw_a_pre a_pre vss {0.15f*wire*cscale}
Cw_a_n2 a_n2 vss {0.15f*wire*cscale}
Cw_a_n3 a_n3 vss {0.15f*wire*cscale}
Cw_a a vss {0.15f*wire*cscale}
Cw_a_n a_n vss {0.15f*wire*cscale}
Cw_b_p1 b_p1 vss {0.15f*wire*cscale}
Cw_b_in b_in vss {0.15f*wire*cscale}
Cw_b_pre b_pre vss {0.15f*wire*cscale}
Cw_b_n2 b_n2 vss {0.15f*wire*cscale}
Cw_b_n3 b_n3 vss {0.15f*wire*cscale}
Cw_b b vss {0.15f*wire*cscale}

.ends presc23
