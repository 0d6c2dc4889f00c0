# Detector mismatch

ASAP7 ships no mismatch models, so the detector's offset comes from a command bench (`benches/bbpd_mismatch.sh`, bench `bbpd_mismatch`) that draws a threshold shift for every device of the bbpd cell. It prints the flip point for each seed and `offset_worst_ps`, the largest magnitude over the seeds. The model bench runs the same seeds at its own corner, from the same generator and deck (benches/mismatch.sh), and reads the reference_spur row at the flip point of the seed with the largest offset as well as at the measured one.

## Draws

For each seed the script copies the bbpd cell out of the signoff netlist under another name and appends `delvtrand` to each of its 39 devices. The shifts have a sigma of 15 mV and come from a Park-Miller generator with the Box-Muller transform, written out in the script so that every awk gives the same draws. The shifts of each seed are kept in the run folder (`seedNNN.delvt`). The seeds are 11, 23, 37, 41, 53, 67, 79, 83, 97 and 101.

## Flip point

The deck follows the detector bench: a 250 MHz reference from a 200 ohm source and the fb pair from 200 ohm sources, all with 20 ps edges, and a kit INVx1 on up. Cycle 0 leaves a late or an early decision behind, and the skew of cycle 1 is bisected in 10 steps from +-16 ps on the decision read at the next reference edge. The transients take a 3 ps step limit, against 1 ps in the detector bench: seeds 11, 67 and 97 at tt read flip points within 0.08 ps of their 1 ps figures in a third of the CPU time (scratch decks /tmp/s25/seed). The figures below come from 1 ps decks, in the runs that they name. The skew is measured at the pins. The flip point is the mean of the two histories, and their difference is the hysteresis. A seed whose flip point lies outside the bracket fails the bench.

## Results

Schematic run at tt, `signoff sim signoff/flebo.toml bbpd_mismatch --corner tt`. A positive flip point means that the feedback must arrive that much late before up is asserted.

| Seed | Flip point (ps) | Hysteresis (ps) |
|---|---|---|
| 11 | +0.451 | 0.095 |
| 23 | -0.119 | 0.094 |
| 37 | -0.711 | 0.094 |
| 41 | -0.329 | 0.095 |
| 53 | -1.245 | 0.095 |
| 67 | +0.571 | 0.095 |
| 79 | +0.132 | 0.095 |
| 83 | -0.321 | 0.064 |
| 97 | +0.011 | 0.094 |
| 101 | -0.084 | 0.095 |

The worst untrimmed offset is 1.245 ps (seed 53), and the ten flip points have a mean of -0.16 ps and a sample standard deviation of 0.53 ps. Without mismatch the detector bench gave -0.07 ps at tt, as the design failures note records; we did not rerun it. The run took 1730 s of CPU, 166 to 184 s a seed, while the machine ran about ten simulations at once. The bench has not been run at ss or ff.

The model bench run /tmp/model12/tt drew the same seeds on the detector of its tree and read flip points of -0.651 to +1.075 ps (worst seed 11) around a measured +0.289 ps. The detector has changed since the table above, so the two sets differ.
