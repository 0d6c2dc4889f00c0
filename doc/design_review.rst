Design review
=============

The plan was reviewed before design work began. Reviewers worked concrete cases through it at the worst corners and reported only faults they could show. The table keeps each finding, the fix taken into the plan and the test or run that covers it. A second reading of the plan and a review of the first circuits added the cases from R14 on, further down.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - With the zero at 1.86 MHz and three cycles of latency the phase margin stays near 44 degrees at every loop gain.
     - Crossover at 4 MHz, zero at 1.2 MHz, at most 2.5 reference cycles from the sampling edge to the DAC.
     - tb_pi_filter holds the latency at exactly two reference cycles for the code word and the proportional bank. The phase_margin row of the model bench is still to come.
   * - R2
     - blocker
     - The printed detector gain 1/(sigma sqrt(2 pi)) makes the proportional step about a third too small, so the loop lands near 1.5 MHz and 32 degrees.
     - Gains from sqrt(2/pi)/sigma and f_u = K_PD df_p / (2 pi f0 sin PM0), with sigma_j taken from the model.
     - gain_trim computes KP and KI from the measured DCO gain with these equations, and tb_gain_trim compares its words with a double-precision calculation in seven cases. The bandwidth row of the model bench is still to come.
   * - R3
     - blocker
     - KI is below one step of the integrator, so it rounds to zero or to a zero at 6.6 MHz.
     - Eight guard bits below the three DSM bits.
     - tb_pi_filter checks guard-bit accumulation (682 steps of 3/2048 give 500 and 7/8), and tb_gain_trim checks the KI word. The phase_margin row is still to come.
   * - R4
     - blocker
     - The acquisition gear has KP/KI under the latency, and the relay loop limit-cycles at about 340 ps.
     - Every gear keeps KP/KI at least three times the latency, and gears step down on the detector's balance.
     - tb_pi_filter measures KP/KI in each gear from the outputs (32, 16, 8 and 8 cycles) and the limit of 8 cycles on any KI. tb_sequencer checks that gears step on two balanced windows in a row. The lock_time row is still to come.
   * - R5
     - blocker
     - With no divider restart the first phase error is up to half a reference period and acquisition outlasts 3 us.
     - restart ports on presc23 and pcount, driven on a reference edge.
     - The pcount bench shows the restart and its fixed delay to the first fb edge. The sequencer restarts the divider for two reference cycles before every acquisition (tb_sequencer, tb_flebo_ctrl). The lock_time row is still to come.
   * - R6
     - blocker
     - Counting tap cycles alone is too coarse to pick the band and the first code.
     - The /8 tap is a Johnson counter whose state is sampled with the count, and the search ends on the nearer of the last two bands.
     - The div8 bench shows the Gray-coded cycle. tb_freq_count holds every count within one output cycle from 2.3 to 7 GHz. tb_band_search puts targets within 1 % of both ends of six bands at N = 10 and 16: the nearer band every time and the first code within 21 LSB.
   * - R7
     - blocker
     - The planned 2.2 to 4.6 GHz at tt does not reach 4.0 GHz at ss or 2.5 GHz at ff.
     - Range set at the corners: at least 4.4 GHz at ss on the top code and at most 2.3 GHz at ff on the lowest, 32 bands about 4 % apart.
     - The dco bench at every corner (range_low, range_high, band_overlap).
   * - R8
     - major
     - A ring figure of merit of -144 dB gives 5.1 ps from the DCO alone.
     - 8.5 mW for the ring and header at -146 dB, and the noise bench sizes the ring first.
     - The loop bench's power row and the noise bench's ring_fom row at tt. The noise bench gives -133.8 dB at tt, set by the bias reference, with -161.3 dB from the ring and header devices alone. The jitter row is still to come.
   * - R9
     - major
     - A 4 ps step makes the agreement figures swing by 41 % with one cycle of latency.
     - A 20 ps step, a noiseless model and settling judged to three times the limit cycle of the same run.
     - The loop bench applies a 20 ps step and judges settling to three times its own limit cycle. The agreement rows are still to come.
   * - R10
     - major
     - With the output gate in the logic, an ideal bridge drives the spine.
     - The kit ICG cell sits in outbuf at transistor level, and the logic drives only en_gate.
     - outbuf holds ICGx1_ASAP7_75t_SL. The loop deck bridges only code lines into kit inverters, never an outbuf net. The crossing bench measures the half-period at the spine, behind the ICG cell.
   * - R11
     - major
     - Reference return, warm start or a new N can need tens of thousands of cycles in the tracking gear.
     - Each of them goes through a frequency check, a divider restart and acquisition, and falls back to band search.
     - tb_flebo_ctrl relocks after a write of N (2.03 us), a reference return (0.71 us), a warm start (1.13 us) and a 300 ns outage inside a band-search window (2.31 us), and tb_sequencer walks every path to the fail status. The logic bench on the model (bench logic, typical parameters) relocks after 63 reference outages, seven writes of N and an outage inside a band search, and ends a recalibration that cannot succeed in the fail status. Two of its cold starts take over 3 us under the DCO's noise, which the logic_bench row lists.
   * - R12
     - major
     - With no reference nothing runs, so fail is never set and the registers cannot be read.
     - The DCO starts at a preset band once the bias is good, and the tap domain drives the no-reference and fail flags.
     - flebo_ctrl enables the bias and the DCO out of reset. The Icarus reset test (bench logic) finds no unknown output with the reference held low from reset, and no_reference and fail are set. In the logic bench on the model, with the reference held low for 12 us from reset, no_reference rises within 0.2 us and fail at 7.96 us, and the loop locks 2.43 us after the reference starts.
   * - R13
     - minor
     - Opposite boosts on neighbouring ring nodes put VDD + 2b across a gate, 1.335 V at b = 0.3 V.
     - Boost 0.1 to 0.15 V beyond each rail of vddr.
     - The dco bench reports the swing beyond each rail and the largest voltage across any device at every corner.

