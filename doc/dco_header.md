# DCO header

The header is a current DAC from vdd into vddr, the supply of the five-stage ring. Every cell is an LVT PMOS at l=40n, twice the minimum length, with its gate on vbias from the bias reference at about 7.7 uA a fin (tt). No cell ever switches its gate. The base, the coarse units and the fine cells switch in the drain through an SLVT NMOS to vddr, and each coarse line carries a PMOS with its gate on vbias that returns the charge the cell's channel gives up as it turns on. The proportional cells steer their current into their own line while it is low, so they stay saturated and their drains move by a fraction of the supply. Every device carries its junctions (see *Junctions*).

Every weight of the integral path is built from the same 1-fin cell, and each coarse unit from four 17-fin cells, so 15 mV of threshold mismatch on a device (about 11 % of its current) averages over four devices in every band step, and every fine step is one cell.

## Cells

| Lines | Weight | Cells | Switching |
|---|---|---|---|
| en | base, 240 fins | one device | drain switch |
| ct0 to ct30 | one band, 68 fins | 4 x 17 fins | drain switch and compensation, thermometer |
| fc0 to fc126 | 8 LSB | 1 fin | drain switch, thermometer |
| dith | 8 LSB | the next fine cell, or a 128th cell | dither path of that cell |
| pp0 to pp31 | a quarter LSB each | 1 fin at l=1640n | steered, cascode on vddr |

A high line turns its cell on. Band b has ct0 to ct(b-1) high, and fine code f has fc0 to fc(f/8 - 1) high. The LSB is an eighth of a 40 nm fin, so the fine array steps in whole cells of 8 LSB and the three lower bits of the code reach the header only through the dither. The fine range is 1024 LSB, 1.88 coarse units.

The 3-bit delta-sigma modulator in the logic puts dith high for f mod 8 of every eight tap cycles. dith does not switch a cell of its own. Each fine cell has a second path from its drain to a shared node (tap), through a PMOS gated by its own line and an NMOS gated by the line below, and one switch on dith joins tap to vddr. Only the next cell, the lowest one whose line is low, has both of those devices on, so dith adds exactly the cell that the next whole step of the code turns on. A separate dither cell would leave a carry of one cell less seven eighths of another at every cell boundary, a step of 1.2 LSB sigma, which the mismatch run reversed at -3.59 LSB. A 128th cell has only the dither path, for the codes with every line high. The dither path carries 0.992 of the drain switch's current at the top code at tt, so the step at a cell boundary is about one LSB.

We steer the proportional cells rather than switch them because a drain-switched cell at l=1640n carries tens of times the gate charge of a 40 nm fin, and vbias multiplies any charge it takes by the whole header transconductance. A cell that is off dumps its current through a diode-connected SLVT PMOS into its own line, which the line driver sinks. The cascodes hold their drains at a threshold above vddr, which brings the proportional step to about 80 % of its value after 4 ns and 89 % after 8 ns at tt.

The base cell sets the lowest band and is sized so that the lowest code stays under 2.3 GHz at the fast, hot crossing (ff, 125 C, 0.665 V), where the bias current runs 55 % high, while the top code reaches 4.4 GHz at the slow, cold crossing. Its switch has 2 fins per cell fin like the coarse units, because 8 coupled enough of a vddr step into en to stall its kit driver at ff.

## Results

All figures are schematic simulations with the wire loads at 1x and a 5 ps step limit unless a column says otherwise. "dco" is `signoff sim signoff/flebo.toml dco --corner C`. Its band sweep runs every band at both ends of the fine code, one coarse unit a step, and reads each code over two quarters of its segment, which must agree within 2 % of the band's width. The step deck runs 16:512 through the warm-up, a coarse step to 17:512 and a fine step from 17:480 to 17:543. The runs below took the sweep as one transient, up at fine 0 and then down at fine 1023, and read 16:512 at a 2 ps limit in a third deck. The bench then ran two sweeps up from band 0, one at fine 0 and one at fine 1023, and the step deck side by side, each from its own warm-up. From commit 6f2b6c2 each end is swept in two halves (bands 0 to 15 and 16 to 31, the upper halves walking to band 16 in their warm-up), and the model bench of the same corner reads these four sweeps as its band table: the sweep script keeps each finished sweep under build/sweeps, keyed by a hash of what its deck simulates, and a second bench that asks for the same deck waits for it and reads its figures instead of running it again. The 2 ps reading runs only under `make dco-limit CORNER=C`. At ff the split bench read 1.9497 to 5.8679 GHz with 46.68 % worst overlap (band 25), the same boosts and settling as below, in 1497 s of wall time and 2703 s of CPU (run /tmp/s/dcoff).

