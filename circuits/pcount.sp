.subckt pcount vdd vss pclk p3 p2 p1 p0 s restart mc fb fbb fin_area=221e-18 fin_edge=68n

* STATIC INVERSIONS
Npr restart_n restart vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: static input
Nnr restart_n restart vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: static input
Npp p1_n p1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: static input
Nnp p1_n p1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: static input

* STAGE Q0 WITH LENGTH SELECT
* The next q0 is NOR(q3 if P > 6, q2 if P < 8, q1 if P = 5), a Johnson ring of P pout cycles.
* Enables sit above the data devices so that a disabled branch never shares charge with q0_in.
Nn01 q0_in p3 f3 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area/2} psej={1*fin_edge/2} pdej={1*fin_edge/2} ; 1 fin: settles within one pout period
Nn02 q0_in p1 f3b vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area/2} psej={1*fin_edge/2} pdej={1*fin_edge/2} ; 1 fin: as Nn01
Nn03 f3b p0 f3 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area/2} psej={1*fin_edge/2} pdej={1*fin_edge/2} ; 1 fin: as Nn01
Nn04 f3 q3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: as Nn01
Nn05 q0_in p2 f2 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area/2} psej={1*fin_edge/2} pdej={1*fin_edge/2} ; 1 fin: as Nn01
Nn06 f2 q2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as Nn01
Nn07 q0_in p1_n f1a vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area/2} psej={1*fin_edge/2} pdej={1*fin_edge/2} ; 1 fin: as Nn01
Nn08 f1a p0 f1b vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area/2} psej={1*fin_edge/2} pdej={1*fin_edge/2} ; 1 fin: as Nn01
Nn09 f1b q1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as Nn01
Np01 u1 q1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as Nn01
Np02 u1 p1_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as Nn01
Np03 u1 p0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as Nn01
Np04 u2 q2 u1 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area/2} psej={1*fin_edge/2} pdej={1*fin_edge/2} ; 1 fin: as Nn01
Np05 u2 p2 u1 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as Nn01
Np06 u3 q3 u2 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area/2} psej={1*fin_edge/2} pdej={1*fin_edge/2} ; 1 fin: as Nn01
Np07 g3 p3 u2 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area/2} psej={1*fin_edge/2} pdej={1*fin_edge/2} ; 1 fin: as Nn01
Np08 u3 p1 g3 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area/2} psej={1*fin_edge/2} pdej={1*fin_edge/2} ; 1 fin: as Nn01
Np09 u3 p0 g3 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as Nn01
Np10 q0_in pclk u3 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: pclk load
Np11 q0_pre pclk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: precharge has the whole low phase
Nn10 q0_pre q0_in q0_e vss nmos_lvt l=20n nfin=2 asej={2*fin_area/2} adej={2*fin_area} psej={2*fin_edge/2} pdej={2*fin_edge} ; 2 fins: q0_pre must fall before stage 3 pulls a held-high q0 down
Nn11 q0_e pclk vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area/2} psej={2*fin_edge} pdej={2*fin_edge/2} ; 2 fins: as Nn10
Np12 q0 q0_pre vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area/2} psej={2*fin_edge} pdej={2*fin_edge/2} ; 2 fins: q0 drives both output paths, the mc gate and stage Q1
Nn12 q0_o q0_pre vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area/2} psej={2*fin_edge} pdej={2*fin_edge/2} ; 2 fins: as Np12
Nn13 q0 pclk q0_o vss nmos_rvt l=20n nfin=2 asej={2*fin_area/2} adej={2*fin_area/2} psej={2*fin_edge/2} pdej={2*fin_edge/2} ; 2 fins: RVT turns on after the evaluate pair, so a held-high q0 dips less
Nn14 q0 restart vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: fights stage 3 only until the prescaler stops

* STAGE Q1
* q1_n and q3_n are stored inverted, as each stage inverts.
Np13 q1_s q0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: a whole pout period to settle
Np14 q1_in pclk q1_s vdd pmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: pclk load
Nn15 q1_in q0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: as Np13
Np15 q1_pre pclk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: precharge
Nn16 q1_pre q1_in q1_e vss nmos_lvt l=20n nfin=2 asej={2*fin_area/2} adej={2*fin_area} psej={2*fin_edge/2} pdej={2*fin_edge} ; 2 fins: as Nn10
Nn17 q1_e pclk vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area/2} psej={2*fin_edge} pdej={2*fin_edge/2} ; 2 fins: as Nn10
Np16 q1_n q1_pre vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: drives two gates and the tap inverter
Nn18 q1_o q1_pre vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as Np16
Nn19 q1_n pclk q1_o vss nmos_rvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: RVT as Nn13
Np17 q1_n restart_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as Nn14
Np18 q1 q1_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: tap for the length select
Nn20 q1 q1_n vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: as Np18

* STAGE Q2
Np19 q2_s q1_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: a whole pout period to settle
Np20 q2_in pclk q2_s vdd pmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: pclk load
Nn21 q2_in q1_n vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: as Np19
Np21 q2_pre pclk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: precharge
Nn22 q2_pre q2_in q2_e vss nmos_lvt l=20n nfin=2 asej={2*fin_area/2} adej={2*fin_area} psej={2*fin_edge/2} pdej={2*fin_edge} ; 2 fins: as Nn10
Nn23 q2_e pclk vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area/2} psej={2*fin_edge} pdej={2*fin_edge/2} ; 2 fins: as Nn10
Np22 q2 q2_pre vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: drives four gates
Nn24 q2_o q2_pre vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as Np22
Nn25 q2 pclk q2_o vss nmos_rvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area/2} psej={1*fin_edge/2} pdej={1*fin_edge/2} ; 1 fin: RVT as Nn13
Nn26 q2 restart vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as Nn14

