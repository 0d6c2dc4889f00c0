# Design failures

Each entry gives what failed, its cause and the fix. Runs are schematic simulations at tt unless they say otherwise.

## Ring DCO, header and bias

- **Ring would not start below 0.4 V and tuned only 1.5x.** With only out-gated presets, each boosted level was clamped about one threshold inside its rail. We added presets gated by the front inverter's output (x), LVT varactors and an overlap load, which gave 1.65 to 5.67 GHz at tt.
- **Ring deadlocked at start.** With only x-gated presets the outputs floated at a mid level from rest. A weaker out-gated preset pair was kept beside the x-gated one.
- **Small test ring misled the sizing.** Its fixed wire loads made it about 25 % slower per mA than the full-size ring. The full ring was rescaled by 1.45, then by 0.92.
- **Dither moved the header current by 104 LSB.** Gate-switched fine and dither cells dumped their gate charge onto the high-impedance vbias, which the header multiplies about 375 times. The fine and dither cells now switch in the drain, and the shift is below 0.05 LSB. A 20 kohm, 2.5 pF filter was tried first and slowed the bias settling beyond 200 ns, so vbias carries 1 pF instead.
- **Bottom band at 2.79 GHz at ff, 125 C.** The weak-inversion bias runs 56 % high there. The base cell went from 540 to 430 fins, giving 2.40 GHz.
- **Ring bench read 5 % fast.** It measured during start-up. The bench now measures after 5 ns (10 ns on the bottom code).
- **Inverter chain bench lost its signal.** Its operating point had no static path and a 0 to vddr drive is too small for a bootstrapped stage. The chain now starts from .ic and is driven with boosted levels.
- **C2 came out at 49100 fins instead of 53400.** A resizing script matched a prefix. C2 is now set by hand.
- **Binary header weights broke under mismatch.** Ten draws of 15 mV moved the fine major carry by -101 to +100 LSB and left 7 of 10 coarse carries under 25 % overlap. Every weight is now built from equal cells: 31 coarse units of four cells and 15 fine segments of eight, switched in thermometer order, with only the six lower fine bits binary.
- **Proportional cells kicked vbias.** With their drains steered into the line but no cascode, the 32 cells at l=1700n coupled the drain swing through their gate overlap and the step read 1.2 of 6.9 LSB after 4 ns (dco_dac bench at tt). A cascode with its gate on vddr now holds each cell's drain, which brought it to 5.6 LSB after 4 ns.
- **Compensating the steered bits made the fine step worse.** Devices on fl5 and fl4 like those of the fine segments raised the error 4 ns after a fine step from 0.4 to 2.3 LSB at tt and from 1.6 to 4.4 LSB at ff. They were removed.
- **Timestep too small at the en driver at ff.** The base switch had 8 fins per cell fin, and its gate coupled enough of a vddr step into en to stall the kit inverter (dco_dac bench, fine step). It now has 2 fins per cell fin.
- **Top band at 4.36 GHz at ss.** The 31 units of 68 fins carry less than the old binary coarse cells. The base cell went from 430 to 560 fins.
- **Sweep readings drifted after the release.** With vddr free in the operating point it settled at 0.52 V under the stopped ring and fell to 0.32 V when the ring started, which coupled about 3 mV onto vbias and left code 16:512 0.6 % off after 10 ns. The operating point now holds vddr near its running level.
- **Coarse steps kick vbias.** A step from band 13 to band 14 raised vbias by about 4 mV, which decayed over about 6 ns and left the frequency 1.5 % off for 10 ns (dco sweep at tt). The gate-switched base and coarse cells put their gate charge on vbias, as the fine cells did. All cells now switch in the drain with a compensation device on each line, and a one-unit step settles within 0.1 % in 2.0 ns (dco bench at tt).
- **Band readings on the lowest bands were unsettled.** With 4 ns a code, the two readings of a code differed by up to 4.3 % (ss) and 4.7 % (ff) of the band's width on the lowest bands, where the ring's 15 ohm into 60 pF settles with about 1.1 ns. The sweep now holds each code for 6 ns and the bench holds the readings to 2 % of their band's width.
- **Fine settling read 7.5 ns at tt.** The frequency over 2 ns windows wanders by about 4 LSB at a 5 ps step limit, from the interpolation of the crossings, so a settled ring looked unsettled. The bench now judges the fine step on vddr averaged over eight whole ring periods, which gives 3.26 ns on the same run.
- **Mismatch operating points did not converge.** With every line on an ideal source, gmin and source stepping both failed and one operating point took about 4 minutes, and a DC sweep over a code index stopped after its first point. The bench now solves one operating point a seed with every line on through a kit inverter and reads each cell's current from the device.
- **Fine code reverses at its carries under mismatch.** With 15 mV on every device, each of the 15 segment carries trades eight fins for seven fins and seven l=390n cells, a step of 3.4 LSB sigma, and every one of the eight seeds reversed at one of them (worst -5.16 LSB, bench dco_mismatch at tt). Nested segments made every segment carry positive but moved the reversals to bit 5 inside the segments, lower bits built from 1-LSB cells left them at bits 5 to 3, and a unary fin for every 8-LSB step still trades one fin for seven l=390n cells 127 times a seed (worst -0.12 LSB, two seeds reversed). Not fixed: a monotonic code needs 1150 to 5000 header devices (see *Monotonic fine code under mismatch*).
- **A shared cascode spoils the averaging of a group of l=390n cells.** At the top code these cells have only 0.13 V across them, so the threshold of the group's one cascode moves all of them together, and a group of 32 cells varied by 5.0 % where its cells alone give 1.9 % (bench dco_mismatch at tt, /tmp/finedac/a3). Not changed in the tree, where the largest such group is bit 2 with four cells.

- **DCO sweep stopped at ff on a code step.** With the drain-switched header, the sweep stopped with a time step too small on the first all-lines fine step at 20 ns (plain trap), at 40 ns with gear and at 60 ns with a small trap damping (xmu = 0.4), each time naming the dco_en code-line inverter. A buffer on en did not help. Without the charge-compensation devices (PMOS with source and drain both on a code line) the sweep ran through at ff, so they were removed, and the sweep and the loop deck keep xmu = 0.4. The compensation is left to the equal-unit header.
- **The DCO sweep stopped at ff when it started in a high band.** The step deck released the stopped ring from its operating point at 16:512. The ring takes about 0.35 ns to start, and meanwhile the whole header current (about 14 mA at ff) charged vddr from 0.331 to 0.405 V, so the ring started with ph0 at -0.2 V and ph4 0.21 V above vddr, twice the running boost. ngspice stopped at 0.389 ns in that start. A scratch copy cut to 1 ns stopped at the same time point with an ideal source and 2 kohm in place of the kit inverter on dco_en, so the inverter was not the cause. It ran through with a 4 ps step limit or with vddr started at 0.29 V, so the stop sat on a knife edge of that start. The band sweep, which starts in band 0, never stopped. The sweep now releases the ring in band 0 with the first code's fine lines and vddr at the first code's level, and once it runs, walks the coarse lines up one unit every 25 ps. The ff step deck then runs through (scratch run /tmp/runs/dcoff-s6ff), with vddr peaking at 0.377 V.
- **A slow walk to the first band lifted vbias at ss.** A first walk started from vddr at the level of band 0 and stepped a unit every 0.25 ns. It ran at ff, but at ss vddr rose about 60 mV with it, which lifted vbias by about 0.6 mV through the gate overlap of the header cells, and the bias reference took it back with about 10 ns. The fine step then read 5.61 ns with the fine lines walked as well and 5.47 ns with them held, against 4.87 ns from the old start (scratch runs /tmp/runs/dcoff-s3 and /tmp/runs/dcoff-s5). Starting vddr at the first code's level and walking a unit every 25 ps, quicker than vddr follows, leaves vbias within 0.03 mV of its final value by 6 ns, and the fine step reads 4.84 ns (scratch run /tmp/runs/dcoff-s6ss).
- **Fine step settles in 4.87 ns at ss.** The step deck's fine step (17:480 to 17:543) must bring vddr, averaged over eight ring periods, within one LSB (7.4 uV) of its final value in 4 ns. In the ss run (/tmp/runs/main-dco-ss) the averaged vddr approaches with a time constant of 0.75 to 0.86 ns, the ring's 10.6 ohm into the 72 pF of decoupling at ss (0.44 ns at tt), and that exponential alone, extrapolated, would read about 4.3 ns by the bench's measure. On top of it the step lifts vbias by about 10 uV, which the bias reference returns over about 5 ns, and that keeps vddr 3 to 5 uV low from 2.5 to 5 ns and gives 4.87 ns. A scratch probe with 36 pF of decoupling cut the fast part (42 uV left after 1.4 ns against 94 uV) but read 5.17 ns against 5.61 ns on the same start, because the vbias tail then sets the figure (scratch runs /tmp/runs/dcoff-s4 and /tmp/runs/dcoff-s3). The tail was the bias reference's recovery, and the decoupling alone cannot meet the row. With the scaled bias reference the step lifts vbias by about 6 uV, which is back within 1 uV about 2 ns later, and the fine step reads 4.12 ns at ss (bench dco at ss, run /tmp/bias/dco-ss2). Still not met: vddr's own time constant now sets the figure. The scaled bias reference later took the tail to about 2 ns (4.12 ns, run /tmp/bias/dco-ss2), With 40 pF of decoupling in place of 60 pF the fine step read 3.29 ns at ss (run /tmp/decap/dco-ss), but the step deck's readings at ff then drifted by up to 369 ppm within a segment and failed the bench's 300 ppm check (whole CI run /tmp/ci6), so the decoupling is back at 60 pF and the row is open at 4.12 ns.
- **The scaled bias reference ran with en low.** Scaled to 0.77 mA a branch, the loop started by itself while vdd ramped and held vbias at 0.254 V with en low, so the header drew 7.3 mA (scratch run at tt, /tmp/bias/scratch). The 2-fin Nmen could not pull vbias up against Nm2. Nmen now has 32 fins, and until en rises vbias stays within 2.2, 8.1 and 1.2 mV of vdd at tt, ss and ff (bias bench, runs /tmp/bias/bias-C).
- **A pair ratio of 32 moved the header current at ss.** It cut the vbias noise at 1 MHz from 4.61 to 3.61 nV/rtHz at tt against a ratio of 8, but with the resistor set for tt the header current came out 1.7 % low at ss and 1.0 % low at ff (scratch operating points, /tmp/bias/scratch). The reference uses a ratio of 16, within 0.7 % at all three corners.
- **Sweeps that walk to a first code stop at ff.** The loop bench's fine sweep at ff walks the coarse lines from band 0 to 13:512 one unit every 25 ps, and stopped at 0.59 ns with a time step too small at the dco_en line's kit inverter (run /tmp/s/loopff2), as the model bench's operating sweep stops at ff at 0.95 ns. Short copies of the sweep at ff ran through the walk to 13:512 with 50, 100 and 250 ps a unit, but with 100 ps the walks to 4:0 and 8:0 stopped at 0.92 and 0.78 ns on the en_gate and dco_en inverters (/tmp/x3). With the three enable lines driven by DC sources through 2 kohm instead of kit inverters, the walks to 4:0, 8:0 and 13:512 at 25 ps stopped at the same times on the dco_en node itself, and 18:0 ran through (/tmp/x4). So the stop sits in the header's enable switch (1120 fins, gate on dco_en, source on vddr) while vddr moves at ff, -40 C, and not in the line driver. With 0.25 ns a unit the walks to 3:0, 4:0, 8:0, 9:0 and 13:512 ran (/tmp/x7, /tmp/x3), and the loop bench's fine sweep now walks at that rate. The DCO bench's band sweeps start in band 0 and do not walk, and its step deck's walk to 16:512 runs. The model bench's operating sweep still walks at 25 ps.
- **The stop at ff lies in the ring's start, not in the walk.** The model bench's operating sweep at ff starts at 3:0 and stopped at 0.95 ns (whole CI run of commit b4556d1, /tmp/ci4), and a scratch copy stopped at the same time. With the walk held back until 2 ns, the same start stopped at 0.975 ns, and 8:0 at 0.785 ns, before any coarse line had moved. Released in band 0, the ring makes its first edge about 0.9 ns later at ff (0.8 ns at tt and ss in the same CI run), and meanwhile the header lifts vddr from 0.276 to 0.353 V. The first edges then take ph4 0.16 V above vddr and ph2 0.15 V below ground, and at a 5 ps limit ngspice failed to converge there on some starts. Of nine short starts at ff, 3:0, 4:0, 8:0 and 13:512 with the 25 ps walk and 3:0 and 8:0 without it stopped between 0.59 and 0.98 ns, while 2:0, 5:1023 and 16:512 ran (scratch runs /tmp/modelff/p1, b_* and t1_*). In these runs the node named was always inside the kit inverter on dco_en or en_gate, two lines that never switch, so it marks where the error showed rather than a cause. With a time point every 2 ps over the first 3 ns all nine ran (/tmp/modelff/g_*), and so did 3:0 and 8:0 without the walk at a 2 ps limit over the whole deck (/tmp/modelff/s2_*). The sweep script now takes `--start-step`, which places a time point every given step from the release until 2.5 ns after the walk, and the model bench's operating sweep uses 2 ps. Its codes are still read at 5 ps, and the dco and loop benches keep their starts. The operating sweep alone then ran at ff (/tmp/modelff/sweep_ff), and so did the whole model bench (/tmp/modelff/ff1). At tt the same sweep read every code within 276 ppm of the CI run of commit b4556d1, with vddr and power equal to five digits, while the two quarters of one code differed by up to 365 ppm in that run (/tmp/modelff/sweep_tt).

