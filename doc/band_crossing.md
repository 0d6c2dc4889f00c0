# Band-crossing bench

The crossing bench (`benches/crossing.sh`, bench `crossing`) runs the ring DCO with its header, the bias and the output buffer on transistors, with the spine loaded by 20 fF and clk_loc by 2.9 fF of divider clock pins. It moves the code across a coarse band boundary the way the tracking handover does, upward and downward, and prints `crossing.half_period_pct` for the half_period row.

## Boundary

The first transient holds the upper handover code (fine 895) in every fourth band (0, 4, 8 to 28, and 31), after a 12 ns warm-up and for 3 ns a code, and reads each code over its last 1.2 ns. The bench interpolates ln f over the bands in between and takes the band b whose upper handover code lies nearest 4 GHz. The boundary is then b to b + 1. The vbias and vddr read at the nearest probed band preset the second transient, which starts the ring from a kick and runs 10 ns before the first crossing. Both transients come from one deck writer and start from an operating point.

## Crossing sequence

| Step | Code (band, fine) | Holds |
|---|---|---|
| start | b, 895 | 10 ns |
| upward handover | b + 1, 239 | 4 ns |
| fine step | b + 1, 128 | 4 ns |
| downward handover | b, 784 | 4 ns |
| jump to the carry (not measured) | 15, 895 | 8 ns |
| upward handover at the carry | 16, 239 | 4 ns |
| fine step | 16, 128 | 4 ns |
| downward handover at the carry | 15, 784 | 4 ns |

The last four steps are left out when b is 15. The handover offset is taken as 656 LSB, since 1023 LSB are 1.56 coarse steps in the header. Each code line is a PWL source that switches its complement in 10 ps into a kit INVx1 with 1 fF on the line, as in the loop deck. The step limit is 2 ps. The search first ran through the DCO sweep script, whose deck stopped at ff, -40 C with a time step too small at the dco_en line driver (its step limit is 5 ps), as in R20 of the design review. The same lines with a 2 ps limit ran past that point, so the bench now writes its own search deck.

`flebo-measure halfperiod` reads v(spine) in four windows, each from 1 ns before a handover to the end of the code after it, and gives the shortest high or low time as a share of the mean period in the window. `half_period_pct` is the smallest of the four.

## Results

Schematic runs, `signoff sim signoff/flebo.toml crossing --corner CORNER`.

| Corner | Boundary | half_period_pct | Near b, up and down (%) | Carry, up and down (%) | CPU, search and crossing (s) |
|---|---|---|---|---|---|
| tt | 14 to 15 | 48.14 | 49.92, 49.94 | 48.25, 48.14 | 175, 208 |
| ss | 19 to 20 | 46.72 | 49.06, 49.15 | 46.72, 49.11 | 177, 214 |
| ff | 12 to 13 | 43.60 | 49.73, 49.75 | 48.69, 43.60 | 186, 203 |
| ff at 125 C and 0.665 V (`--at temp=125 --at vdd=0.665`) | 7 to 8 | 48.20 | 49.01, 48.29 | 48.20, 49.20 | 157, 199 |

The CPU times were taken while the machine ran about ten simulations at once.

## Phase step at the coarse major carry

The handover across the coarse major carry (15 to 16) moves vddr by tens of millivolts for about a nanosecond, and the spine period follows for about 3 ns. The boundary near 4 GHz switches one coarse line and shows no visible step at tt or ff, and a step under 2 % in the half-periods at ss. We read these figures from the waveforms of the runs above with a one-off script, and the bench does not print them. Phase is the sum of the half-periods over 3.5 ns after the handover less the same count at the mean before it, positive when the spine falls behind.

| Corner | Upward: longest half-period against before (ps) | Upward: phase (ps) | Downward: shortest half-period against before (ps) | Downward: phase (ps) |
|---|---|---|---|---|
| tt | 153.9 against 120.4 | +160 | 116.0 against 121.1 | -25 |
| ss | 168.4 against 134.0 | +238 | 133.0 against 134.7 | +23 |
| ff | 140.9 against 114.1 | +90 | 98.8 against 115.0 | -69 |

At ss part of the upward figure is the frequency step of the handover itself, because 656 LSB is not the band step there. A step of 90 to 240 ps is many times the 5 ps edge error that the loop bench accepts in lock, and the proportional path removes about 0.2 ps of it a reference cycle. The downward step at ff also sets the ff figure of the half_period row. The likely cause, which we did not probe, is the skew between the coarse lines: the large coarse4 switch (2624 fins on one INVx1 line) changes state more slowly than coarse3 to coarse0, so the header current dips on the way up and overshoots on the way down. The thermometer coarse code, which steps one unit a band, removes the carry.

## Moving to the thermometer header

Everything that knows the code lines is in the CODE LINES section of the script: the line lists, the function that turns a band and a fine code into line levels, and the DCO instance. Only that section changes when the header moves to the ct, ft, fl and pp lines.
