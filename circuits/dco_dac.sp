.subckt dco_dac vdd vddr en coarse4 coarse3 coarse2 coarse1 coarse0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith vbias

* BASE
* Every cell keeps its gate on vbias and is switched in its drain by an NMOS
* to vddr. Switching the gates instead moved up to 1312 fins of gate charge
* onto vbias, which kicked it by 4 to 20 mV on a band step.
Ncen den vbias vdd vdd pmos_lvt l=40n nfin=390 ; holds the lowest band under 2.3 GHz at ff, 125 C, where the bias runs 50 % high
Nsen den en vddr vddr nmos_slvt l=20n nfin=3120 ; 8 fins per cell fin, as en is static and any drop here costs top range at ss

* COARSE
* One step is 0.64 mA at tt and the fine range of 1023 LSB is 1.56 steps,
* so adjacent bands overlap by about 35 %. Near 4 GHz a step is then 3.2 %
* of the frequency and a fine LSB is 190 kHz.
Ncc4 dc4 vbias vdd vdd pmos_lvt l=40n nfin=1312 ; 16 steps
Nsc4 dc4 coarse4 vddr vddr nmos_slvt l=20n nfin=2624 ; 2 fins per cell fin, the most one INVx1 line turns on within 1 ns
Ncc3 dc3 vbias vdd vdd pmos_lvt l=40n nfin=656 ; 8 steps
Nsc3 dc3 coarse3 vddr vddr nmos_slvt l=20n nfin=1312 ; 2 fins per cell fin, as Nsc4
Ncc2 dc2 vbias vdd vdd pmos_lvt l=40n nfin=328 ; 4 steps
Nsc2 dc2 coarse2 vddr vddr nmos_slvt l=20n nfin=656 ; 2 fins per cell fin, as Nsc4
Ncc1 dc1 vbias vdd vdd pmos_lvt l=40n nfin=164 ; 2 steps
Nsc1 dc1 coarse1 vddr vddr nmos_slvt l=20n nfin=328 ; 2 fins per cell fin, as Nsc4
Ncc0 dc0 vbias vdd vdd pmos_lvt l=40n nfin=82 ; one step, 1023 fine LSB over 1.56
Nsc0 dc0 coarse0 vddr vddr nmos_slvt l=20n nfin=164 ; 2 fins per cell fin, as Nsc4

* BIAS DECOUPLING
* Any charge left on vbias returns through the whole header transconductance
* and decays with the bias output resistance over about 7 ns. Cb stays at
* 1 pF so the bias still starts within a few ns.
Cb vbias vdd {1p*cscale}

* FINE, UPPER BITS
Ncf9 df9 vbias vdd vdd pmos_lvt l=40n nfin=64 ; 512 LSB
Nsf9 df9 fine9 vddr vddr nmos_slvt l=20n nfin=256 ; 4 fins per cell fin: under 40 mV across it on the top band at ss
Ncf8 df8 vbias vdd vdd pmos_lvt l=40n nfin=32 ; 256 LSB
Nsf8 df8 fine8 vddr vddr nmos_slvt l=20n nfin=128 ; 4 fins per cell fin, as Nsf9
Ncf7 df7 vbias vdd vdd pmos_lvt l=40n nfin=16 ; 128 LSB
Nsf7 df7 fine7 vddr vddr nmos_slvt l=20n nfin=64 ; 4 fins per cell fin, as Nsf9
Ncf6 df6 vbias vdd vdd pmos_lvt l=40n nfin=8 ; 64 LSB
Nsf6 df6 fine6 vddr vddr nmos_slvt l=20n nfin=32 ; 4 fins per cell fin, as Nsf9
Ncf5 df5 vbias vdd vdd pmos_lvt l=40n nfin=4 ; 32 LSB
Nsf5 df5 fine5 vddr vddr nmos_slvt l=20n nfin=16 ; 4 fins per cell fin, as Nsf9
Ncf4 df4 vbias vdd vdd pmos_lvt l=40n nfin=2 ; 16 LSB
Nsf4 df4 fine4 vddr vddr nmos_slvt l=20n nfin=8 ; 4 fins per cell fin, as Nsf9
Ncf3 df3 vbias vdd vdd pmos_lvt l=40n nfin=1 ; 8 LSB, the smallest cell at l=40n
Nsf3 df3 fine3 vddr vddr nmos_slvt l=20n nfin=4 ; 4 fins per cell fin, as Nsf9

* FINE, LOWER BITS AND DITHER
* One fin at l=40n is eight LSB, so these cells use l=430n, which carries
* about one eighth of its current at every corner.
Ncf2 df2 vbias vdd vdd pmos_lvt l=430n nfin=4 ; 4 LSB
Nsf2 df2 fine2 vddr vddr nmos_slvt l=20n nfin=2 ; 4 uA needs no more
Ncf1 df1 vbias vdd vdd pmos_lvt l=430n nfin=2 ; 2 LSB
Nsf1 df1 fine1 vddr vddr nmos_slvt l=20n nfin=1 ; smallest switch
Ncf0 df0 vbias vdd vdd pmos_lvt l=430n nfin=1 ; 1 LSB, 0.95 uA
Nsf0 df0 fine0 vddr vddr nmos_slvt l=20n nfin=1 ; smallest switch
Ncd dd vbias vdd vdd pmos_lvt l=430n nfin=1 ; dither cell, equal to fine0
Nsd dd dith vddr vddr nmos_slvt l=20n nfin=1 ; same as Nsf0

* WIRE LOADS
* No vss here, so the local loads return to vdd.
Cw_den den vdd {0.15f*wire*cscale}
Cw_dc4 dc4 vdd {0.15f*wire*cscale}
Cw_dc3 dc3 vdd {0.15f*wire*cscale}
Cw_dc2 dc2 vdd {0.15f*wire*cscale}
Cw_dc1 dc1 vdd {0.15f*wire*cscale}
Cw_dc0 dc0 vdd {0.15f*wire*cscale}
Cw_df9 df9 vdd {0.15f*wire*cscale}
Cw_df8 df8 vdd {0.15f*wire*cscale}
Cw_df7 df7 vdd {0.15f*wire*cscale}
Cw_df6 df6 vdd {0.15f*wire*cscale}
Cw_df5 df5 vdd {0.15f*wire*cscale}
Cw_df4 df4 vdd {0.15f*wire*cscale}
Cw_df3 df3 vdd {0.15f*wire*cscale}
Cw_df2 df2 vdd {0.15f*wire*cscale}
Cw_df1 df1 vdd {0.15f*wire*cscale}
Cw_df0 df0 vdd {0.15f*wire*cscale}
Cw_dd dd vdd {0.15f*wire*cscale}
.ends dco_dac
