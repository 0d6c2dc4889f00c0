# Fine settling of the DCO at ss

The row asks the dco bench's fine step (17:480 to 17:543, 63 LSB) to bring vddr, averaged over eight whole ring periods, within one LSB of its final value in 4 ns. It is met at tt and ff. Every attempt below is a schematic run at ss.

| Attempt | Change | Run | Fine settle (ns) |
|---|---|---|---|
| 1 | first bias reference, 32 uA a branch | whole CI run of commit 878bc04 (/tmp/ci3) | 4.842 |
| 2 | decoupling halved to 36 pF, as a probe | scratch step deck (/tmp/runs/dcoff-s4) against the same start with 72 pF (/tmp/runs/dcoff-s3) | 5.17 against 5.61 |
| 3 | bias reference scaled to 0.77 mA a branch, pair ratio 16 | bench dco at ss (/tmp/bias/dco-ss2) | 4.117 |

## Analysis

- In attempt 1 the step lifted vbias by about 10 uV and the bias reference took about 5 ns to return it, which held vddr half an LSB low until about 5 ns. Attempt 2 showed that less decoupling only leaves the bias tail to set the figure.
- In attempt 3 vbias rises by about 6 uV and is back within 1 uV about 2 ns after the step, so the bias no longer sets the figure. The remainder is vddr's time constant at ss, the ring's 10.6 ohm into 72 pF (about 0.8 ns), which alone extrapolated to about 4.3 ns in attempt 1. The coarse step read 2.75 ns in the same deck.
