# Logic bench

The row asks the self-checking logic bench on the model to fail no check. The bench runs the Verilated logic around the loop model with the typical parameters and the DCO's noise on. Every attempt below is a run of bench logic.

| Attempt | Change | Run | Outcome |
|---|---|---|---|
| 1 | the bench as it landed, 590 checks | /tmp/runs/trim-logic | 2 failed, the cold starts at N = 16 and 14 after 3.13 and 3.52 us |
| 2 | warm starts, band edges at N = 10 and 16, the gear rule and the temperature ramps added, 1108 checks | /tmp/logicbench/run1 (scratch, two faults of the bench itself since mended) | the ramp at N = 16 lost lock 1693 us in, and the ramp at N = 10 read 4.34 cycles in a 32-period window after a handover where gear 2 had lasted 11 cycles |
| 3 | the sequencer restarts its count of balanced windows at a handover | /tmp/logicbench/logic2 | 41 failed: the two cold starts, one warm start that relocked through a band search in 3.93 us, 35 first codes more than 32 LSB off in the narrow upper bands, 2 targets on the top code of band 31, and 4.03 cycles in the N = 10 ramp |
| 4 | the tree at commit 09201f9, unchanged | /tmp/logic12/run1 | 28 failed: 26 band edges whose first code lay more than 32 LSB off (worst 63 LSB at the top of band 31 at N = 10), one start at the bottom of band 0 at N = 10 that ended in the fail status, and the target on the top code of band 31 at N = 16 that locked where the bench expects the fail status |
| 5 | KP stops at 32 on an adaptation step up from 57 or more | /tmp/logic12/run2 | 28 failed, the same checks, since no case of the bench loads a KP over 32 |
| 6 | a code at most 1.5 counts past the end of band 0 or band 31 is clamped there | /tmp/logic12/run3 | 26 failed: the start at the bottom of band 0 now holds its target within 10 LSB, and all four starts on the top code of band 31 at N = 16 lock |
| 7 | the start-up timeout stops while the gate is open, and every outage checks that fail stays down, 1171 checks | /tmp/logic12/run4 | 26 failed, the same band edges; the 63 new checks passed, and four of them failed on the tree without the fix (scratch copy /tmp/logic12/oldwd) |

## Analysis

- The cold starts and the warm start fail from the DCO's noise, which is 12 dB above its target in these parameters. With that noise 12 dB lower they pass (scratch run /tmp/logicbench/scratch-lownoise).
- The first-code misses come from the resolution of the 64-cycle gain windows where the fine range is narrow. At N = 16 they start at band 29, at the ss corner's scale. They need longer gain windows or a wider fine range in the upper bands.
- The handover at N = 10 lands about 0.8 % off, because one band step, measured upward from the calibrated band into the model's interpolated band 5, serves every handover. With the quieter DCO it loses lock there. Measured bands in the ramp's range would show whether the header has the error too.
