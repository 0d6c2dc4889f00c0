* SUPPLIES
* vdco feeds the ring and header alone, vdd the bias and the buffer, vddi the kit line drivers.
Vdco vdco 0 {vdd}
Vana vdd 0 {vdd}
Vif vddi 0 {vdd}

* LINE DRIVER
.subckt codeline in out vddi vss
Xinv vss vddi in out INVx1_ASAP7_75t_SL
Cw_out out vss {1f*wire*cscale}
.ends

* STATIC LINES
Vn_dco_en n_dco_en 0 0
Vn_bias_en n_bias_en 0 0
Vn_en_gate n_en_gate 0 0
Xl_dco_en n_dco_en dco_en vddi 0 codeline
Xl_bias_en n_bias_en bias_en vddi 0 codeline
Xl_en_gate n_en_gate en_gate vddi 0 codeline

* BIAS, BUFFER AND SPINE
Xbias vdd 0 bias_en vbias bias
Xbuf vdd 0 ph0 en_gate clk_loc spine outbuf
Cdiv clk_loc 0 {3f*cscale}
Cspine spine 0 {20f*cscale}

* START
* The operating point holds the ring at alternate levels and vddr near its running level, with every line at the
* first code of the walk, so only the ring moves when it is released.
.ic v(ph0)=0 v(ph1)={vring} v(ph2)=0 v(ph3)={vring} v(xdco.vddr)={vring} v(xbuf.x)={vdd/2}
