# Loop bench

The loop bench (benches/loop.sh, bench loop) closes FLEBO's loop in ngspice at one corner, N = 16 at 4.0 GHz from a 250 MHz reference. The deck holds every analog block as transistors: the ring and header, the bias reference, the output buffer with its 20 fF spine, the 2/3 prescaler, the programmable counter, the Johnson tap and the StrongARM detector. The logic (flebo_ctrl) runs inside ngspice through d_cosim, built by vlnggen with RESET_RUN set, so it starts in tracking from its reset codes. Each of its 200 outputs (the 127 fine lines among them) is complemented by a d_inverter, ramped in 15 ps by a dac_bridge and restored by a kit INVx1 with a wire load, so every code line has a real edge. Where the oscillator is behavioural (the settling run and the stand-in benches), it reads the bridges directly, since there is no header to drive and the 191 kit inverters took most of the settling run's CPU time. In the transistor decks of the two-run form (the pre-rolls and the ten transistor cycles), which start at the measured code and run 18 reference cycles, a kit inverter drives only the lines that can move or carry control: the 32 proportional cells, the dither, the fine cells within five cells (40 LSB) of the code's thermometer boundary, and the enables, restart and divider lines. Each other line, the 31 coarse lines and the rest of the fine cells, holds its level through the run and is driven from its bridge through 2 kohm, about a kit inverter's output resistance, with the same 1 fF wire load, as in the DCO sweeps. The header cells on those lines that are equal once each line is read as its level run as one instance a group with their devices multiplied, and the line that carries a group's gates is driven as that many lines (benches/dco/merge.py, as in every DCO deck but the mismatch runs): at ss a pre-roll then took 333 s and 375 s of analysis against 464 to 550 s, and the ten cycles' run locked (scratch run /tmp/s25/loop-ss2). The bench prints check_bridged_moves, the count of held lines (coarse, and fine beyond the reach) that moved in the ten cycles' run, and fails when it is not 0, since the merged header does not follow them. The whole form keeps a kit inverter on every line. There is one dac_bridge for each of the wrapper's seven output words, because ngspice 45 stopped on a dac_bridge of 200 lines with a realloc of -2147483648 bytes and ran one of 199. d_cosim holds its outputs at 0 until the logic first runs, so the logic is built twice: a first build run alone on its reset gives each output's level after reset, and the second sends the bits that are 1 inverted, which the deck restores with a d_buffer in place of the d_inverter. The operating point then holds every line at its reset level, and no line moves after reset. The reference is a 20 ps pulse source behind 50 ohm. Four pulse sources on nodes of their own place a time point every 2 ps from 2 ps before to 30 ps after each reference edge, because ngspice stopped with a time step too small where the step grew to 5 ps while the detector's reference buffer switched (see Design failures, Closed loop).

The transistor deck and the settling deck run at a 5 ps step limit at tt and ss and at 3 ps at ff. At ff a step grown to 4 or 5 ps across an edge of the buffer, the dividers or the detector left ngspice unable to take any smaller step after it, which stopped a pre-roll at 20.6 ns with no reference edge near and the settling run at 186.1 ns (see Design failures, Closed loop). The 3 ps limit added about 7 % more time points to the ff transistor deck, and the ff settling deck took 3.4 s of CPU a simulated ns against 2.0 s at 5 ps. The sweeps stay at 5 ps, and at 3 ps the ff pre-roll at fine 528 read about 160 ppm below what the 5 ps readings predict (scratch run /tmp/loopff/frz/s3), so at ff the sweep's code carries that offset into the pre-roll search.

## Preset

The loop must start within about one fine LSB of 4.0 GHz, because the noiseless proportional step holds only about 0.5 MHz. The bench therefore reads the DCO in three stages, the two sweeps at a 5 ps step limit and the pre-rolls at the loop deck's own:

