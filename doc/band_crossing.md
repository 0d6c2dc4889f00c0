# Band-crossing bench

The crossing bench (`benches/crossing.sh`, bench `crossing`) runs the ring DCO with its equal-unit header, the bias and the output buffer on transistors, with the spine loaded by 20 fF and clk_loc by 2.9 fF of divider clock pins. It moves the code across a coarse band boundary the way the tracking handover does, upward and downward, at the boundaries nearest both ends of the output range, and prints `crossing.half_period_pct` for the half_period row.

## Boundaries

The first transient holds fine code 895, the last code before the handover up, in every fourth band (0, 4, 8 to 28, and 31), after a 12 ns warm-up and for 3 ns a code, and reads each code over its last 1.2 ns. The bench interpolates ln f over the bands in between and, for each of 4.0 GHz and 2.5 GHz, takes the band b whose code b:895 lies nearest. The boundary is then b to b + 1. The vbias and vddr read at the probed band nearest the 4.0 GHz boundary preset the second transient, which starts the ring from a kick and runs 10 ns before the first crossing. Both transients come from one deck writer and start from an operating point.

## Crossing sequence

b is the boundary near 4.0 GHz and c the one near 2.5 GHz.

| Step | Code (band, fine) | Holds |
|---|---|---|
| start | b, 895 | 10 ns |
| upward handover | b + 1, 352 | 4 ns |
| fine step | b + 1, 128 | 4 ns |
| downward handover | b, 671 | 4 ns |
| jump to the lower boundary (not measured) | c, 895 | 8 ns |
| upward handover | c + 1, 352 | 4 ns |
| fine step | c + 1, 128 | 4 ns |
| downward handover | c, 671 | 4 ns |

The loop filter hands over when its integral reaches 896 or falls below 128, and moves the integral by the measured band step on the same edge. The bench moves the fine code by 544 LSB, the nominal band step of the header (a coarse unit of 68 fins against an LSB of an eighth of a fin). With the thermometer coarse code every handover switches one coarse line, and the fine code switches eight fine segments and five lower bits with it (ft5 to ft12 and fl4 to fl0 turn off on the way up, and ft2 to ft9 and fl4 to fl0 turn on on the way down).

A line that switches anywhere in the deck is driven by a kit INVx1 from a PWL source that holds its complement and switches in 10 ps, with 1 fF on the line, as in the loop deck. A line that holds one level throughout is a DC source through 2 kohm with the same 1 fF, as in the DCO sweep, because a kit inverter on each of the 85 lines would double the CPU time, and equal header cells on such lines run as one instance a group, the line that carries a group's gates driven as that many lines (benches/dco/merge.py). The proportional bank and the dither cell stay off. The step limit is 3 ps: at 2 ps, which the start at ff, -40 C once needed, the half-periods read within 0.04 points of those at 3 ps at every corner (scratch runs /tmp/s25/cross-tt, cross-ss and cross-ff against CI run /tmp/ci25).

`flebo-measure halfperiod` reads v(spine) in four windows, each from 1 ns before a handover to the end of the code after it, and gives the shortest high or low time as a share of the mean period in the window. `half_period_pct` is the smallest of the four.

## Results

Schematic runs of the committed bench, `signoff sim signoff/flebo.toml crossing --corner C --out /tmp/runs/ports-crossing-C`.

| Corner | Boundaries | half_period_pct | Near 4.0 GHz, up and down (%) | Near 2.5 GHz, up and down (%) | CPU, search and crossing (s) |
|---|---|---|---|---|---|
| tt | 14 to 15, 2 to 3 | 49.78 | 49.93, 49.95 | 49.81, 49.78 | 586, 631 |
| ss | 21 to 22, 2 to 3 | 49.18 | 49.19, 49.18 | 49.82, 49.94 | 523, 659 |
| ff | 12 to 13, 2 to 3 | 49.53 | 49.73, 49.70 | 49.57, 49.53 | 454, 532 |
| ff at 125 C and 0.665 V (`--at temp=125 --at vdd=0.665`, folder ports-crossing-ffhot) | 6 to 7, 0 to 1 | 49.42 | 49.58, 49.60 | 49.44, 49.42 | 482, 493 |

The ss figure near 4.0 GHz is the buffer's own duty cycle at that corner, since the half-periods already alternate between 122.6 and 126.4 ps in the 2.5 ns before the first handover. At ff, 125 C and 0.665 V band 0 at fine 895 reads 3.117 GHz in the search, so the boundary nearest 2.5 GHz is the lowest one, 0 to 1. The CPU times were taken while the machine ran five to seven simulations at once.

## Phase step at the handover

We read these figures from the waveforms of the runs above with a one-off script, and the bench does not print them. The mean half-period is taken over the 2 ns before the handover and over 2.5 to 3.9 ns after it. Phase is the sum of the half-periods over 3.5 ns after the handover less the same count at the mean before it, positive when the spine falls behind.

