# Bandwidth at the worst fine code

The bandwidth row asks for a crossover of 2.5 to 5 MHz at every N, measured by the loop model at the worst fine code of the header's mismatch run. The model bench runs the eight seeds of bench dco_mismatch at the band of N = 16 and places the largest and the smallest fine step under the loop (`dco.step_lsb`). Every run below is a model run on the schematic block runs of the model bench at tt (/tmp/model12/tt, the bench and model of commit 2a53270).

| Attempt | Step under the loop | Run | Crossover at N = 10, 13, 16 |
|---|---|---|---|
| 1 | none (nominal table) | bench model at tt | 3.11, 2.99, 3.07 MHz, met |
| 1 | -6.14 LSB at code 896 (seed 7) | the same run | 3.06, 3.06, 3.15 MHz, met, with the loop settled beside the step |
| 1 | +8.79 LSB at code 832 (seed 8) | the same run | 12.35, 11.44, 9.27 MHz, missed |

## Analysis

- On a step of s LSB the DSM dithers across it, so the integral path has s times its gain while the proportional cells keep theirs. The loop zero moves from about 1.2 MHz to about 10 MHz, and KP adapts up to 27 to 32 cells, which lifts the crossover further.
- Scratch runs on the same parameter file with smaller steps (not rows): 2 LSB gave 3.77, 3.60 and 3.28 MHz with 52.9, 60.6 and 63.4 degrees, and 1.5 LSB gave 3.34, 3.22 and 3.21 MHz with 58.7, 65.9 and 65.7 degrees. The loop holds both rows with a fine step of up to about 2 LSB.
- The step comes from the segment carries of the fine DAC, the cause of the open row dco_mismatch_monotonic. A fix must bound the fine steps near 2 LSB, or keep the integral path off a single step, for instance with a dither that spans several codes. Neither has been tried.
