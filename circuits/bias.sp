.subckt bias vdd vss en vbias fin_area=221e-18 fin_edge=68n

* BETA MULTIPLIER
* The NMOS pair runs in weak inversion, so the current is n kT ln(16) / R.
* Its rise with temperature offsets the resistor corners and the current
* stays within 3 % at tt, ss and ff. Off those corners it does not: at ff,
* 125 C it runs 55 % high and at ss, -40 C 35 % low.
* Each branch carries 24 times the first cut's current at the same vbias,
* because the noise current that vbias puts into the ring falls with the
* square root of it. The pair ratio of 16 rather than 8 lowers the gain
* from the pair's own noise to vbias.
Nm1 na na vss vss nmos_lvt l=40n nfin=960 asej={960*fin_area} adej={960*fin_area} psej={960*fin_edge} pdej={960*fin_edge} ; weak inversion at 0.77 mA, 0.8 uA a fin as in the first cut
Nm2 vbias na nr vss nmos_lvt l=40n nfin=15360 asej={15360*fin_area} adej={15360*fin_area} psej={15360*fin_edge} pdej={15360*fin_edge} ; 16 times Nm1
Rr nr vss {107.5*rscale} ; sets 0.77 mA in each branch
Nm3 na vbias vdd vdd pmos_lvt l=40n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge} pdej={96*fin_edge} ; mirror of Nm4
Nm4 vbias vbias vdd vdd pmos_lvt l=40n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge} pdej={96*fin_edge} ; 8 uA a fin, the density of the header cells, with their flavour and length

* START-UP
* With no current na sits at vss and st goes high, which pulls vbias into na
* until the loop takes over. Nms4 keeps this path shut while en is low.
Nms1 st na vdd vdd pmos_rvt l=200n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} ; weak pull-up, about 1 uA once running
Nms2 st na vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} ; trips below the running na level
Nms3 vbias st ns vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} ; pulls vbias and its mirror gates down within a few ns, also at ss
Nms4 ns en na vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} ; as Nms3

* DISABLE
Nmen vbias en vdd vdd pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge} pdej={32*fin_edge} ; holds vbias at vdd with en low, and wins over Nm2 if the loop starts during the supply ramp

* WIRE LOADS
Cw_vbias vbias vss {1f*wire*cscale}
Cw_na na vss {0.15f*wire*cscale}
Cw_nr nr vss {0.15f*wire*cscale}
Cw_st st vss {0.15f*wire*cscale}
Cw_ns ns vss {0.15f*wire*cscale}
.ends bias
