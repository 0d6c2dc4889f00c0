# Ring figure of merit at tt

The row holds the figure of merit of the ring DCO with its header and bias reference, at 1 MHz near 4.0 GHz, to -146 dB at tt. Each attempt is a schematic run of bench noise at tt.

| Attempt | Bias reference | Run | Figure of merit (dB) | Bias share, white and flicker (%) |
|---|---|---|---|---|
| 1 | first cut, 32 uA a branch, pair ratio 8, 0.045 mW | whole CI run of commit 878bc04 (/tmp/ci3) | -134.09 | 99.8, 99.9 |
| 2 | 0.77 mA a branch (24 times), pair ratio 16, 1.07 mW | /tmp/bias/noise-tt | -148.85 | 93.65, 96.47 |

## Analysis

- The ring and header devices alone give -161.5 dB in both runs, so only the bias reference moved. Scratch runs that scaled the first cut by k at a ratio of 8 gave -147.5 dB at k = 24 (*Ring DCO phase noise*, *Against the budget*). The ratio of 16 gains about 1.3 dB more at the same power.
- In attempt 2 Nmen had 2 fins, where the tree has 32 since the bias bench showed the reference running with en low. The header's `.noise` deck of that run gave the same spectrum with 32 fins (scratch run /tmp/bias/scratch/hdr).
- Only tt has been run with the scaled reference.
