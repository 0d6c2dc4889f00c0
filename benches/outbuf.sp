FLEBO output buffer testbench

.param fin_area=221e-18 fin_edge=68n
.param c=15 f=512 d=0 k=0 toff=1
* start value of vddr, from the header current of the code at tt
.param vr0={0.23+0.0075*(4.5+0.533*c+0.00098*f)}

* SUPPLIES
* Vdd feeds the buffer alone. The bias, the code lines and the dividers are on vlogic.
Vdd vdd 0 {vdd}
Vdd_dco vdd_dco 0 {vdd}
Vlogic vlogic 0 {vdd}

* BIAS
Xbias vlogic 0 en vbias bias

* CODE LINES
* Each line is a kit inverter whose input is the complement of the line.
Ven en_b 0 0
Xien 0 vlogic en_b en INVx1_ASAP7_75t_SL
Cw_en en 0 {1f*wire*cscale}
Vn_ct0 n_ct0 0 {vdd*(1-(0<c))}
Vn_ct1 n_ct1 0 {vdd*(1-(1<c))}
Vn_ct2 n_ct2 0 {vdd*(1-(2<c))}
Vn_ct3 n_ct3 0 {vdd*(1-(3<c))}
Vn_ct4 n_ct4 0 {vdd*(1-(4<c))}
Vn_ct5 n_ct5 0 {vdd*(1-(5<c))}
Vn_ct6 n_ct6 0 {vdd*(1-(6<c))}
Vn_ct7 n_ct7 0 {vdd*(1-(7<c))}
Vn_ct8 n_ct8 0 {vdd*(1-(8<c))}
Vn_ct9 n_ct9 0 {vdd*(1-(9<c))}
Vn_ct10 n_ct10 0 {vdd*(1-(10<c))}
Vn_ct11 n_ct11 0 {vdd*(1-(11<c))}
Vn_ct12 n_ct12 0 {vdd*(1-(12<c))}
Vn_ct13 n_ct13 0 {vdd*(1-(13<c))}
Vn_ct14 n_ct14 0 {vdd*(1-(14<c))}
Vn_ct15 n_ct15 0 {vdd*(1-(15<c))}
Vn_ct16 n_ct16 0 {vdd*(1-(16<c))}
Vn_ct17 n_ct17 0 {vdd*(1-(17<c))}
Vn_ct18 n_ct18 0 {vdd*(1-(18<c))}
Vn_ct19 n_ct19 0 {vdd*(1-(19<c))}
Vn_ct20 n_ct20 0 {vdd*(1-(20<c))}
Vn_ct21 n_ct21 0 {vdd*(1-(21<c))}
Vn_ct22 n_ct22 0 {vdd*(1-(22<c))}
Vn_ct23 n_ct23 0 {vdd*(1-(23<c))}
Vn_ct24 n_ct24 0 {vdd*(1-(24<c))}
Vn_ct25 n_ct25 0 {vdd*(1-(25<c))}
Vn_ct26 n_ct26 0 {vdd*(1-(26<c))}
Vn_ct27 n_ct27 0 {vdd*(1-(27<c))}
Vn_ct28 n_ct28 0 {vdd*(1-(28<c))}
Vn_ct29 n_ct29 0 {vdd*(1-(29<c))}
Vn_ct30 n_ct30 0 {vdd*(1-(30<c))}
Vn_fc0 n_fc0 0 {vdd*(1-(0<floor(f/8)))}
Vn_fc1 n_fc1 0 {vdd*(1-(1<floor(f/8)))}
Vn_fc2 n_fc2 0 {vdd*(1-(2<floor(f/8)))}
Vn_fc3 n_fc3 0 {vdd*(1-(3<floor(f/8)))}
Vn_fc4 n_fc4 0 {vdd*(1-(4<floor(f/8)))}
Vn_fc5 n_fc5 0 {vdd*(1-(5<floor(f/8)))}
Vn_fc6 n_fc6 0 {vdd*(1-(6<floor(f/8)))}
Vn_fc7 n_fc7 0 {vdd*(1-(7<floor(f/8)))}
Vn_fc8 n_fc8 0 {vdd*(1-(8<floor(f/8)))}
Vn_fc9 n_fc9 0 {vdd*(1-(9<floor(f/8)))}
Vn_fc10 n_fc10 0 {vdd*(1-(10<floor(f/8)))}
Vn_fc11 n_fc11 0 {vdd*(1-(11<floor(f/8)))}
Vn_fc12 n_fc12 0 {vdd*(1-(12<floor(f/8)))}
Vn_fc13 n_fc13 0 {vdd*(1-(13<floor(f/8)))}
Vn_fc14 n_fc14 0 {vdd*(1-(14<floor(f/8)))}
Vn_fc15 n_fc15 0 {vdd*(1-(15<floor(f/8)))}
Vn_fc16 n_fc16 0 {vdd*(1-(16<floor(f/8)))}
Vn_fc17 n_fc17 0 {vdd*(1-(17<floor(f/8)))}
Vn_fc18 n_fc18 0 {vdd*(1-(18<floor(f/8)))}
Vn_fc19 n_fc19 0 {vdd*(1-(19<floor(f/8)))}
Vn_fc20 n_fc20 0 {vdd*(1-(20<floor(f/8)))}
Vn_fc21 n_fc21 0 {vdd*(1-(21<floor(f/8)))}
Vn_fc22 n_fc22 0 {vdd*(1-(22<floor(f/8)))}
Vn_fc23 n_fc23 0 {vdd*(1-(23<floor(f/8)))}
Vn_fc24 n_fc24 0 {vdd*(1-(24<floor(f/8)))}
Vn_fc25 n_fc25 0 {vdd*(1-(25<floor(f/8)))}
Vn_fc26 n_fc26 0 {vdd*(1-(26<floor(f/8)))}
Vn_fc27 n_fc27 0 {vdd*(1-(27<floor(f/8)))}
Vn_fc28 n_fc28 0 {vdd*(1-(28<floor(f/8)))}
Vn_fc29 n_fc29 0 {vdd*(1-(29<floor(f/8)))}
Vn_fc30 n_fc30 0 {vdd*(1-(30<floor(f/8)))}
Vn_fc31 n_fc31 0 {vdd*(1-(31<floor(f/8)))}
Vn_fc32 n_fc32 0 {vdd*(1-(32<floor(f/8)))}
Vn_fc33 n_fc33 0 {vdd*(1-(33<floor(f/8)))}
Vn_fc34 n_fc34 0 {vdd*(1-(34<floor(f/8)))}
Vn_fc35 n_fc35 0 {vdd*(1-(35<floor(f/8)))}
Vn_fc36 n_fc36 0 {vdd*(1-(36<floor(f/8)))}
Vn_fc37 n_fc37 0 {vdd*(1-(37<floor(f/8)))}
Vn_fc38 n_fc38 0 {vdd*(1-(38<floor(f/8)))}
Vn_fc39 n_fc39 0 {vdd*(1-(39<floor(f/8)))}
Vn_fc40 n_fc40 0 {vdd*(1-(40<floor(f/8)))}
Vn_fc41 n_fc41 0 {vdd*(1-(41<floor(f/8)))}
Vn_fc42 n_fc42 0 {vdd*(1-(42<floor(f/8)))}
Vn_fc43 n_fc43 0 {vdd*(1-(43<floor(f/8)))}
Vn_fc44 n_fc44 0 {vdd*(1-(44<floor(f/8)))}
Vn_fc45 n_fc45 0 {vdd*(1-(45<floor(f/8)))}
Vn_fc46 n_fc46 0 {vdd*(1-(46<floor(f/8)))}
Vn_fc47 n_fc47 0 {vdd*(1-(47<floor(f/8)))}
Vn_fc48 n_fc48 0 {vdd*(1-(48<floor(f/8)))}
Vn_fc49 n_fc49 0 {vdd*(1-(49<floor(f/8)))}
Vn_fc50 n_fc50 0 {vdd*(1-(50<floor(f/8)))}
Vn_fc51 n_fc51 0 {vdd*(1-(51<floor(f/8)))}
Vn_fc52 n_fc52 0 {vdd*(1-(52<floor(f/8)))}
Vn_fc53 n_fc53 0 {vdd*(1-(53<floor(f/8)))}
Vn_fc54 n_fc54 0 {vdd*(1-(54<floor(f/8)))}
Vn_fc55 n_fc55 0 {vdd*(1-(55<floor(f/8)))}
Vn_fc56 n_fc56 0 {vdd*(1-(56<floor(f/8)))}
Vn_fc57 n_fc57 0 {vdd*(1-(57<floor(f/8)))}
Vn_fc58 n_fc58 0 {vdd*(1-(58<floor(f/8)))}
Vn_fc59 n_fc59 0 {vdd*(1-(59<floor(f/8)))}
Vn_fc60 n_fc60 0 {vdd*(1-(60<floor(f/8)))}
Vn_fc61 n_fc61 0 {vdd*(1-(61<floor(f/8)))}
Vn_fc62 n_fc62 0 {vdd*(1-(62<floor(f/8)))}
Vn_fc63 n_fc63 0 {vdd*(1-(63<floor(f/8)))}
Vn_fc64 n_fc64 0 {vdd*(1-(64<floor(f/8)))}
Vn_fc65 n_fc65 0 {vdd*(1-(65<floor(f/8)))}
Vn_fc66 n_fc66 0 {vdd*(1-(66<floor(f/8)))}
Vn_fc67 n_fc67 0 {vdd*(1-(67<floor(f/8)))}
Vn_fc68 n_fc68 0 {vdd*(1-(68<floor(f/8)))}
Vn_fc69 n_fc69 0 {vdd*(1-(69<floor(f/8)))}
Vn_fc70 n_fc70 0 {vdd*(1-(70<floor(f/8)))}
Vn_fc71 n_fc71 0 {vdd*(1-(71<floor(f/8)))}
Vn_fc72 n_fc72 0 {vdd*(1-(72<floor(f/8)))}
Vn_fc73 n_fc73 0 {vdd*(1-(73<floor(f/8)))}
Vn_fc74 n_fc74 0 {vdd*(1-(74<floor(f/8)))}
Vn_fc75 n_fc75 0 {vdd*(1-(75<floor(f/8)))}
Vn_fc76 n_fc76 0 {vdd*(1-(76<floor(f/8)))}
Vn_fc77 n_fc77 0 {vdd*(1-(77<floor(f/8)))}
Vn_fc78 n_fc78 0 {vdd*(1-(78<floor(f/8)))}
Vn_fc79 n_fc79 0 {vdd*(1-(79<floor(f/8)))}
Vn_fc80 n_fc80 0 {vdd*(1-(80<floor(f/8)))}
Vn_fc81 n_fc81 0 {vdd*(1-(81<floor(f/8)))}
Vn_fc82 n_fc82 0 {vdd*(1-(82<floor(f/8)))}
Vn_fc83 n_fc83 0 {vdd*(1-(83<floor(f/8)))}
Vn_fc84 n_fc84 0 {vdd*(1-(84<floor(f/8)))}
Vn_fc85 n_fc85 0 {vdd*(1-(85<floor(f/8)))}
Vn_fc86 n_fc86 0 {vdd*(1-(86<floor(f/8)))}
Vn_fc87 n_fc87 0 {vdd*(1-(87<floor(f/8)))}
Vn_fc88 n_fc88 0 {vdd*(1-(88<floor(f/8)))}
Vn_fc89 n_fc89 0 {vdd*(1-(89<floor(f/8)))}
Vn_fc90 n_fc90 0 {vdd*(1-(90<floor(f/8)))}
Vn_fc91 n_fc91 0 {vdd*(1-(91<floor(f/8)))}
Vn_fc92 n_fc92 0 {vdd*(1-(92<floor(f/8)))}
Vn_fc93 n_fc93 0 {vdd*(1-(93<floor(f/8)))}
Vn_fc94 n_fc94 0 {vdd*(1-(94<floor(f/8)))}
Vn_fc95 n_fc95 0 {vdd*(1-(95<floor(f/8)))}
Vn_fc96 n_fc96 0 {vdd*(1-(96<floor(f/8)))}
Vn_fc97 n_fc97 0 {vdd*(1-(97<floor(f/8)))}
Vn_fc98 n_fc98 0 {vdd*(1-(98<floor(f/8)))}
Vn_fc99 n_fc99 0 {vdd*(1-(99<floor(f/8)))}
Vn_fc100 n_fc100 0 {vdd*(1-(100<floor(f/8)))}
Vn_fc101 n_fc101 0 {vdd*(1-(101<floor(f/8)))}
Vn_fc102 n_fc102 0 {vdd*(1-(102<floor(f/8)))}
Vn_fc103 n_fc103 0 {vdd*(1-(103<floor(f/8)))}
Vn_fc104 n_fc104 0 {vdd*(1-(104<floor(f/8)))}
Vn_fc105 n_fc105 0 {vdd*(1-(105<floor(f/8)))}
Vn_fc106 n_fc106 0 {vdd*(1-(106<floor(f/8)))}
Vn_fc107 n_fc107 0 {vdd*(1-(107<floor(f/8)))}
Vn_fc108 n_fc108 0 {vdd*(1-(108<floor(f/8)))}
Vn_fc109 n_fc109 0 {vdd*(1-(109<floor(f/8)))}
Vn_fc110 n_fc110 0 {vdd*(1-(110<floor(f/8)))}
Vn_fc111 n_fc111 0 {vdd*(1-(111<floor(f/8)))}
Vn_fc112 n_fc112 0 {vdd*(1-(112<floor(f/8)))}
Vn_fc113 n_fc113 0 {vdd*(1-(113<floor(f/8)))}
Vn_fc114 n_fc114 0 {vdd*(1-(114<floor(f/8)))}
Vn_fc115 n_fc115 0 {vdd*(1-(115<floor(f/8)))}
Vn_fc116 n_fc116 0 {vdd*(1-(116<floor(f/8)))}
Vn_fc117 n_fc117 0 {vdd*(1-(117<floor(f/8)))}
Vn_fc118 n_fc118 0 {vdd*(1-(118<floor(f/8)))}
Vn_fc119 n_fc119 0 {vdd*(1-(119<floor(f/8)))}
Vn_fc120 n_fc120 0 {vdd*(1-(120<floor(f/8)))}
Vn_fc121 n_fc121 0 {vdd*(1-(121<floor(f/8)))}
Vn_fc122 n_fc122 0 {vdd*(1-(122<floor(f/8)))}
Vn_fc123 n_fc123 0 {vdd*(1-(123<floor(f/8)))}
Vn_fc124 n_fc124 0 {vdd*(1-(124<floor(f/8)))}
Vn_fc125 n_fc125 0 {vdd*(1-(125<floor(f/8)))}
Vn_fc126 n_fc126 0 {vdd*(1-(126<floor(f/8)))}
Vn_dith n_dith 0 {vdd*(1-d)}
Vn_pp0 n_pp0 0 {vdd*(1-(0<k))}
Vn_pp1 n_pp1 0 {vdd*(1-(1<k))}
Vn_pp2 n_pp2 0 {vdd*(1-(2<k))}
Vn_pp3 n_pp3 0 {vdd*(1-(3<k))}
Vn_pp4 n_pp4 0 {vdd*(1-(4<k))}
Vn_pp5 n_pp5 0 {vdd*(1-(5<k))}
Vn_pp6 n_pp6 0 {vdd*(1-(6<k))}
Vn_pp7 n_pp7 0 {vdd*(1-(7<k))}
Vn_pp8 n_pp8 0 {vdd*(1-(8<k))}
Vn_pp9 n_pp9 0 {vdd*(1-(9<k))}
Vn_pp10 n_pp10 0 {vdd*(1-(10<k))}
Vn_pp11 n_pp11 0 {vdd*(1-(11<k))}
Vn_pp12 n_pp12 0 {vdd*(1-(12<k))}
Vn_pp13 n_pp13 0 {vdd*(1-(13<k))}
Vn_pp14 n_pp14 0 {vdd*(1-(14<k))}
Vn_pp15 n_pp15 0 {vdd*(1-(15<k))}
Vn_pp16 n_pp16 0 {vdd*(1-(16<k))}
Vn_pp17 n_pp17 0 {vdd*(1-(17<k))}
Vn_pp18 n_pp18 0 {vdd*(1-(18<k))}
Vn_pp19 n_pp19 0 {vdd*(1-(19<k))}
Vn_pp20 n_pp20 0 {vdd*(1-(20<k))}
Vn_pp21 n_pp21 0 {vdd*(1-(21<k))}
Vn_pp22 n_pp22 0 {vdd*(1-(22<k))}
Vn_pp23 n_pp23 0 {vdd*(1-(23<k))}
Vn_pp24 n_pp24 0 {vdd*(1-(24<k))}
Vn_pp25 n_pp25 0 {vdd*(1-(25<k))}
Vn_pp26 n_pp26 0 {vdd*(1-(26<k))}
Vn_pp27 n_pp27 0 {vdd*(1-(27<k))}
Vn_pp28 n_pp28 0 {vdd*(1-(28<k))}
Vn_pp29 n_pp29 0 {vdd*(1-(29<k))}
Vn_pp30 n_pp30 0 {vdd*(1-(30<k))}
Vn_pp31 n_pp31 0 {vdd*(1-(31<k))}
Xl_ct0 0 vlogic n_ct0 ct0 INVx1_ASAP7_75t_SL
Xl_ct1 0 vlogic n_ct1 ct1 INVx1_ASAP7_75t_SL
Xl_ct2 0 vlogic n_ct2 ct2 INVx1_ASAP7_75t_SL
Xl_ct3 0 vlogic n_ct3 ct3 INVx1_ASAP7_75t_SL
Xl_ct4 0 vlogic n_ct4 ct4 INVx1_ASAP7_75t_SL
Xl_ct5 0 vlogic n_ct5 ct5 INVx1_ASAP7_75t_SL
Xl_ct6 0 vlogic n_ct6 ct6 INVx1_ASAP7_75t_SL
Xl_ct7 0 vlogic n_ct7 ct7 INVx1_ASAP7_75t_SL
Xl_ct8 0 vlogic n_ct8 ct8 INVx1_ASAP7_75t_SL
Xl_ct9 0 vlogic n_ct9 ct9 INVx1_ASAP7_75t_SL
Xl_ct10 0 vlogic n_ct10 ct10 INVx1_ASAP7_75t_SL
Xl_ct11 0 vlogic n_ct11 ct11 INVx1_ASAP7_75t_SL
Xl_ct12 0 vlogic n_ct12 ct12 INVx1_ASAP7_75t_SL
Xl_ct13 0 vlogic n_ct13 ct13 INVx1_ASAP7_75t_SL
Xl_ct14 0 vlogic n_ct14 ct14 INVx1_ASAP7_75t_SL
Xl_ct15 0 vlogic n_ct15 ct15 INVx1_ASAP7_75t_SL
Xl_ct16 0 vlogic n_ct16 ct16 INVx1_ASAP7_75t_SL
Xl_ct17 0 vlogic n_ct17 ct17 INVx1_ASAP7_75t_SL
Xl_ct18 0 vlogic n_ct18 ct18 INVx1_ASAP7_75t_SL
Xl_ct19 0 vlogic n_ct19 ct19 INVx1_ASAP7_75t_SL
Xl_ct20 0 vlogic n_ct20 ct20 INVx1_ASAP7_75t_SL
Xl_ct21 0 vlogic n_ct21 ct21 INVx1_ASAP7_75t_SL
Xl_ct22 0 vlogic n_ct22 ct22 INVx1_ASAP7_75t_SL
Xl_ct23 0 vlogic n_ct23 ct23 INVx1_ASAP7_75t_SL
Xl_ct24 0 vlogic n_ct24 ct24 INVx1_ASAP7_75t_SL
Xl_ct25 0 vlogic n_ct25 ct25 INVx1_ASAP7_75t_SL
Xl_ct26 0 vlogic n_ct26 ct26 INVx1_ASAP7_75t_SL
Xl_ct27 0 vlogic n_ct27 ct27 INVx1_ASAP7_75t_SL
Xl_ct28 0 vlogic n_ct28 ct28 INVx1_ASAP7_75t_SL
Xl_ct29 0 vlogic n_ct29 ct29 INVx1_ASAP7_75t_SL
Xl_ct30 0 vlogic n_ct30 ct30 INVx1_ASAP7_75t_SL
Xl_fc0 0 vdd n_fc0 fc0 INVx1_ASAP7_75t_SL
Xl_fc1 0 vdd n_fc1 fc1 INVx1_ASAP7_75t_SL
Xl_fc2 0 vdd n_fc2 fc2 INVx1_ASAP7_75t_SL
Xl_fc3 0 vdd n_fc3 fc3 INVx1_ASAP7_75t_SL
Xl_fc4 0 vdd n_fc4 fc4 INVx1_ASAP7_75t_SL
Xl_fc5 0 vdd n_fc5 fc5 INVx1_ASAP7_75t_SL
Xl_fc6 0 vdd n_fc6 fc6 INVx1_ASAP7_75t_SL
Xl_fc7 0 vdd n_fc7 fc7 INVx1_ASAP7_75t_SL
Xl_fc8 0 vdd n_fc8 fc8 INVx1_ASAP7_75t_SL
Xl_fc9 0 vdd n_fc9 fc9 INVx1_ASAP7_75t_SL
Xl_fc10 0 vdd n_fc10 fc10 INVx1_ASAP7_75t_SL
Xl_fc11 0 vdd n_fc11 fc11 INVx1_ASAP7_75t_SL
Xl_fc12 0 vdd n_fc12 fc12 INVx1_ASAP7_75t_SL
Xl_fc13 0 vdd n_fc13 fc13 INVx1_ASAP7_75t_SL
Xl_fc14 0 vdd n_fc14 fc14 INVx1_ASAP7_75t_SL
Xl_fc15 0 vdd n_fc15 fc15 INVx1_ASAP7_75t_SL
Xl_fc16 0 vdd n_fc16 fc16 INVx1_ASAP7_75t_SL
Xl_fc17 0 vdd n_fc17 fc17 INVx1_ASAP7_75t_SL
Xl_fc18 0 vdd n_fc18 fc18 INVx1_ASAP7_75t_SL
Xl_fc19 0 vdd n_fc19 fc19 INVx1_ASAP7_75t_SL
Xl_fc20 0 vdd n_fc20 fc20 INVx1_ASAP7_75t_SL
Xl_fc21 0 vdd n_fc21 fc21 INVx1_ASAP7_75t_SL
Xl_fc22 0 vdd n_fc22 fc22 INVx1_ASAP7_75t_SL
Xl_fc23 0 vdd n_fc23 fc23 INVx1_ASAP7_75t_SL
Xl_fc24 0 vdd n_fc24 fc24 INVx1_ASAP7_75t_SL
Xl_fc25 0 vdd n_fc25 fc25 INVx1_ASAP7_75t_SL
Xl_fc26 0 vdd n_fc26 fc26 INVx1_ASAP7_75t_SL
Xl_fc27 0 vdd n_fc27 fc27 INVx1_ASAP7_75t_SL
Xl_fc28 0 vdd n_fc28 fc28 INVx1_ASAP7_75t_SL
Xl_fc29 0 vdd n_fc29 fc29 INVx1_ASAP7_75t_SL
Xl_fc30 0 vdd n_fc30 fc30 INVx1_ASAP7_75t_SL
Xl_fc31 0 vdd n_fc31 fc31 INVx1_ASAP7_75t_SL
Xl_fc32 0 vdd n_fc32 fc32 INVx1_ASAP7_75t_SL
Xl_fc33 0 vdd n_fc33 fc33 INVx1_ASAP7_75t_SL
Xl_fc34 0 vdd n_fc34 fc34 INVx1_ASAP7_75t_SL
Xl_fc35 0 vdd n_fc35 fc35 INVx1_ASAP7_75t_SL
Xl_fc36 0 vdd n_fc36 fc36 INVx1_ASAP7_75t_SL
Xl_fc37 0 vdd n_fc37 fc37 INVx1_ASAP7_75t_SL
Xl_fc38 0 vdd n_fc38 fc38 INVx1_ASAP7_75t_SL
Xl_fc39 0 vdd n_fc39 fc39 INVx1_ASAP7_75t_SL
Xl_fc40 0 vdd n_fc40 fc40 INVx1_ASAP7_75t_SL
Xl_fc41 0 vdd n_fc41 fc41 INVx1_ASAP7_75t_SL
Xl_fc42 0 vdd n_fc42 fc42 INVx1_ASAP7_75t_SL
Xl_fc43 0 vdd n_fc43 fc43 INVx1_ASAP7_75t_SL
Xl_fc44 0 vdd n_fc44 fc44 INVx1_ASAP7_75t_SL
Xl_fc45 0 vdd n_fc45 fc45 INVx1_ASAP7_75t_SL
Xl_fc46 0 vdd n_fc46 fc46 INVx1_ASAP7_75t_SL
Xl_fc47 0 vdd n_fc47 fc47 INVx1_ASAP7_75t_SL
Xl_fc48 0 vdd n_fc48 fc48 INVx1_ASAP7_75t_SL
Xl_fc49 0 vdd n_fc49 fc49 INVx1_ASAP7_75t_SL
Xl_fc50 0 vdd n_fc50 fc50 INVx1_ASAP7_75t_SL
Xl_fc51 0 vdd n_fc51 fc51 INVx1_ASAP7_75t_SL
Xl_fc52 0 vdd n_fc52 fc52 INVx1_ASAP7_75t_SL
Xl_fc53 0 vdd n_fc53 fc53 INVx1_ASAP7_75t_SL
Xl_fc54 0 vdd n_fc54 fc54 INVx1_ASAP7_75t_SL
Xl_fc55 0 vdd n_fc55 fc55 INVx1_ASAP7_75t_SL
Xl_fc56 0 vdd n_fc56 fc56 INVx1_ASAP7_75t_SL
Xl_fc57 0 vdd n_fc57 fc57 INVx1_ASAP7_75t_SL
Xl_fc58 0 vdd n_fc58 fc58 INVx1_ASAP7_75t_SL
Xl_fc59 0 vdd n_fc59 fc59 INVx1_ASAP7_75t_SL
Xl_fc60 0 vdd n_fc60 fc60 INVx1_ASAP7_75t_SL
Xl_fc61 0 vdd n_fc61 fc61 INVx1_ASAP7_75t_SL
Xl_fc62 0 vdd n_fc62 fc62 INVx1_ASAP7_75t_SL
Xl_fc63 0 vdd n_fc63 fc63 INVx1_ASAP7_75t_SL
Xl_fc64 0 vdd n_fc64 fc64 INVx1_ASAP7_75t_SL
Xl_fc65 0 vdd n_fc65 fc65 INVx1_ASAP7_75t_SL
Xl_fc66 0 vdd n_fc66 fc66 INVx1_ASAP7_75t_SL
Xl_fc67 0 vdd n_fc67 fc67 INVx1_ASAP7_75t_SL
Xl_fc68 0 vdd n_fc68 fc68 INVx1_ASAP7_75t_SL
Xl_fc69 0 vdd n_fc69 fc69 INVx1_ASAP7_75t_SL
Xl_fc70 0 vdd n_fc70 fc70 INVx1_ASAP7_75t_SL
Xl_fc71 0 vdd n_fc71 fc71 INVx1_ASAP7_75t_SL
Xl_fc72 0 vdd n_fc72 fc72 INVx1_ASAP7_75t_SL
Xl_fc73 0 vdd n_fc73 fc73 INVx1_ASAP7_75t_SL
Xl_fc74 0 vdd n_fc74 fc74 INVx1_ASAP7_75t_SL
Xl_fc75 0 vdd n_fc75 fc75 INVx1_ASAP7_75t_SL
Xl_fc76 0 vdd n_fc76 fc76 INVx1_ASAP7_75t_SL
Xl_fc77 0 vdd n_fc77 fc77 INVx1_ASAP7_75t_SL
Xl_fc78 0 vdd n_fc78 fc78 INVx1_ASAP7_75t_SL
Xl_fc79 0 vdd n_fc79 fc79 INVx1_ASAP7_75t_SL
Xl_fc80 0 vdd n_fc80 fc80 INVx1_ASAP7_75t_SL
Xl_fc81 0 vdd n_fc81 fc81 INVx1_ASAP7_75t_SL
Xl_fc82 0 vdd n_fc82 fc82 INVx1_ASAP7_75t_SL
Xl_fc83 0 vdd n_fc83 fc83 INVx1_ASAP7_75t_SL
Xl_fc84 0 vdd n_fc84 fc84 INVx1_ASAP7_75t_SL
Xl_fc85 0 vdd n_fc85 fc85 INVx1_ASAP7_75t_SL
Xl_fc86 0 vdd n_fc86 fc86 INVx1_ASAP7_75t_SL
Xl_fc87 0 vdd n_fc87 fc87 INVx1_ASAP7_75t_SL
Xl_fc88 0 vdd n_fc88 fc88 INVx1_ASAP7_75t_SL
Xl_fc89 0 vdd n_fc89 fc89 INVx1_ASAP7_75t_SL
Xl_fc90 0 vdd n_fc90 fc90 INVx1_ASAP7_75t_SL
Xl_fc91 0 vdd n_fc91 fc91 INVx1_ASAP7_75t_SL
Xl_fc92 0 vdd n_fc92 fc92 INVx1_ASAP7_75t_SL
Xl_fc93 0 vdd n_fc93 fc93 INVx1_ASAP7_75t_SL
Xl_fc94 0 vdd n_fc94 fc94 INVx1_ASAP7_75t_SL
Xl_fc95 0 vdd n_fc95 fc95 INVx1_ASAP7_75t_SL
Xl_fc96 0 vdd n_fc96 fc96 INVx1_ASAP7_75t_SL
Xl_fc97 0 vdd n_fc97 fc97 INVx1_ASAP7_75t_SL
Xl_fc98 0 vdd n_fc98 fc98 INVx1_ASAP7_75t_SL
Xl_fc99 0 vdd n_fc99 fc99 INVx1_ASAP7_75t_SL
Xl_fc100 0 vdd n_fc100 fc100 INVx1_ASAP7_75t_SL
Xl_fc101 0 vdd n_fc101 fc101 INVx1_ASAP7_75t_SL
Xl_fc102 0 vdd n_fc102 fc102 INVx1_ASAP7_75t_SL
Xl_fc103 0 vdd n_fc103 fc103 INVx1_ASAP7_75t_SL
Xl_fc104 0 vdd n_fc104 fc104 INVx1_ASAP7_75t_SL
Xl_fc105 0 vdd n_fc105 fc105 INVx1_ASAP7_75t_SL
Xl_fc106 0 vdd n_fc106 fc106 INVx1_ASAP7_75t_SL
Xl_fc107 0 vdd n_fc107 fc107 INVx1_ASAP7_75t_SL
Xl_fc108 0 vdd n_fc108 fc108 INVx1_ASAP7_75t_SL
Xl_fc109 0 vdd n_fc109 fc109 INVx1_ASAP7_75t_SL
Xl_fc110 0 vdd n_fc110 fc110 INVx1_ASAP7_75t_SL
Xl_fc111 0 vdd n_fc111 fc111 INVx1_ASAP7_75t_SL
Xl_fc112 0 vdd n_fc112 fc112 INVx1_ASAP7_75t_SL
Xl_fc113 0 vdd n_fc113 fc113 INVx1_ASAP7_75t_SL
Xl_fc114 0 vdd n_fc114 fc114 INVx1_ASAP7_75t_SL
Xl_fc115 0 vdd n_fc115 fc115 INVx1_ASAP7_75t_SL
Xl_fc116 0 vdd n_fc116 fc116 INVx1_ASAP7_75t_SL
Xl_fc117 0 vdd n_fc117 fc117 INVx1_ASAP7_75t_SL
Xl_fc118 0 vdd n_fc118 fc118 INVx1_ASAP7_75t_SL
Xl_fc119 0 vdd n_fc119 fc119 INVx1_ASAP7_75t_SL
Xl_fc120 0 vdd n_fc120 fc120 INVx1_ASAP7_75t_SL
Xl_fc121 0 vdd n_fc121 fc121 INVx1_ASAP7_75t_SL
Xl_fc122 0 vdd n_fc122 fc122 INVx1_ASAP7_75t_SL
Xl_fc123 0 vdd n_fc123 fc123 INVx1_ASAP7_75t_SL
Xl_fc124 0 vdd n_fc124 fc124 INVx1_ASAP7_75t_SL
Xl_fc125 0 vdd n_fc125 fc125 INVx1_ASAP7_75t_SL
Xl_fc126 0 vdd n_fc126 fc126 INVx1_ASAP7_75t_SL
Xl_dith 0 vlogic n_dith dith INVx1_ASAP7_75t_SL
Xl_pp0 0 vlogic n_pp0 pp0 INVx1_ASAP7_75t_SL
Xl_pp1 0 vlogic n_pp1 pp1 INVx1_ASAP7_75t_SL
Xl_pp2 0 vlogic n_pp2 pp2 INVx1_ASAP7_75t_SL
Xl_pp3 0 vlogic n_pp3 pp3 INVx1_ASAP7_75t_SL
Xl_pp4 0 vlogic n_pp4 pp4 INVx1_ASAP7_75t_SL
Xl_pp5 0 vlogic n_pp5 pp5 INVx1_ASAP7_75t_SL
Xl_pp6 0 vlogic n_pp6 pp6 INVx1_ASAP7_75t_SL
Xl_pp7 0 vlogic n_pp7 pp7 INVx1_ASAP7_75t_SL
Xl_pp8 0 vlogic n_pp8 pp8 INVx1_ASAP7_75t_SL
Xl_pp9 0 vlogic n_pp9 pp9 INVx1_ASAP7_75t_SL
Xl_pp10 0 vlogic n_pp10 pp10 INVx1_ASAP7_75t_SL
Xl_pp11 0 vlogic n_pp11 pp11 INVx1_ASAP7_75t_SL
Xl_pp12 0 vlogic n_pp12 pp12 INVx1_ASAP7_75t_SL
Xl_pp13 0 vlogic n_pp13 pp13 INVx1_ASAP7_75t_SL
Xl_pp14 0 vlogic n_pp14 pp14 INVx1_ASAP7_75t_SL
Xl_pp15 0 vlogic n_pp15 pp15 INVx1_ASAP7_75t_SL
Xl_pp16 0 vlogic n_pp16 pp16 INVx1_ASAP7_75t_SL
Xl_pp17 0 vlogic n_pp17 pp17 INVx1_ASAP7_75t_SL
Xl_pp18 0 vlogic n_pp18 pp18 INVx1_ASAP7_75t_SL
Xl_pp19 0 vlogic n_pp19 pp19 INVx1_ASAP7_75t_SL
Xl_pp20 0 vlogic n_pp20 pp20 INVx1_ASAP7_75t_SL
Xl_pp21 0 vlogic n_pp21 pp21 INVx1_ASAP7_75t_SL
Xl_pp22 0 vlogic n_pp22 pp22 INVx1_ASAP7_75t_SL
Xl_pp23 0 vlogic n_pp23 pp23 INVx1_ASAP7_75t_SL
Xl_pp24 0 vlogic n_pp24 pp24 INVx1_ASAP7_75t_SL
Xl_pp25 0 vlogic n_pp25 pp25 INVx1_ASAP7_75t_SL
Xl_pp26 0 vlogic n_pp26 pp26 INVx1_ASAP7_75t_SL
Xl_pp27 0 vlogic n_pp27 pp27 INVx1_ASAP7_75t_SL
Xl_pp28 0 vlogic n_pp28 pp28 INVx1_ASAP7_75t_SL
Xl_pp29 0 vlogic n_pp29 pp29 INVx1_ASAP7_75t_SL
Xl_pp30 0 vlogic n_pp30 pp30 INVx1_ASAP7_75t_SL
Xl_pp31 0 vlogic n_pp31 pp31 INVx1_ASAP7_75t_SL
Cw_ct0 ct0 0 {1f*wire*cscale}
Cw_ct1 ct1 0 {1f*wire*cscale}
Cw_ct2 ct2 0 {1f*wire*cscale}
Cw_ct3 ct3 0 {1f*wire*cscale}
Cw_ct4 ct4 0 {1f*wire*cscale}
Cw_ct5 ct5 0 {1f*wire*cscale}
Cw_ct6 ct6 0 {1f*wire*cscale}
Cw_ct7 ct7 0 {1f*wire*cscale}
Cw_ct8 ct8 0 {1f*wire*cscale}
Cw_ct9 ct9 0 {1f*wire*cscale}
Cw_ct10 ct10 0 {1f*wire*cscale}
Cw_ct11 ct11 0 {1f*wire*cscale}
Cw_ct12 ct12 0 {1f*wire*cscale}
Cw_ct13 ct13 0 {1f*wire*cscale}
Cw_ct14 ct14 0 {1f*wire*cscale}
Cw_ct15 ct15 0 {1f*wire*cscale}
Cw_ct16 ct16 0 {1f*wire*cscale}
Cw_ct17 ct17 0 {1f*wire*cscale}
Cw_ct18 ct18 0 {1f*wire*cscale}
Cw_ct19 ct19 0 {1f*wire*cscale}
Cw_ct20 ct20 0 {1f*wire*cscale}
Cw_ct21 ct21 0 {1f*wire*cscale}
Cw_ct22 ct22 0 {1f*wire*cscale}
Cw_ct23 ct23 0 {1f*wire*cscale}
Cw_ct24 ct24 0 {1f*wire*cscale}
Cw_ct25 ct25 0 {1f*wire*cscale}
Cw_ct26 ct26 0 {1f*wire*cscale}
Cw_ct27 ct27 0 {1f*wire*cscale}
Cw_ct28 ct28 0 {1f*wire*cscale}
Cw_ct29 ct29 0 {1f*wire*cscale}
Cw_ct30 ct30 0 {1f*wire*cscale}
Cw_fc0 fc0 0 {1f*wire*cscale}
Cw_fc1 fc1 0 {1f*wire*cscale}
Cw_fc2 fc2 0 {1f*wire*cscale}
Cw_fc3 fc3 0 {1f*wire*cscale}
Cw_fc4 fc4 0 {1f*wire*cscale}
Cw_fc5 fc5 0 {1f*wire*cscale}
Cw_fc6 fc6 0 {1f*wire*cscale}
Cw_fc7 fc7 0 {1f*wire*cscale}
Cw_fc8 fc8 0 {1f*wire*cscale}
Cw_fc9 fc9 0 {1f*wire*cscale}
Cw_fc10 fc10 0 {1f*wire*cscale}
Cw_fc11 fc11 0 {1f*wire*cscale}
Cw_fc12 fc12 0 {1f*wire*cscale}
Cw_fc13 fc13 0 {1f*wire*cscale}
Cw_fc14 fc14 0 {1f*wire*cscale}
Cw_fc15 fc15 0 {1f*wire*cscale}
Cw_fc16 fc16 0 {1f*wire*cscale}
Cw_fc17 fc17 0 {1f*wire*cscale}
Cw_fc18 fc18 0 {1f*wire*cscale}
Cw_fc19 fc19 0 {1f*wire*cscale}
Cw_fc20 fc20 0 {1f*wire*cscale}
Cw_fc21 fc21 0 {1f*wire*cscale}
Cw_fc22 fc22 0 {1f*wire*cscale}
Cw_fc23 fc23 0 {1f*wire*cscale}
Cw_fc24 fc24 0 {1f*wire*cscale}
Cw_fc25 fc25 0 {1f*wire*cscale}
Cw_fc26 fc26 0 {1f*wire*cscale}
Cw_fc27 fc27 0 {1f*wire*cscale}
Cw_fc28 fc28 0 {1f*wire*cscale}
Cw_fc29 fc29 0 {1f*wire*cscale}
Cw_fc30 fc30 0 {1f*wire*cscale}
Cw_fc31 fc31 0 {1f*wire*cscale}
Cw_fc32 fc32 0 {1f*wire*cscale}
Cw_fc33 fc33 0 {1f*wire*cscale}
Cw_fc34 fc34 0 {1f*wire*cscale}
Cw_fc35 fc35 0 {1f*wire*cscale}
Cw_fc36 fc36 0 {1f*wire*cscale}
Cw_fc37 fc37 0 {1f*wire*cscale}
Cw_fc38 fc38 0 {1f*wire*cscale}
Cw_fc39 fc39 0 {1f*wire*cscale}
Cw_fc40 fc40 0 {1f*wire*cscale}
Cw_fc41 fc41 0 {1f*wire*cscale}
Cw_fc42 fc42 0 {1f*wire*cscale}
Cw_fc43 fc43 0 {1f*wire*cscale}
Cw_fc44 fc44 0 {1f*wire*cscale}
Cw_fc45 fc45 0 {1f*wire*cscale}
Cw_fc46 fc46 0 {1f*wire*cscale}
Cw_fc47 fc47 0 {1f*wire*cscale}
Cw_fc48 fc48 0 {1f*wire*cscale}
Cw_fc49 fc49 0 {1f*wire*cscale}
Cw_fc50 fc50 0 {1f*wire*cscale}
Cw_fc51 fc51 0 {1f*wire*cscale}
Cw_fc52 fc52 0 {1f*wire*cscale}
Cw_fc53 fc53 0 {1f*wire*cscale}
Cw_fc54 fc54 0 {1f*wire*cscale}
Cw_fc55 fc55 0 {1f*wire*cscale}
Cw_fc56 fc56 0 {1f*wire*cscale}
Cw_fc57 fc57 0 {1f*wire*cscale}
Cw_fc58 fc58 0 {1f*wire*cscale}
Cw_fc59 fc59 0 {1f*wire*cscale}
Cw_fc60 fc60 0 {1f*wire*cscale}
Cw_fc61 fc61 0 {1f*wire*cscale}
Cw_fc62 fc62 0 {1f*wire*cscale}
Cw_fc63 fc63 0 {1f*wire*cscale}
Cw_fc64 fc64 0 {1f*wire*cscale}
Cw_fc65 fc65 0 {1f*wire*cscale}
Cw_fc66 fc66 0 {1f*wire*cscale}
Cw_fc67 fc67 0 {1f*wire*cscale}
Cw_fc68 fc68 0 {1f*wire*cscale}
Cw_fc69 fc69 0 {1f*wire*cscale}
Cw_fc70 fc70 0 {1f*wire*cscale}
Cw_fc71 fc71 0 {1f*wire*cscale}
Cw_fc72 fc72 0 {1f*wire*cscale}
Cw_fc73 fc73 0 {1f*wire*cscale}
Cw_fc74 fc74 0 {1f*wire*cscale}
Cw_fc75 fc75 0 {1f*wire*cscale}
Cw_fc76 fc76 0 {1f*wire*cscale}
Cw_fc77 fc77 0 {1f*wire*cscale}
Cw_fc78 fc78 0 {1f*wire*cscale}
Cw_fc79 fc79 0 {1f*wire*cscale}
Cw_fc80 fc80 0 {1f*wire*cscale}
Cw_fc81 fc81 0 {1f*wire*cscale}
Cw_fc82 fc82 0 {1f*wire*cscale}
Cw_fc83 fc83 0 {1f*wire*cscale}
Cw_fc84 fc84 0 {1f*wire*cscale}
Cw_fc85 fc85 0 {1f*wire*cscale}
Cw_fc86 fc86 0 {1f*wire*cscale}
Cw_fc87 fc87 0 {1f*wire*cscale}
Cw_fc88 fc88 0 {1f*wire*cscale}
Cw_fc89 fc89 0 {1f*wire*cscale}
Cw_fc90 fc90 0 {1f*wire*cscale}
Cw_fc91 fc91 0 {1f*wire*cscale}
Cw_fc92 fc92 0 {1f*wire*cscale}
Cw_fc93 fc93 0 {1f*wire*cscale}
Cw_fc94 fc94 0 {1f*wire*cscale}
Cw_fc95 fc95 0 {1f*wire*cscale}
Cw_fc96 fc96 0 {1f*wire*cscale}
Cw_fc97 fc97 0 {1f*wire*cscale}
Cw_fc98 fc98 0 {1f*wire*cscale}
Cw_fc99 fc99 0 {1f*wire*cscale}
Cw_fc100 fc100 0 {1f*wire*cscale}
Cw_fc101 fc101 0 {1f*wire*cscale}
Cw_fc102 fc102 0 {1f*wire*cscale}
Cw_fc103 fc103 0 {1f*wire*cscale}
Cw_fc104 fc104 0 {1f*wire*cscale}
Cw_fc105 fc105 0 {1f*wire*cscale}
Cw_fc106 fc106 0 {1f*wire*cscale}
Cw_fc107 fc107 0 {1f*wire*cscale}
Cw_fc108 fc108 0 {1f*wire*cscale}
Cw_fc109 fc109 0 {1f*wire*cscale}
Cw_fc110 fc110 0 {1f*wire*cscale}
Cw_fc111 fc111 0 {1f*wire*cscale}
Cw_fc112 fc112 0 {1f*wire*cscale}
Cw_fc113 fc113 0 {1f*wire*cscale}
Cw_fc114 fc114 0 {1f*wire*cscale}
Cw_fc115 fc115 0 {1f*wire*cscale}
Cw_fc116 fc116 0 {1f*wire*cscale}
Cw_fc117 fc117 0 {1f*wire*cscale}
Cw_fc118 fc118 0 {1f*wire*cscale}
Cw_fc119 fc119 0 {1f*wire*cscale}
Cw_fc120 fc120 0 {1f*wire*cscale}
Cw_fc121 fc121 0 {1f*wire*cscale}
Cw_fc122 fc122 0 {1f*wire*cscale}
Cw_fc123 fc123 0 {1f*wire*cscale}
Cw_fc124 fc124 0 {1f*wire*cscale}
Cw_fc125 fc125 0 {1f*wire*cscale}
Cw_fc126 fc126 0 {1f*wire*cscale}
Cw_dith dith 0 {1f*wire*cscale}
Cw_pp0 pp0 0 {1f*wire*cscale}
Cw_pp1 pp1 0 {1f*wire*cscale}
Cw_pp2 pp2 0 {1f*wire*cscale}
Cw_pp3 pp3 0 {1f*wire*cscale}
Cw_pp4 pp4 0 {1f*wire*cscale}
Cw_pp5 pp5 0 {1f*wire*cscale}
Cw_pp6 pp6 0 {1f*wire*cscale}
Cw_pp7 pp7 0 {1f*wire*cscale}
Cw_pp8 pp8 0 {1f*wire*cscale}
Cw_pp9 pp9 0 {1f*wire*cscale}
Cw_pp10 pp10 0 {1f*wire*cscale}
Cw_pp11 pp11 0 {1f*wire*cscale}
Cw_pp12 pp12 0 {1f*wire*cscale}
Cw_pp13 pp13 0 {1f*wire*cscale}
Cw_pp14 pp14 0 {1f*wire*cscale}
Cw_pp15 pp15 0 {1f*wire*cscale}
Cw_pp16 pp16 0 {1f*wire*cscale}
Cw_pp17 pp17 0 {1f*wire*cscale}
Cw_pp18 pp18 0 {1f*wire*cscale}
Cw_pp19 pp19 0 {1f*wire*cscale}
Cw_pp20 pp20 0 {1f*wire*cscale}
Cw_pp21 pp21 0 {1f*wire*cscale}
Cw_pp22 pp22 0 {1f*wire*cscale}
Cw_pp23 pp23 0 {1f*wire*cscale}
Cw_pp24 pp24 0 {1f*wire*cscale}
Cw_pp25 pp25 0 {1f*wire*cscale}
Cw_pp26 pp26 0 {1f*wire*cscale}
Cw_pp27 pp27 0 {1f*wire*cscale}
Cw_pp28 pp28 0 {1f*wire*cscale}
Cw_pp29 pp29 0 {1f*wire*cscale}
Cw_pp30 pp30 0 {1f*wire*cscale}
Cw_pp31 pp31 0 {1f*wire*cscale}