## Output buffer

- **Spine duty 46.3 % at ss, 5.5 GHz.** The clk_loc driver (2 fins) and the ICG clock driver (1 fin) missed the rail with 39 to 49 ps edges. They went to 3 and 2 fins, giving 48.3 %.
- **Spine duty 51.4 % at tt.** A 20-fin PMOS in the spine stage, tried to correct ss, overshot at tt and ff. The stage went back to 16/16 fins.
- **First cycles at 65 to 70 % duty in the bench.** A source starting at -0.12 V put the coupled node 0.25 V off its bias for more than 6 ns. Rf went to 1 Mohm, the source starts at its mean and figures are taken from 8 ns.

## Bang-bang detector

- **Operating point would not converge with the supplies up.** The dynamic nodes are high-impedance and the model has no limiting. The bench ramps both supplies over 200 ps.
- **Sense amplifier stalled near balance.** At +8.3 ps one output sat at 0.34 V for 1 ns, because the rail-to-rail input turns one input device fully off and its side floats. An always-on 1-fin link between the two internal nodes fixed it (36 to 77 ps to resolve at every corner).
- **Decision flipped at +8.4 ps.** The sense amplifier's aperture sits behind the clock buffer. A trim load on the data buffers moved the flip point to -0.07 ps.
- **Trim drifted over corners.** An ideal capacitor alone moved the flip point by -1.6 ps at ss and +0.7 ps at ff, and a gate capacitor alone by +1.2 and -1.2 ps. The trim is split between the two (-0.07, -0.36 and -0.33 ps at tt, ss and ff).

- **The loop deck stopped at a reference edge.** At tt the whole transistor loop stopped with a time step too small at 86.9 ns, the same time on a second run, with singular-matrix warnings on the trim PMOS of the detector's data buffer (gate on the data node, drain, source and bulk on vdd). With ideal capacitors in place of the two trim PMOS the same deck ran through 130 ns. The trim is now 0.72 fF of ideal capacitance a side (flip point -0.02 ps at tt, -1.62 ps at ss and +0.62 ps at ff, bbpd bench), so its corner drift is that of an ideal trim.

## Feedback divider

- **Operating point failed.** TSPC outputs float while the clock is low. The benches run from uic, and the loop deck from an operating point with a 1 Gohm shunt on every node.
- **A sagged from 0.70 to 0.53 V in each clock-low phase.** The clock device at the bottom of the stack shared charge. The clock device is now on top in every flop.
- **a_in rose to 0.27 V and a_pre sagged to 0.35 V.** The b device above mc shared charge. mc now sits above b, and the counter's select enables above their data devices.
- **A flop output dipped to 0.37 V at ff.** A 1-fin evaluate pair raced stage 3. The evaluate pair went to 2 fins and the stage-3 clock device to RVT (worst dip now 0.45 V, never reaching mc, fb or fbb).
- **fbb fell 8 ps before fb rose.** The fbb path had one inverter fewer. A pass gate in the fbb path and a 2-fin fb_n brought the skew to +1.1 ps.
- **clk to fb took 66 ps.** pout went through two inverters after A. pout is now taken from a_pre (48 ps).
- **Edits did not show in scratch runs.** The scratch decks included an old copy of signoff's cells.spice. They now include only the kit cells.
- **Invalid Johnson cycles at P = 6 and 8.** The programmable counter only leaves them through restart, so the logic holds restart until the tap clock has released its reset.

## Divide-by-8 tap

- **Plain Johnson counter: 8 of 16 start states failed.** From the invalid states j3 rose three times in 8 clocks. Stage j1 now takes j2 AND (j3 OR j1), which leaves the valid cycle unchanged and reaches it from every state within 5 clocks.
- **Timestep too small at ff.** A kit inverter driving the bench clock failed on its own parasitic node. The bench drives the clock from a pulse through a resistor.
- **Operating point went to NaN at ff and at ss, -40 C.** The dynamic nodes float with a forced state. A 1 Gohm shunt on every node (rshunt) fixed it.
- **Clock load read 0.12 fF.** Averaging v times i under a slow ramp is nearly lossless. The bench integrates the source's charge over one rising half-period.

## Logic

