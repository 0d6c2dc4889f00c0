# Loop model

`flebo-model` is an event-driven simulator of the closed loop. The logic is the RTL itself, built by Verilator from rtl/, and everything around it is a behavioural block fitted to the block benches of one corner. The model gives the loop figures that ngspice cannot reach in reasonable time: bandwidth and phase margin, random jitter, reference spur, start-up and the response to a phase step. `make model` builds `build/bin/flebo-model`, and `make model-test` runs its tests.

```
flebo-model all --params tt.txt
flebo-model bandwidth --params tt.txt --ratio 10,13,16 bw.cycles=200000
```

## Blocks

Every block is a small class, and events pass between them through one time-ordered queue. The events are DCO edges, the divider's feedback edges, tap edges, reference edges, the detector's retimed output and code changes at the header.

- **Reference.** Edge k lies at t0 + k T, plus an optional phase step, a sinusoidal phase modulation, and a run of missing edges. The reference is taken as noiseless.
- **DCO.** The frequency comes from a table of measured codes. Within a band, a monotone cubic passes through the measured points, so the local gain follows the measurement rather than one slope. A band with no measured code is interpolated in log frequency between its neighbours. The table is read at the fine array's position: the sum of the fine cells on, 8 LSB each unless a mismatch run gives them, plus the next cell through its dither path while the DSM holds dith high. Each proportional cell adds `dco.cell_hz`, or `dco.cell_lsb` of the local fine LSB. After a code change the frequency moves to its new value with a first-order response of time constant `dco.tau_ps`. Temperature and supply scale the whole table by linear slopes, and both can ramp during a run.
- **DCO noise.** White frequency noise gives L(f) = f0^2 D / f^2, and each cycle gets an independent period error of variance D T. Flicker frequency noise, with its 1/f^3 corner at `dco.pn_flicker_corner_hz`, is a sum of first-order processes spaced three to a decade from 1 kHz to 100 MHz, updated every eight cycles. Both are seeded.
- **Divider and tap.** The divider counts DCO edges and gives a feedback edge every N = 2P + S of them, a fixed delay after the DCO edge. It reads P and S at each wrap, holds its count at zero while restart is asserted and counts N output cycles from restart falling. The Johnson tap steps j[3:0] on every DCO edge in the order 0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001, and j3 is the tap clock, all a fixed delay after the DCO edge.
- **Detector.** On each rising reference edge the detector compares the nearest feedback edge with the reference. It decides up when t_fb - t_ref exceeds its flip point (`pd.offset_ps`), adds its own input noise first, and tosses a seeded coin inside its metastable window. The decision reaches the logic `pd.clk_to_q_ps` after the falling reference edge, as the retiming flop gives it.
- **Logic.** flebo_ctrl runs on the reference and tap clocks. Its code outputs reach the DCO `dco.code_delay_ps` after the clock edge. The DSM is the RTL's own.

`model/logic.cpp` is the only file that knows the logic's ports and registers. It reads the header code as the header does: one band per ct line, one fine cell per fc line, the next cell's dither path on dith and one proportional cell per pp line. Coarse units and proportional cells are equal, so only their count matters. The fine cells can carry their own mismatch, so the fc lines must be in thermometer order from fc0, and a run stops when they are not.

## Starts

Every run begins with a reset of the logic. A run then starts in one of two ways.

- **Cold start** (`loop.cold = 1`). The model writes NDIV, CROSSOVER, ZERO, SIGMA_J, ADAPT_TARGET and CTRL once the reset synchronisers have released, and the logic settles, searches the band, trims its gains, restarts the divider and acquires lock by itself. The trim registers come from `trim.fu_hz`, `trim.fz_hz` and `trim.sigma_ps`, so a bench that keeps these fixed runs every corner at identical register values.
- **Warm start** (the default). The model writes NDIV, WARM_GAINS, WARM_COARSE and WARM_FINE with adaptation off, and pulses the warm bit of CTRL 40 reference cycles after reset, because the sequencer ignores register events while it settles. The logic then checks the frequency, restarts the divider and acquires lock from those codes and gains. The warm codes are the band and fine code nearest the target in the table, with the fine code nearest the middle of its range.

Either way, once the lock flag has been up for `loop.settle_cycles` reference cycles, the reference is moved so that its next edge leads the feedback by the start error, and the record starts on that edge. The transistor loop bench starts the same way, in tracking with the feedback late.

Without `logic.kp` and `logic.ki`, the gains come from the trim equations with the gain at the preset code:

- the sign detector's gain is K_PD = sqrt(2/pi)/sigma, with sigma from `trim.sigma_ps`
- the proportional step is df_p = 2 pi f_u f0 sin(PM0) / K_PD, with PM0 = atan(f_u/f_z)
- KP = 8 df_p / K_DCO and KI = 256 KP 2 pi f_z / f_ref, both rounded, with KP in cells of a quarter LSB

A cold start takes its gains from the logic's own trim instead. These gains only start the loop. Bandwidth and margin are always measured from the loop's own timing error.

## Parameters