* DCO
.include circuits/dco.sp
Xdco vdd_dco 0 en ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21
+ ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 fc10 fc11 fc12 fc13 fc14 fc15
+ fc16 fc17 fc18 fc19 fc20 fc21 fc22 fc23 fc24 fc25 fc26 fc27 fc28 fc29 fc30 fc31 fc32 fc33 fc34 fc35 fc36 fc37 fc38
+ fc39 fc40 fc41 fc42 fc43 fc44 fc45 fc46 fc47 fc48 fc49 fc50 fc51 fc52 fc53 fc54 fc55 fc56 fc57 fc58 fc59 fc60 fc61
+ fc62 fc63 fc64 fc65 fc66 fc67 fc68 fc69 fc70 fc71 fc72 fc73 fc74 fc75 fc76 fc77 fc78 fc79 fc80 fc81 fc82 fc83 fc84
+ fc85 fc86 fc87 fc88 fc89 fc90 fc91 fc92 fc93 fc94 fc95 fc96 fc97 fc98 fc99 fc100 fc101 fc102 fc103 fc104 fc105 fc106
+ fc107 fc108 fc109 fc110 fc111 fc112 fc113 fc114 fc115 fc116 fc117 fc118 fc119 fc120 fc121 fc122 fc123 fc124 fc125
+ fc126 dith pp0 pp1 pp2 pp3 pp4 pp5 pp6 pp7 pp8 pp9 pp10 pp11 pp12 pp13 pp14 pp15 pp16 pp17 pp18 pp19 pp20 pp21 pp22
+ pp23 pp24 pp25 pp26 pp27 pp28 pp29 pp30 pp31 vbias ph4 ph3 ph2 ph1 ph0 dco