* STAGE Q3
Np23 q3_s q2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: a whole pout period to settle
Np24 q3_in pclk q3_s vdd pmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: pclk load
Nn27 q3_in q2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: as Np23
Np25 q3_pre pclk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: precharge
Nn28 q3_pre q3_in q3_e vss nmos_lvt l=20n nfin=2 asej={2*fin_area/2} adej={2*fin_area} psej={2*fin_edge/2} pdej={2*fin_edge} ; 2 fins: as Nn10
Nn29 q3_e pclk vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area/2} psej={2*fin_edge} pdej={2*fin_edge/2} ; 2 fins: as Nn10
Np26 q3_n q3_pre vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: drives the tap inverter only
Nn30 q3_o q3_pre vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as Np26
Nn31 q3_n pclk q3_o vss nmos_rvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: RVT as Nn13
Np27 q3_n restart_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as Nn14
Np28 q3 q3_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: tap for the length select
Nn32 q3 q3_n vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: as Np28

* MODULUS CONTROL
* mc is high in state 1000 when s is high, so one pout cycle in P is three clk long.
Np29 mc_n s vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: mc has over a clk period before the prescaler samples it
Np30 mc_n q0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as Np29
Np31 mc_n q1_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: as Np29
Nn33 mc_n s m1 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: as Np29
Nn34 m1 q0 m2 vss nmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area/2} psej={1*fin_edge/2} pdej={1*fin_edge/2} ; 1 fin: as Np29
Nn35 m2 q1_n vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area/2} psej={1*fin_edge} pdej={1*fin_edge/2} ; 1 fin: as Np29
Np32 mc mc_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: 0.5 fF wire and two gates
Nn36 mc mc_n vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: as Np32

* OUTPUT DRIVERS
* The always-on pass gate matches fbb to the extra inverter in the fb path.
Np33 fb_n q0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} ; 2 fins: drives the fb inverter
Nn37 fb_n q0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} ; 2 fins: as Np33
Np34 fb fb_n vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} ; 3 fins: 1 fF detector input and 1 fF wire with 15 to 25 ps edges
Nn38 fb fb_n vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} ; 3 fins: as Np34
Np35 fbb_in vss q0 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area/2} adej={1*fin_area} psej={1*fin_edge/2} pdej={1*fin_edge} ; 1 fin: delays fbb by about the fb_n stage
Nn39 fbb_in vdd q0 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; 1 fin: as Np35
Np36 fbb fbb_in vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} ; 3 fins: as Np34
Nn40 fbb fbb_in vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} ; 3 fins: as Np34

* WIRE LOADS
Cw_mc mc vss {0.5f*wire*cscale}
Cw_fb fb vss {1f*wire*cscale}
Cw_fbb fbb vss {1f*wire*cscale}
Cw_restart_n restart_n vss {0.15f*wire*cscale}
Cw_p1_n p1_n vss {0.15f*wire*cscale}
Cw_f3 f3 vss {0.15f*wire*cscale}
Cw_f3b f3b vss {0.15f*wire*cscale}
Cw_f2 f2 vss {0.15f*wire*cscale}
Cw_f1a f1a vss {0.15f*wire*cscale}
Cw_f1b f1b vss {0.15f*wire*cscale}
Cw_u1 u1 vss {0.15f*wire*cscale}
Cw_u2 u2 vss {0.15f*wire*cscale}
Cw_u3 u3 vss {0.15f*wire*cscale}
Cw_g3 g3 vss {0.15f*wire*cscale}
Cw_q0_in q0_in vss {0.15f*wire*cscale}
Cw_q0_pre q0_pre vss {0.15f*wire*cscale}
Cw_q0_e q0_e vss {0.15f*wire*cscale}
Cw_q0_o q0_o vss {0.15f*wire*cscale}
Cw_q0 q0 vss {0.15f*wire*cscale}
Cw_q1_s q1_s vss {0.15f*wire*cscale}
Cw_q1_in q1_in vss {0.15f*wire*cscale}
Cw_q1_pre q1_pre vss {0.15f*wire*cscale}
Cw_q1_e q1_e vss {0.15f*wire*cscale}
Cw_q1_o q1_o vss {0.15f*wire*cscale}
Cw_q1_n q1_n vss {0.15f*wire*cscale}
Cw_q1 q1 vss {0.15f*wire*cscale}
Cw_q2_s q2_s vss {0.15f*wire*cscale}
Cw_q2_in q2_in vss {0.15f*wire*cscale}
Cw_q2_pre q2_pre vss {0.15f*wire*cscale}
Cw_q2_e q2_e vss {0.15f*wire*cscale}
Cw_q2_o q2_o vss {0.15f*wire*cscale}
Cw_q2 q2 vss {0.15f*wire*cscale}
Cw_q3_s q3_s vss {0.15f*wire*cscale}
Cw_q3_in q3_in vss {0.15f*wire*cscale}
Cw_q3_pre q3_pre vss {0.15f*wire*cscale}
Cw_q3_e q3_e vss {0.15f*wire*cscale}
Cw_q3_o q3_o vss {0.15f*wire*cscale}
Cw_q3_n q3_n vss {0.15f*wire*cscale}
Cw_q3 q3 vss {0.15f*wire*cscale}
Cw_mc_n mc_n vss {0.15f*wire*cscale}
Cw_m1 m1 vss {0.15f*wire*cscale}
Cw_m2 m2 vss {0.15f*wire*cscale}
Cw_fb_n fb_n vss {0.15f*wire*cscale}
Cw_fbb_in fbb_in vss {0.15f*wire*cscale}

.ends pcount