Parameters come from a file of `name = number` lines, one a line, with `#` starting a comment. Assignments on the command line (`name=number`) override the file. A missing file, a line that is not `name = number`, a value that is not a finite number, a name given twice, or a parameter that a run needs and does not find, fails the run with exit status 1 and a message. An override that the command never reads also fails, because it is most likely misspelt.

| Name | Unit | Default | Meaning |
|---|---|---|---|
| `ref.frequency_hz` | Hz | required | reference frequency |
| `ref.step_ps`, `ref.step_us` | ps, us | 0 | reference phase step and its time after the loop closes, positive when it delays the reference |
| `ref.pm_ps`, `ref.pm_hz` | ps, Hz | 0 | sinusoidal phase modulation of the reference |
| `ref.loss_us`, `ref.loss_cycles` | us, periods | none | missing reference edges, from a time after the loop closes |
| `dco.f.BAND.FINE` | Hz | required | measured frequency of a code with FINE/8 whole cells on and the dither off, at least two codes in every measured band |
| `dco.gain_scale` | | 1 | scales every band's slope about its middle code, for sensitivity runs |
| `dco.offset_ppm` | ppm | 0 | frequency error of the whole table in the run, so the warm codes miss their target as a transistor preset can |
| `dco.fine_cell_lsb.CELL` | LSB | 8 | fine cell 0 to 127 of a mismatch run, in that run's mean LSB, the 128th only reached through its dither path |
| `dco.dith_path_ratio` | | 1 | a cell's current through its dither path over that through its line |
| `dco.step_lsb` | LSB | none | a fine cell placed under the loop once it has locked, with this step of the fine code on it |
| `dco.step_cell` | | none | or this cell of the array, placed there with the whole array |
| `dco.tau_ps` | ps | required | time constant of the frequency after a code change |
| `dco.code_delay_ps` | ps | required | logic clock edge to the header |
| `dco.cell_hz` or `dco.cell_lsb` | Hz, LSB | one required | one proportional cell, in Hz or as a share of the local fine LSB |
| `dco.table_cells` | cells | 0 | proportional cells on while the table was read |
| `dco.table_temp_c`, `dco.table_vdd` | C, V | required | conditions of the table |
| `dco.temp_slope_per_c`, `dco.vdd_slope_per_v` | 1/C, 1/V | required for a run away from `dco.table_temp_c` or `dco.table_vdd` | fractional frequency change |
| `dco.pn_carrier_hz` | Hz | required | carrier at which the noise levels were read |
| `dco.pn_white_dbc`, `dco.pn_offset_hz` | dBc/Hz, Hz | one form required | white-noise part of L(f) at one offset |
| `dco.pn_white_rad2hz` | rad^2 Hz | one form required | the same as the noise bench gives it, S_phi = white/f^2 |
| `dco.pn_flicker_corner_hz` | Hz | one form required | corner of the 1/f^3 part, 0 for none |
| `dco.pn_flicker_rad2hz2` | rad^2 Hz^2 | one form required | the same as the noise bench gives it, S_phi = flicker/f^3 |
| `env.temp_c`, `env.temp_end_c` | C | table's | temperature at the start and the end of a ramp |
| `env.vdd`, `env.vdd_end` | V | table's | supply at the start and the end of a ramp |
| `env.ramp_us` | us | 0 | ramp length from the loop closing, 0 for none |
| `div.delay_ps`, `tap.delay_ps` | ps | required | DCO edge to fb, and to the tap clock |
| `pd.offset_ps` | ps | required | flip point of the detector, as t_fb - t_ref |
| `pd.window_ps` | ps | required | metastable window around the flip point |
| `pd.noise_ps` | ps rms | required | input-referred noise of the detector |
| `pd.clk_to_q_ps` | ps | required | falling reference edge to up |
| `logic.kp`, `logic.ki` | register words | from the trim | loop gains, both or neither |
| `trim.sigma_ps`, `trim.fu_hz`, `trim.fz_hz` | ps, Hz, Hz | required without `logic.kp` and for a cold start | trim targets, written to SIGMA_J, CROSSOVER and ZERO on a cold start, whose f_u and f_z also seed the loop fit |
| `logic.adapt`, `logic.adapt_target` | , in 4096 | 1, 3460 | KP adaptation in tracking after a cold start, and its target |
| `loop.cold` | | 0 | 1 starts every closed-loop run from reset with the logic's own calibration |
| `loop.n` | | 16 | ratio for step, ramp, loss and cpu |
| `loop.settle_cycles` | periods | 16 | from the warm codes to the loop closing |
| `noise.on`, `noise.seed` | | 1, 1 | noise sources on, and the seed of every random stream |

The `preset` command reads only `ref.frequency_hz`, `loop.n`, `pd.offset_ps`, `pd.clk_to_q_ps`, `dco.code_delay_ps`, `div.delay_ps` (which also times the tap clock) and these, all required:

