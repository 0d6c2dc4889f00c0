# Waveform measurement

`flebo-measure` reads the waveform files that the loop and DCO benches write with ngspice `wrdata`, and prints each figure as a `name = value` line for the bench scripts. The library behind it (`waveform.hpp`, `measure.hpp`) has no dependency beyond the C++17 standard library and can be linked into other tools. `make measure` builds `build/bin/flebo-measure`.

```
flebo-measure lock --file loop.dat --ref 'v(ref)' --fb 'v(fb)' --out 'v(spine)' --vdd 0.7 \
    --supply 'i(vdd_ana)' --code 'v(fine9),v(fine8),...,v(fine0)' --target 4e9 --band 3e-12
```

## Waveform files

Every deck that feeds this tool sets both options before it writes:

```
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ref) v(fb) v(spine) i(vdd_ana)
```

ngspice 45 then writes one header line of vector names, beginning with `time`, and one row of numbers for every time point. This was checked on a small deck with and without each option. Without `wr_vecnames` there is no header, and without `wr_singlescale` every vector gets its own time column. Both forms are rejected with a message that names the missing option. Names are matched without regard to case.

A file fails, with a message and exit status 1, when it:

- is missing, empty, or holds fewer than two data rows;
- has no header, or a first column other than `time`;
- has a blank line, a row with too few or too many numbers, or a token that is not a finite number;
- has a time that does not increase from one row to the next;
- lacks a requested vector, or holds it in more than one column.

A vector name with spaces (an expression such as `v(a) - v(b)`) splits the header into several names, so every row then looks short. Such an expression must be given a name with `let` before `wrdata`.

By default `wrdata` prints nine significant digits, so near 1 us two time points closer than 10 fs print alike and the file fails as non-increasing. Long runs should set `numdgt=12` in the control block. The reader takes any field width.

## Commands

| Command | Required options | Figures |
|---|---|---|
| `period` | `--signal` | `period_ps`, `freq_ghz`, `periods` |
| `halfperiod` | `--signal` | `period_ps`, `high_min_pct`, `low_min_pct`, `half_min_pct` |
| `edges` | `--ref`, `--fb` | `edges`, `max_error_ps`, `mean_error_ps`, `first_error_ps`, `last_error_ps`, and `settle_ns` with `--band` |
| `step` | `--ref`, `--fb` | `step_edges`, `limit_cycle_ps`, `band_ps`, `settle_ns`, `excursion_ps`, `overshoot_ps` |
| `detector` | `--ref`, `--fb`, `--up` | `flip_ps`, `flip_gap_ps`, `misfits`, `decisions`, `latency_ps` |
| `agree` | `--model`, `--transistors` | `error_pct` |
| `ratio` | `--out`, `--fb` | `ratio_min`, `ratio_max`, `ratio_periods` |
| `power` | `--supply`, `--vdd` | `power_mw` |
| `code` | `--code`, `--vdd` | `code_min`, `code_max` |
| `lock` | `--ref`, `--fb`, `--out`, `--supply`, `--code`, `--vdd`, `--target` | `locked`, `max_error_ps`, `mean_error_ps`, `freq_ppm`, `fine_min`, `fine_max`, `power_mw`, and `settle_ns` with `--band` |
| `isf` | `--plus`, `--minus`, `--signal`, `--kicks`, `--charge`, `--nodes`, `--isf-out`, `--bias-out` | `freq_ghz`, and for each kicked node `h_NODE_rms_rad_pc`, `h_NODE_dc_rad_pc`, `c_NODE_ff`, `swing_NODE_mv`, `gamma_NODE_rms`, `gamma_NODE_dc` |
| `phasenoise` | `--isf`, `--spectra`, `--sources`, `--carrier`, `--power` | `pn_100khz_dbc`, `pn_1mhz_dbc`, `pn_10mhz_dbc`, `pn_white_1mhz_dbc`, `pn_flicker_1mhz_dbc`, `fom_db`, `fom_white_db`, `white_rad2hz`, `flicker_rad2hz2`, `corner_khz`, `period_jitter_fs`, `jitter_highpass_ps`, `fit_error_pct`, and for each group `pn_GROUP_1mhz_dbc`, `share_GROUP_white_pct`, `share_GROUP_flicker_pct` |
| `spur` | `--signal`, `--offset` | `spur_dbc`, `carrier_ghz`, `spur_periods` |

