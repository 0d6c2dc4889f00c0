# CI time

The CI must finish within 100 minutes on 8 cores, and the landing stops it at 120. Every run below is a whole `.ci/run` on a clean clone with an empty HOME on this machine's 8 cores.

| Attempt | Change | Run | Outcome |
|---|---|---|---|
| 1 | one shared run of each band sweep for the dco and model benches, KLU on the transient decks, 16 kicks a node in the noise bench, normal priority for the crossing and dco benches | commit 7996f6b (/tmp/ci16) | 157 minutes here while other runs shared the machine; 6686 s on the landing |
| 2 | every simulation on a core of its own through benches/core.sh, the loop bench's first | commit 9240ede (/tmp/ci22) | 147 minutes; the sign-off started the loop bench at ff 42 minutes in, and its chain of 101 minutes ended the run; the landing stopped the run of commit 534fe9b, which differs from 9240ede only in documents and one deck's wording, at 120 minutes |
| 3 | every bench run starts at once (`signoff run -j 32`), the settling run's behavioural oscillator reads the code bridges directly, the upper halves of the DCO band sweeps hold 6 ns a code | commit 67f7e8b (/tmp/ci23) | the loop bench at ff started with the sign-off; its first pre-roll took 19.8 s of CPU a simulated ns against 15.0 s alone, and 50 minutes in only five of the 21 bench runs had ended; the run took 111 minutes (6639 s) and ended SIGNOFF OPEN with the loop figures of /tmp/ci22 |

## Analysis

- The benches take about 670 minutes of CPU at their speed alone: about 55 a corner for the dco bench, 42 for the model bench, 50 to 65 for the loop bench, 17 for the crossing bench, 45 for the noise bench at tt, 35 for the lock bench, 38 for the flow and some 40 for the divider bench with its planted fault. With eight simulations at once each runs about 1.3 times slower, so the 8 cores need about 110 minutes, before the 9 minutes of build, tests and planted faults.
- Most of that time is the DCO deck, whose header holds some 500 BSIM-CMG devices, at every corner and in five benches. A shorter CI needs fewer simulated nanoseconds of that deck, not a better order of the runs.