| Corner | Run | Lowest code (GHz) | Top code (GHz) | Worst overlap (%) | Least fine range (steps) | Reading spread (% of a band) | Boost below vss (V) | Boost above vddr (V) | Largest stage voltage (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | /tmp/runs/header-dco-tt, 6 ns a code | 1.984 | 5.299 | 47.5 | 1.84 | 1.97 | 0.125 | 0.125 | 0.621 |
| ss | /tmp/runs/dcoff-dco-ss, 8 ns a code | 2.015 | 4.444 | 49.0 | 1.87 | 0.79 | 0.124 | 0.103 | 0.615 |
| ff | /tmp/runs/dcoff-dco-ff, 8 ns a code | 1.950 | 5.868 | 45.9 | 1.83 | 1.59 | 0.109 | 0.126 | 0.585 |

| Corner | Run | Coarse step (%) | Coarse settle to 0.1 % (ns) | Fine LSB (kHz) | Fine settle to one LSB (ns) | 16:512 at 5 ps and 2 ps (GHz) | Ring and header at 16:512 (mW) |
|---|---|---|---|---|---|---|---|
| tt | /tmp/runs/header-dco-tt | 2.222 | 2.0 | 168.6 | 3.26 | 4.1119, 4.1160 | 9.16 |
| ss | /tmp/runs/dcoff-s6ss (step deck alone), 2 ps reading and power from /tmp/runs/main-dco-ss | 1.723 | 2.5 | 113.1 | 4.84 | 3.6922, 3.6898 | 7.80 |
| ff | /tmp/runs/dcoff-dco-ff | 2.520 | 1.5 | 192.2 | 2.47 | 4.3493, 4.3478 | 10.16 |

The tt rows come from the bench as it stood before the sweep's start walked the coarse lines (see *Sweep script*), with 6 ns a code. At ss the bench was stopped after its band sweep to free the machine for the model bench, so its step figures come from the committed sweep script running the same step deck outside sign-off against the same netlists, and its 2 ps reading from the older start. The ff rows are the first whole run of the bench at ff. It used 5069 s of CPU on a loaded machine, about 4100 s of it in the band sweep, and at ff the 2 ps reading of 16:512 lies 0.03 % below the 5 ps one where at tt it lies 0.10 % above.

The fine step misses its 4 ns at ss. The ring's resistance into the decoupling (10.6 ohm into 72 pF at ss) gives vddr a time constant of about 0.8 ns, and the step lifts vbias by about 10 uV, which the bias reference returns over about 5 ns and which holds vddr half an LSB low until about 5 ns. The failures note has the probe. With the scaled bias reference (see *Bias reference*) vbias rises by about 6 uV and is back within 1 uV after about 2 ns, and the step deck at ss reads 2.75 ns for the coarse step and 4.12 ns for the fine step (bench dco at ss, run /tmp/bias/dco-ss2, which read 2.009 to 4.441 GHz with 48.81 % worst overlap). The fine step still misses, now on vddr's own time constant.

The boost at the lowest code is smaller: ph0 swings from -0.082 to 0.338 V at tt around a vddr of 0.249 V, so 0.082 and 0.090 V beyond the rails (sweep.sh over codes 0:0, 15:512 and 31:1023 after a 20 ns warm-up, 6 ns a code, at each corner).

The ring bench (benches/ring.sp, every line through a kit inverter, 2 ps step limit, tt) agrees with the sweep: 5.323 GHz and 14.27 mW on the top code, 4.023 GHz and 8.82 mW on 15:512, 1.985 GHz and 3.16 mW on the lowest code, and at most 0.622 V across a stage device. It took 605 s of CPU. At ss the same bench gives 4.438 GHz on the top code, 2.014 GHz on the lowest and at most 0.619 V across a device (594 s).

The output buffer bench (benches/outbuf.sp) is driven with the extremes of ph0 and the frequencies of those three codes at its own corner. Its spine duty cycle lies between 49.1 and 51.0 % and the input-to-spine delay between 35 and 85 ps over the three corners (schematic).

At tt code 16:512 reads 0.10 % faster at a 2 ps step limit than at 5 ps, so a reading that feeds another run must state its step limit. The fine step is judged on vddr averaged over eight whole ring periods, which the ring follows within a cycle, because the frequency read over 2 ns windows wanders by about 4 LSB at a 5 ps step limit from the crossing interpolation. The tt run reported 7.5 ns from the frequency windows before the bench moved to vddr, and its 3.26 ns was computed by the committed analysis on the same run's waveform.

The header bench (benches/dco_dac.sp, ring-like load) shows the error left after a step, in fine LSB of header current 4 ns and 8 ns after it:

| Step | tt | ss | ff |
|---|---|---|---|
| one coarse unit, 15 to 16 | -0.95, -0.52 | -3.67, -1.87 | +3.07, +1.45 |
| 16 units, 8 to 24 | -21.8, -12.5 | -55.3, -32.1 | +58.9, +28.1 |
| 63 LSB, 480 to 543 | -0.19, -0.10 | -0.53, -0.28 | +0.31, +0.15 |
| 32 proportional cells on | -1.59, -0.91 | -2.42, -1.48 | -0.71, -0.34 |

An LSB of header current is about 40 ppm of frequency near 4 GHz. A one-unit step is therefore within 0.02 % after 4 ns at every corner, but the 16-unit step of the band search leaves 28 to 32 LSB (about 0.12 %) after 8 ns at ss and ff, because the compensation devices are balanced at tt.

## Mismatch

The dco_mismatch bench gives every device of the header its own delvtrand, drawn for eight named seeds from a normal distribution of 15 mV sigma, and reads every cell's current at the top code into the ring-like load. Codes are sums of the cells that they turn on, and the dithered code adds the next cell through its dither path. The overlap and steps are in header current, which maps to frequency through a slope that is the same for two neighbouring codes.

| Figure (tt, 8 seeds, run /tmp/fine/mm-tt4 of commit ddb352a, schematic) | Value |
|---|---|
| nominal fine range (coarse units) | 1.913 |
| worst overlap of adjacent bands | 38.17 % (seed 4, band 8) |
| every band above the one below | yes |
| every fine step positive | yes |
| smallest and largest step of one cell | 5.370 LSB (code 264, seed 5), 11.273 LSB (code 184, seed 1) |
| smallest and largest step at a cell boundary of the dithered code | 0.707 LSB (code 264, seed 5), 1.485 LSB (code 184, seed 1) |
| dither path against the drain switch | 0.9923 |
| 128th cell | 7.51 to 8.04 LSB |
| proportional bank, 32 cells | 7.29 to 7.68 LSB |

Every step of the integral's word moves one cell, so the code is monotonic by construction and the local gain stays within 0.67 to 1.41 times its mean over the eight seeds. The model bench runs the same seeds from the same generator and deck at the band of N = 16, and measures the loop's bandwidth and margin with the largest and with the smallest cell placed under the loop.

## Sweep script

benches/dco/sweep.sh runs the DCO and buffer through a list of codes in one transient and is the way to read the frequency of any code:

    sweep.sh [--step LIMIT] [--agree PPM] [--walk STEP] [--start-step LIMIT] NAME WARMUP SEGMENT BAND:FINE[:KP[:DITH]] ...

The transient starts from an operating point with the ring held at alternate levels, vddr near the running level of the first code, and every line at the first code except the coarse lines, which are low. Half a nanosecond after the release the coarse lines walk up to the first band, one unit every 25 ps unless `--walk` gives another step. A ring released in a high band cannot take the header current until it has started, and at ff that start stopped ngspice (see the failures note). Each code is read over the last two quarters of its segment, and the script fails when the two readings differ by more than PPM of the frequency (300 by default). The step limit is 5 ps unless given, and every output starts with the step limit that made it.

Released in band 0, the ring makes its first edge only about 0.8 ns later at tt and ss and 0.9 ns at ff, so a short walk ends before the ring runs. Meanwhile the header lifts vddr some 75 mV over its running level, and the first edges swing further beyond the rails than the running ring does. At ff, -40 C ngspice stopped in those edges at a 5 ps limit on some starts, with or without the walk. `--start-step LIMIT` places a time point every LIMIT from the release until 2.5 ns after the walk and prints `start_step_s` after the step limit. The readings keep the run's own limit. The model bench's operating sweep uses 2 ps, and the dco and loop benches run without it.