* GATE ENABLE
Vgate gate_b 0 PULSE({vdd} 0 20p 20p 20p {toff} 1)
Rgate gate_b gate_drv {200*rscale}
Xgate 0 vlogic gate_drv en_gate INVx1_ASAP7_75t_SL
Cw_en_gate en_gate 0 {1f*wire*cscale}

* BUFFER
* The ring's own ph0 drives the buffer, so the levels and edges are those of the DCO at the corner.
Xdut vdd 0 ph0 en_gate clk_loc spine outbuf

* DIVIDER AND SPINE LOADS
* Both dividers run on clk_loc, the prescaler dividing by two. The spine is wire.
Xpre vlogic 0 clk_loc 0 0 pout presc23
Xtap vlogic 0 clk_loc j3 j2 j1 j0 div8
Cspine spine 0 {20f*cscale}

* START
* The ring starts from alternating levels. x starts low so that clk_loc is low at the operating point, where the
* dividers' dynamic nodes would otherwise be undecided, and Rf brings it to the trip point within about 11 ns.
.ic v(ph0)=0 v(ph1)={vr0} v(ph2)=0 v(ph3)={vr0} v(xdco.vddr)={vr0} v(xdut.x)=0

.option method=trap rshunt=1e9
.csparam vsup={vdd}
.control
set num_threads=1

