* BEHAVIOURAL DCO, BIAS AND OUTPUT BUFFER
* f = dco_f0 + dco_kc*(band - dco_c0) + dco_kf*(fine + pp/4 - dco_fc), given to d_osc in GHz, with fine 8 LSB for each
* fc line and for dith
* Each line counts through a smoothstep over its swing, so the sums stay continuous while a line moves and
* give the same weights at the rails. A step function would jump inside the Newton iterations at vdd/2.
.func line_level(v) {u2(v/vdd)*u2(v/vdd)*(3-2*u2(v/vdd))}
Bband dco_band 0 V = line_level(v(ct0)) + line_level(v(ct1)) + line_level(v(ct2)) + line_level(v(ct3)) + line_level(v(ct4)) + line_level(v(ct5)) +
+ line_level(v(ct6)) + line_level(v(ct7)) + line_level(v(ct8)) + line_level(v(ct9)) + line_level(v(ct10)) + line_level(v(ct11)) +
+ line_level(v(ct12)) + line_level(v(ct13)) + line_level(v(ct14)) + line_level(v(ct15)) + line_level(v(ct16)) + line_level(v(ct17))
+ + line_level(v(ct18)) + line_level(v(ct19)) + line_level(v(ct20)) + line_level(v(ct21)) + line_level(v(ct22)) +
+ line_level(v(ct23)) + line_level(v(ct24)) + line_level(v(ct25)) + line_level(v(ct26)) + line_level(v(ct27)) + line_level(v(ct28))
+ + line_level(v(ct29)) + line_level(v(ct30))
Bfine dco_fine 0 V = 8*(line_level(v(fc0)) + line_level(v(fc1)) + line_level(v(fc2)) + line_level(v(fc3)) +
+ line_level(v(fc4)) + line_level(v(fc5)) + line_level(v(fc6)) + line_level(v(fc7)) + line_level(v(fc8)) +
+ line_level(v(fc9)) + line_level(v(fc10)) + line_level(v(fc11)) + line_level(v(fc12)) + line_level(v(fc13)) +
+ line_level(v(fc14)) + line_level(v(fc15)) + line_level(v(fc16)) + line_level(v(fc17)) + line_level(v(fc18)) +
+ line_level(v(fc19)) + line_level(v(fc20)) + line_level(v(fc21)) + line_level(v(fc22)) + line_level(v(fc23)) +
+ line_level(v(fc24)) + line_level(v(fc25)) + line_level(v(fc26)) + line_level(v(fc27)) + line_level(v(fc28)) +
+ line_level(v(fc29)) + line_level(v(fc30)) + line_level(v(fc31)) + line_level(v(fc32)) + line_level(v(fc33)) +
+ line_level(v(fc34)) + line_level(v(fc35)) + line_level(v(fc36)) + line_level(v(fc37)) + line_level(v(fc38)) +
+ line_level(v(fc39)) + line_level(v(fc40)) + line_level(v(fc41)) + line_level(v(fc42)) + line_level(v(fc43)) +
+ line_level(v(fc44)) + line_level(v(fc45)) + line_level(v(fc46)) + line_level(v(fc47)) + line_level(v(fc48)) +
+ line_level(v(fc49)) + line_level(v(fc50)) + line_level(v(fc51)) + line_level(v(fc52)) + line_level(v(fc53)) +
+ line_level(v(fc54)) + line_level(v(fc55)) + line_level(v(fc56)) + line_level(v(fc57)) + line_level(v(fc58)) +
+ line_level(v(fc59)) + line_level(v(fc60)) + line_level(v(fc61)) + line_level(v(fc62)) + line_level(v(fc63)) +
+ line_level(v(fc64)) + line_level(v(fc65)) + line_level(v(fc66)) + line_level(v(fc67)) + line_level(v(fc68)) +
+ line_level(v(fc69)) + line_level(v(fc70)) + line_level(v(fc71)) + line_level(v(fc72)) + line_level(v(fc73)) +
+ line_level(v(fc74)) + line_level(v(fc75)) + line_level(v(fc76)) + line_level(v(fc77)) + line_level(v(fc78)) +
+ line_level(v(fc79)) + line_level(v(fc80)) + line_level(v(fc81)) + line_level(v(fc82)) + line_level(v(fc83)) +
+ line_level(v(fc84)) + line_level(v(fc85)) + line_level(v(fc86)) + line_level(v(fc87)) + line_level(v(fc88)) +
+ line_level(v(fc89)) + line_level(v(fc90)) + line_level(v(fc91)) + line_level(v(fc92)) + line_level(v(fc93)) +
+ line_level(v(fc94)) + line_level(v(fc95)) + line_level(v(fc96)) + line_level(v(fc97)) + line_level(v(fc98)) +
+ line_level(v(fc99)) + line_level(v(fc100)) + line_level(v(fc101)) + line_level(v(fc102)) + line_level(v(fc103)) +
+ line_level(v(fc104)) + line_level(v(fc105)) + line_level(v(fc106)) + line_level(v(fc107)) + line_level(v(fc108)) +
+ line_level(v(fc109)) + line_level(v(fc110)) + line_level(v(fc111)) + line_level(v(fc112)) + line_level(v(fc113)) +
+ line_level(v(fc114)) + line_level(v(fc115)) + line_level(v(fc116)) + line_level(v(fc117)) + line_level(v(fc118)) +
+ line_level(v(fc119)) + line_level(v(fc120)) + line_level(v(fc121)) + line_level(v(fc122)) + line_level(v(fc123)) +
+ line_level(v(fc124)) + line_level(v(fc125)) + line_level(v(fc126)) + line_level(v(dith))) +
+ 0.25*(line_level(v(pp0)) + line_level(v(pp1)) + line_level(v(pp2)) + line_level(v(pp3)) + line_level(v(pp4)) +
+ line_level(v(pp5)) + line_level(v(pp6)) + line_level(v(pp7)) + line_level(v(pp8)) + line_level(v(pp9)) +
+ line_level(v(pp10)) + line_level(v(pp11)) + line_level(v(pp12)) + line_level(v(pp13)) + line_level(v(pp14)) +
+ line_level(v(pp15)) + line_level(v(pp16)) + line_level(v(pp17)) + line_level(v(pp18)) + line_level(v(pp19)) +
+ line_level(v(pp20)) + line_level(v(pp21)) + line_level(v(pp22)) + line_level(v(pp23)) + line_level(v(pp24)) +
+ line_level(v(pp25)) + line_level(v(pp26)) + line_level(v(pp27)) + line_level(v(pp28)) + line_level(v(pp29)) +
+ line_level(v(pp30)) + line_level(v(pp31)))
Bdco_f dco_ghz 0 V = max(0.5, (dco_f0 + dco_kc*(v(dco_band) - dco_c0) + dco_kf*(v(dco_fine) - dco_fc)) / 1e9)
Rdco_f dco_ghz 0 1meg
adco dco_ghz dig_clk dco_osc
.model dco_osc d_osc cntl_array=[0.5 10] freq_array=[0.5e9 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
adco_out [dig_clk dig_clk] [clk_loc spine] dco_bridge
.model dco_bridge dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
Cspine spine 0 {20f*cscale}
Rvbias vbias 0 1meg