1. A DCO sweep of every fourth band at fine code 512 picks the band whose interpolated frequency lies nearest the target. The readings of a four-unit step have not settled (up to 0.3 % apart at ss), which does not matter for the choice of a band, so this sweep checks its two readings to 1 %. The bench runs this sweep of 74 ns itself rather than wait for the band sweeps that the dco and model benches share: at tt and ff the target lies in the lower half of the bands, whose sweep of 148 ns took 31 minutes of a CI run (/tmp/ci24).
2. A sweep of codes 512, 384, 512 and 640 in that band gives a first fine code and the slope. The first reading is still drifting with the bias (0.1 % high at tt in the CI run of 6192b2b, which read 384 first), so code 512 is read first and again, and its later reading counts; in a scratch run at tt the sweep's code moved from 340 to 361 (/tmp/s11_fine), against 367 to 368 that the pre-rolls found. If the code falls outside 160 to 863, the next band is taken, so the tracking handover at 128 and 896 stays out of reach.
3. In the whole form, three pre-rolls of the whole loop deck run side by side, open loop, at the first code and 24 LSB either side. The reference starts only after them, and the gains act only from the first reference edge, so up to that edge a pre-roll is the loop run at its code. The code that meets the target is interpolated between the two measured codes that bracket it, and the loop's KP and KI come from the slope between those two. The first feedback edge after 40 ns, interpolated the same way, places the first reference edge 20 ps ahead of it. LOOP_JOBS caps the pre-rolls that run at once (3 unless set), which changes only the wall time; with LOOP_JOBS=1 the two-run form never runs more than two ngspice processes.