Second round
------------

One reading of the plan alone and one of the first landed circuits, which ran the DCO sweep, the loop's preset search, the header's mismatch deck and the divider benches.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R14
     - blocker
     - A locked loop cannot change band, so a drift of about 22 C from mid-code ends lock.
     - Near either end of the fine range the filter steps coarse by one and moves the integral by the measured band step on the same edge, landing at least 128 LSB from the other end.
     - tb_pi_filter checks both directions, the landing, the fixed landing gains and the learned band steps, and tb_flebo_ctrl drifts the DCO by 4 % and keeps lock through a handover. The model bench measures the ring's temperature and supply slopes at its corner and runs temperature ramps of -40 to 125 C and back and supply ramps of 0.735 to 0.665 V and back at N = 10 and 16 (row handover_ramps). The logic bench runs the temperature ramp at the 0.11 % a degree of the plan. The first ramp runs lost lock where a handover landed up to 78 LSB off with gear 2 too weak at a low adapted KP, and where the lock detector counted one-sided windows of both signs as one run (see Design failures).
   * - R15
     - blocker
     - A plain four-stage Johnson tap can power up in an invalid cycle and give tap edges 2, 3 and 3 cycles apart.
     - The j1 stage takes j2 AND (j3 OR j1), which leaves the valid cycle alone and pulls every other state in within five clocks.
     - The div8 bench starts from all 16 states (run at ss and ff). The divider bench counts every N from 10 to 16 and the tap at every corner (row divider_ratio), and the planted fault div8_correction takes the correction term from the wrong output.
   * - R16
     - major
     - One stored sigma_j cannot hold 2.5 to 5 MHz over temperature, band and N.
     - In tracking, gain_trim moves KP by an eighth towards a target share of equal consecutive decisions, and KI follows. KP adapts no lower than a quarter of its calibrated value, because where the detector's own noise outweighs the DCO's the share stays under the target at every KP.
     - tb_gain_trim checks the 4096-cycle window, the step, the dead band and the floor. In tb_flebo_ctrl, doubling the ring's period jitter takes KP from 12 to 20 with lock held. The model bench judges bandwidth and phase margin at N = 10, 13 and 16 at every corner from the same reset values of every register (ADAPT_TARGET 3460).
   * - R17
     - blocker
     - Single-device binary weights in the header break under 15 mV mismatch: the fine major carry moved by -101 to +100 LSB and 4 of 10 draws opened a gap between bands.
     - Every weight from equal unit cells: 31 thermometer coarse units of at least 4 instances, thermometer upper fine bits, and a proportional bank of equal cells.
     - The header is built from equal units (31 coarse units of four 17-fin cells, 15 fine segments of eight 1-fin cells, a bank of 32 proportional cells). The dco_mismatch bench, eight fixed seeds of 15 mV, gives a worst band overlap of 38.4 % with every band above the one below. The fine code is not monotonic where the six lower bits hand over to a segment (worst step -5.16 LSB), which stays open as the row dco_mismatch_monotonic.
   * - R18
     - major
     - A relock can put about 5.4 GHz on the spine during a band search.
     - The gate closes before every band search, gain measurement and relock, opens only in tracking and stays open through a reference-loss hold.
     - tb_flebo_ctrl finds en_gate low in every search, trim, check and acquisition cycle and high through a reference-loss hold. tb_sequencer checks the request in each state. The logic bench on the model finds the gate closed at every reference edge of 21 band searches and their gain measurements, open through every reference-loss hold, and the output within 2 % of the locked frequency whenever it is open.
   * - R19
     - major
     - Gate-switched coarse cells kicked vbias by about 20 mV, so 5 ns sweep segments read unsettled frequencies.
     - Every cell switches in its drain with its gate on vbias, and every sweep checks its own settling.
     - Every cell switches in its drain or steers its current. The sweep reads each code in two quarters of its segment and fails when they differ by more than 300 ppm, read on ring stage 0 because the spine's fast edges at a 5 ps step scatter single periods by 0.5 ps, and the dco bench times a one-unit coarse step and a 63-LSB fine step (rows dco_coarse_settle and dco_fine_settle).
   * - R20
     - major
     - The dco sweep aborted at ff with a time step too small at the dco_en code-line inverter.
     - Start from a converged operating point with the code lines settled before the ring is released.
     - The stop came from releasing a stopped ring in a high band, where the whole header current lifted vddr before the ring ran. Every sweep now releases the ring in band 0 and walks the coarse lines up once it runs, and the dco bench runs whole at ff (run /tmp/runs/dcoff-dco-ff). The model bench's operating sweep still stopped at 0.95 ns at ff, in the ring's first edges after release rather than in the walk, and a time point every 2 ps over its start let the whole model bench run at ff (run /tmp/modelff/ff1).
   * - R21
     - major
     - The overlap at the coarse major carry read 10 % at tt from unsettled segments, where settled readings give 44 %.
     - Settled readings, with mismatch as the real threat to overlap.
     - The dco band_overlap row at every corner, from settled readings, and the dco_mismatch bench.
   * - R22
     - minor
     - The output buffer's bench drove the ring node with 1.5 to 1.9 times the ring's real swing.
     - Drive the buffer bench with the levels that the ring bench measures at the same corner.
     - The outbuf bench drives the buffer with the extremes of ph0 that the sweep reads at its own corner.
   * - R23
     - blocker
     - The landed loop bench did not lock at tt, because its preset came from unsettled readings at another step limit and an extrapolated slope, and a noiseless proportional step holds only about 0.5 MHz.
     - Refine the preset at the loop deck's own step limit on measured codes, with the gains from the same readings.
     - In the whole form the loop bench runs three pre-rolls of the whole deck side by side and interpolates the code and the gains between the two measured codes that bracket 4.0 GHz. In the two-run form, which sign-off now runs at every corner, pre-rolls run one after another on measured codes until one reads within one fine LSB. With time points forced every 2 ps around each reference edge, where ngspice had stopped, the loop locked at tt, ss and ff in the whole CI run of commit 6770d17 (/tmp/ci13), so lock_transistors_tt and lock_transistors are met.