Every command except `isf`, `phasenoise` and `agree` also needs `--file`. Lists (`--supply`, `--code`) are separated by commas, and a comma inside parentheses stays in the name, as in `v(a,b)`. Code lines are listed MSB first.

| Option | Unit | Default | Meaning |
|---|---|---|---|
| `--vdd` | V | none | supply voltage, used for thresholds, code bits and power |
| `--threshold` | V | vdd/2 | crossing threshold for clocks |
| `--from`, `--to` | s | record start and end | window, not accepted by `lock` |
| `--band` | s | none | settling band, +-band around zero error |
| `--start` | s | record start | start of the settling series for `lock` (for `edges` it is `--from`) |
| `--hold` | edges | 10 | in-band edges needed after the settling edge |
| `--code-hold` | s | 100e-12 | shortest time a code value must hold to count |
| `--code-weights` | list | binary | weight of each `--code` line in the same order; the full scale is their sum |
| `--cycles` | reference cycles | 50 | length of the lock window |
| `--target` | Hz | none | output frequency that `lock` judges against |
| `--offset` | Hz | none | offset from the carrier at which `spur` reads the sideband |
| `--up` | vector | none | the detector's output, high for a late feedback |
| `--model`, `--transistors` | any unit | none | the two figures that `agree` compares |

| Exit status | Meaning |
|---|---|
| 0 | every figure was measured |
| 1 | a file or a figure could not be measured, and the message says why |
| 2 | usage error |

A command that fails part way has already printed the figures before the failing one. No figure is ever printed with a default in place of a measurement.

## Definitions

Crossings are interpolated linearly between samples. A sample exactly at the threshold counts as above it.

- The period is the mean of the complete periods between the first and last rising crossing in the window.
- A high time runs from a rising crossing to the next falling one, and a low time from a falling crossing to the next rising one. Halves cut by the window ends are ignored. The shortest of each is given as a percentage of the mean period.
- For each rising reference edge in the window, the nearest rising feedback edge gives the error t_fb - t_ref, positive when the feedback is late. `max_error_ps` is the largest magnitude and `mean_error_ps` the signed mean. When the nearest feedback edge is farther away than either end of the record, a nearer one could lie outside the record, so the edge fails rather than giving a wrong error.
- The settling time runs from the start time to the first reference edge after which every error stays within the band. At least `--hold` in-band edges must follow that edge, or the series fails as unsettled, because a loop that only enters the band at the end of a run has not been shown to settle.
- `step` judges a phase step by the rule that the loop model also uses (`step_figures`). It takes the reference edges in the window, without those of the last half reference period, whose feedback edge may fall after the end. The limit cycle is the largest error over the last 51 of them, the band three times that and at least 1 ps, and the settling time runs from the first edge to the first edge after which every error stays in the band, with at least 10 in-band edges after it. The excursion is the largest error of either sign, the step included, and the overshoot the largest error against the sign of the first error. Fewer than 51 edges fail.
- `detector` reads, for each of the same edges but the last, the level of up 1 ps before the next rising reference edge, where the logic samples it, as the decision on that edge's error. The flip point lies in the middle of the gap between two neighbouring errors that leaves the fewest decisions on the wrong side (`misfits`), the widest such gap if several do. The latency is the mean time from a falling reference edge to the next change of up within the same period. A detector that decided only one way, or whose up never changed, fails.
- `agree` gives |model - transistors| / transistors in percent. A transistor figure that is not positive, or a negative model figure, fails.
- ngspice gives the current of a voltage source as flowing into its positive node, so a supply that delivers power reads negative. Power is vdd times the negated current, averaged over the window by the trapezoidal rule on the simulator's own time steps, with the window ends interpolated. A supply whose average power comes out negative fails, since that means a reversed source or the wrong vector. Several supplies are summed.
- The spur level is read from the rising edges in the window. A least-squares line through the edge times gives the carrier period, and each edge's distance from the line gives its excess phase. The window is cut to a whole number of periods of the offset (at least four), and the Hann-windowed Fourier component of the excess phase at the offset gives the peak phase deviation b. A sinusoidal phase modulation puts J1(b)/J0(b) of the carrier into each first sideband, which is printed in dBc. A clock has no amplitude modulation at its edges, so only phase sidebands are seen.
- A code bit is high above vdd/2. Bits that switch a few picoseconds apart give short false codes (0111111111 to 1000000000 can pass through 1111111111), so a code value counts only when it holds for `--code-hold`. A thermometer segment is given as a run of equal weights (64 for each ft line of the header).