| Name | Unit | Meaning |
|---|---|---|
| `preset.step_ps` | ps | feedback late at the first reference edge |
| `preset.cycles` | periods | reference edges judged, at least 62 |
| `preset.preroll_ns` | ns | the reference starts with the first feedback edge after this |
| `linear.f0_hz`, `linear.band`, `linear.fine` | Hz, , LSB | frequency at the centre code |
| `linear.band_hz`, `linear.lsb_hz` | Hz | one band and one fine LSB |
| `linear.cell_lsb` | LSB | one proportional cell |

Run lengths have defaults that the bench can override: `step.ps` (20), `step.cycles` (82), `bw.amplitude_ps` (0.75), `bw.settle_cycles` (2000), `bw.cycles` (200000), `jitter.settle_cycles` (2000), `jitter.cycles` (100000), `jitter.segment` (2^19 samples), `spur.settle_cycles` (2000), `spur.cycles` (20000), `settle.max_cycles` (10000), `settle.band_ps` (5), `settle.hold` (50), `ramp.settle_cycles` (2000), `loss.settle_cycles` (2000), `loss.cycles` (64) and `cpu.us` (10).

## Commands and figures

Figures are printed as `name = number`. Exit status 0 means every figure was measured, 1 a failed run, 2 a usage error.