- **Reset missed at time zero in Verilator.** A flop held in reset from time zero saw no negedge. The synchronisers hold 1 while in reset, and the loop deck takes rst_n from high to low after time zero.
- **vlnggen rejected -G values.** A 32-bit value against a 5-bit parameter is a fatal WIDTHTRUNC. The d_cosim wrapper takes plain integers and sizes them inside.
- **vlnggen wrote a hidden library.** It names its output after the first argument ending in .v. The build links the wrapper as flebo_cosim.v.
- **A comment broke the Verilator build.** A comment line starting with the tool's name was read as a pragma. It was reworded.
- **Icarus printed sorry notes** on constant selects inside always_* blocks. The saturation moved to continuous assigns.
- **Icarus rejected a part select of a function's result** in the filter's thermometer lines. Each line now has its own function of the exact width.
- **The relock after a warm start lost lock twice (tb_flebo_ctrl).** Acquisition stepped down a gear on the first balanced window, which a loop slewing through zero phase gives on its way past, while the integral had wound up. The loop then ran one-sided for ten windows in gear 1. Gears now step down on two balanced windows in a row and back up on two one-sided windows.
- **Adaptation ran KP the wrong way and stopped under jitter (tb_flebo_ctrl).** White noise on the detector gave nearly independent decisions, which is not what the arcsine rule describes, so the testbench now puts random period jitter on the ring. With that jitter, runs of one sign two windows long raised the gear in tracking, which stops the adaptation, and four one-sided windows could end lock. Tracking no longer gears up, acquisition gears up after three one-sided windows, and a one-sided loss of lock takes 16 windows.
- **vlnggen could not build a 97-bit output vector.** Its shim handles ports of at most 32 bits. The d_cosim wrapper has three output vectors of 17 to 32 bits, which Verilator keeps in declaration order, and leaves out the status flags.
- **Icarus 13 called known outputs unknown.** $isunknown gave 1 on a 54-bit concatenation whose bits were each 0 or 1. The testbenches test each output bit with !== instead.
- **A stale tap count went unseen in the counter test.** In zero-delay simulation the counters step in the same instant as j, so a copy of freq_count that always read the rising counter still passed. The test now delays the tap by 60 ps, and that copy fails it.
- **The watchdog's synchroniser sampled a combinational lock flag.** locked was tracking && !freeze, where freeze is set from the tap domain at any time, so a change of both on one edge could put a glitch into the tap-domain synchroniser. The lock flag is now a flop in the watchdog, cleared by whatever sets freeze and rising one reference edge after freeze is released, and the synchroniser samples that flop.
- **A metastable sample could reach the dither line.** dsm sampled frac from the reference domain in the same flop that drove dith, so a sample that went metastable drove the header directly. frac now has its own sampling flop, and dith comes from a second flop behind the accumulator, which adds one tap cycle to the fractional bits only.
- **Cold starts and relocks over 3 us in the logic bench on the model.** With the typical parameters and the DCO's noise on, the cold starts at N = 16 and 12 locked after 3.14 and 3.40 us (bench logic, run /tmp/runs/logic-bench-tt1), and other noise seeds also gave relocks after a write of N that took over 3 us. The cause is the DCO's noise from the bias reference, which keeps the acquisition's balanced windows rare, as in the model bench's lock_time row. With that noise 12 dB lower every check passed. There is no fix in the logic, and the checks stay in the bench as failures. With the shared datapath of the gain trim the bench again failed two cold starts, at N = 16 and 14 after 3.13 and 3.52 us (run /tmp/runs/trim-logic). The warm starts added later failed once the same way, at N = 11 from codes 6 % fast, whose relock through a band search took 3.93 us (run /tmp/logicbench/logic2).
- **Gear 2 after a band handover lasted one balance window.** The sequencer put the loop in gear 2 at a handover but kept the balance flag of the window before, so the first balanced window after the step took it to gear 1. In the logic bench's temperature ramp at N = 10 (run /tmp/logicbench/run1) gear 2 lasted 11 cycles after the handover from band 3 to band 2, and the loop then spent about 8 us slipping cycles in gear 1 with the output up to 4.3 cycles off in a 32-period window. The count of balanced windows now starts again at a handover, the window that the handover falls in counts for nothing, and a handover on the same edge as a gear-down still sets gear 2. tb_sequencer checks all three. With the fix the N = 10 ramp still read 4.03 cycles (run /tmp/logicbench/logic2), because the band step itself is off (below).
- **The handover lands about 0.8 % off at N = 10 (logic bench on the model, open).** The band step is measured once, between the calibrated band and the next one up, and used for every handover in both directions. In the ramp at N = 10 the step came from bands 4 and 5 at -40 C, where the model's band 5 is interpolated between the measured bands 4 and 8, and the handover moved the integral by about 465 LSB where the measured bands 3 and 4 need about 540 (run /tmp/logicbench/logic2). With the DCO's noise at the typical parameters the loop held lock but left the lock window for a few microseconds. With both noise coefficients 12 dB lower, adaptation had taken KP down to 6, and the loop lost lock at that handover and relocked through a band search (scratch run /tmp/logicbench/scratch-lownoise). Not fixed. The measured pairs of bands 3 and 4 and of 15 and 16 both give about 540 LSB, so the interpolated band 5 rather than the header may set the error, and a table with the bands of the ramp measured would tell. If the header shows it too, a band step measured in the direction of the handover would remove most of the error.
- **Lock lost in tracking at N = 16 with the DCO's noise alone (logic bench on the model, open).** With the temperature held at -40 C, N = 16 lost lock after 667 us with no handover (scratch run /tmp/logicbench/scratch-flat-cold). Runs of equal decisions grew beyond 512 KP/KI, about 66 cycles with KP held at the 32 cells of the bank, where the integral outruns the proportional path. The noise is 12 dB above its target in these parameters, as for the cold starts above.
- **First codes up to 65 LSB off in the narrow upper bands (logic bench on the model).** The band edge sweep missed a 32 LSB rule in 35 of 128 band edges (run /tmp/logicbench/logic2) and in 25 in the CI run /tmp/ci13. The rule was unsound (design review, R33): one count of a 64-cycle gain window moves the first code by 768 LSB over the count difference, which is 37 to 73 LSB in the narrow upper bands, so the misses came from the measurement itself. The bench now judges the first code by the table's frequency there, within 1.5 counts of N f_ref, and no start in those bands misses (run /tmp/wt-logicbench-runs/logic-final). A fourth count of 96 or 127 cycles at the first code had removed most of the LSB misses but took the cold start at a table scale of 0.79 to 3.03 and 3.16 us, so it was not kept (see the attempts note of logic_bench).
- **A target on the lowest or highest code of the whole range could end in the fail status (logic bench on the model).** A first code outside 0 to 1023 moves the trim one band, but band 0 has no band below and band 31 none above, so a target on the end code itself failed whenever the interpolated code came out past the end by its own count error. In run /tmp/logic12/run1 this ended one of 16 starts at the bottom of band 0 at N = 10 in the fail status, and the top of band 31 had done the same in earlier runs. The gain trim now clamps a code that lies past the end of band 0 or band 31 by at most 1.5 counts of its gain windows (1152 over the count difference, in LSB), which covers the 4/3 count that extrapolating from codes 128 and 896 to the end can add. A target that no code reaches is then left to acquisition, which times out, so it still ends in the fail status. tb_gain_trim checks the rule at both ends and that band 14 still moves. Run /tmp/logic12/run3 passed every start at the bottom of band 0 and every fail-status check but one, which is discussed with the logic bench's attempts.
- **KP wrapped to 0 to 6 on an adaptation step up (found by reading gain_trim).** The step up summed KP and its eighth in the 6-bit word, so a KP of 57 to 63, which only a WARM_GAINS write can load, passed 63 and came back as 0 to 6 cells, with KI recomputed from it. The sum is now taken in 7 bits and stops at the bank's 32 cells, and tb_gain_trim steps up from 40, 56, 57 and 63 and expects 32 with KI following. KI itself is formed from a product and held to 1023, so it cannot wrap this way.
- **A long reference outage in tracking raised fail (logic bench on the model).** The start-up timeout counted tap cycles whenever the lock flag was down, and the flag falls with no_reference, so an outage from tracking raised fail while the gate stayed open and the spine carried the held clock. In the bench's 10 us outage fail rose after 8.20 us at N = 16, 8.75 us at N = 15 and 9.37 us at N = 14, and at N = 13 it rose 10.10 us in, during the relock (scratch copy of the tree without the fix, /tmp/logic12/oldwd). The timeout now also stops and clears while en_gate is high, so it counts from zero once the gate closes for the relock. tb_ref_watchdog holds a 20 us loss with the gate open and then times out 4095 tap cycles after the gate closes, and the logic bench checks fail at every outage (run /tmp/logic12/run4).
- **Icarus printed sorry notes on the shared multiplier.** The operand select read slices of the product register inside always_comb. The slices are now continuous assigns.
- **A cancelled trim handed its window to the next one (tb_gain_trim).** The testbench's counter was still counting the cancelled window when the next trim started, so that trim took an early count, and its done came 4 cycles after the reference's. The testbench now lets the window run out before it starts again.
- **The band handover lost lock under temperature and supply ramps (model).** In the model's ramp runs with the 12 dB quieter DCO and the measured slopes, five of the eight ramps at N = 10 and 16 lost lock (run /tmp/handover/basecount). A handover from band 12 to 13 landed 78 LSB from where the integral settled, because the model's band steps differ by up to 70 LSB between neighbours and the calibrated step comes from one band. Gear 2 scales with the adapted KP (KP 10 gave 5 LSB of proportional step, and KP 4 only 2 LSB), so the loop slewed for about 230 cycles to 800 ps, swung back, and the lock detector saw 16 one-sided windows. At N = 10 with KP 4 the loop slipped cycles. The filter now learns each direction's band step from where the integral settles after a handover, and lands with two pairs of fixed gains that do not depend on KP. The same runs then held lock with 47 to 138 ps of edge error at worst (run /tmp/handover/final-count).
- **The cold start in tb_flebo_ctrl slowed from 2.12 to 2.37 us with a trim one cycle shorter.** The words were unchanged, but the restart came one cycle earlier, and the acquisition's gears, which step on 16-cycle balance windows, took 161 cycles instead of 97. A copy whose trim waits that cycle locked at 2.12 us again. The cold start stays within 3 us and nothing was changed.

- **Lock lost on a swing through zero phase.** The lock detector counted one-sided balance windows of either sign towards its 16-window loss rule, so a loop that slewed late for ten windows and then early for ten, as after a band handover, lost lock while it was pulling in. The model's ramp runs at the typical corner showed such drops at KP 32. The run now restarts at one window when the sign changes, as the rule intends, and tb_lock_detect holds 160 cycles late followed by 160 early without a loss and still drops lock on 272 cycles of one sign.

- **Bandwidth collapsed with the low-noise bias reference.** With the DCO's noise cut by the new bias reference, the model bench read 2.2 to 2.4 MHz at tt and 0.8 to 1.3 MHz at ss (run /tmp/check/model-ss), where KP had adapted down to one or two cells. At ss the detector's own noise (0.5 ps in the model) outweighs the DCO's, so the share of equal consecutive decisions stays between 0.76 and 0.85 at every KP, under the target of 3523 in 4096, and the adaptation walked KP to one cell. KP now never adapts below a quarter of its calibrated value, and the reset value of ADAPT_TARGET is 3460. On the block fits of those runs the model then gives 3.0 to 3.1 MHz at tt, 3.0 to 3.5 MHz at ss and 4.0 to 4.1 MHz at ff, with 57 to 68 degrees.

