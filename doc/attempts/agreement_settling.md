# Model agreement on settling time

The row asks the loop model and the transistors to agree within 20 % on the settling time after the 20 ps phase step, at every corner. The loop bench compares the settling run of its two-run form with the model's repeat of it (`flebo-model preset`), both judged by the one step rule of the measurement code, as the loop bench note describes under Model agreement.

| Attempt | Run | Outcome |
|---|---|---|
| 1 | the comparison replayed on the saved settling runs of the whole CI run of commit b4556d1 (/tmp/ci4), in /tmp/agree/replay | tt: 108.0 ns in both, 0.00 %; ss: 88.0 ns in both, 0.00 %; no figure at ff, where neither CI run reached the settling run |
| 2 | the whole loop bench at tt with the comparison in place (/tmp/agree/loop-tt) | met at tt: 108.0 ns in both, 0.00 %, as in the replay |
| 3 | the whole CI run of commit aeabf79, 40 pF of vddr decoupling (/tmp/ci6) | met at every corner: 6.90 % at tt, 6.67 % at ss, 3.57 % at ff |
| 4 | loop bench at ss on 60 pF, after the operating-point fix of the buffer's coupled node (/tmp/s12/loop-ss2) | missed at ss: 76 ns on transistors within three times a 4.59 ps limit cycle, 56 ns in the model within three times 5.58 ps, 26.32 %; the excursion agreed within 0.52 % |

## Analysis

- Settling counts whole reference cycles, so one cycle either way is 3.7 % at tt and 4.5 % at ss.
- The detector's flip point moves the figure most, because it moves the limit cycle and with it the band of three times the limit cycle. The model takes the flip point fitted to the settling run's own detector. With the flip points of the detector block from the model bench (-0.024 ps at tt, -1.65 ps at ss) the model read 104 and 88 ns, within 4 % of the settling run.
- In attempt 4 the model's limit cycle came out a picosecond larger than the transistors', so its band was 3 ps wider and it counted as settled 20 ns, five reference cycles, earlier. The figure turns on the size of the limit cycle in a noiseless run, which the model and the transistors each set by their own quantisation of the proportional step and the detector's flip point (-1.39 ps in that run). The row stays open at ss.
