# Lock on transistors at tt

The row asks the whole transistor loop, preset from the loop bench's own DCO readings and started with the feedback 20 ps late, to hold every edge error within 5 ps, the output within 200 ppm of 4.0 GHz and the fine code off both ends over its last 50 reference cycles. From attempt 7 the bench judges the row in the specification's two-run form, because the whole form takes about two hours a corner: the settling run with a behavioural oscillator and dividers fitted to the corner, and ten reference cycles on transistors started in lock with the feedback 5 ps late, which must show 16 output periods in every feedback period and an error that falls by more than 1 ps. `make loop-full CORNER=tt` still runs the whole form. Every attempt below is a schematic run of bench loop at tt.

| Attempt | Preset | Run | Outcome |
|---|---|---|---|
| 1 | band 14, fine 80, 135 kHz a LSB from the DCO sweep's unsettled 5 ns readings | landed loop bench (before this note) | DCO 0.46 % slow, 1982 ps of edge error after 100 cycles |
| 2 | fine 695, refined on the whole deck run open loop (three pre-rolls, 94 kHz off), KP 22, KI 170 | loop bench at tt, header with charge-compensation devices | error fell from 21.5 to 4.5 ps over 44 cycles (about 0.45 ps a cycle), then ngspice stopped at 219 ns with a time step too small on a reference edge |
| 3 | fine 656, 246 kHz fast, after removing the header's charge-compensation devices | loop bench at tt | error fell from 20.2 to 14.9 ps over 11 cycles, then ngspice stopped at 86.9 ns on a reference edge, at the same time on a second run of the deck |
| 4 | fine 655, 12 ppm fast, detector trim as ideal capacitance | CI run of the loop bench at tt | the first integral steps cross the fine DAC's carry 655 to 656 (five lines switch), and the error jumped from 20.8 to 28.6 ps within five cycles; it then fell at about 0.3 ps a cycle to 11 ps at cycle 60, where ngspice stopped at 283 ns on a reference edge |
| 5 | gear integration in the sweep and the loop deck, otherwise as attempt 4 (the sweep then gave fine 837) | loop bench at tt on a scratch copy | the first pre-roll stopped at 36 ps with a time step too small, when the logic's outputs first switch after reset; the ff loop in attempt 4's CI run stopped at the same time with trap |
| 6 | equal-unit header and the whole calibration logic in RESET_RUN; band 15, fine 367 interpolated between three side-by-side pre-rolls (fine 366 read 3999.798 MHz, 390 read 4004.128 MHz over 40 to 52 ns), KP 21, KI 162 | loop bench at tt (run folder /tmp/runs/main-loop-tt) | the codes stayed frozen for six cycles after the reference started, while the logic left its reference-loss hold, and the error rose from 20.0 to 21.7 ps; the DCO read 4.00055 GHz over 31 to 43 ns but 3.99963 GHz over 43 to 66 ns, so it was still slowing as the bias settled; once the loop acted the error held near 22 ps for some 10 cycles and then fell, ever faster as the integral grew, to 16.8 ps at cycle 32, where ngspice stopped at 170.9 ns with a time step too small (cause unrecorded), 6 ps after a reference edge, as the logic's outputs switched; 3268 s of CPU |
| 7 | two-run form (the whole form takes about two hours a corner); logic outputs complemented by d_inverters so the bridges ramp; one pre-roll at the sweep's code, band 15, fine 366, which read 3999.712 MHz (72 ppm slow) | loop bench at tt (run folder /tmp/runs/s11-loop-tt3) | the ten transistor cycles ran from the feedback 5.2 ps late, and the error grew to 8.4 ps over 11 cycles while the logic sat in its reference-loss hold with the DCO 72 ppm slow; ngspice stopped at 86.96 ns, 14 ps after a reference edge with the feedback edge arriving at the same time; the settling run stopped at 44.1 ns the same way (its stand-in DCO stepped its control at once), and with 10 ps of RC on that control at 148.1 ns, again on a reference edge in lock |
| 8 | as attempt 7 with the detector's resistor link (data trim 0.85 fF) and the stand-in's RC; sweep code 340 read 3995.04 MHz, 1240 ppm slow, after the DCO sweep's start changed, so the ten cycles ran at fine 372 with the reference placed by the sweep's slope | whole CI run of commit 6192b2b (/tmp/ci2) | the ten transistor cycles ran through with 16 output periods in every feedback period and the error going from -6.51 to -4.43 ps, the feedback early because the reference was placed by the sweep's slope over 32 LSB, and 8.82 mW; the settling run stopped at 172.1 ns with a time step too small on a reference edge, so the bench gave no figure; in the same CI run ss locked in the two-run form, and the ff pre-roll stopped at 36 ps, which the PMOS link does not do on that deck |
| 9 | two-run form with the stand-in's code lines counted through a smoothstep; band 15, the pre-roll at the sweep's code 360 read 3998.464 MHz (384 ppm slow), the second pre-roll at fine 369 read 4000.060 MHz (15 ppm fast) and was taken | loop bench at tt (run folder /tmp/loop/tt1) | both runs stopped with a time step too small, 13 to 15 ps after a reference edge: the ten transistor cycles at 98.99 ns (cycle 14), with 16 output periods in each of the 14 feedback periods and the error falling from 4.44 to 1.88 ps over the 7 judged edges it reached, and the settling run at 164.1 ns (cycle 31), so the bench gave no figure; scratch settling runs had stopped at 192.1 ns with the step functions and at 296.1 ns with the smoothstep |
| 10 | as attempt 9 with four pulse sources that place a time point every 2 ps from 2 ps before to 30 ps after each reference edge, and the settling run at a 2 ps step limit; the same pre-rolls (fine 369, 15 ppm fast), a fitted code of 368.66, 177.33 kHz a LSB, 99.43 MHz a band, KP 22, KI 170 | loop bench at tt on a copy of the tree with these changes (run folder /tmp/loop/tt2) | locked = 1: the ten transistor cycles ran through with 16 output periods in every feedback period, the error falling from 4.25 to -0.02 ps over 11 edges, and 8.82 mW; the settling run locked with at most 1.765 ps and a mean of -0.117 ps of edge error, -0.6 ppm and fine codes 366 to 367 over the last 50 cycles, and settled in 108.01 ns; the tree keeps the settling run at 5 ps, and the same settling deck at 5 ps gave exactly these figures (scratch run /tmp/loop/s_tt2_5p) |
| 11 | band 15, fine 369 from two pre-rolls (the sweep's fine 364 read 3999.136 MHz, fine 369 4000.077 MHz), the ten transistor cycles started beside the second pre-roll with the reference placed by the edges that the first predicted, the detector's SR latch set at the start, KP 22, KI 170 | whole CI run of commit 878bc04 (/tmp/ci3) | met: the settling run locked with a largest error of 1.65 ps and settled in 108 ns, and the ten transistor cycles showed 16 output periods in every feedback period with the error falling from 3.16 to -0.39 ps, at 8.82 mW; ss locked in the same run, and ff's second pre-roll stopped at 20.6 ns |
| 12 | scaled bias reference, 40 pF of decoupling; band 15, fine 376 from three pre-rolls (the sweep's fine 369 read 300 ppm slow) | whole CI run of commit aeabf79 (/tmp/ci6) | missed: the settling run locked with 1.31 ps, but the ten transistor cycles started 2.33 ps late instead of 5, because the reference was placed by edges predicted 2.7 ps off, and corrected by 0.8 ps, under the 1 ps asked |
| 13 | as attempt 12 with 60 pF of decoupling; band 15, fine 375 | loop bench at tt (run /tmp/loop60/tt) | met: settling run 1.61 ps and settled in 112 ns, ten transistor cycles from 4.93 to 0.78 ps with 16 output periods in every feedback period, 9.84 mW |
| 14 | unary fine array, junctions, the detector's trim as a 13-fin dummy inverter a side, KLU on the transient decks; band 12, fine 707 from two pre-rolls (the sweep's fine 690 read 1062 ppm slow), KP 15, KI 116 | whole CI run of commit 7996f6b (/tmp/ci16) | missed: the settling run held a sawtooth of about 40 cycles between +0.7 and -9.7 ps (mean -3.03 ps) with the fine code between 704 and 711; the ten transistor cycles went from 3.60 to 1.20 ps with 16 periods in every feedback period, at 7.32 mW |
| 15 | as attempt 14, with the bench's CI-time changes: the band from the shared band sweeps, pre-rolls read from 16 ns, and kit inverters only on the code lines that can move; band 12, fine 706 from two pre-rolls (the sweep's fine 690 read 1055 ppm slow, fine 706 3999.837 MHz, so the code that meets 4.0 GHz is 706.64), KP 15, KI 116 | loop bench at tt (scratch run /tmp/s24/loop-tt of commit 3ce7f20) | missed: the settling run locked (largest error 2.962 ps, settled in 88 ns, agreement 9.09 and 0.31 %), but in the ten transistor cycles the error went from 8.23 to 9.62 ps: the preset lies 0.64 LSB slow, the reference-loss hold let 1.3 ps of drift build before the first judged edge, and over the ten cycles the logic turned on one proportional cell and held the fine code, so the error followed the drift; fine 707 (attempt 14) lies about 0.4 LSB fast by this run's readings, so there the drift ran the other way, which may be why the error fell from 3.60 to 1.20 ps (not rerun) |

