# Lock on transistors

The row asks the transistor loop to lock at every corner. The loop bench judges it in the two-run form of *Loop bench* (Forms): a settling run of 100 reference cycles from a 20 ps step with a behavioural oscillator and dividers fitted to the corner, and ten reference cycles of the whole transistor deck started near lock. Both take their preset from open-loop pre-rolls of the whole deck. tt and ss lock in the CI, and *Lock on transistors at tt* keeps the tt attempts. This note keeps the attempts at ff. Every run below is a schematic run of bench loop at ff.

| Attempt | Preset | Run | Outcome |
|---|---|---|---|
| 1 | band 13, the sweep's fine 531 read 4000.753 MHz in its pre-roll (188 ppm fast), so the next pre-roll took fine 528 | whole CI run of commit 878bc04 (/tmp/ci3) | the pre-roll at fine 528 stopped at 20.635 ns with a time step too small (cause unrecorded), before any reference edge, so the bench gave no figure |
| 2 | as attempt 1 | whole CI run of commit b4556d1 (/tmp/ci4) | the same stop at the same time; the circuits had not changed |
| 3 | the transistor loop deck at a 3 ps step limit at ff; band 13, the sweep's fine 531 read 4000.110 MHz in its pre-roll (27 ppm fast, within one LSB), so the search stopped there with a fitted code of 530.51, 224.92 kHz a LSB from the sweep, KP 17, KI 131 | loop bench at ff (run folder /tmp/loopff/ff1) | the ten transistor cycles ran through with 16 output periods in each of 18 feedback periods and the error falling from 4.19 to 1.17 ps over 11 edges, at 9.11 mW (read from the run's check record with the bench's own measure commands, since the bench printed no figures); the settling run (5 ps) stopped at 186.116 ns with a time step too small (cause unrecorded), on a falling reference edge with the stand-in's fb falling at the same time, so the bench gave no figure; 686.8 s of ngspice analysis for the pre-roll, 1793.6 s for the ten cycles and 379.0 s for the settling run up to its stop, 3651 s of CPU and 50.4 minutes of wall time for the whole bench |
| 4 | as attempt 3, with the settling run at 3 ps at ff as well | copy of attempt 3's settling deck with only the step limit changed (scratch run /tmp/loopff/sfrz/s3) | the settling run locked with at most 1.763 ps and a mean of 0.375 ps of edge error, -0.02 ppm and fine codes 528 to 529 over the last 50 cycles, and settled in 104.01 ns, in 1483 s of ngspice analysis; a second copy that also placed time points round the falling reference edges gave the same figures (/tmp/loopff/sfrz/s3f), and one with those points at 5 ps stopped at 284.134 ns, 32 ps after a rising reference edge as up fell (/tmp/loopff/sfrz/f2) |

## Analysis

- The stop repeats on a frozen copy of the fine 528 pre-roll of attempt 2 (scratch folder /tmp/loopff/frz/a), at 20.6352 ns. At the last time point clk_loc had just fallen, pout was falling and the programmable counter's flops were switching. No code line, logic input or reference moved, so the logic and the bridges play no part. The steps there had grown to 2.3 to 4.1 ps.
- A scratch deck of the output buffer, prescaler, programmable counter, Johnson tap and detector at ff, driven by a 4 GHz sine behind 2 kohm in place of the ring (/tmp/loopff/div), stopped with a time step too small at a 5 ps step limit in every run, at six frequencies from 3.990 to 4.011 GHz and with gear, pure trap, an itl4 of 100 and a chgtol of 1e-15 or 1e-16. Its steps stayed at the 5 ps limit through every edge. Without the detector, and with the buffer alone, it ran 10 ns at 5 ps. At 4 ps one run in eight stopped, at 3 ps none of six, and at 5 ps none of eight at tt and none of four at ss. This deck names its own driven node as the trouble node and mostly stops within the first nanosecond, so it is not the same stop, but it shows that at ff a step of 4 to 5 ps across these edges leaves ngspice unable to take any smaller step after it.
- The frozen fine 528 deck at 3 ps ran its whole 52 ns and read 3999.439 MHz over 40 to 52 ns (/tmp/loopff/frz/s3). It took 929 s of CPU, 17.9 s a simulated ns, against 17.6 s a ns for the 5 ps copy up to its stop, and the fine 531 pre-roll of attempt 2 had 7 % fewer time points at 5 ps. The loop deck therefore runs at 3 ps at ff, and tt and ss keep 5 ps.
- Fine 531 read 643 kHz (161 ppm, about three LSB) lower at 3 ps in attempt 3 than at 5 ps in attempt 2. The DCO sweep still reads at 5 ps at every corner, so at ff its code carries that offset, which the pre-roll search takes up. Here it brought the sweep's code within one LSB of the target.
- With attempt 3's ten transistor cycles and attempt 4's settling run, both from the same pre-roll and the same decks as the tree now writes at ff, the two-run form reads locked = 1 at ff. The whole bench has not been run at ff with the settling run at 3 ps.
- The settling run at ff stopped twice at 5 ps near the detector's edges: at a falling reference edge, which the time points at rising edges do not cover, and 32 ps after a rising edge, just past them, as up fell. At 3 ps neither stop came, and the settling deck took 3.4 s of CPU a simulated ns against 2.0 s at 5 ps, and it still ends before the ten transistor cycles (1794 s).

## On the design with junctions and the unary fine array

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | the resized ring with junctions, the unary fine array and its dither on the next cell | whole CI run of commit 397caa5 (/tmp/ci14) | tt: see the README; ss: the ten transistor cycles counted 16 periods in every feedback period and went from 5.20 to 0.73 ps, but the settling run held -6.94 ps of mean error and never locked; ff: the loop's fine sweep stopped in the ring's start |
| 2 | the loop's sweeps at ff take time points every 2 ps over the ring's start | loop bench at ff (run /tmp/s14/loop-ff) | no figure: the run was stopped with the machine |
| 3 | the detector's trim follows the devices (13-fin dummy inverter a side), KLU on the transient decks | whole CI run of commit 7996f6b (/tmp/ci16) | ss met: settling run 2.37 ps largest, ten cycles 5.05 to 0.65 ps; tt missed: settling run held a 40-cycle sawtooth from +0.7 to -9.7 ps, ten cycles 3.60 to 1.20 ps; ff missed: settling run 5.33 ps largest (mean -2.75 ps), ten cycles 5.39 to 4.66 ps |