| Corner | Handover | Half-period before and after (ps) | Longest and shortest after (ps) | Phase (ps) |
|---|---|---|---|---|
| tt | up, 14 to 15 | 125.08, 125.18 | 125.4, 125.1 | +2.4 |
| tt | down, 15 to 14 | 126.48, 126.50 | 126.6, 126.3 | -0.2 |
| tt | up, 2 to 3 | 195.06, 195.19 | 195.9, 194.4 | +1.8 |
| tt | down, 3 to 2 | 199.81, 199.71 | 200.5, 198.9 | -0.5 |
| ss | up, 21 to 22 | 124.49, 124.56 | 126.6, 122.5 | +2.3 |
| ss | down, 22 to 21 | 125.23, 125.15 | 127.2, 123.1 | -1.6 |
| ss | up, 2 to 3 | 198.96, 199.47 | 199.7, 199.2 | +8.3 |
| ss | down, 3 to 2 | 203.40, 203.64 | 203.8, 203.5 | +3.5 |
| ff | up, 12 to 13 | 126.21, 126.35 | 127.0, 125.6 | +2.4 |
| ff | down, 13 to 12 | 128.02, 127.94 | 128.5, 127.2 | -1.6 |
| ff | up, 2 to 3 | 195.13, 194.83 | 196.7, 193.2 | -3.5 |
| ff | down, 3 to 2 | 199.95, 200.12 | 201.5, 198.0 | -2.1 |
| ff, 125 C, 0.665 V | up, 6 to 7 | 124.18, 124.20 | 125.4, 123.3 | +4.4 |
| ff, 125 C, 0.665 V | down, 7 to 6 | 125.97, 126.05 | 127.0, 125.0 | -0.3 |
| ff, 125 C, 0.665 V | up, 0 to 1 | 161.19, 161.38 | 163.0, 159.5 | -0.7 |
| ff, 125 C, 0.665 V | down, 1 to 0 | 165.27, 165.15 | 167.0, 163.2 | -1.3 |

Every phase lies within about 5 ps of what the settled frequency step alone would give over the same 3.5 ns, and at tt and ss within 1.1 ps. The largest differences, phase less that share, are at ff (-5.1 ps on the way down near 2.5 GHz) and at ff, 125 C and 0.665 V (+3.7 ps up near 4.0 GHz, -5.0 ps up near 2.5 GHz), which is about what the scatter of the after-mean over 1.4 ns allows, so the reading does not separate a transient there. The largest phase, +8.3 ps at ss on band 2, is almost all the 0.26 % frequency step left because 544 LSB is not the band step there, and the loop absorbs that like any other frequency step. The logic moves the integral by the band step that it measures during calibration, not by the nominal 544 LSB. On the binary header the coarse major carry gave 90 to 240 ps (below).

## Earlier results on the binary header

The figures in this section came from the first header, with a 5-bit binary coarse code (coarse4 to coarse0) and a 10-bit binary fine code (fine9 to fine0), and from the bench as it then was. It crossed the boundary nearest 4 GHz and the coarse major carry (15 to 16), with a handover offset of 656 LSB (1023 LSB were 1.56 coarse steps) and every line on a kit inverter. Those lines no longer exist, so these runs cannot be repeated.

| Corner | Boundary | half_period_pct | Near b, up and down (%) | Carry, up and down (%) | CPU, search and crossing (s) |
|---|---|---|---|---|---|
| tt | 14 to 15 | 48.14 | 49.92, 49.94 | 48.25, 48.14 | 175, 208 |
| ss | 19 to 20 | 46.72 | 49.06, 49.15 | 46.72, 49.11 | 177, 214 |
| ff | 12 to 13 | 43.60 | 49.73, 49.75 | 48.69, 43.60 | 186, 203 |
| ff at 125 C and 0.665 V (`--at temp=125 --at vdd=0.665`) | 7 to 8 | 48.20 | 49.01, 48.29 | 48.20, 49.20 | 157, 199 |

The CPU times were taken while the machine ran about ten simulations at once.

### Phase step at the coarse major carry

The handover across the coarse major carry (15 to 16) moves vddr by tens of millivolts for about a nanosecond, and the spine period follows for about 3 ns. The boundary near 4 GHz switches one coarse line and shows no visible step at tt or ff, and a step under 2 % in the half-periods at ss. We read these figures from the waveforms of the runs above with a one-off script, and the bench does not print them. Phase is the sum of the half-periods over 3.5 ns after the handover less the same count at the mean before it, positive when the spine falls behind.

| Corner | Upward: longest half-period against before (ps) | Upward: phase (ps) | Downward: shortest half-period against before (ps) | Downward: phase (ps) |
|---|---|---|---|---|
| tt | 153.9 against 120.4 | +160 | 116.0 against 121.1 | -25 |
| ss | 168.4 against 134.0 | +238 | 133.0 against 134.7 | +23 |
| ff | 140.9 against 114.1 | +90 | 98.8 against 115.0 | -69 |

At ss part of the upward figure is the frequency step of the handover itself, because 656 LSB is not the band step there. A step of 90 to 240 ps is many times the 5 ps edge error that the loop bench accepts in lock, and the proportional path removes about 0.2 ps of it a reference cycle. The downward step at ff also sets the ff figure of the half_period row. The likely cause, which we did not probe, is the skew between the coarse lines: the large coarse4 switch (2624 fins on one INVx1 line) changes state more slowly than coarse3 to coarse0, so the header current dips on the way up and overshoots on the way down.
