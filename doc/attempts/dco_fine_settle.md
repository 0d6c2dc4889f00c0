# Fine settling of the DCO at ss

The row asks the dco bench's fine step (17:480 to 17:543, 63 LSB, and since the unary array 17:480 to 17:544, eight cells) to bring vddr, averaged over eight whole ring periods, within one LSB of its final value in 4 ns. It is met at tt and ff. Every attempt below is a schematic run at ss.

| Attempt | Change | Run | Fine settle (ns) |
|---|---|---|---|
| 1 | first bias reference, 32 uA a branch | whole CI run of commit 878bc04 (/tmp/ci3) | 4.842 |
| 2 | decoupling halved to 36 pF, as a probe | scratch step deck (/tmp/runs/dcoff-s4) against the same start with 72 pF (/tmp/runs/dcoff-s3) | 5.17 against 5.61 |
| 3 | bias reference scaled to 0.77 mA a branch, pair ratio 16 | bench dco at ss (/tmp/bias/dco-ss2) | 4.117 |
| 4 | as attempt 3 with the vddr decoupling cut from 60 to 40 pF (48 pF at ss) | bench dco at ss (/tmp/decap/dco-ss), then the whole CI run of commit aeabf79 (/tmp/ci6) | 3.291 at ss, met, but at ff the step deck's two readings of a code drifted apart by up to 369 ppm against the bench's 300, so the dco bench failed at ff; reverted |
| 5 | the unary fine array with the 40 pF decoupling (48 pF at ss), the ring before its junction resize; the step is now eight cells, 17:480 to 17:544 | bench dco at ss (/tmp/fine/dco-ss1, commit 1e93ef0) | 3.29, met |

## Analysis

- In attempt 1 the step lifted vbias by about 10 uV and the bias reference took about 5 ns to return it, which held vddr half an LSB low until about 5 ns. Attempt 2 showed that less decoupling only leaves the bias tail to set the figure.
- In attempt 3 vbias rises by about 6 uV and is back within 1 uV about 2 ns after the step, so the bias no longer sets the figure. The remainder is vddr's time constant at ss, the ring's 10.6 ohm into 72 pF (about 0.8 ns), which alone extrapolated to about 4.3 ns in attempt 1. The coarse step read 2.75 ns in the same deck.
- Attempt 4 takes the time constant down to about 0.5 ns at ss, and the row is met with the bias tail gone. In the same run the coarse step read 2.0 ns, the range 2.009 to 4.441 GHz, the overlap 48.8 % and the boost 0.124 V below vss and 0.102 V above vddr. In the whole CI run at ff, though, the first codes of the step deck were still rising 20 to 40 ns after the start, by up to 369 ppm between the two quarters of a segment. A copy of that step deck with 60 pF and otherwise the same (/tmp/ffstep/c60) read at most 122 ppm, against 369 ppm for its 40 pF twin (/tmp/ffstep/c40), so the decoupling went back to 60 pF and the row stays open at ss with attempt 3's 4.117 ns. Why the smaller decoupling lets the ring drift for tens of nanoseconds at ff has not been traced.
- The ff drift that ended attempt 4 was later traced to the reading, not the ring. Read on the spine at a 5 ps step limit, the periods of a 2.5 ns window scattered by about 0.5 ps, while stage 0 of the ring read the same windows within 15 ppm (see *Design failures*, ring DCO). The sweep now reads every code on ph0. Attempt 4's decoupling has not been run again with that reading, so the row stays open at 4.117 ns until the rest of the specification is built.
- Attempt 5 repeats attempt 4 with the sweep reading ring stage 0 and meets the row at ss. The whole CI run of the tree with junctions judges it at every corner (see the README).