* CASES
* Codes 0:0, 15:512 and 31:1023, the bottom, the middle near 4 GHz and the top of the DCO.
foreach k 1 2 3
  if $k = 1
    set case = lo
    alterparam c = 0
    alterparam f = 0
  end
  if $k = 2
    set case = mid
    alterparam c = 15
    alterparam f = 512
  end
  if $k = 3
    set case = top
    alterparam c = 31
    alterparam f = 1023
  end

  * Scalars are kept in the const plot, where they outlive the next tran.
  setplot const

  * Figures are taken from 12 ns on, when the ring has settled and x is within 1 mV of the trip point.
  let tm = 12n
  let tstop = 15n
  alterparam toff = 1

  * en_gate falls two nanoseconds into the middle code's window
  if $k = 2
    let tstop = 17n
    let toff = 14n
    alterparam toff = $&toff
  end

  reset
  tran 1p $&tstop 0 2p

  let vh = 0.5*vsup
  meas tran inlow min v(ph0) from=$&tm to=$&tstop > /dev/null
  meas tran inhigh max v(ph0) from=$&tm to=$&tstop > /dev/null
  let vm = 0.5*(inlow+inhigh)

  * frequency and duty cycle
  meas tran sr when v(spine)=$&vh rise=1 td=$&tm > /dev/null
  meas tran sf when v(spine)=$&vh fall=1 td=$&sr > /dev/null
  meas tran sr2 when v(spine)=$&vh rise=2 td=$&tm > /dev/null
  meas tran lr when v(clk_loc)=$&vh rise=1 td=$&tm > /dev/null
  meas tran lf when v(clk_loc)=$&vh fall=1 td=$&lr > /dev/null
  meas tran lr2 when v(clk_loc)=$&vh rise=2 td=$&tm > /dev/null
  let ghz = 1e-9/(lr2-lr)
  let spine_duty = 100*(sf-sr)/(sr2-sr)
  let loc_duty = 100*(lf-lr)/(lr2-lr)

  * delay
  meas tran tin when v(ph0)=$&vm rise=1 td=$&tm > /dev/null
  meas tran tsp when v(spine)=$&vh rise=1 td=$&tin > /dev/null
  meas tran tloc when v(clk_loc)=$&vh rise=1 td=$&tin > /dev/null
  let spine_delay = 1e12*(tsp-tin)
  let loc_delay = 1e12*(tloc-tin)

  * supply power over four whole periods
  let tp = lr+4*(lr2-lr)
  meas tran iavg avg i(vdd) from=$&lr to=$&tp > /dev/null
  let power = -1e6*iavg*v(vdd)[0]

  * input load
  let per = lr2-lr
  let ta = tin-0.25*per
  let tb = tin+0.25*per
  meas tran ina find v(ph0) at=$&ta > /dev/null
  meas tran inb find v(ph0) at=$&tb > /dev/null
  meas tran xa find v(xdut.x) at=$&ta > /dev/null
  meas tran xb find v(xdut.x) at=$&tb > /dev/null
  let load = 1e15*@c.xdut.cc[capacitance]*(1-(xb-xa)/(inb-ina))

  echo "ghz_$case = $&ghz"
  echo "ph0_low_$case = $&inlow"
  echo "ph0_high_$case = $&inhigh"
  echo "spine_duty_pct_$case = $&spine_duty"
  echo "clk_loc_duty_pct_$case = $&loc_duty"
  echo "delay_in_spine_ps_$case = $&spine_delay"
  echo "delay_in_clk_loc_ps_$case = $&loc_delay"
  echo "power_uw_$case = $&power"
  echo "in_load_ff_$case = $&load"

  * gate closed
  if $k = 2
    let tg = toff+1n
    meas tran spine_peak max v(spine) from=$&tg to=$&tstop > /dev/null
    meas tran loc_high max v(clk_loc) from=$&tg to=$&tstop > /dev/null
    meas tran loc_low min v(clk_loc) from=$&tg to=$&tstop > /dev/null
    let spine_gated = 1e3*spine_peak
    let loc_gated = 1e3*(loc_high-loc_low)
    meas tran igated avg i(vdd) from=$&tg to=$&tstop > /dev/null
    let gated_power = -1e6*igated*v(vdd)[0]
    let stopped = (spine_peak lt 0.1*v(vdd)[0]) and (loc_high-loc_low gt 0.9*v(vdd)[0])
    echo "spine_gated_peak_mv = $&spine_gated"
    echo "clk_loc_gated_swing_mv = $&loc_gated"
    echo "gate_stops_spine = $&stopped"
    echo "power_uw_gated = $&gated_power"
  end
end
.endc

.end