## Lock decision

The lock window covers the last 50 reference cycles of the run. It ends at the last rising reference edge that lies at least half a reference period before the end of the record, since the feedback edge of a later one may fall after the end, and it holds 51 reference edges. `locked = 1` only when all of the following hold in that window:

- every one of the 51 edge errors is within +-5 ps;
- the mean output frequency is within +-200 ppm of `--target`;
- the fine code never reaches 0 or full scale (1023 for ten binary lines, or the sum of `--code-weights`).

`freq_ppm` is signed, positive when the output is fast. `power_mw` is averaged over the same window. `settle_ns` uses every reference edge from `--start` to the end of the window. A record with fewer than 50 complete reference cycles fails.

## Oscillator phase noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the phase noise is estimated from the impulse sensitivity function (ISF) of each ring node and the noise of each device at bias points of the cycle, after Hajimiri and Lee (*A General Theory of Phase Noise in Electrical Oscillators*, the sections on the impulse sensitivity function, cyclostationary sources and the upconversion of 1/f noise). Every figure is such an estimate.

`isf` reads two transient runs that are identical except for the sign of a train of small charge kicks, and a kick list with one line `NODE TIME` for each kick, in time order. Both runs match up to the first kick, and at every later crossing of `--signal` their timing difference has grown by twice the phase step of each kick so far. The difference is averaged over the last `--count` crossings (both edges, 4 by default) before the next kick, so each kick's step is

    h = 2 pi (D_after - D_before) / (2 q T)    in rad/C, positive when charge put into the node advances the phase

The kick's phase is its time after the last rising crossing of the signal, averaged over both runs, as a fraction of the period T. The period and the phase origin come from the last eight periods before the first kick. The threshold is `--threshold`, or the mean of the signal over the second half of the warm-up.

- `h_NODE_rms` and `h_NODE_dc` are the root mean square and the mean of h over the cycle, by periodic trapezoids.
- `c_NODE_ff` is twice the kick charge over the median voltage step that the kicks leave on the node, with the minus run read shifted by the runs' timing difference so that their drift cancels. `gamma_NODE_*` is h times q_max = C times the node's swing over the reference cycle, and is printed only for nodes that swing more than 50 mV.
- `--isf-out` receives the lines `NODE PHASE H`. `--bias-out` receives the voltage of every node of `--nodes` at `--points` evenly spaced phases (24 by default) of the reference cycle, with a header line `phase NODE...`.

`phasenoise` reads the ISF file, spectra written by ngspice `.noise` runs (with `set sqrnoise`, `wr_vecnames` and `appendwrite`, so a file holds blocks of a `frequency NAME` header and rows of frequency and density), and a source list. A source line `source NAME GROUP NODE_A NODE_B COUNT FROM TO` is followed by either one `point PHASE SPECTRUM` line for each bias point (a cyclostationary device), one `spectrum SPECTRUM` line, or one `difference SPECTRUM SPECTRUM` line (the part of the first that the second lacks). The current flows from NODE_A to NODE_B, and node `0` has no ISF.