## Analysis

- Attempts 10 and 11 met the row in the two-run form at tt, attempt 11 in a whole CI run. The stops on reference edges came from the time stepping, not from the logic, the bridges or the balance of the StrongARM. The detector alone, driven like the loop deck, stopped ngspice where the step grew to 5 ps just as the reference buffer's output fell, and time points every 2 ps around each reference edge removed the stops from every run made since (see Design failures, Closed loop). The smoothstep in the stand-in oscillator only moved the settling run's stop. Not run yet with these sources: ss, ff and the whole form.
- The stops with a time step too small and the cause unrecorded had two causes that attempt 7 brought out. First, the output bridges ran from vdd down to 0, and a dac_bridge with out_low above out_high steps its output at once, so every line inverter was driven by an ideal step; a scratch copy of the 0.538 ns ff pre-roll ran through once the complement was taken in the digital domain. Second, the stops that were left came 13 to 14 ps after a reference edge with the feedback edge at the same time, where the StrongARM decides near balance. A scratch settling deck that stopped there ran through with up held fixed, and with the always-on PMOS between pa and pb replaced by 20 kohm, but not with the link removed. The detector now has the resistor, with its data trim reset to 0.85 fF. Attempts 9 and 10 showed that the second kind came from the time step instead, and the link makes no difference to it.
- Attempt 6 removed the binary carries and ran the loop from a preset interpolated between measured codes of the loop deck itself. Two things kept it from locking within its 100 cycles, and a third stopped it. The logic starts in its reference-loss hold, because the pre-roll has no reference, and acts only about six cycles after the reference starts. The bias reference was still settling after 40 ns, which moved the DCO by about 230 ppm between 31 to 43 ns and 43 to 66 ns, several proportional steps. And the proportional bank's step did not show as a slope of the error while up stayed high, so most of the correction came from the integral. The bias reference in the tree now brings vbias within 0.1 mV of its final value 4.5 ns after en rises at tt in its own bench (run /tmp/bias/bias-tt), and the loop bench has not been run with it. The bank's weight in the running loop was not measured.
- The stop in attempt 6 came at a d_cosim output event, like the stops of attempts 2 to 5. A pre-roll at ff (fine 533) stopped the same way at 0.538 ns, which takes a minute to reproduce. On that deck, a tenfold itl4, minbreak of 10 fs, gmin of 1e-10, reltol of 2e-3, gear integration, 2 ps adc_bridge delays and 20 ps dac_bridge edges did not help (gear and the 2 ps delays stopped at 36 ps, the first output event). With the d_cosim delay at 10 ps instead of 5 the deck ran through 3 ns. On the tt loop deck of attempt 6 (scratch copies run to 176 ns) a delay of 8 ps only moved the stop, to 158.9 ns, again just after a reference edge, so the delay is no cure. The copy with 10 ps had passed 55 minutes of CPU without a stop when this note was written, and its end is not recorded. The bench keeps 5 ps.