- **A target on the end code of the whole range never locks (logic bench on the model, open).** In run /tmp/wt-logicbench-runs/logic-final the 4 starts with N f_ref exactly on fine 0 of band 0 or fine 1023 of band 31, at N = 10 and 16, had no lock 6 us after reset and were in a second band search. Earlier runs judged these starts only at their first code, or called some of them unreachable through a rounding of the scaled table (design review, R33), so the missing lock went unseen. At the top of band 31 (scratch copy of one start, /tmp/wt-logicbench-runs/scratch) the first code was clamped to 1023 as intended, but in gear 3 the code word sat at 1023 on up decisions and about 40 LSB inside it on down decisions, so the mean frequency could reach the target only with nearly every decision up. The balance windows stayed one-sided, acquisition never geared down, and after 1024 cycles the attempt went back to the band search. Not fixed. A target within half of the geared proportional step of an end code needs the filter to keep its swing symmetric there, for example by holding the integral that far inside the end, which has not been tried. The range rows at the crossings keep real targets well inside the ends, so only the sweep, which scales the table onto each end, reaches these cases.
- **A first code 1.56 counts off at the bottom of band 4 at N = 16 (logic bench on the model).** One of 28 starts (target 0.2 % below band 4, in band 3, phase 0.797) took code 536 where the table gives 521, 1.56 counts against the 1.5 of the bench (run /tmp/wt-logicbench-runs/logic-final). The trim interpolated linearly between the counts at codes 128 and 896, and at that target the bow of band 3's fine curve alone put the linear code 0.69 counts off (6.5 LSB, from the model's table at a scale of 1.53). Fixed by the trim that reads the half of the band holding the target (next case). The worst first code of the band-edge starts is now 1.13 counts (bench logic, run /tmp/w20/logic-a).
- **Cold starts took 3.3 us at the fast, hot, low-supply crossing (model).** At ff, 125 C and 0.665 V, 2.5 GHz falls in band 0, where vddr sits lowest and the fine curve bows most: 2.169, 2.482 and 2.760 GHz at fine 0, 512 and 1016 (bench model_lock, run /tmp/w20/lock-ffhot-a, schematic). The trim placed the first code on the line through its counts at codes 128 and 896, about 15 LSB high, and band 0's high gain gives the smallest KP and KI of any band, so acquisition slewed that error out slowly. On that run's parameter file the earlier trim locked in 3.33 to 3.39 us at N = 10 over noise seeds 1 to 6 (the model of commit 82a0dce, run by hand with the two slopes set to zero, which a run at the table's own temperature and supply never reads). No bench had measured lock time at that crossing, since the model bench runs only at tt, ss and ff. The trim now counts code 512 first, then code 128 or 896 on the side of the target, and takes the first code and the gain from that half, still in three windows. The same file then gives 2.56 to 2.75 us, and the bench model_lock judges it as row lock_time_fast_hot. The gain from a half band carries twice the relative quantisation of a whole one (about 2.3 % rms at N = 16 at tt, from 17.7 counts across the half), and the extrapolation to the ends of the fine range can now add 5/3 count, so the clamp at the ends of the whole range covers 5/3 count.
- **Lock lost in the temperature ramp at N = 10 (logic bench on the model, open).** In run /tmp/wt-logicbench-runs/logic-final the lock flag fell 910.1 us into the ramp from -40 to 125 C, in tracking and 160 us after the last handover (band 2 to 1), and the loop came back through the frequency check, restart and acquisition within 0.7 us, without a band search. A scratch copy of the ramp (/tmp/wt-logicbench-runs/scratch) showed KP adapted down to its floor of 3 cells with KI 23. The integral then moves at most 0.011 LSB a cycle while the ramp needs about 0.006, so about three decisions in four must go one way. Balance windows with more than 12 of 16 decisions up become common, and a run of 16 of them trips the loss rule. The ramp at N = 16 and the earlier runs before the unary fine array held lock. Not fixed. The floor of the adaptation, or a KI that keeps its calibrated value when KP falls, would give the integral more slew.

## Logic through the OpenROAD flow

- **Yosys's ABC pass inside synth did not finish.** On the flattened logic (about 22,000 generic cells, 16,000 of them in the multipliers of gain_trim) it had run for over 13 minutes of CPU when it was stopped (run folder /tmp/runs/flow-try1). The flow's synthesis now skips that pass (`SYNTH_ARGS = -noabc`) and maps with the flow's own ABC script, and the whole synthesis took 2 minutes (run folder /tmp/runs/flow-synA).
- **A cell pattern found no register.** In OpenSTA the synthesised names keep their brackets escaped, so a pattern with `?` in place of a bracket matched nothing. The SDC writes the brackets escaped, and its pattern helper stops the flow on an empty match.
- **Setup missed by 7.9 ps after the gain trim shrank.** With the core at 40 % and the placement density at 0.60, the path from up through the sums of pi_filter to filter.sum_code[12] closed at -7.9 ps at the slow corner (run /tmp/runs/trim-flow), where the earlier logic had 23.7 ps. The repair works on global-route estimates and the extracted wires came out slower. The flow now repairs setup to a 40 ps margin, with the core at 30 % and the density at 0.45, and the same path closed at +0.7 ps (run /tmp/runs/trim-flow2).
- **A sparser placement did not shorten detailed routing much.** The router's first pass left 1860 violations at density 0.60 and 1824 at 0.45 on a core at 30 %, nearly all on M2 around the cells' pins, and detailed routing took 2146 and 1955 s.

## Measurement code

- **Power read 1.538 mW for 1.54 mW.** The test generator wrote points beyond the end of the record. It now drops them.
- **Waveform test cases were committed.** The generator and an ngspice probe deck now write them into build/ at test time.

## Closed loop

- **The stand-in DCO never started.** d_osc starts only from an operating point and the first deck ran from uic. The loop decks now start from an operating point with .ic on the ring, the bias and the dividers' state.
- **The behavioural loop locked 13 ps off.** An adc_bridge on the 20 ps reference ramp fires a step late, while the feedback's crossing came from a dac_bridge midpoint. The stand-in detector now takes the reference as events at the source's 50 % points and the edge error is read from its own view of both edges.
- **The first behavioural run took 124 s for its 32 ns pre-roll.** The 25 kit inverters on the code lines ran at a 0.5 ps step. The stand-ins pass clocks as events, so the all-behavioural loop runs at a 10 ps step.
- **A DCO sweep point read 0.94 V on vbias at the start.** Under uic a capacitor starts from the .ic values of its nodes and takes 0 for a node without one, so the 1 pF from vbias to vdd started with vbias above vdd. The sweeps now start from an operating point.
- **The loop with the transistor DCO did not lock (loop_dco at tt).** The preset fine code from the DCO sweep left the DCO 0.46 % slow in the loop deck, about 136 LSB, and the integral path moves 0.11 LSB a cycle. The pre-roll now measures its own frequency and corrects the fine code until it is within one LSB, and it lasts 40 ns so the bias has settled from the ring's start.
- **The transistor loop stopped at 219 ns at tt with a time step too small**, on a reference edge, after 44 cycles in which the edge error fell from 21.5 to 4.5 ps (about 0.45 ps a cycle). The header's charge-compensation devices were removed, as for the ff sweep. At that rate the 20 ps step takes about 40 cycles before the 50 held ones, so the run grew from 80 to 100 reference cycles.
- **The transistor loop still does not lock at tt.** In the CI run of the loop bench the first integral steps from the preset fine code 655 crossed the carry to 656, where five binary lines switch, and the edge error jumped from 20.8 to 28.6 ps within five cycles. The drain-switched binary cells put their channel charge on vbias, and without the compensation devices the carry makes a transient frequency step. The error then fell at about 0.3 ps a cycle until ngspice stopped at 283 ns on a reference edge with a time step too small. The equal-unit header removes the large carries. The stop on reference edges is not understood yet, and the attempts note of the row lock_transistors_tt keeps every run.
- **The preset's band sweep failed its own settling check.** Moved to the thermometer header, the loop's band sweep read every fourth band for 6 ns, and three codes read their two quarters up to 585 ppm apart, over the sweep's 300 ppm check. A step of four coarse units has not settled in 6 ns, which does not matter for choosing a band, so that sweep now checks to 1 % and the fine sweep keeps 300 ppm. At ss a first check of 3000 ppm was still too tight (3240 ppm on band 4).
- **The transistor loop at tt stopped at 170.9 ns with a time step too small** (cause unrecorded), on the equal-unit header, 6 ps after a reference edge as the logic's outputs switched. A pre-roll at ff stopped the same way at 0.538 ns, and with a 10 ps d_cosim delay another ff pre-roll stopped at 16.6 ns. The output bridges ran from vdd down to 0, and a dac_bridge with out_low above out_high steps at once instead of ramping, so every line inverter was driven by an ideal step. The logic's outputs are now complemented by d_inverters and ramped by bridges from 0 to vdd. A scratch copy of the 0.538 ns deck then ran its whole 3 ns.
- **The settling run of the two-run form stopped at 44.1 ns at tt** with a time step too small (cause unrecorded), on a reference edge, after the bridges were mended. Its stand-in DCO sums the code lines through step functions into the control of d_osc, so each line crossing stepped the control at once. Scratch copies with a 20 ps d_cosim delay or 3 ps adc_bridge delays stopped at 40.1 and 48.1 ns, while 10 ps of RC on the two sums (0.01 fF on their 1 Mohm loads) ran through (/tmp/s11_setA to D). The stand-in now has that RC.
- **The two-run form still stopped on reference edges in lock**, with a time step too small and the cause unrecorded: the tt transistor cycles at 86.96 ns, the ff ones at 50.94 ns (runs /tmp/runs/s11-loop-tt3 and s11-loop-ff3), and the settling run with the RC in its stand-in at 148.1 ns. Every stop came 13 to 14 ps after a reference edge with the feedback edge arriving at the same time, where the StrongARM decides near balance. A scratch settling deck with a smooth reference, which stopped at 40.12 ns, ran through with up held fixed in place of the detector, and with the PMOS link between pa and pb replaced by 20 kohm, but not with the link removed (/tmp/s11_e2, s11_f2, s11_f1). The always-on PMOS link sits at zero drain-source voltage at balance, and it is now a resistor of about its resistance.
- **With the resistor link an ff pre-roll stopped at 36 ps** (whole CI run of commit 6192b2b, /tmp/ci2), as the code lines first move from their operating-point levels to the preset after reset. A 0.2 ns scratch copy of that deck stopped at the same time with 20 kohm, 5 kohm, or 20 kohm with 0.05 fF across it, and ran through with the PMOS link back (/tmp/s11_36A, R5, C, N). The settling run at tt of the same CI run, with the resistor link and the stand-in's RC, stopped at 172.1 ns on a reference edge. The resistor stays because the PMOS stopped three decks in lock. At that time every code line sat at 0 in the operating point, since d_cosim holds its outputs at 0 until the logic first runs, and all of them moved to the preset at once about 30 ps later. The wrapper now sends each bit that is 1 after reset inverted and the deck restores it, so the operating point holds every line at its reset level and nothing moves after reset. The same 0.2 ns scratch deck then ran through with the resistor link (/tmp/s11_rl). The whole loop has not been run with it.
- **The stand-in DCO summed its code lines through step functions.** Each line counted through u(v - vdd/2), and the 10 ps RC after the two sums filtered nothing, because the B sources drive their nodes directly. Each line now counts through a smoothstep over its swing, which keeps the weights and the frequency at the rails (a pre-roll at fine 367 read 3999.98 MHz with either form, scratch runs /tmp/loop/s_old and /tmp/loop/s_new). It did not cure the stops. The same scratch settling run stopped at 192.1 ns with the step functions and at 296.1 ns with the smoothstep, each a few ps after a reference edge while no code line moved.
- **The settling run stopped where the time step grew to 5 ps at a reference edge.** The detector alone, driven by the loop's reference source (20 ps edges behind 50 ohm and 1 fF) and by 15 ps feedback ramps, stopped ngspice with a time step too small on one edge in 64 of 251 runs with the feedback ramp starting 9.5 to 4.5 ps before the reference (0.02 ps apart), and in a second window 7 to 8 ps after it (scratch folder /tmp/loop/bb). Every stop came 5.04 ps after a corner of the fbb ramp. From that corner the step doubled from 0.08 to 2.56 ps while the reference buffer's output fell, and the next step then failed at every size down to the minimum. Gear, gmin of 1e-10, trtol of 1, pure trap, no rshunt, a 5 or 200 kohm link, no link and an itl4 of 200 all still stopped. A step limit of 2 ps left no stop from -12 to +12 ps in 0.25 ps steps or in either window in 0.02 ps steps, and 3 ps none in the coarse sweep or the first window. A stop of the same kind ended the ten transistor cycles of the bench run at tt at 98.99 ns, 14.3 ps after a reference edge, and its settling run at 164.1 ns, 13.1 ps after one (/tmp/loop/tt1). The transistor deck keeps 5 ps because its preset is read at that step. Every loop deck therefore carries four pulse sources on nodes of their own that place a time point every 2 ps from 2 ps before to 30 ps after each reference edge, and with them the detector alone at 5 ps did not stop from -12 to +12 ps in 0.1 ps steps. With them the bench at tt ran both of its runs through and locked (/tmp/loop/tt2), and the settling deck of /tmp/loop/tt1, which had stopped at 164.1 ns, ran its 100 cycles to the same figures at 5 ps as at 2 ps (/tmp/loop/s_tt2_5p).
- **The loop at tt started on a drifting DCO.** The pre-rolls read the frequency from 40 to 52 ns, but the bias reference was still settling, and the DCO was about 90 ppm slow over the first cycles of the loop. The scaled bias reference brings vbias within 0.1 mV of its final value 4.5 ns after en rises at tt (bias bench, run /tmp/bias/bias-tt), and the loop bench has not been run with it yet.
- **The ten transistor cycles at ss showed almost no correction** (bench loop at ss, two-run form). The error went from 4.5 to 3.9 ps although the detector said up from the first edge. The codes did not move until about 25 ns after the reference started, because the pre-roll runs without a reference and the logic sits in its reference-loss hold until its watchdog has seen the reference again. The run now lasts 18 cycles and judges the last ten.
- **The dco bench stopped at ff on its own settling check.** With 6 ns a code, bands 23 to 25 read their two quarters up to 2.7 % of a band apart, over the 2 % check. Each code now holds 8 ns.
- **The dco bench's step deck stopped at ff** at 0.389 ns with a time step too small at the dco_en line inverter, after its band sweep had run with 8 ns a code. It is the stop of R20 in the design review. The cause was the deck's start, and the fix is in the DCO sweep (see *Ring DCO, header and bias*).
- **The pre-roll found no bracketing pair among three codes that did bracket the target.** The awk that read the measured codes stored its first row under an empty index, since an unset counter is the empty string as an array subscript. Every such counter now starts at 0.
- **The ss pre-roll's operating point failed** once every code line started at its reset level (whole-deck pre-roll at ss, run /tmp/s/loopss): gmin and source stepping failed. The detector's SR latch sat at mid-rail in the operating point (0.349 V on both outputs in a tt deck), so its output could settle on either side. With the latch set by an initial condition the same deck's operating point converged and ran 3 ns (/tmp/x6/ss). Every loop deck with the transistor detector now starts the latch set.
- **A pre-roll with XSPICE at trtol 7 stopped at ff.** `set xtrtol=7` cut a tt pre-roll's CPU time by a third, but an ff pre-roll stopped at 2.55 ns with a time step too small (cause unrecorded), and the same deck at XSPICE's trtol of 1 ran past 3 ns (/tmp/x6/ffx and ff). The decks keep trtol 1.
- **The settling run's stops come at one phase of the reference cycle.** A copy of the tt settling run that stopped at 164.116 ns (run /tmp/loop/tt1, smooth stand-in sums) stopped at the same time with XSPICE's trtol at 7, with the logic's reference taken through two kit inverters, and with a 30 ps d_cosim delay. With 20 ps bridge ramps on the stand-in DCO it stopped at 184.117 ns, with a 45 ps stand-in divider delay at 212.117 ns, with gear integration at 192.116 ns, with 25 ps reference edges at 132.12 ns, and with the logic's tap taken from the stand-in divider's digital output at 160.116 ns (/tmp/x5). Every stop lies 13 to 14 ps into a reference edge, where the reference, the stand-in's clk_loc and fb ramps and the StrongARM's evaluation overlap. A copy cut to end at 164.12 ns ran its last step from 164.116 ns to the end, so the failing step is the next one, which fits the stop at the reference edge below; the time points at every reference edge mend it.
- **An ff pre-roll stopped at 20.6 ns.** In two whole CI runs (commits 878bc04 and b4556d1, /tmp/ci3 and /tmp/ci4) the ff pre-roll at fine 531 ran through and read 4000.75 MHz, and the next at fine 528 stopped at 20.635 ns with a time step too small (cause unrecorded). The pre-roll has no reference yet, so the time points at reference edges do not reach it. A frozen copy stopped at the same time, with clk_loc just fallen, pout falling and the programmable counter switching, no code line moving, and the step grown to 4.1 ps (/tmp/loopff/frz/a). A scratch deck of the buffer, dividers and detector driven by a sine at ff stopped in every run at a 5 ps step limit (the buffer alone did not), in one of eight at 4 ps and in none of six at 3 ps, while at tt and ss it ran through at 5 ps (/tmp/loopff/div). The transistor loop deck now runs at a 3 ps limit at ff, which added 7 % more time points, and the frozen fine 528 pre-roll then ran its 52 ns (/tmp/loopff/frz/s3). tt and ss keep 5 ps.
- **The ff settling run stopped at 186.116 ns** (loop bench at ff, /tmp/loopff/ff1) with a time step too small (cause unrecorded), on a falling reference edge with the stand-in's fb falling at the same time, where the time points at rising reference edges do not reach. With time points at both edges it stopped at 284.134 ns instead, 32 ps after a rising edge as up fell (/tmp/loopff/sfrz/f2). The settling deck at ff now runs at 3 ps like the transistor deck, and a copy of the stopped deck then locked (/tmp/loopff/sfrz/s3).

- **ss pre-roll's operating point with the scaled bias reference and 60 pF.** The loop bench's first pre-roll at ss (band 21, fine 705) failed its transient operating point with a time step too small after source stepping failed (run /tmp/loop60/ss, and again in the CI run of 09201f9). The deck held the output buffer's coupled node x at the restorer's trip point, so clk_loc sat at mid-rail at the operating point and every TSPC node of the dividers and the tap behind it was undecided; the gmin steps reported singular matrices in the tap and the detector. A 200 ps copy of that pre-roll failed the same way, and two copies with x started at 0 and at 0.2 V found their operating point in 10 s (/tmp/s12/op_a to op_c). x now starts at 0, so clk_loc is low at the operating point. Rf brings x back to the trip point with its 1.9 ns time constant, long before the pre-roll's 40 ns window.
- **The DCO sweep failed its agreement check at ff on the buffer's edges.** In the CI run of 09201f9 the step deck's first code (16:512) read 4.32881 and then 4.33026 GHz, 334 ppm apart against the sweep's 300 ppm (rerun /tmp/s12/dco-ff). Read in 2.5 ns windows, the spine's periods scattered by about 0.5 ps at random, 500 ppm over a window, while stage 0 of the ring read every period within 0.03 ps and the same windows within 15 ppm. The spine's 15 ps edges, sampled at a 5 ps step limit, place each crossing that far off; the ring itself does not drift. The sweep now reads each code on ph0 at half of its mean vddr, and the dco bench reads its coarse step the same way. The two readings of that code then agreed within 11 ppm (run /tmp/s12/dco-ff2).

- **The loop bench stopped at wire = 2.** In the wire-load study at tt (run /tmp/s13/wires-tt) the loop locked, but both the settling run and the model settled without overshoot, and the comparison of overshoots, which no row reads, stopped the bench on a zero figure. The bench now compares only settling time and excursion, the two rows, and prints both overshoots.

## Divider bench

- **Chain deck stopped at ff, -40 C.** Started from uic, the transient stopped at 5 ps with a time step too small on a clock node and singular-matrix warnings from the detector's trim capacitors (Nca and Ncb, whose drain, source and bulk share one node). From an operating point with a 1 Gohm shunt on every node it stopped at 25 ps on a clock driver's gate, fed through 200 ohm with no wire load. With 1 kohm and a wire load there it ran to the first reference edge and stopped at that edge with a 4 ps step limit, and with 2 ps it ran on. The chain deck now starts from the operating point with restart asserted, feeds each clock driver through 1 kohm with a wire load on its gate, and keeps a 2 ps limit.
- **The log check could pass an aborted run.** Under pipefail, `grep -q` at the end of a pipe may close it while the filter before it still writes, and the pipe then reads false even on a match. It came to light after the aborted run at ff, which failed on ngspice's exit status before the check. The check now reads the whole pipe.

## Band crossing

- **The coarse major carry steps the phase by 90 to 240 ps.** At tt the handover from band 15 to band 16 dips vddr by about 30 mV for about 1 ns and stretches the spine half-periods for about 3 ns, the longest by 28 %, which adds up to 160 ps. At ff the way down shortens a half-period by 14 % (69 ps of phase), and that sets the ff figure of the half_period row (43.6 %). The likely cause, not probed, is the skew between the coarse lines, since the large coarse4 switch changes state more slowly than the four smaller ones. The row still holds. The thermometer coarse code, which steps one unit a band, removes the carry. On the equal-unit header the largest phase after a handover is 8.3 ps (ss, band 2 to 3), almost all the frequency step of the fixed 544 LSB offset.
- **The band search stopped at ff, -40 C.** It ran through the DCO sweep script, whose deck (5 ps step limit) stopped on the dco_en line driver, as in R20 of the design review. The bench now writes its own search deck with a 2 ps limit, which runs at ff.

- **The bench could not run on the equal-unit header.** It drove the binary lines coarse4 to coarse0 and fine9 to fine0, which the header no longer has. It now drives ct0 to ct30, ft0 to ft14, fl5 to fl0, dith and pp0 to pp31, with a kit inverter only on the lines that switch in the deck. The handover offset went from 656 to 544 LSB, and since the major carry is gone the second pair of crossings moved to the boundary nearest 2.5 GHz.
- **The boundary search dropped the band 0 probe.** Its awk script stored the probes under a counter that started unset, so the first one went under an empty key and band 0 read as 0 Hz. Near 4 GHz nothing changed, but the first run at tt took boundary 4 for 2.5 GHz where band 2 is nearest (band 4 at fine 895 is 2.85 GHz). The counter now starts at 0.

## Noise bench

- **The bench stopped on its first code search run.** The log check took the operating point's note of a singular matrix at the thermal node of the dither compensation device (Nqd, no self-heating) for an error. The check now looks only for errors, aborts and a step too small, and reads the last time point of every transient.
- **Ring device fits failed by 98 %.** The varactors' gate current noise, measured in the gate because their source and drain are one node, rises as f^2 above about 100 MHz. It stays below 1e-25 A^2/Hz up to 10 GHz, four orders under the switching devices, so the ring spectra are now fitted up to 100 MHz, and a misfit is judged against the highest density the source shows over the cycle.
- **A ring transient cost 7.3 s of CPU a simulated ns.** The output buffer took a third and the kit inverters on the code lines half of the rest at a 1 ps step. The bench leaves the buffer out, puts its 0.23 fF input load on ph0 and runs at a 2 ps step, which gave about 2.4 s a ns in a 5 ns trial at tt.
- **Figure of merit -133.8 dB at tt against the plan's -146 dB.** The bias reference puts about 23 nV/rtHz on vbias at 1 MHz, which the header turns into 2 nA/rtHz of ring current. That is 99.8 % of the white and of the 1/f phase noise, while the ring and header devices alone give -161.3 dB. The bias reference now carries 24 times the current with a pair ratio of 16 (see *Bias reference*), and *Ring DCO phase noise* has the figure it gives.
- **The bench could not run on the equal-unit header.** It drove the binary lines of the first header. It now holds every code line of the new header at its level through 2 kohm, as the DCO sweep does, and its code search starts from band 15 with bands 2.3 % and 544 LSB apart instead of 3.5 % and 640 LSB. The new header made the ring transients 3.6 times slower (10.4 s of CPU a simulated ns at tt), so the run took 40 minutes of wall time on a loaded machine and the bench's time-out went from 60 to 90 minutes. The figure of merit at tt moved from -133.8 to -133.9 dB.
- **The settling run at ss was killed when the memory ran out** (whole CI run of commit aa29582, /tmp/ci20). Its ngspice kept every node and branch of the deck and reached 6.9 GB while the tt and ff loop benches, the model benches and the noise bench ran beside it on 24 GB, so lock_transistors had no figure at ss. The loop decks and the DCO sweeps now keep only the vectors that they write or measure. A 20 ns copy of that settling run wrote the same file to the last digit with 50 MB instead of 411 MB (run /tmp/w20/settletest).

## Loop model

Runs are model runs at N = 16, either with the parameter set of the model's tests (the first three notes) or with the DCO table of the dco bench at tt and the assumed figures that the model's README lists.

- **Closed-loop response scattered.** With a 1 ps tone over 20000 reference cycles, the gain read +1.6 dB at 2 MHz and +0.5 dB at 3 MHz, with the phase jumping from -7 to -36 degrees, and the fit's residual was 0.11. The loop's own noise in one bin of that record was about 0.14 ps against the 1 ps tone. Each tone first ran 1.5 ps over 100000 cycles, which gave a residual of 0.03 to 0.05.
- **The tone lowered the bandwidth it measured.** With the tt table at N = 16 the crossover read 5.37 MHz with a 0.75 ps tone, 5.06 MHz with 1.5 ps and 4.47 MHz with 3 ps, because the tone adds to the jitter that the sign detector sees. Each tone now runs 0.75 ps over 200000 cycles, about 1.5 % below the small-signal value by the same trend.
- **Flicker noise cost most of the run time.** Nineteen first-order processes drew a Gaussian number on every DCO cycle, 6.5 ms of CPU per simulated microsecond. The flicker part now moves once every eight cycles and stops at 100 MHz, where it is far below the white part, giving 1.8 to 2.5 ms.
- **Spur read at the noise floor.** Over 20000 reference cycles the noise near 250 MHz in one bin is about -90 dBc, so the reference spur read there (-89.2 dBc against a floor of -90.5 dBc) is a bound. The floor is printed beside the spur. A noiseless run reads -89 dBc against a floor of -118 dBc.
- **A temperature ramp pushed the fine code to 0.** With the tt table at N = 16, a ramp from 25 to 35 C over 2 ms was followed (fine code 715 down to 474, edge error within 1.9 ps), but a ramp from 25 to 125 C drove the fine code to 0 and the loop lost lock (edge error near 2 ns). The ring gains about 0.11 % a degree, and flebo_ctrl has no tracking handover yet. That handover is the fix.
- **Warm start took up to 17 us.** From half a reference period of start error, the present logic slews the phase at its tracking gains. The divider restart on a reference edge and the acquisition gear are the fix, and neither is in the logic yet.
- **Settling after the step moved 20 % with the DCO gain.** Over 400 cycles, with KP and KI held at 21 and 162, scaling every band's slope by 0.95 moved the settling time from 100 to 120 ns, while the excursion moved under 1 %. The band was three times a limit cycle read long after the step (1.29 to 1.69 ps), so a small change in it moved the settling edge by whole cycles. The step run now lasts 82 edges like the loop bench, whose window still holds the first overshoot, and the same scaling moves settling from 84 to 84 and 88 ns (0.95 and 1.05). A code delay 1 ns longer does not move it.
- **The model pulled in the step far sooner than the transistor loop.** In the transistor loop at tt (loop bench, KP 22, KI 170, preset band 14 and fine 695) the edge error rose from 20.0 to 21.6 ps over five cycles and was still 5.4 ps after 42 cycles, where the run aborted. The model from its own exact preset crossed zero after 29 cycles. The transistor DCO ran about 115 ppm below its target in the loop deck, although its pre-roll had read it 23 ppm low. With `dco.offset_ppm = -115` the model follows the transistor run within 1 ps from cycle 8 to cycle 42 (13.3 against 13.2 ps at cycle 29, 5.0 against 5.4 ps at cycle 42). The loop bench must hand the model the frequency error of its own start.
- **The proportional path did nothing on the segmented ports.** The first run of the model on the new logic pulled a 20 ps step in at 0.13 ps a cycle and overshot to -23 ps, and the jitter test read 94 ps. The new logic carries the proportional step in the pp bank alone, and `dco.cell_hz` defaulted to 0, so only the integral moved the DCO. A cell is now a required parameter, given in Hz or as a share of the local fine LSB (`dco.cell_lsb`), which follows the slope of the band as the header's cells do.
- **Lock time, bandwidth and jitter missed at tt on the measured blocks.** The model bench at tt read 4.80 us to lock, crossovers of 5.34, 3.45 and 1.62 MHz at N = 10, 13 and 16, and 17.4 ps of jitter. The header and bias reference put 9.1e4 rad^2 Hz of white and 5.0e10 rad^2 Hz^2 of flicker phase noise on the DCO, so the detector sees about 17 ps of jitter, its gain falls, KP saturates at the 32 cells of the bank, and balanced acquisition windows come late. With both coefficients 12 dB lower, the cut that the noise note asks of the bias reference, the same runs read 3.0 to 3.3 MHz, 2.69 us and 3.21 ps. The fix is the bias reference's noise, not the loop.
- **The model bench stopped at ss in its band sweep.** Its first sweep steps four coarse units between codes and reads each code over the last two quarters of a 6 ns segment. At ss the two readings of 4:0, 8:0, 4:1023 and 0:1023 differed by 2.6 to 4.3 % of their band, against the 2 % that the dco bench allows (run /tmp/runs/model2-ss1). On the low bands vddr settles with about 1.1 ns at ss, and a four-unit step leaves about four times the error of the dco bench's one-unit steps. At tt every reading agreed. Both sweeps of the bench now hold each code 10 ns, and at ss the two readings of every code in the band sweep then agreed within 0.87 % of a band (run /tmp/runs/dcoff-model-ss). That run read 3.40 us to lock, crossovers of 8.97, 5.99 and 2.56 MHz with 33.9, 47.6 and 64.9 degrees at N = 10, 13 and 16, and 6.35 ps of jitter. Its header run gave the proportional bank a settling time of 6.1 ns against 0.94 ns at tt, which has not been probed.
- **The ramp run missed a lock drop soon after the loop closed.** The watch keeps a flag entry only when a flag changes, and the count of drops skipped the entries from before closing, so it started from unlocked. A first drop after closing was then never counted. With the DCO noise of tt_params.txt, three of the eight ramps showed no drop while the edge error reached 4 to 7.7 ns in a relock (run /tmp/handover/final). The count now follows the flags from the start of the run and counts only the falls after closing, and the same runs show those drops (run /tmp/handover/final-count).
- **Bandwidth and margin missed on the largest fine step of the mismatch run.** The model bench at tt placed the step of +8.79 LSB (code 832, seed 8 of the header mismatch at band 15) under the loop, and read crossovers of 12.35, 11.44 and 9.27 MHz with 23.1, 22.9 and 21.8 degrees at N = 10, 13 and 16 (run /tmp/model12/tt). The DSM dithers across the step, so the integral path has 8.8 times its gain there. Not fixed: the fine steps must stay near 2 LSB (see the attempts note of bandwidth).
- **The model bench stopped at ff in its header mismatch run.** The deck's operating points, solved with KLU at a relative tolerance of 1e-6, failed at ff and -40 C for eight of the nine draws, with the matrix singular at the internal nodes of the balancing devices, and ngspice ended with an empty netlist (CI run of commit 0a32af6, and run /tmp/s13/model-ff). No tighter tolerance converged. The sparse solver at the default tolerance solved all nine draws at ff (run /tmp/s13/hm), and at tt it reads every cell within 0.2 pA of the run at 1e-6.
- **The lock bench ran out of time in CI** (whole CI run of commit aa29582, /tmp/ci20). It started at low priority, as the model bench does, once the loop benches had the machine, and its two band sweeps had not finished after its 60 minutes, so range_low_fast_hot and lock_time_fast_hot had no figure. It now keeps normal priority and has 120 minutes. Alone it took 21 minutes (run /tmp/w20/lock-ffhot-a).

## Corner crossings

- **No operating point at the slow, cold crossing.** At ss, -40 C and 0.665 V the ring bench's top code and the dco bench's upper band sweep found no operating point, with the matrix singular at internal nodes of the header's balancing devices during gmin stepping (doc/crossings.md). The ring bench now puts a 1 Gohm shunt on every node, and at the slow, cold crossing it read 4.276 GHz at the top code (run /tmp/s13/ring-slowcold), while at tt it read 5.3135 GHz against 5.314 GHz without the shunt (run /tmp/s13/ring-tt). doc/crossings.md still shows the run before the fix. The DCO sweep now has the same 1 Gohm shunt on every node as the ring bench, and the dco bench found its operating point there (run /tmp/ring/dco2-slow_cold).
- **The dco_dac bench stopped at ff.** Its fine-step transient stopped at 5.0156 ns, just after the code step, with a time step too small at the enable line's kit inverter (doc/crossings.md). No row reads this bench. Not mended yet.
- **The lowest code lies above 2.5 GHz at the fast, hot crossing.** At ff, 125 C and 0.665 V the dco bench reads 2.782 GHz on band 0 at fine 0 (doc/crossings.md), and the model's temperature ramp at ff runs off the bottom of the range at N = 10 (row handover_ramps). The base cell must come down without taking the top code under 4.0 GHz at ss. The base cell went from 560 to 240 fins with the junctions in, and the lowest code there reads 2.169 GHz (dco bench, run /tmp/ring/dco2-fast_hot, commit aecca22), under the plan's 2.3 GHz.

## Junctions and the unary fine array

- **With junctions the ring ran at a third of its speed.** On the old sizes, with the chosen geometry on every device, a quick deck of the ring read the top code at 1.617 GHz and 13.9 mW at tt (scratch run /tmp/ring/x/t0), and the ring bench did not see eight periods in 3 ns. The varactors held 3.35 pF of junction on x, which swings the whole of vddr at every edge, and the load device 0.33 pF on out. The varactors now have their gate on x and their shared diffusions on q and p, which move by the boost alone, at l=100n, where a fin carries about three times the gate capacitance of a 20 nm fin for the same junction, and the load went from 9840 to 800 fins.
- **The ring stalled on band 0 at the fast, hot crossing with varactors at l=150n.** The ring sat at its mid-level while vddr rose to 0.5 V (dco bench, run /tmp/ring/dco-fast_hot, commit cb1eb41). A quick deck with 15 pF of decoupling had started and hid it. At l=100n the ring starts from 0.264 V and from 0.35 V with 48 pF.
- **Varactors at l=80n lost the operating point.** With 23200 and 16800 fins the slow, cold band sweep found no operating point, and with 23000 fins the ff step deck stopped at 0.295 ns with a time step too small on the dco_en driver. The final sizes pass the operating point and the first 0.3 ns of all three sweep decks at tt, ss, ff and both crossings (scratch runs /tmp/ring/st), but the margin is numerical and a later resize can trip it again.
- **SLVT varactors over-boosted at ff.** They reached 0.164 V below vss on the top code at ff, over the 0.15 V row, and band 0 did not start within 12 ns at the fast, hot crossing. The varactors stay LVT.
- **Band 1 read 2.3 % of its band apart at the slow, cold crossing.** With 8 ns a code the two readings of code 1:0 were 1.136 and 1.144 GHz (dco bench, run /tmp/ring/dco2-slow_cold), because vddr settles slowly at the small current of the low bands there. Each band code now holds 10 ns.
- **A separate dither cell reversed the dithered code.** With the 3-bit modulator on its own 8-LSB cell, the step from code 8k+7 to 8k+8 is one cell less seven eighths of another, and the mismatch run gave -3.59 to +4.38 LSB there (run /tmp/fine/mm-tt1). dith now switches the next cell of the array through a path of its own.
- **A dither path of 2 fins carried 0.96 of a cell.** The carries at cell boundaries then spread from 0.85 to 1.79 LSB (run /tmp/fine/mm-tt2). Paths of 4 fins and an 8-fin switch on dith bring it to 0.992.
- **The header bench misread its own variables.** ngspice read `$i_fine-` as a variable name, which garbled the step figures (runs /tmp/fine/dac-tt1 and dac-ff1). Every operator now has a space before it.
- **The header bench at ff runs past 30 minutes.** With two kit inverters on each of the 191 lines the fine-step transient was cut off by the bench's time-out (run /tmp/fine/dac-ff2). Holding the lines that never switch through 2 kohm, or through one inverter, lost the operating point at ff (runs /tmp/fine/dac-ff3 and dac-ff4), so every line keeps two inverters and the bench's time-out is 90 minutes. No run has finished at ff yet.
- **The detector's flip point moved to +4.55 ps at tt with junctions.** About 0.27 fF of drain junction on clkb slowed the clock path, so the 0.85 fF trim no longer matched it (bbpd bench, run /tmp/blocks/bbpd_tt1). Bisections at 0.6 to 1.35 fF gave about -6.8 ps a fF, and 1.52 fF reads -0.04 ps at tt. At ss the same trim reads -6.33 ps and at ff +2.27 ps, outside the old ±3 ps bracket, because the trim scales with the passives while the delay follows the devices. The bench's bracket is now ±16 ps and it fails when the decision never flips inside it.
- **A d_cosim bridge of 200 lines crashed ngspice.** The levels deck stopped with "realloc: can't allocate -2147483648 bytes" when one dac_bridge took every output. Each wrapper word now has its own bridge.
- **A preset start would have sat on whole cells.** The dither enable reset low, and no reference edge clocks the sequencer through the pre-roll, so the preset's lower three bits never reached the header. The enable now resets high.
- **The pre-roll's 12 ns window did not average the dither.** At fine 515 it read 0.45 LSB off against 0.08 LSB over 64.5 output cycles (stand-in check, run /tmp/logic/dith515). The pre-roll now reads over 64.5 output cycles.
- **The loop loses lock in the temperature ramp at N = 10 (model, open).** The modulator dithers a whole cell of 8 LSB on the tap clock, which at N = 10 runs only 1.25 cycles a reference cycle, so the dither puts a fixed pattern of about 1.5 to 2.7 ps on the detector against about 0.3 ps of proportional step. The adaptation reads the pattern as a fast loop and takes KP down to 3 to 5 cells, and the integral then slews too slowly for the ramp (model bench at tt, run /tmp/model/model-tt, 14 lock drops at N = 10; logic bench, run /tmp/logic/logic-bench). A scratch copy with the dither's weight cut to 1 LSB held lock through the ramp. Not fixed.
- **The model placed a cell under a biased loop position.** It averaged the loop's position over the 16 cycles after the lock flag, where the lock transient still moves it, and a nominal cell held the loop for only 2.8 % of its edges. It now averages over half of the settling window of the closed loop.
- **The DCO sweeps stopped in the ring's start at ff.** In the CI run of commit 397caa5 (/tmp/ci14) the dco bench's step deck and upper band sweep, the loop bench's fine sweep of band 11 and the model bench's slope sweep all stopped at 0.34 to 0.44 ns with a time step too small on the enable line's kit driver, as the ring started from rest on the resized stage. A scratch step deck stopped the same way with the plain start and ran through with time points every 2 ps over the start (runs /tmp/s14/st0 and st1). The dco bench now takes that start at every corner, and the loop and model benches take it at ff, where it was needed, so their tt and ss readings stay those of the CI run. The dco bench then met every row at ff (run /tmp/s14/dco-ff).
- **The noise bench's ring fixtures lost the junction geometry.** The bench copies each device of the ring stage into a fixture outside the subcircuit, where fin_area and fin_edge are undefined, and ngspice stopped on them (CI run /tmp/ci14). The fixtures now carry the two parameters from the stage's subcircuit line.
- **The settling run at ss did not lock.** With the unary array and the resized ring, the behavioural settling run at ss held a mean error of -6.94 ps over its 100 cycles with the fine code inside one cell, while the ten transistor cycles corrected from 5.20 to 0.73 ps (CI run /tmp/ci14). The detector's flip point at ss was -6.33 ps with the ideal trim (next note). With the trim that follows the devices the settling run at ss locked, with a largest error of 2.374 ps and a mean of -0.581 ps (CI run /tmp/ci16 of commit 7996f6b).
- **An ideal trim left the detector 6.33 ps off at ss.** The 1.52 fF trim capacitors scale with the passives while the clock buffer and the sense amplifier's aperture follow the devices, so the flip point read -0.04 ps at tt, -6.33 ps at ss and +2.27 ps at ff (see above), and the settling run at ss sat near that offset (next note). The trim is now the gate of a 13-fin dummy inverter a side, whose output swings freely, so it follows the devices: +0.62, -0.44 and -0.03 ps at tt, ss and ff (bbpd bench, runs /tmp/det/run_k13_tt, run_k13_ss and run_k13_ff, schematic). 14 fins read -0.22, -1.55 and -0.73 ps (runs /tmp/det/run_k14_*), and 4 to 10 fins gave about 0.72 ps a fin at tt. A whole inverter was taken rather than a gate-capacitor half, whose fixed drain stopped the loop deck before (see Bang-bang detector).
- **The settling run at tt stopped locking (open).** In the CI run of commit 7996f6b (/tmp/ci16) the behavioural settling run at tt held a sawtooth of about 40 cycles: the error rose by 0.54 ps a cycle for some 20 cycles, then fell by 2.5 ps a cycle for four, between +0.7 and -9.7 ps (mean -3.03 ps, 2.86 ppm), with all 88 cells of the lock point's cell on and the dither line at 7/8, at 0 or once in two tap cycles, so the fine code stayed between 704 and 711 and never reached the next cell. The ten transistor cycles at tt counted 16 in every period and corrected from 3.60 to 1.20 ps, and at ss the same deck locked. In the CI run of commit 397caa5 (/tmp/ci14), with the ideal trim of the detector and the sparse solver, tt locked. The loop saw the new detector flip at -0.735 ps at tt. The cause is not found yet.
- **The CI run took 157 minutes.** The sign-off runs eight bench runs at once in the order of the rows, so the loop bench at ff waits until a dco or model bench ends, and the dco bench, niced, was starved by the loop's transistor decks and a helper's runs, while the model bench waited for its band sweeps (CI run /tmp/ci16). The benches used about 3450 to 4400 s of CPU a corner for dco, 5570 to 6540 s for the loop, about 950 s for the crossing bench and 2390 s for the flow. The shared band sweeps, the KLU solver on the transient decks, 16 kicks a node in the noise bench and normal priority for the crossing and dco benches cut the CPU and the wait, but the whole run still needs more than 100 minutes of 8 cores (open, see the open list).
- **The CI run of commit 187a9b8 did not finish within the 120 minutes that the landing allows.** With the lock bench added it passed that limit on the landing machine. Each bench starts its own runs side by side, so about 34 simulations shared the 8 cores while the dco, crossing and divider benches ran, and a deck of the DCO then took 40 % more CPU time than with 8 at once (24 copies: 14.1 s each, 8 copies: 11.3 s, one: 10.0 s; the divider bench used 478 s of CPU at tt in CI run /tmp/ci20 and 279 s alone). The ngspice log's 'Total analysis time' is wall time, so the noise bench's 20590 s there was mostly waiting: two copies of one deck on one core read 27 s each against 15 s alone. Every simulation now takes one of the machine's cores through benches/core.sh, the loop bench's runs first, and the noise bench's kicked runs keep only the vectors that they write (19 % less CPU time on a 4 ns piece). The CI run of commit 9240ede (/tmp/ci22) then took 147 minutes on 8 cores with the same transistor figures, against 157 for /tmp/ci16 with less work; the loop bench at ff, which starts 37 minutes in, ended it (open, see the open list).
- **The CI run of commit 534fe9b did not finish within the landing's 120 minutes.** The sign-off starts as many bench runs as the machine has cores, in the order of the locked rows, so the loop bench's three runs came 13th to 15th and started 37 to 42 minutes into CI run /tmp/ci22, and its chain at ff then took 101 minutes: the band and fine sweeps 19, two pre-rolls 37, and the settling run (36 minutes, most of it in the 191 kit inverters that drove the code lines into the behavioural oscillator) beside the ten transistor cycles (39). The CI now starts every bench run at once (`signoff run -j 32`), while benches/core.sh still gives one simulation a core. The behavioural oscillator reads the code bridges directly: the settling run at ff took 186 s of CPU instead of 2139 s of analysis, and replayed on the fits of /tmp/ci22 it gave that run's figures at every corner within 0.03 points of agreement (scratch /tmp/s23/replay). The upper halves of the DCO band sweeps hold 6 ns a code. Pre-rolls of 20 ns were tried and dropped (see Loop bench). In the CI run of commit 67f7e8b (/tmp/ci23) the loop bench at ff started with the sign-off, but with eight simulations at once its first pre-roll took 19.8 s of CPU a simulated ns (1129 s for 57 ns) against 15.0 s alone (554 s for the 37 ns of a 20 ns pre-roll), and a DCO band sweep took 918 s against 654 to 787 s alone, so the run took 111 minutes (6639 s), under the landing's 120 but over the 100 asked (open, see the open list). Niced benches fare worse while the flow runs its two threads outside benches/core.sh: a divider chain deck held its core for 340 s and got 39 s of CPU.
- **The landing stopped the CI run of the tree of commit 67f7e8b at 120 minutes.** That tree took 111 minutes here (/tmp/ci23), so the landing machine ran it at least 8 % slower. The benches needed more CPU time than 100 minutes of 8 cores. The loop bench's pre-rolls read their frequency from 16 ns and stop 1 ns after the reading, with the feedback edges up to 50 ns carried on by whole dither periods (the closed-loop decks keep their 40 ns before the reference); and its transistor decks keep a kit inverter only on the lines that can move or carry control, which took a 6 ns pre-roll at ss from 111.5 s to 86.9 s of analysis (scratch decks /tmp/s24/ab). A band choice from the band sweeps that the dco and model benches share, in place of the loop bench's own sweep, was tried and dropped: at tt and ff the target lies in the lower half of the bands, and the loop bench waited for that sweep of 148 ns, which took 31 minutes in CI run /tmp/ci24, since the dco bench's runs of the shared sweeps, which held their locks, waited about an hour for a core among some thirty other waiting runs. The band sweeps now take the next free core, as the loop bench's runs do. The model bench at tt and bench bbpd_mismatch share the runs of the ten detector seeds. In the loop model, the header code's thermometer check tested each of 127 cells bit by bit and took half of a ramp run's CPU time; it now compares whole words, with the same outputs.
- **The landing stopped the CI run of the tree of commit e3091a4 at 120 minutes.** No whole run of that tree had finished here. Its benches still needed about 900 minutes of CPU (the loop bench alone 81 to 110 a corner in scratch runs /tmp/s24/loop-tt, loop-ss and loop-ff), most of it in the DCO's header, whose 824 devices and 190 cells every deck of the DCO simulated whole while most of its lines held still. The DCO decks of the dco, model, loop, crossing and noise benches now run the header cells whose lines hold through a run as one instance a group, with the devices multiplied (benches/dco/merge.py): the first 28 ns of the tt band sweep at fine 1023 took 63 s against 345 s, and read within 3.3 ppm of the whole header once both decks drop their 1 Gohm shunts (scratch decks /tmp/s25/mt).
- **A merged fine sweep's record repeated its last time.** ngspice ended the loop bench's fine sweep of band 17 at ss with a step of under 1e-20 s onto its stop time, which the record's 13 digits printed as the time before it, and the measurement reader refused the file (scratch run /tmp/s25/loop-ss). The benches now drop the earlier of two rows that print the same time (benches/dat_times.sh) before they read a record.
- **Two short benches timed out waiting for a core.** In CI run /tmp/ci25 of commit 0b5460b the dco_ends and dco_mismatch benches, with time-outs of 60 minutes, got no core in that time: every bench run starts with the sign-off, and theirs waited at the lowest rank, dco_mismatch at nice 10, behind some thirty others. Both now take the next free core after the loop bench's runs, and every bench's time-out covers the whole CI.