| Command | Figures |
|---|---|
| `step` | `step_band`, `step_fine`, `step_kdco_khz`, `step_kp`, `step_ki` (the warm start), `step_settle_ns`, `step_excursion_ps`, `step_overshoot_ps`, `step_limit_cycle_ps` |
| `bandwidth` | for each ratio: `ugb_mhz`, `pm_deg`, `bw_ratio`, `bw_peaking_db`, `bw_equal_share`, `bw_latency_ns`, `bw_fit_residual`, `bw_kp` and `bw_ki` (the logic's gains at the end of the last tone), with `dco.step_lsb` or `dco.step_cell` also `bw_step_code` (the first code that dithers the placed cell in the first tone) and `bw_on_step` (share of the measured edges that dither the placed cell), and `bw_tone_mhz`, `bw_gain_db`, `bw_phase_deg`, `bw_fit_gain_db` for each tone |
| `jitter` | `jitter_ps`, `jitter_dco_white_ps`, `jitter_dco_flicker_ps`, `jitter_detector_ps`, `jitter_other_ps` |
| `spur` | `spur_dbc`, `spur_floor_dbc` |
| `settle` | `lock_cases`, `lock_failed`, and `lock_time_us`, `lock_worst_ratio`, `lock_worst_phase_ps` when any case locked |
| `warm` | `warm_cases`, `warm_unsettled`, and `warm_settle_us`, `warm_worst_ratio`, `warm_worst_start_ps` when any case settled |
| `ramp` | `ramp_fine_min`, `ramp_fine_max`, `ramp_band_min`, `ramp_band_max`, `ramp_max_error_ps`, `ramp_lock_drops` (falls of the lock flag once closed), `ramp_searches` (edges in band search or gain measurement once closed), `ramp_handovers` (band changes), `ramp_window_cycles` (worst output-cycle error over 32 reference periods, the lock detector's window), `ramp_no_lock` (1 when no lock flag rose at the ramp's start, every other figure then 0); the loop keeps its noise in this run |
| `loss` | `loss_drift_pct`, `loss_windows` |
| `cpu` | `cpu_s_per_us` |
| `logic` | a PASS or FAIL line for every check of the logic bench, then `checks`, `failures`, `outages`, `searches`, `lock_worst_us`, `relock_worst_us`, `refloss_periods`, `refloss_drift_pct`, `edge_starts`, `gear_ratio_worst`, `handovers` |
| `preset` | `preset_band`, `preset_fine` (the codes after reset), `preset_kp` (cells of the bank when first on), `preset_edges`, `preset_limit_cycle_ps`, `preset_band_ps`, `preset_settle_ns`, `preset_excursion_ps`, `preset_overshoot_ps`, `preset_cpu_s_per_us` (the model's own CPU time over the simulated span from time zero) |
| `all` | step, bandwidth at N = 10, 13 and 16, jitter, spur, settle and cpu |

`--logic` names the d_cosim library that the `preset` command runs, and no other command takes it. `--ratio` gives the ratios (bandwidth defaults to 10, 13 and 16, settle to 10 to 16, jitter and spur to 16), `--tones` the modulation frequencies in MHz (0.5 to 20 MHz in ten steps by default) and `--phases` the start phases of the settle run (16). `--trace` adds `step_error_ps` for every edge of the step run, and `preset_error_ps` for every edge of the preset run.

### Definitions

- **Step.** Noiseless, from the warm start with the feedback `step.ps` late. The edge errors t_fb - t_ref of every reference edge come from `edge_errors` in src/measure, as in the transistor loop bench. `step_figures` in src/measure then gives the limit cycle over the last 51 edges, the settling band of three times that and at least 1 ps, the settling time from the loop closing with a hold of 10 edges, the excursion (the largest error of either sign, which includes the step itself) and the overshoot (the largest error against the first edge's sign). The limit cycle, and so the band, depends on how long the run lasts, so `step.cycles` must match the transistor run. The default of 82 edges matches the loop bench's 80 cycles after its step, whose lock window holds the last 51 edges.
- **Preset run.** The loop bench's settling run, noiseless, in a small loop of its own rather than the blocks above. The oscillator is the stand-in's straight line, f = f0 + band_hz (band - band0) + lsb_hz (fine + 8 dith + cell_lsb cells - fine0), with fine 8 LSB for every fine cell on, with the phase carried across every code change. Dividers by N and by 8 (the tap clock, with j[2:0] held low as in the stand-in) count its edges, and both rise on the first. The logic is the bench's own d_cosim library of flebo_cosim, built with RESET_RUN and the run's codes and gains, because Verilator fixes those at build time. It is loaded with `dlopen` and driven through ngspice's co-simulation interface, one input change and one step at a time. The reference starts with the first feedback edge after the pre-roll, `preset.step_ps` ahead of it, so the logic sits in its reference-loss hold for its first cycles exactly as in the deck, and a run whose first edge misses the step by more than 0.01 ps fails. The detector decides up when the nearest feedback edge lies more than `pd.offset_ps` after the reference edge, and up follows `pd.clk_to_q_ps` after the falling reference edge. `step_figures` in src/measure judges the first `preset.cycles` edges, as it judges the transistor record.
- **Bandwidth and phase margin.** Each tone runs its own loop with the noise on, the reference phase-modulated by `bw.amplitude_ps` at that tone (rounded to whole periods of the record). The loop's own noise keeps the sign detector linear. The modulation adds to the jitter that the detector sees and so lowers its gain, which is why it is small: at tt and N = 16 the crossover read 5.37 MHz with 0.75 ps, 5.06 MHz with 1.5 ps and 4.47 MHz with 3 ps. After `bw.settle_cycles`, the feedback's phase is correlated with the reference's over `bw.cycles`, which gives the closed-loop response H at the tone. G(s) = K (1 + s/w_z) e^(-s tau) / s^2 is fitted to all tones by least squares on G/(1 + G), and the crossover and margin are read from the fitted G. The bandwidth therefore never comes from the trim registers. The share of equal consecutive detector decisions is printed beside it for the gain trim's target.
- **Fine step under the loop.** Code 8k + f holds k fine cells and cell k through its dither path for f/8 of the time, and code 8k + 8 holds cell k on its line. Each LSB on cell k is therefore r/8 of that cell, with r the ratio of its two paths (`dco.dith_path_ratio`), and the carry from 8k + 7 to 8k + 8 is (1 - 7r/8) of it. With `dco.step_lsb` or `dco.step_cell`, each tone's loop runs on nominal cells, lets the closed loop dither for half of `bw.settle_cycles`, averages the table position over every DCO edge of that span, and then places a cell under that mean, in every band. With `dco.step_cell` the whole array moves so that the named cell lies there, and cells moved past either end of the array are nominal. With `dco.step_lsb` the cell there is sized so that each LSB on it is that step. The array is then offset so that the mean lies in the middle of the cell. The integral path sees the cell's step as its gain there, while the proportional cells keep the smooth slope, since they are separate current sources. Runs that record from reset (settle) refuse both parameters.
- **Random jitter.** At N = 16 (4.0 GHz) with every noise source on, the excess time of every DCO edge against 1/(N f_ref) gives a Welch spectrum (Hann window, half-overlapped segments of 2^19 samples, a straight line removed from each). It is integrated from 10 kHz to 125 MHz. The lowest bin is 7.6 kHz wide at 4 GHz. The parts come from each source's open-loop spectrum through the fitted loop of the same ratio, the DCO's through 1/(1 + G) and the detector's input noise through G/(1 + G). Whatever the total holds beyond them is printed as `jitter_other_ps`, which covers the bang-bang dither and the DSM. This is an estimate from device noise, and the reference is noiseless.
- **Reference spur.** With the noise on and the file's detector offset, the output's rising edges over `spur.cycles` go to `spur_level` in src/measure at an offset of f_ref. The floor is the mean of the same reading at eight offsets within 0.8 % of f_ref. A spur within a few dB of its floor is a bound, not a level.
- **Lock time.** Each case starts cold from reset with the noise on, and the logic calibrates itself. The reference phase is spread over one period, and the time runs from reset to the first reference edge that finds the flag up. A case that has not locked within `settle.max_cycles` counts as failed.
- **Warm start.** Noiseless, over every ratio and start errors spread evenly from -T/2 to T/2, each applied once the lock flag has been up for `loop.settle_cycles`. A case has settled when every edge error stays within `settle.band_ps` for `settle.hold` edges, and the time is counted from the reference move.
- **CPU time.** Processor time of one noisy run of `cpu.us`, warm start included, over its length in microseconds.
- **Logic bench.** Cold starts from reset with the noise on, one run for each ratio and a few special runs, each case following the last on the same loop. doc/logic.md lists the cases and their rules. The bench drives the loop through hooks that no other command uses: it advances the loop to a given time, drops any run of reference edges from the next one due onwards (the reference then stays low), moves the whole DCO table by a share during a run, sets the temperature during a run, writes N, the warm registers, the warm bit and the recalibration bit, and watches STATUS and GAINS at every reference edge and every change of en_gate, locked, fail, no_reference and the held code (band, fine code and cells). The flag delay counts reference periods from the time that the first missing edge would have come to the first record with no_reference raised. The hold drift is the largest |f/(N f_ref) - 1| over windows of eight periods from that edge to the return, each frequency taken from the first and last output edge inside its window. `logic.outages` (8) sets the short outages per ratio, `logic.long_outage` (2500) the length of the long one in periods and `logic.ramp_us` (1000) each half of the temperature ramp. The ramp uses `dco.temp_slope_per_c`, or 0.11 % a degree when the file gives 0. A failed check is printed and counted, and never stops the run.

## Tests

`make model-test` writes its parameter files into build/model/cases and runs these cases with known answers:

- parameter files that are missing, empty, garbled (a letter in a number, nan, two numbers, no equals sign, a bad name, a name twice), a missing block figure, a bad table entry, and a misspelt override, each of which must fail with its message
- the table through its measured codes and between them, a band interpolated from its neighbours, and the preset within half an LSB of its target
- the free-running DCO's phase spectrum within 1 dB of its white and flicker levels in three bands
- the header adapter (coarse units and proportional cells counted wherever they lie, the fine lines in thermometer order, bits beyond a port), proportional cells in Hz and in LSB of the local slope (one form required), and the dither of one cell
- a placed fine cell of 2.5 LSB a step with the given point in its middle, its dither path and line at a path ratio of 0.9 and the cells on either side as given, in two bands, and a position beyond the cells that must fail
- fine cells of a mismatch run summed in thermometer order with the next cell's dither path and the 128th cell, nominal until placed, a named cell placed about the given point with its neighbour and the cells past the array's end, a cell beyond 127 and both placements at once, which must fail
- a sampled linear loop of known gains (crossover 2.5, 4 and 8 MHz, latency 2 and 3 cycles) measured through a noisy reference, whose fitted crossover must match the exact value within 3 % and its margin within 1.5 degrees, and a swapped reference and feedback that must not match
- the crossover and margin of a known G(s) against their closed form
- the integral of phase-noise profiles with 1/f^2, 1/f^3 and flat pieces, and Welch spectra of white time jitter and of a random walk against their known integrals
- the closed loop pulling in a late and an early feedback, the measured bandwidth falling as the DCO noise rises, a fine cell of one LSB a step under the loop that keeps crossover and margin and one of four LSB that takes more than 10 degrees of margin and holds the loop on it for over half the edges, the simulated jitter between 1 and 1.5 times its linear parts through the fitted loop, the worst warm start found in both orders of the ratios, and cold starts at N = 10 and 16 that must all raise the lock flag within 1 to 3 us of reset.

- the logic bench's flag delay with an earlier flag to be left out, its hold drift over windows of 1 % fast and 0.5 % slow output in both orders, and both with missing records, which must fail
- the loop hooks: no reference edge inside an outage, the flag within 4 periods, an outage that starts before the next edge due must fail, and a DCO offset moving the frequency by exactly its share

- the preset run around a d_cosim library that holds band 15, 45 fine cells and the dithered cell whatever its inputs (tests/model/fixed_cosim.cpp, built by `make model-test`), 8 LSB above the centre, whose edge errors must fall by 4 ns (1 - 4 GHz / 4.002 GHz) a cycle from the 20 ps step, and a missing library, a library without Cosim_setup, a missing parameter, too few cycles and a misplaced `--logic`, which must fail

One case misses at present and stays in. The late 20 ps step reads an excursion of 21.62 ps against 20 +- 1 ps, because the DSM now dithers a whole cell of 8 LSB and the noiseless limit cycle at the typical parameters rose from 1.72 to 2.03 ps (step run on the same case file before and after the unary code).

The spur measurement has its own tests in tests/measure.

## Model bench

The model bench (`benches/model.sh`, bench `model`) measures at the signoff corner every block figure that the model needs, writes `params.txt` in its own run folder and runs the model there. Only the band sweeps are shared, with the dco bench of the same corner.

| Parameters | Block run |
|---|---|
| `dco.f.BAND.FINE` | sweeps of benches/dco/sweep.sh at a 5 ps step limit with a time point every 2 ps over the start: the dco bench's four band sweeps, shared with it, 8 ns a code after a 20 ns warm-up, every band at fine 0 and at fine 1023, which a static sweep reads as the 127 cells of code 1016 and the table takes as 1016; then for N = 10, 13 and 16 the band whose middle lies nearest the target and the band above it at fine 512, 10 ns a code |
| `dco.cell_lsb` | operating points of the header into the dco_dac bench's ring-like load at the N = 16 band, each line driven by a kit inverter: 32 proportional cells against the band's mean fine LSB over its 127 cells |
| `dco.tau_ps` | the same header with its 32 proportional cells switched on, time to 63.2 % of the current step after 20 ns |
| `dco.pn_white_rad2hz`, `dco.pn_flicker_rad2hz2` | `.noise` of the header and bias reference into vddr at fine 512 of that band, fitted as a + b/f from 100 kHz to 10 MHz and scaled by the band's frequency per ampere |
| `pd.offset_ps`, `pd.window_ps` | the bbpd cell driven as in the detector bench, flip point bisected in 9 steps from +-16 ps after a late and after an early decision, their mean and their difference |
| `pd.clk_to_q_ps` | the same deck, falling reference edge to up at half supply behind a kit inverter, mean of a rising and a falling up |
| `pd.offset_ps`, `pd.window_ps` of the second spur run | the ten seeds of bench bbpd_mismatch from the same generator and deck (benches/mismatch.sh), flip point bisected in 10 steps; the seed with the largest untrimmed offset gives its flip point and hysteresis |
| `dco.fine_cell_lsb.CELL`, `dco.dith_path_ratio` and `dco.step_cell` of the two mismatch runs | the eight seeds of bench dco_mismatch from the same generator and deck, at the band of N = 16 (its coarse units and every other line on), read as that bench reads them: in each seed's own mean LSB (fine 1023 being 127 cells and 7/8 of the 128th), the seeds of the largest and the smallest cell, each with its 127 cells, its 128th cell (read through the dither path and divided by the nominal header's ratio of the two paths), that ratio and the extreme's cell |

The noise comes from the header and the bias reference alone. The noise bench gives those 99.8 % of the DCO's phase noise at tt, and the ring's own devices are left out. The code delay (40 ps), the divider and tap delays (45 and 40 ps) and the detector's input noise (0.5 ps) are assumed, since no block bench measures them yet.

Every run starts cold with CROSSOVER, ZERO, SIGMA_J and ADAPT_TARGET at their reset values (4 MHz, 1.2 MHz, 4 ps, 3460) and adaptation on, so every corner runs at identical register values. Runs that measure the loop wait 40000 reference cycles after lock, which covers about ten adaptation windows. The bench prints `lock_time_us`, `ugb_mhz` and `pm_deg` at N = 10, 13 and 16, `jitter_ps` and `spur_dbc` for the rows. `lock_time_us` is the worst of 112 cold starts (N = 10 to 16, 16 start phases) for each of the noise seeds 1 to 6, printed one a seed as `lock_time_us_seedK`. A start that never locks counts as the run's whole 40 us. Crossover and margin are measured three times at each ratio: on the nominal table, and in two `bandwidth` runs on the header's mismatch seeds, with the largest and with the smallest cell under the loop. All nine values go under the row's name, so each row holds every one of them. The other figures of these runs end in `_step_max` and `_step_min`. The cells are printed as `fine_step_max_lsb` and `fine_step_min_lsb`, and the carries at the cell boundaries as `fine_carry_max_lsb` and `fine_carry_min_lsb`, each with the code that turns its cell on and its seed, and `dith_path_ratio` gives the ratio of the two paths. A carry is a cell's current times a factor common to every cell, so the seeds of the extreme cells also hold the extreme carries.

The spur is the worse of two model runs, one at the measured flip point and one at the flip point of the detector mismatch seed with the largest untrimmed offset, with that seed's hysteresis as the window. The bench prints every seed's flip point, `detector_offset_worst_ps` and its seed, `spur_nominal_dbc` and `spur_seed_dbc`.

With `lock` (bench `model_lock`) the bench measures only what the cold starts need: two band sweeps of bands 0 to 16 at fine 0 and 1023, which every search for N = 10 to 16 stays within wherever band 16 runs above 4.0 GHz at fine 0 (the bench fails otherwise), the operating sweep, the detector and the header. It writes no temperature or supply slope, so its parameter file serves only runs at its own corner, and it prints `lock_time_us` as above and `fmin_ghz`, the lowest code of the band sweep. Sign-off runs it at ff, 125 C and 0.665 V, where 2.5 GHz falls in band 0.

The runs go side by side, at most `MODEL_JOBS` at once (5 unless set), each ngspice or model process holding one token of a pipe. The detector's ten seeds run in two chains beside the band sweeps, the header's mismatch run beside the header runs, and the model's ramps beside its other runs.

## Results

### Unary fine code at tt

Figures from `MODEL_JOBS=1 signoff sim signoff/flebo.toml model --corner tt --out /tmp/model/model-tt` with the bench and model of commit 195d8fd, on the schematic block runs of that corner and the model. The block runs went one at a time. Once they were done, three more tokens were put into the run's slot pipe, so four model runs went at once. The header runs of that commit still loaded vddr with the 60 pF of the earlier DCO, so the time constant below is that of 60 pF; the DCO now has 40 pF, which the bench reads from commit 606fe93 on.

| Figure | tt | Row |
|---|---|---|
| band of N = 16, frequency at fine 512 | 15, 4.0256 GHz | |
| one proportional cell, header time constant | 0.246 LSB, 580 ps | |
| DCO noise, white and flicker (rad^2 Hz, rad^2 Hz^2) | 3.10e3, 1.62e9 | |
| largest and smallest fine cell over the eight seeds | 11.42 LSB (code 184, seed 1), 5.32 LSB (code 264, seed 5) | |
| largest and smallest carry, ratio of the dither path | 1.470 and 0.685 LSB (same cells), 0.9957 | |
| lock time, worst of 112 cold starts | 2.69 us at N = 11 | at most 3 us |
| crossover at N = 10, 13, 16, nominal table | 4.12, 2.75, 2.90 MHz | 2.5 to 5 MHz |
| the same with the largest cell under the loop | 2.81, 3.57, 3.40 MHz | 2.5 to 5 MHz |
| the same with the smallest cell | 2.57, 2.64, 2.75 MHz | 2.5 to 5 MHz |
| phase margin, nominal table | 56.6, 68.9, 66.1 degrees | at least 50 |
| the same with the largest cell | 47.4, 57.7, 59.2 degrees | at least 50 |
| the same with the smallest cell | 72.1, 72.3, 70.7 degrees | at least 50 |
| KP and KI after adaptation at N = 10, 13, 16 | 4 and 31, 6 and 46, 10 and 77 | |
| random jitter at 4.0 GHz (DCO white, flicker, detector, rest) | 2.43 ps (1.82, 0.85, 0.11, 1.36) | at most 5 ps |
| reference spur, worst over the flip points, and its floor | -73.35 dBc, -92.64 dBc | at most -35 dBc |
| falls of the lock flag in the ramps at N = 10 and 16 | 14 and 0 | 0 |
| CPU time of the bench, and wall time | 4142 s, 4055 s | |

The handover_ramps row misses at N = 10, where every ramp loses lock at least once and slips a whole reference period (4.04 ns worst error, 10.1 output cycles in the lock window). The DSM dithers a whole cell of 8 LSB on the tap clock, which at N = 10 in the low bands moves the feedback edge by up to about 3 ps a tap cycle. The adaptation reads that pattern as a fast loop and takes KP down to 3 to 4 cells, and the loop then slips. The phase_margin row misses at N = 10 with the largest cell under the loop. The spur now stands 19 dB above its floor, a tone of the dither pattern, where the segmented code left it under its floor.

Figures from `signoff sim signoff/flebo.toml model --corner tt --out /tmp/runs/model2-tt3`, on the schematic block runs of that corner and the model.

| Figure | tt | Row |
|---|---|---|
| band of N = 16, frequency at fine 512 | 15, 4.0274 GHz | |
| fine LSB, mean over that band, and one proportional cell | 179.9 kHz, 0.246 LSB | |
| header time constant | 943 ps | |
| DCO noise, white and flicker (rad^2 Hz, rad^2 Hz^2) | 9.08e4, 5.04e10 | |
| detector flip point, hysteresis and latency | -0.024 ps, 0.064 ps, 31.8 ps | |
| lock time, worst of 112 cold starts (N = 10 to 16) | 4.80 us at N = 10 | at most 3 us |
| crossover at N = 10, 13, 16 | 5.34, 3.45, 1.62 MHz | 2.5 to 5 MHz |
| phase margin at N = 10, 13, 16 | 61.6, 73.1, 81.2 degrees | at least 50 |
| KP and KI after adaptation at N = 10, 13, 16 | 24 and 185, 32 and 247, 32 and 247 | |
| equal consecutive decisions at N = 10, 13, 16 | 0.862, 0.881, 0.909 | |
| random jitter at 4.0 GHz | 17.4 ps | at most 5 ps |
| reference spur, worst over the flip points (at +2 ps), and its floor | -87.1 dBc, -79.4 dBc | at most -35 dBc |
| CPU time of the bench, and wall time | 1832 s, 1941 s | |

The noise figures agree with the noise bench at tt (1.03e5 and 4.88e10 in its run noise-tt-3), which takes them from the ISF and the device noise of the whole ring.

The DCO's noise sets every miss at tt. With 17 ps of jitter at the detector, the sign detector's gain is low and KP saturates at the 32 cells of the bank at N = 13 and 16, so adaptation cannot lift the crossover to its target there. At N = 10 the trimmed KP of 24 overshoots to 5.34 MHz. The noise also makes the balanced windows of acquisition rare, so the worst cold start took 4.80 us, against 2.37 us for the same ratio without noise over eight phases. The spur lies under its own noise floor and is a bound. We reran the model at tt with both noise coefficients 12 dB lower, the cut that the noise note asks of the bias reference (scratch run, not a row): the crossover read 3.27, 3.03 and 3.11 MHz with margins of 66.8, 63.4 and 64.5 degrees, the worst lock time over 56 cold starts was 2.69 us, and the jitter read 3.21 ps. Adaptation then holds the share of equal decisions at 0.861, the reset ADAPT_TARGET, which gives about 3.1 MHz rather than the 4 MHz that the register's reset value was chosen for. In the same scratch runs at N = 16, ADAPT_TARGET values of 3400, 3450, 3470 and 3490 gave 6.64, 4.54, 4.10 and 3.72 MHz with margins of 57.7 to 64.1 degrees, so about 3475 gives 4 MHz. The adaptation's dead band of 32 either side spans about 0.65 MHz either side there.

At ss the bench first stopped in its band sweep (`--out /tmp/runs/model2-ss1`), because the four-unit coarse steps on the low bands had not settled within 6 ns: the two readings of 4:0 lay 4.3 % of the band apart, against 2 %. Its detector run had finished and gave a flip point of -1.65 ps, a hysteresis of 0.063 ps and a latency of 46.6 ps. Each code now holds 10 ns.

At ff the operating sweep stopped in the ring's first edges after the release until its start took a time point every 2 ps (see the failures note). The whole bench then ran at ff (`signoff sim signoff/flebo.toml model --corner ff --out /tmp/modelff/ff1`), on the schematic block runs of that corner and the model. The operating sweep read every code's two quarters within 1.04 % of its band.

| Figure | ff | Row |
|---|---|---|
| band of N = 16, frequency at fine 512 | 13, 3.9964 GHz | |
| one proportional cell | 0.251 LSB | |
| header time constant | 247 ps | |
| DCO noise, white and flicker (rad^2 Hz, rad^2 Hz^2) | 1.52e5, 5.80e10 | |
| detector flip point, hysteresis and latency | +0.88 ps, 0.125 ps, 22.4 ps | |
| lock time, worst of 112 cold starts (N = 10 to 16) | 9.42 us at N = 11 | at most 3 us |
| crossover at N = 10, 13, 16 | 4.70, 3.05, 2.13 MHz | 2.5 to 5 MHz |
| phase margin at N = 10, 13, 16 | 66.9, 52.0, 47.9 degrees | at least 50 |
| KP and KI after adaptation at N = 10, 13, 16 | 28 and 216, 32 and 247, 32 and 247 | |
| equal consecutive decisions at N = 10, 13, 16 | 0.863, 0.883, 0.906 | |
| random jitter at 4.0 GHz | 21.8 ps | at most 5 ps |
| reference spur, worst over the flip points (at +1 ps), and its floor | -82.0 dBc, -77.0 dBc | at most -35 dBc |
| CPU time of the bench, and wall time | 1833 s, 1413 s | |

The jitter holds 16.7 ps from the DCO's white noise, 7.0 ps from its flicker noise, 0.11 ps from the detector and 12.3 ps beyond them, which the bang-bang dither and the DSM leave. The spur lies under its floor and is a bound.

### Mismatch runs at tt

Figures from `MODEL_JOBS=3 signoff sim signoff/flebo.toml model --corner tt --out /tmp/model12/tt` with the bench and model of commit 2a53270, on the schematic block runs of that corner and the model.

| Figure | tt | Row |
|---|---|---|
| detector flip points of the ten seeds | -0.651 to +1.075 ps | |
| worst untrimmed offset | 1.075 ps (seed 11) | |
| measured flip point | +0.289 ps | |
| reference spur at the measured flip point and at seed 11's | -92.00 and -91.52 dBc, floor -93.80 dBc | at most -35 dBc |
| largest and smallest fine step at band 15 | +8.79 LSB at code 832 (seed 8), -6.14 LSB at code 896 (seed 7) | |
| crossover at N = 10, 13, 16, nominal table | 3.11, 2.99, 3.07 MHz | 2.5 to 5 MHz |
| the same with the step of +8.79 LSB under the loop | 12.35, 11.44, 9.27 MHz | 2.5 to 5 MHz |
| the same with the step of -6.14 LSB | 3.06, 3.06, 3.15 MHz | 2.5 to 5 MHz |
| phase margin, nominal table | 66.5, 69.9, 66.1 degrees | at least 50 |
| the same with the step of +8.79 LSB | 23.1, 22.9, 21.8 degrees | at least 50 |
| the same with the step of -6.14 LSB | 67.2, 68.6, 66.3 degrees | at least 50 |
| edges with the fine code just under the step, +8.79 and -6.14 LSB | 0.64 to 0.72, 0 | |
| lock time, jitter | 2.75 us, 2.43 ps | at most 3 us, 5 ps |
| CPU time of the bench, and wall time | 2199 s, 965 s | |

The same bench before the mismatch runs (commit 104dabd, `--out /tmp/model12/before`, also with three jobs) took 1774 s of CPU and 1249 s of wall time, with the same block figures, bandwidth and margin as the nominal table above and a spur of -91.44 dBc. The ten detector seeds took about 60 s each and were done before the operating sweep, so they added no wall time. Other simulations shared the machine in both runs, so the wall times compare only roughly.

The bandwidth and phase_margin rows miss at the largest fine step. On that step the integral path has 8.8 times its gain, the loop zero moves up past the crossover, and the adaptation takes KP to 27 to 32 cells, which raises the crossover further. The negative step cannot hold the loop, which settles a few codes beside it with its nominal figures. The attempts notes of bandwidth and phase_margin hold the runs.
