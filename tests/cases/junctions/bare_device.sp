.subckt inverter in out vdd vss fin_area=221e-18 fin_edge=68n
Nmp out in vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge}
Nmn out in vss vss nmos_lvt l=20n nfin=2
.ends inverter