Third round
-----------

A review of the design against its sign-off run, which reran block benches at the crossings and the model on cases it had not been tuned on. The table keeps the rows taken with the junctions and the unary fine array. The other rows of that round (R27 to R33, R36 and R37) are open, and their rows or parts stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R24
     - blocker
     - No device carried junction capacitance. The cards run with bulkmod = 1, whose diodes scale with asej, adej, psej and pdej, and these default to zero. With 0.02 fF a fin on each terminal of the ring stage alone a review run read the top code at 1.48 GHz instead of 5.31 GHz.
     - One per-fin geometry from the tt card and the 54 nm gate pitch (221e-18 m2 and 68 nm of edge a fin, shared diffusions halved), written once in *Junctions* with its reason, and carried by every device in circuits/ through fin_area and fin_edge. The ring and dco benches also read the top code at tt with the full-perimeter bound (918e-18 m2 and 122 nm a fin).
     - ``make check-junctions`` (part of ``make test``) fails on any device without its four values, and on its bare case. Every bench ran again with junctions. The dco bench prints fmax_bound_ghz at tt, which no row judges: 4.899 GHz against 5.923 GHz with the chosen geometry (run /tmp/ring/dco2-tt, schematic).
   * - R25
     - blocker
     - The lowest code read 2.782 GHz at the fast, hot crossing (ff, 125 C, 0.665 V), and the dco bench found no operating point at the slow, cold crossing (ss, -40 C, 0.665 V).
     - The range is set at the crossings. The base cell went from 560 to 240 fins, the ring stage was resized for its junctions, and the DCO sweep carries a 1 Gohm shunt on every node, as the ring bench does.
     - Rows range_low_fast_hot (at most 2.3 GHz, band sweep of the bench model_lock) and range_high_slow_cold (at least 4.4 GHz, bench dco_ends), with at settings: 2.169 and 4.818 GHz in the CI run /tmp/ci16 (schematic). The model's temperature ramp at ff (row handover_ramps, open).
   * - R26
     - blocker
     - The header's segment carries stepped from -5 to +9 LSB under mismatch, which took the bandwidth to 12 MHz and the margin to 22 degrees with the integral path dithered across one.
     - The fine code is a unary array of 127 one-fin cells in thermometer order, each with its own drain switch, and the 3-bit delta-sigma modulator dithers the next cell through a path of its own, so every step of the code is one cell and the dithered code has no carry of two cells. The zero stays at 1.2 MHz. The logic, the d_cosim wrapper, the loop deck, the DCO sweep and the model follow the new lines.
     - Row dco_mismatch_monotonic (every fine step positive over eight seeds: 5.3 to 11.3 LSB a cell in the CI run /tmp/ci16, schematic). The model bench's bandwidth and phase_margin rows with the largest and smallest cell of that run under the loop at every corner. tb_pi_filter and tb_dsm check the thermometer lines and the dither.
   * - R34
     - minor
     - The detector's trim was ideal capacitance that scales with the passives while the delay that it trims follows the devices: with junctions, 1.52 fF read -0.04 ps at tt, -6.33 ps at ss and +2.27 ps at ff, and the settling run at ss sat near that offset and never locked. The bbpd bench drove an ideal complementary fb and fbb, and its bisection had no bracket check.
     - The trim is the gate of a 13-fin dummy inverter a side, whose output swings freely, so it follows the devices. The bbpd bench takes fb and fbb from a copy of the programmable counter's output stage, and its bisection runs over ±16 ps and fails when the decision never flips inside it.
     - The bbpd bench at every corner: +0.62, -0.44 and -0.03 ps (runs /tmp/det/run_k13_tt, run_k13_ss and run_k13_ff, schematic). The model bench bisects the flip point at its own corner and reads the spur row at the worst mismatch seed as well.
   * - R35
     - blocker
     - Junctions could take the ring and header over the power row, slow the top code at the slow, cold crossing and slow the TSPC dividers.
     - The budgets were taken again with junctions before resizing. The varactors have their gate on x and their shared diffusions on the boosted nodes, at l=100n, and the load device went from 9840 to 800 fins, so each node holds its capacitance with fewer fins. The dividers needed no change.
     - Row power at tt (loop bench, 7.32 mW in the CI run /tmp/ci16). Rows range_high at ss and range_high_slow_cold. Row divider_ratio at every corner, and the divider bench at both crossings (no error, runs in /tmp/blocks).
   * - R38
     - minor
     - Several block benches stood in for their neighbours: no buffer on ph0 in the ring bench, plain capacitors in the prescaler and counter benches, a stimulus chosen by the capacitor scale in the buffer bench, and vddr from an ideal source in the ring-stage and bias benches.
     - Each block bench loads its block with its next stage, scales every capacitor with cscale, and takes its stimulus from the real neighbour: the ring's own ph0 for the buffer, the header and ring for vddr, the clk_loc driver and the sibling divider for the dividers, and the counter's output stage for the detector.
     - The block benches at tt, and the divider bench at every corner and both crossings (runs in /tmp/blocks and /tmp/ring).
   * - R39
     - major
     - At ff, 125 C, 0.665 V the first code missed band 0's bow by 15 LSB; cold starts took 3.3 us.
     - The trim reads code 512 first, then the half holding the target.
     - Row lock_time_fast_hot; tb_gain_trim's bowed bands.
