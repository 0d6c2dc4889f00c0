* SUPPLIES
* vdd feeds every analog block; vddi feeds the code-line drivers and the reference source.
Vana vdd 0 {vdd}
Vif vddi 0 {vdd}

* REFERENCE
* 250 MHz from a 50 ohm source with 20 ps edges; nothing before tref, so the pre-roll runs open loop
Vrefsrc refsrc 0 PULSE(0 {vdd} {tref} 20p 20p 1.98n 4n)
Rref refsrc ref {50*rscale}
Cw_ref ref 0 {1f*wire*cscale}

* STEP LIMIT AT REFERENCE EDGES
* These sources only set time points, every 2 ps from 2 ps before to 30 ps after each reference edge. With steps
* growing to 5 ps while the detector's reference buffer switched, ngspice stopped with a time step too small.
Vstep0 step0 0 PULSE(0 1 {tref-2p} 2p 2p 2p 4n)
Vstep1 step1 0 PULSE(0 1 {tref+6p} 2p 2p 2p 4n)
Vstep2 step2 0 PULSE(0 1 {tref+14p} 2p 2p 2p 4n)
Vstep3 step3 0 PULSE(0 1 {tref+22p} 2p 2p 2p 4n)
Rstep0 step0 0 {1k*rscale}
Rstep1 step1 0 {1k*rscale}
Rstep2 step2 0 {1k*rscale}
Rstep3 step3 0 {1k*rscale}

* RESET
* Verilator needs rst_n to fall after time zero to see the reset.
Vrst rstsrc 0 PWL(0 {vdd} 5p {vdd} 6p 0 30p 0 31p {vdd})

* LOGIC INPUTS
aadc_in [j3 j2 j1 j0 up j3 ref rstsrc] [dj3 dj2 dj1 dj0 dup dtap dref drst] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* CODE LINES
* Each output is complemented in the digital domain, ramped by a bridge and restored by a kit inverter.
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p
