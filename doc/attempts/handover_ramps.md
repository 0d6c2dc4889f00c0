# Band handover under temperature and supply ramps

The project's row handover_ramps asks the loop model to hold lock, with no fall of the lock flag and no band search, while the temperature runs from -40 to 125 C and back and the supply from 0.735 to 0.665 V and back, at N = 10 and 16. The ring's slopes are measured by the model bench at its corner (the code of N = 16 read alone at the corner, 20 C towards the middle of the range and 5 % below the supply) and taken as linear over the whole ramp. Every attempt below is a model run on block fits of schematic runs.

| Attempt | Logic and bench | Run | Outcome |
|---|---|---|---|
| 1 | handover as first built: one calibrated band step, gear 2 after a handover; ramps of 2 ms | model ramp runs on the typical parameters of the logic bench with slopes of 0.11 % a degree and 1.4 per volt, with the DCO noise 12 dB lower (/tmp/ramps/t1) | lock dropped in 6 of 8 ramps; the integral landed up to 78 LSB off after a handover and gear 2 rang with about 800 ps of edge error |
| 2 | learned band steps for each direction and two pairs of fixed landing gains (see Design failures, Logic) | the same parameter file (/tmp/handover/final-count) | all 8 ramps held at noise seeds 1 to 3 |
| 3 | as attempt 2 with the lock detector's sign-aware one-sided run, KP adapting no lower than a quarter of its calibrated value and ADAPT_TARGET 3460 | block fits of the model bench runs /tmp/check/model-tt, model-ss and model-ff (commit cded81c), ramps of 2 ms | ss held all 8; tt dropped lock once (N = 10, 125 to -40 C); at ff N = 10 lost lock from -40 to 125 C and found no band when started at 125 C |
| 4 | as attempt 3 with ramps of 20 ms, 8 C a millisecond | the same fits at tt (/tmp/ramps/t2) | tt dropped lock once (N = 10, -40 to 125 C), 14 ms into the ramp and with no phase excursion over 60 ps, as KP sat at 2 to 3 cells; the other 7 held |

## Analysis

- At ff and 125 C the lowest code of the DCO lies above 2.5 GHz (the crossing bench read 3.117 GHz at band 0, fine 895, at ff, 125 C and 0.665 V), so no handover can hold N = 10 there. This is the open item range_low_fast_hot, and the row cannot pass at ff until the range reaches lower at that crossing.
- The 2 ms ramps ran at 80 C a millisecond. At N = 10 and tt the integral, with KP adapted to 2 to 4 cells, slews about 3 kHz a cycle, which follows that rate only just, and the drop in attempt 3 came where it did not. At 20 ms the same ramp holds.
- The drop at tt in attempt 4 came from a one-sided run of the detector long enough for the lock detector's 256-cycle rule while the loop ran at its KP floor, not from a handover. The loop bandwidth at N = 10 and tt is 3.0 MHz in the model bench.
