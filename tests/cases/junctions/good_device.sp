.subckt inverter in out vdd vss fin_area=221e-18 fin_edge=68n
Nmp out in vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge}
Nmn out in vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge}
.ends inverter

.subckt buffer in out vdd vss fin_area=221e-18 fin_edge=68n
X1 in mid vdd vss inverter fin_area={fin_area} fin_edge={fin_edge}
X2 mid out vdd vss inverter fin_area={fin_area} fin_edge={fin_edge}
Cw_mid mid vss {0.15f*wire*cscale}
.ends buffer
