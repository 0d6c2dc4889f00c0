* BEHAVIOURAL DCO, BIAS AND OUTPUT BUFFER
* f = dco_f0 + dco_kc*(band - dco_c0) + dco_kf*(fine + dith + pp/4 - dco_fc), given to d_osc in GHz
* The codes reach d_osc through 10 ps of RC: stepped at once, they stopped ngspice with a time step too small.
Bband dco_band 0 V = u(v(ct0)-vdd/2) + u(v(ct1)-vdd/2) + u(v(ct2)-vdd/2) + u(v(ct3)-vdd/2) + u(v(ct4)-vdd/2) + u(v(ct5)-vdd/2) +
+ u(v(ct6)-vdd/2) + u(v(ct7)-vdd/2) + u(v(ct8)-vdd/2) + u(v(ct9)-vdd/2) + u(v(ct10)-vdd/2) + u(v(ct11)-vdd/2) +
+ u(v(ct12)-vdd/2) + u(v(ct13)-vdd/2) + u(v(ct14)-vdd/2) + u(v(ct15)-vdd/2) + u(v(ct16)-vdd/2) + u(v(ct17)-vdd/2)
+ + u(v(ct18)-vdd/2) + u(v(ct19)-vdd/2) + u(v(ct20)-vdd/2) + u(v(ct21)-vdd/2) + u(v(ct22)-vdd/2) +
+ u(v(ct23)-vdd/2) + u(v(ct24)-vdd/2) + u(v(ct25)-vdd/2) + u(v(ct26)-vdd/2) + u(v(ct27)-vdd/2) + u(v(ct28)-vdd/2)
+ + u(v(ct29)-vdd/2) + u(v(ct30)-vdd/2)
Rband dco_band 0 1meg
Cband dco_band 0 0.01f
Bfine dco_fine 0 V = 64*(u(v(ft0)-vdd/2) + u(v(ft1)-vdd/2) + u(v(ft2)-vdd/2) + u(v(ft3)-vdd/2) + u(v(ft4)-vdd/2) + u(v(ft5)-vdd/2) +
+ u(v(ft6)-vdd/2) + u(v(ft7)-vdd/2) + u(v(ft8)-vdd/2) + u(v(ft9)-vdd/2) + u(v(ft10)-vdd/2) + u(v(ft11)-vdd/2) +
+ u(v(ft12)-vdd/2) + u(v(ft13)-vdd/2) + u(v(ft14)-vdd/2)) + 32*u(v(fl5)-vdd/2) + 16*u(v(fl4)-vdd/2) +
+ 8*u(v(fl3)-vdd/2) + 4*u(v(fl2)-vdd/2) + 2*u(v(fl1)-vdd/2) + 1*u(v(fl0)-vdd/2) + u(v(dith)-vdd/2) +
+ 0.25*(u(v(pp0)-vdd/2) + u(v(pp1)-vdd/2) + u(v(pp2)-vdd/2) + u(v(pp3)-vdd/2) + u(v(pp4)-vdd/2) + u(v(pp5)-vdd/2)
+ + u(v(pp6)-vdd/2) + u(v(pp7)-vdd/2) + u(v(pp8)-vdd/2) + u(v(pp9)-vdd/2) + u(v(pp10)-vdd/2) + u(v(pp11)-vdd/2) +
+ u(v(pp12)-vdd/2) + u(v(pp13)-vdd/2) + u(v(pp14)-vdd/2) + u(v(pp15)-vdd/2) + u(v(pp16)-vdd/2) + u(v(pp17)-vdd/2)
+ + u(v(pp18)-vdd/2) + u(v(pp19)-vdd/2) + u(v(pp20)-vdd/2) + u(v(pp21)-vdd/2) + u(v(pp22)-vdd/2) +
+ u(v(pp23)-vdd/2) + u(v(pp24)-vdd/2) + u(v(pp25)-vdd/2) + u(v(pp26)-vdd/2) + u(v(pp27)-vdd/2) + u(v(pp28)-vdd/2)
+ + u(v(pp29)-vdd/2) + u(v(pp30)-vdd/2) + u(v(pp31)-vdd/2))
Rfine dco_fine 0 1meg
Cfine dco_fine 0 0.01f
Bdco_f dco_ghz 0 V = max(0.5, (dco_f0 + dco_kc*(v(dco_band) - dco_c0) + dco_kf*(v(dco_fine) - dco_fc)) / 1e9)
Rdco_f dco_ghz 0 1meg
adco dco_ghz dig_clk dco_osc
.model dco_osc d_osc cntl_array=[0.5 10] freq_array=[0.5e9 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
adco_out [dig_clk dig_clk] [clk_loc spine] dco_bridge
.model dco_bridge dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
Cspine spine 0 {20f*cscale}
Rvbias vbias 0 1meg
