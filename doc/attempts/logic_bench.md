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
| 8 | scratch copy of attempt 6: where one count of the gain windows is worth more than 24 LSB (count difference under 32), a fourth count of 127 cycles at the first code corrects it | /tmp/logic12/scratch, fine127.log (band edges only) | 3 first codes still over 32 LSB (34.8 LSB at worst, N = 10, bands 30 and 31), but 627 band-edge starts locked after 3 us, and `flebo-model settle` with the table scaled by 0.79 locked at worst in 3.16 us (N = 12) against 2.81 us without the count; not kept |
| 9 | as attempt 8 with a count of 96 cycles only where one count is worth more than 32 LSB | /tmp/logic12/scratch, fine96.log (band edges only) | 10 first codes over 32 LSB (46.8 LSB at worst), 197 starts locked after 3 us, and the settle run at a scale of 0.79 locked at worst in 3.03 us (N = 16); not kept |
| 10 | the bench after design review R33, on the unary fine array: first code within 1.5 counts of a 64-cycle window, lock within 3 us on every band-edge start, frequencies compared to a part in 1e9, register writes on reference edges that arrive, and a reference from 3 us after reset at N = 10; 1312 checks | /tmp/wt-logicbench-runs/logic-final | 7 failed: 16 starts on the end code of the whole range (four checks) without lock, one first code at 1.56 counts at the bottom of band 4 at N = 16, and two checks of the ramp at N = 10, which loses lock at 910 us; the tree before these changes (commit ac30ac9) had failed 27 of 1171 under the old rules (run /tmp/wt-logicbench-runs/base) |

## Analysis

- The cold starts and the warm start fail from the DCO's noise, which is 12 dB above its target in these parameters. With that noise 12 dB lower they pass (scratch run /tmp/logicbench/scratch-lownoise).
- The first-code misses come from the resolution of the 64-cycle gain windows where the fine range is narrow. A scratch copy of attempt 6 that printed every band-edge start (/tmp/logic12/scratch, edges.err) shows it. Of 3532 starts that a band could hold, 70 landed more than 32 LSB off, every one of them within 0.97 counts of a 64-cycle window of its target, and every one where a count is worth 36.7 to 72.6 LSB (N = 10 at table scales of 0.47 to 0.63 and N = 16 at 0.75 to 0.79). No start missed where a count is worth 32 LSB or less. The 68 of them whose target lies off the end codes all locked within 2.88 us, and every other start off the end codes within 2.95 us.
- A count at N f_ref resolves one output cycle in 64 N. Where the fine LSB is 0.0022 % of the frequency (band 31 at N = 10 under a scale of 0.47), 32 LSB is 0.07 %, under the 0.156 % of one count, so no 64-cycle count can meet the rule there. Attempts 8 and 9 show that a longer count fixes most of these starts but pushes the lock time at a scale of 0.79 past 3 us, because N = 12 to 16 then land in narrow bands. The architecture sets the first code's accuracy as one count of the window (0.1 % at 4 GHz, about 20 LSB at its 200 kHz LSB), and acquisition pulls in a frequency error, not a code distance, so we keep the 64-cycle windows. The rule in LSB asks more than the lock time needs in the bands that only the sweep's scales reach. These starts stay in the bench as failures.
- Attempt 10 judges the first code in counts, as the architecture does, and every start in the narrow upper bands then passes. The worst first code that passes is 1.31 counts. The one miss left, at 1.56 counts, lies in a wide low band, where the bow of the fine curve adds 0.69 count to the linear interpolation.
- The fail-status check on the top code of band 31 at N = 16 expected fail for a target that the DCO reaches. At the sweep's share of 0 the bench scales the table so that N f_ref lies on the top code, and whether it calls the target beyond every band depends on rounding (4.8e-7 Hz under the target at N = 16, exactly on it at N = 10). The loop locked there in attempt 6, since the proportional bank adds its cells above the top fine code. Attempt 10 counts every target on an end code as reachable, and on the unary fine array none of these starts locks at either end: in gear 3 most of the swing goes into the code word, which the end code cuts off on one side.
- A target on the lowest code of band 0 gets its first code but does not lock, because the proportional swing below the integral is cut off at code 0, so such a start ends in the fail status after its two attempts, 11.5 us after reset at N = 10 and 16 in the same scratch copy. The band-edge checks of attempts 1 to 9 stopped at the first acquisition edge and did not see this, and attempt 10 lists these starts as failures. Every range row keeps its targets far from that code.
- The handover at N = 10 lands about 0.8 % off, because one band step, measured upward from the calibrated band into the model's interpolated band 5, serves every handover. With the quieter DCO it loses lock there. Measured bands in the ramp's range would show whether the header has the error too.