The two-run form runs its pre-rolls one after another, from the fine sweep's code. Each next code is the one that the last two measured codes (the first with the sweep's slope) put on the target, and the search stops at the first pre-roll that reads within one fine LSB of 4.0 GHz, at most three. Both runs take that code. The ten transistor cycles at a new code start beside its pre-roll, with the reference 5 ps ahead of the feedback edge that the measured pre-rolls predict for that code (interpolated between two measured codes, or the one measured code's edges scaled by the frequency ratio), and a check at a code that the search passes over is stopped. When the first code lands, the check takes that pre-roll's own feedback edge. This saves a whole pre-roll stage on the bench's longest path, which sets the CI's run time at ff. The sweep's code read 72 ppm slow at tt and 61 ppm fast at ss in earlier runs (/tmp/runs/s11-loop-tt3, /tmp/runs/main-loop-ss), but 1240 ppm slow at tt in a whole CI run of commit 6192b2b (/tmp/ci2), after the sweep's start changed and its first reading at code 384 lay 0.1 % high, so a single pre-roll with the sweep's slope cannot be trusted to place the code.

The pre-rolls read the frequency over 64.5 output cycles at the target from 16 ns (16.1 ns at 4.0 GHz) and last 1 ns longer. The feedback edges after the pre-roll's end, up to 10 ns after 40 ns, where the closed-loop decks start their reference, are carried on from the simulated ones by whole dither periods: an edge lies one period of 64 output cycles, measured over the edges after 12 ns, after the edge four feedback periods before it, so the dither's pattern within a period is kept. The fine code's three low bits reach the header only through the dither of one 8-LSB cell, which repeats every 8 tap cycles (64 output cycles), and the 12 ns window used before could leave up to 1.3 LSB of it in the reading. The logic's dither is on from reset, so a pre-roll runs at its whole code although no reference edge has reached the sequencer. In the pre-rolls of CI run /tmp/ci22 (tt, ss and ff), every 64-cycle window that started 12 ns or more after the ring's release read within 3 ppm of the last one, so the bias has settled long before 40 ns. The closed-loop decks keep 40 ns before the reference for the logic: in a run of the bench at tt with 20 ns pre-rolls (scratch folder build/signoff/loop_tt), the logic held its codes until the 16th reference edge, at 83 ns, so the ten transistor cycles saw only the hold and the error rose from 6.6 to 9.8 ps, while with the reference from 43 ns the loop moves the code from about the 8th edge.

## Forms

The whole deck from the preset, 100 reference cycles with the feedback 20 ps late, takes about two hours of CPU a corner, so two runs serve in its place at every corner:

- Ten reference cycles on the whole transistor deck, from the same pre-rolls, with the feedback 5 ps late. The pre-roll runs without a reference, so the logic starts in its reference-loss hold with the codes frozen and leaves it a few cycles after the reference starts (about six at ss). The run therefore lasts 18 cycles and the last ten are judged. They must show 16 output periods in every feedback period and an error that falls by more than 1 ps.
- The settling run, 100 cycles from a 20 ps step, with a behavioural oscillator and dividers fitted to the corner (the band spacing of the band sweep, the slope and the interpolated code of the pre-rolls) and the detector and logic as in the whole deck. The oscillator counts each code line through a smoothstep over its swing, 8 LSB for each fine line and for dith.

locked is 1 only when the settling run locks and the ten transistor cycles show both. `make loop-full CORNER=tt` runs the whole deck (`LOOP_FORM=full`), and its result is kept in *Lock on transistors at tt* in doc/attempts. The stand-in benches (loop_standin, loop_dco, loop_divider) always run whole.

The bridges first ran from vdd down to 0 so that the kit inverter restored each line's sense. A dac_bridge whose out_low lies above its out_high never ramps but steps its output at once, so every line inverter saw an ideal step. ngspice stopped on that deck with a time step too small, cause unrecorded, as the logic's outputs switched: at 170.9 ns in the whole deck at tt, at 0.538 ns in a pre-roll at ff, and at 16.6 ns in another ff pre-roll with a 10 ps d_cosim delay (run /tmp/runs/s11-loop-ff). With the complement taken by a d_inverter and a bridge from 0 to vdd, a scratch copy of the 0.538 ns deck ran its whole 3 ns at the old 5 ps delay (/tmp/s11_ramp), which is why we take the ideal steps as the cause. The d_cosim delay stays at 10 ps, above the 5 ps step limit, since at or under the step limit d_cosim may cut a step short to place an output.

## Model agreement

After both runs, the bench repeats the settling run in the loop model (`flebo-model preset`) and compares the two step responses. The model runs noiseless and takes everything from the settling run itself:

- the stand-in's fit from the deck's own parameter line: 4.0 GHz at the interpolated fine code, the fine LSB, the band step and a proportional cell of a quarter LSB
- the logic build of the run (logic/plain, the same RTL and -G values without the inverted outputs), which starts tracking from its reset codes and gains exactly as in ngspice, reference-loss hold included
- the division ratio of 16, the 40 ns pre-roll and the first reference edge 20 ps ahead of the first feedback edge after it
- the detector's flip point and latency, fitted to the run's own detector (`flebo-measure detector`), since the flip point sets the limit cycle and so the settling band

One rule in the measurement code judges both records (`flebo-measure step` and the model's `preset` command): the limit cycle is the largest error over the last 51 edges, and the step has settled at the first edge after which every error stays within three times that (at least 1 ps), with at least 10 edges left in the band. Times count from the first reference edge's crossing, 10 ps after the start of the reference source that the full form still counts from. The agreement is |model - transistors| / transistors in percent.

When the settling run never settles there is no settling time to compare, so the bench prints no agreement figures, says so, and the two agreement rows fail for want of a figure while the rows of the ten cycles are still judged. The CI run /tmp/ci16 stopped the whole bench at tt in that case, which also left the power row without its figure.

The excursion is the largest error of either sign, so in both records it is the first edge, the step itself. Its agreement only shows that both runs start from the same step (19.92 ps in the deck against 20.00 ps in the model at tt). The overshoot, the largest error against the step's sign, is what the loop makes of it, and it is printed beside the two rows.

Replayed on the saved outputs of the whole CI run of commit b4556d1 (/tmp/ci4, the same figures from commit 878bc04 in /tmp/ci3) in /tmp/agree/replay, model against the settling run (schematic detector and code-line drivers, behavioural oscillator and dividers):

| Figure | tt | ss |
|---|---|---|
| settle_ns, settling run and model | 108.0, 108.0 | 88.0, 88.0 |
| excursion, settling run and model | 19.920, 20.000 ps | 19.903, 20.000 ps |
| overshoot, settling run and model | 2.171, 2.088 ps | 4.112, 3.965 ps |
| limit cycle, settling run and model | 1.652, 1.761 ps | 3.758, 3.611 ps |
| detector flip point and latency (fitted) | 0.206 ps, 24.3 ps | -1.443 ps, 35.4 ps |
| settle_error_pct | 0.00 | 0.00 |
| excursion_error_pct | 0.40 | 0.49 |
| overshoot_error_pct | 3.82 | 3.57 |

The whole bench at tt, run on that tree (/tmp/agree/loop-tt, 51 minutes of wall time on a loaded machine), printed exactly the tt column. The bench has since dropped overshoot_error_pct, because a step that settles without overshoot leaves it undefined (wire-load study at tt, run /tmp/s13/wires-tt). Neither CI run has a settling run at ff, because the ff pre-roll stopped first (see Design failures, Closed loop). The whole form (`make loop-full`) does not run the comparison.

The settling time moves by whole reference cycles, and the flip point moves it most. With the model bench's flip points of the detector block (-0.024 ps at tt, -1.65 ps at ss) the model read 104 and 88 ns, and with a flip point of 0 at ss it read 120 ns (model runs on the tt and ss replay folders). Code delays from 10 to 60 ps, a divider delay of 0 and a latency of 100 ps left the settling time where it was and moved the overshoot by less than 0.01 ps.

The printed kp and ki are those of the ten transistor cycles, which take the gains from the slope at the time they start. The settling run takes its own from its stand-in pre-rolls, so at tt it ran KP 21 (read from its logic build by the model) and KI 162 by the same rule, against the printed 22 and 170.

## Figures

| Figure | Meaning |
|---|---|
| locked | every edge error within 5 ps, the output within 200 ppm of 4.0 GHz and the fine code off both ends over the last 50 reference cycles |
| max_error_ps, mean_error_ps, freq_ppm, fine_min, fine_max | the same window |
| power_mw | supply of every analog block and the buffer over the window (whole deck), or over the ten transistor cycles |
| settle_ns | from the first reference edge until the error stays within three times the window's largest error (at least 1 ps), by the step rule above in the two-run form |
| settle_excursion_ps, settle_overshoot_ps | the settling run's largest error of either sign, and against the step's sign |
| model_settle_ns, model_excursion_ps, model_overshoot_ps, model_limit_cycle_ps | the same from the model's repeat of the settling run |
| detector_flip_ps, detector_latency_ps | the detector as fitted to the settling run |
| settle_error_pct, excursion_error_pct | model against the settling run, in percent of the settling run; the overshoot of both runs is printed as settle_overshoot_ps and model_overshoot_ps, with no error, since a step that settles without overshoot reads 0 in each |
| preset_ppm | the open-loop frequency over the 12 ns before the first reference edge |
| check_ratio_min, check_ratio_max, check_first_error_ps, check_last_error_ps | the ten transistor cycles of the two-run form |
| check_bridged_moves | held lines without a kit inverter (coarse lines, and fine lines more than five cells from the code's boundary) that moved in the ten transistor cycles' run; the bench fails unless it is 0 |
| swept_fine, swept_ppm, fine_fit | the fine sweep's code, its pre-roll reading against 4.0 GHz, and the code that meets the target (two-run form) |
| band, fine_preset, kdco_khz, kp, ki, cpu_s | the preset, the gains and the CPU time of the pre-roll and the closed-loop runs |

## Cost

The whole deck has about a thousand BSIM-CMG devices, half of them in the header, and 6312 equations. Device evaluation takes four fifths of the time: a 2 ns slice of the pre-roll deck at tt (a scratch copy run with `.option acct`) took 48 s of CPU for 748 time points with 3.4 iterations each. In the loop bench at tt a 52 ns pre-roll took about 1400 s of CPU with seven simulations sharing the machine, and the closed loop reached 170.9 ns in 3268 s, so a 100-cycle run at tt takes about two hours.

The whole two-run bench at tt took 52 minutes of wall time in run /tmp/loop/tt2, on three cores shared with a second bench and scratch runs. ngspice's analysis time of each run, which the bench adds up as cpu_s, followed the wall clock there. The stages took:

| Stage | Time |
|---|---|
| band sweep | 4.3 min (/tmp/loop/tt1), 9.2 min (/tmp/loop/tt2) |
| fine sweep | 3.6 min (tt1), 4.1 min (tt2) |
| pre-roll at the sweep's code 360 | 677 s (tt1), 664 s (tt2) |
| pre-roll at fine 369 | 768 s (tt1), 475 s (tt2) |
| ten transistor cycles, 18 cycles run | 1003 s (tt2) |
| three stand-in pre-rolls of the settling run, side by side | 264 to 278 s each (tt1) |
| settling run, 100 cycles | 538 s (the deck of tt2 at 5 ps, scratch run /tmp/loop/s_tt2_5p) |

Run tt2 took the settling run at a 2 ps step limit, which cost 206 to 214 s for its pre-rolls and 847 s for the loop and gave the same figures. The check run and the settling run go side by side, so the check run sets the end, and a corner takes about 50 minutes on one to four cores.

At ff the bench took 50.4 minutes of wall time and 3651 s of CPU in run /tmp/loopff/ff1, with the settling run still at 5 ps. Its one pre-roll (fine 531) took 686.8 s of ngspice analysis and the ten transistor cycles 1793.6 s. The settling run at 3 ps took 1483 s in a scratch copy of that run's deck (/tmp/loopff/sfrz/s3), so the ten cycles still set the end.
