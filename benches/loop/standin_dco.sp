* BEHAVIOURAL DCO, BIAS AND OUTPUT BUFFER
* f = dco_f0 + dco_kc*(band - dco_c0) + dco_kf*(fine + dith + pp/4 - dco_fc), given to d_osc in GHz
* Each line counts through a smoothstep over its swing, so the sums stay continuous while a line moves and
* give the same weights at the rails. A step function would jump inside the Newton iterations at vdd/2.
.func line_level(v) {u2(v/vdd)*u2(v/vdd)*(3-2*u2(v/vdd))}
Bband dco_band 0 V = line_level(v(ct0)) + line_level(v(ct1)) + line_level(v(ct2)) + line_level(v(ct3)) + line_level(v(ct4)) + line_level(v(ct5)) +
+ line_level(v(ct6)) + line_level(v(ct7)) + line_level(v(ct8)) + line_level(v(ct9)) + line_level(v(ct10)) + line_level(v(ct11)) +
+ line_level(v(ct12)) + line_level(v(ct13)) + line_level(v(ct14)) + line_level(v(ct15)) + line_level(v(ct16)) + line_level(v(ct17))
+ + line_level(v(ct18)) + line_level(v(ct19)) + line_level(v(ct20)) + line_level(v(ct21)) + line_level(v(ct22)) +
+ line_level(v(ct23)) + line_level(v(ct24)) + line_level(v(ct25)) + line_level(v(ct26)) + line_level(v(ct27)) + line_level(v(ct28))
+ + line_level(v(ct29)) + line_level(v(ct30))
Bfine dco_fine 0 V = 64*(line_level(v(ft0)) + line_level(v(ft1)) + line_level(v(ft2)) + line_level(v(ft3)) + line_level(v(ft4)) + line_level(v(ft5)) +
+ line_level(v(ft6)) + line_level(v(ft7)) + line_level(v(ft8)) + line_level(v(ft9)) + line_level(v(ft10)) + line_level(v(ft11)) +
+ line_level(v(ft12)) + line_level(v(ft13)) + line_level(v(ft14))) + 32*line_level(v(fl5)) + 16*line_level(v(fl4)) +
+ 8*line_level(v(fl3)) + 4*line_level(v(fl2)) + 2*line_level(v(fl1)) + 1*line_level(v(fl0)) + line_level(v(dith)) +
+ 0.25*(line_level(v(pp0)) + line_level(v(pp1)) + line_level(v(pp2)) + line_level(v(pp3)) + line_level(v(pp4)) + line_level(v(pp5))
+ + line_level(v(pp6)) + line_level(v(pp7)) + line_level(v(pp8)) + line_level(v(pp9)) + line_level(v(pp10)) + line_level(v(pp11)) +
+ line_level(v(pp12)) + line_level(v(pp13)) + line_level(v(pp14)) + line_level(v(pp15)) + line_level(v(pp16)) + line_level(v(pp17))
+ + line_level(v(pp18)) + line_level(v(pp19)) + line_level(v(pp20)) + line_level(v(pp21)) + line_level(v(pp22)) +
+ line_level(v(pp23)) + line_level(v(pp24)) + line_level(v(pp25)) + line_level(v(pp26)) + line_level(v(pp27)) + line_level(v(pp28))
+ + line_level(v(pp29)) + line_level(v(pp30)) + line_level(v(pp31)))
Bdco_f dco_ghz 0 V = max(0.5, (dco_f0 + dco_kc*(v(dco_band) - dco_c0) + dco_kf*(v(dco_fine) - dco_fc)) / 1e9)
Rdco_f dco_ghz 0 1meg
adco dco_ghz dig_clk dco_osc
.model dco_osc d_osc cntl_array=[0.5 10] freq_array=[0.5e9 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
adco_out [dig_clk dig_clk] [clk_loc spine] dco_bridge
.model dco_bridge dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
Cspine spine 0 {20f*cscale}
Rvbias vbias 0 1meg