- Each spectrum is fitted with S(f) = W + K/f in relative least squares over FROM to TO. The fits of a source fail when any of them misses a point by more than `--fit-error` (0.25 by default) of the highest density that the source shows at that frequency, so a device that is off for part of the cycle cannot fail on a density that adds nothing.
- The ISF of a source is h_a - h_b. On a fine grid over the cycle the white term is the mean of h^2 W and the flicker term the square of the mean of h sqrt(K), each times COUNT, which treats the noise at every bias point as one process with a phase-dependent amplitude.
- The coefficients `white_rad2hz` and `flicker_rad2hz2` add these terms over every source, so S_phi(f) = white / f^2 + flicker / f^3 in rad^2/Hz, single-sided. L(f) = S_phi(f)/2.
- The phase noise at an offset (`pn_*`) takes stationary sources from their own spectrum instead of their fit, interpolated in log-log, through the mean of their ISF, with the rest of the ISF's mean square on their white fit. A roll-off within the offsets (a bias filter) is then kept. A spectrum that does not reach an offset fails.
- `jitter_highpass_ps` integrates S_phi from 10 kHz to 125 MHz through a first-order high-pass at `--highpass` (4 MHz by default), as a stand-in for the loop's rejection of the oscillator's noise.
- The figure of merit is L(1 MHz) + 10 log10(P / 1 mW) - 20 log10(f0 / 1 MHz), so lower is better.
- `period_jitter_fs` is the rms period jitter of the white part, sqrt(white / (2 f0^3)).

## Tests

`make measure-test` builds the tests in `tests/measure`, writes the waveform cases into `build/measure/cases/` and runs the tests on them. The cases are made afresh on every run and are not kept in the repository. All but one come from the generator in `tests/measure/cases.cpp`. The other (`ngspice_probe.dat`) is written by `ngspice -b` from the deck `tests/cases/measure/ngspice_probe.sp`, and a missing or failed ngspice run fails the target. The known answers are listed in the note beside that deck.

The noise code has its own test binary (`tests/measure/test_noise.cpp`), which writes its small files into `build/measure/cases/noise/`. Its known answers are kicked sine waves whose phase steps follow h = 1e12 + 3e12 cos(2 pi x) rad/C (every step within 1 %, dc and rms within 2 %, and the opposite sign with the runs swapped), a white plus 1/f spectrum, a flat ISF of 1e12 rad/C on a white source of 1e-22 A^2/Hz (L(1 MHz) = -118.97 dBc/Hz), a cosine ISF that passes white but not 1/f noise, noise confined to the ISF's zero crossings, a stationary source with a pole at 10 MHz, the jitter of a/f^2 through a first-order high-pass, the figure of merit and the period jitter. Garbled, short, negative or missing spectra, kick lists, ISF files and source lists fail.
The step cases are 60 edges from a 20 ps step to a limit cycle of 0.5 ps, with an error of 1 ps first and last among the last 51 edges and one of 2.9 ps just before them, the same step early, a later start, and 19 edges, a missing vector and a garbled file, which must fail. The detector cases are 18 errors decided about 0 ps in both orders and about -0.55 ps, with latencies of 30 and 45 ps, one decision out of order, and a detector that always says up or never moves, which must fail. `agree` is checked 10 % either side, and with a zero, missing or garbled figure.
The ratio cases are a 4 GHz clock against a divided clock of 16 periods, against one that slips a period once (17), with the two swapped, and with a window that holds one feedback edge. The spur cases are a clock modulated at 250 MHz by 0.02 and 0.04 rad beside a larger tone at 62.5 MHz, read from a waveform file and from edge lists, with the two tones swapped, with random edge jitter, and with too short or unordered records.

Every case prints a PASS or FAIL line, and any failure fails the target. The cases check the factor of 2 in the period, swapped edges, the sign of the edge error and of the supply current, the worst value in both orders, and every malformed file listed above.

The tool has been run on these cases, on a small ngspice 45 deck and on a synthetic 241 MB file (one million rows, 15 vectors), which `lock` read in 3.7 s. It has not yet been run on the output of a loop or DCO bench. The noise bench has run `period`, `power`, `isf` and `phasenoise` on its own runs at tt, ss and ff.
