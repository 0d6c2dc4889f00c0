# Model agreement on peak excursion

The row asks the loop model and the transistors to agree within 20 % on the peak excursion of the edge error after the 20 ps phase step, at every corner. The loop bench compares the settling run of its two-run form with the model's repeat of it (`flebo-model preset`), as the loop bench note describes under Model agreement.

| Attempt | Run | Outcome |
|---|---|---|
| 1 | the comparison replayed on the saved settling runs of the whole CI run of commit b4556d1 (/tmp/ci4), in /tmp/agree/replay | tt: 19.920 ps against 20.000 ps in the model, 0.40 %; ss: 19.903 against 20.000 ps, 0.49 %; no figure at ff, where neither CI run reached the settling run |
| 2 | the whole loop bench at tt with the comparison in place (/tmp/agree/loop-tt) | met at tt: 19.920 against 20.000 ps, 0.40 %, as in the replay |

## Analysis

- In both records the largest error is the first edge, the step itself, since the loop overshoots by only 2 to 4 ps. The figure therefore shows that the two runs start from the same step, and little of the loop. The deck places its reference from a stand-in pre-roll and starts 0.08 to 0.10 ps short of 20 ps, while the model places it exactly.
- The overshoot, the largest error against the step's sign, is what the loop makes of the step. It is printed beside the row and agreed within 3.8 % at tt (2.171 against 2.088 ps) and 3.6 % at ss (4.112 against 3.965 ps).
- ff is open until the ff pre-roll runs through (see Design failures, Closed loop).