- The loop's sign and gain are right in every run: the error falls at the rate of the designed proportional step (0.48 MHz, about 0.48 ps a cycle) less the integral's lag.
- The binary fine DAC makes a transient frequency step at each carry, because its drain-switched cells put charge on vbias. A five-bit carry near the preset moved the phase by about 8 ps. In attempt 4 the output read 3.99979 GHz over 44 to 52 ns at code 655. When the code went to 657 (fine4 on, fine3 to fine1 off) it read 3.99785 GHz over 52 to 60 ns, 2.3 MHz below what two LSB up should give, and it took until about 100 ns to come back (4.00015 GHz over 100 to 120 ns at code 658). The equal-unit header of the plan removes the carries that matter and is being built.
- ngspice stops on a reference edge at a time that depends on the deck (219, 87 and 283 ns) and repeats for the same deck. With ideal capacitors in the detector's trim the 87 ns stop went away, but the 283 ns stop came with the ideal trim. A gear run of the same deck was ended before it reached 87 ns, so it shows nothing. The cause is not found, and gear integration (attempt 5) stops earlier still, at the first switching of the code lines after reset.
- The same CI run at ss ran its 100 cycles without a stop. Its pre-roll put the preset 0.3 ppm above 4.0 GHz, yet the error grew from 19.6 to 25 ps over the first 20 cycles, so the closed loop runs the DCO slower than the open-loop pre-roll at the same code. A likely cause, not probed, is the charge that the binary fine lines and the dither line put on vbias each time the proportional path and the dither toggle them. The error then crossed zero at cycle 88. In the plan the proportional path has its own bank of equal cells, so the fine lines stay still between integral steps.
- At about 7 s of CPU per simulated ns with the machine loaded, a 100-cycle run with its pre-rolls takes about an hour, so the 20 ps step needs about 40 cycles and the hold 50 more. An acquisition gear that steps down before the held cycles would shorten it.
