# Model agreement on settling time

The row asks the loop model and the transistors to agree within 20 % on the settling time after the 20 ps phase step, at every corner. The loop bench compares the settling run of its two-run form with the model's repeat of it (`flebo-model preset`), both judged by the one step rule of the measurement code, as the loop bench note describes under Model agreement.

| Attempt | Run | Outcome |
|---|---|---|
| 1 | the comparison replayed on the saved settling runs of the whole CI run of commit b4556d1 (/tmp/ci4), in /tmp/agree/replay | tt: 108.0 ns in both, 0.00 %; ss: 88.0 ns in both, 0.00 %; no figure at ff, where neither CI run reached the settling run |
| 2 | the whole loop bench at tt with the comparison in place (/tmp/agree/loop-tt) | met at tt: 108.0 ns in both, 0.00 %, as in the replay |

## Analysis

- Settling counts whole reference cycles, so one cycle either way is 3.7 % at tt and 4.5 % at ss.
- The detector's flip point moves the figure most, because it moves the limit cycle and with it the band of three times the limit cycle. The model takes the flip point fitted to the settling run's own detector. With the flip points of the detector block from the model bench (-0.024 ps at tt, -1.65 ps at ss) the model read 104 and 88 ns, within 4 % of the settling run.
- ff is open until the ff pre-roll runs through (see Design failures, Closed loop).
