# CI time

The CI must finish within 100 minutes on 8 cores, and the landing stops it at 120. Every run below is a whole `.ci/run` on a clean clone with an empty HOME on this machine's 8 cores.

| Attempt | Change | Run | Outcome |
|---|---|---|---|
| 1 | one shared run of each band sweep for the dco and model benches, KLU on the transient decks, 16 kicks a node in the noise bench, normal priority for the crossing and dco benches | commit 7996f6b (/tmp/ci16) | 157 minutes here while other runs shared the machine; 6686 s on the landing |
| 2 | every simulation on a core of its own through benches/core.sh, the loop bench's first | commit 9240ede (/tmp/ci22) | 147 minutes; the sign-off started the loop bench at ff 42 minutes in, and its chain of 101 minutes ended the run; the landing stopped the run of commit 534fe9b, which differs from 9240ede only in documents and one deck's wording, at 120 minutes |
| 3 | every bench run starts at once (`signoff run -j 32`), the settling run's behavioural oscillator reads the code bridges directly, the upper halves of the DCO band sweeps hold 6 ns a code | commit 67f7e8b (/tmp/ci23) | the loop bench at ff started with the sign-off; its first pre-roll took 19.8 s of CPU a simulated ns against 15.0 s alone, and 50 minutes in only five of the 21 bench runs had ended; the run took 111 minutes (6639 s) and ended SIGNOFF OPEN with the loop figures of /tmp/ci22; the landing stopped its run of this tree (with later documents) at 120 minutes |
| 4 | the loop bench's pre-rolls read from 16 ns and stop 1 ns after their reading; kit inverters only on the code lines that can move or carry control in its transistor decks (a 6 ns pre-roll at ss: 86.9 s of analysis against 111.5 s); its band chosen from the band sweeps that the dco and model benches share; the model bench at tt and bench bbpd_mismatch share the ten detector seeds; the loop model's header-code check by whole words (a ramp run 2 to 3 times faster, same outputs) | commit 420036e (/tmp/ci24), stopped by hand after 73 minutes | the dco bench's runs of the shared band sweeps held their locks while they waited about an hour for a core among some thirty waiting runs, so at 70 minutes the loop benches at tt and ff, whose target lies in the lower half of the bands, had not begun their fine sweeps; 56 simulations had ended, with 357 minutes of CPU (build/cores/usage.log of that run) |
| 5 | as attempt 4, with the loop bench's own band sweep again and a middle rank in benches/core.sh (CORE_PRIORITY=next) that puts the shared band sweeps ahead of every waiting run but the loop bench's | commit 85ff410 and the documents after it | no whole CI run in this session: the loop bench ran at every corner on its own (scratch runs /tmp/s24/fin-tt, fin-ss and fin-ff), and the landing's run is the first of the whole tree |
| 6 | the header cells whose lines hold through a run merged into one instance a group in every DCO deck but the mismatch runs (benches/dco/merge.py); rows whose times print alike dropped from each record | commit 0b5460b (/tmp/ci25) | 104 minutes (6249 s), of which the sign-off's rows 91; 534 minutes of CPU in the simulations (against about 900 before) and 96 in the flow; the loop bench ended 63 minutes into the rows at every corner (its chain at ss 36 minutes alone, scratch run /tmp/s25/loop-ss2, against 81); the model benches, at nice 10 and given a small share of the CPU beside the flow's threads, ended last; the dco_ends and dco_mismatch benches timed out at 60 minutes before their runs had a core, and the run ended SIGNOFF FAIL on them and on the agreement rows at tt (the settling run at tt did not lock) |
| 7 | as attempt 6, with the detector's mismatch seeds at a 3 ps step (three seeds at tt within 0.08 ps of their 1 ps flip points, a third of the CPU), the crossing bench at 3 ps, the model, dco_ends and dco_mismatch benches at normal priority on the middle rank of benches/core.sh, and every bench's time-out at 150 minutes or more | commit f682cea (/tmp/ci26) | 92 minutes (5517 s), SIGNOFF OPEN with every miss on the open list; the rows took 77 minutes and the planted faults 7; the three crossing benches, at the lowest rank, ended last |

## Analysis

- The benches take about 670 minutes of CPU at their speed alone: about 55 a corner for the dco bench, 42 for the model bench, 50 to 65 for the loop bench, 17 for the crossing bench, 45 for the noise bench at tt, 35 for the lock bench, 38 for the flow and some 40 for the divider bench with its planted fault. With eight simulations at once each runs about 1.3 times slower, so the 8 cores need about 110 minutes, before the 9 minutes of build, tests and planted faults.
- Most of that time is the DCO deck, whose header holds some 500 BSIM-CMG devices, at every corner and in five benches. A shorter CI needs fewer simulated nanoseconds of that deck, not a better order of the runs.
- The flow alone took 81 minutes of CPU (78.6 user, 2.7 system) and 48.5 minutes of wall time on a loaded machine (scratch run /tmp/s24/flow), 55.6 minutes of CPU of it in detailed routing, whose first two passes over some 10,000 cells each took over 20 minutes of CPU with up to 2261 violations to repair. The model bench at tt took 78 minutes of CPU under load (scratch run /tmp/s24/model-tt on commit e0c3457), of which the ten detector seeds 24, the operating sweep 12 and the eight 20 ms ramps of the loop model 12.
- With the held cells merged, the DCO decks of a band sweep take about a third of their CPU time, a loop pre-roll or the ten transistor cycles about 70 %, since the ring, dividers, detector, kit inverters and the 32 proportional cells then weigh most. The flow (96 minutes of CPU, 55 of them in detailed routing) ran beside the simulations on two threads outside benches/core.sh, so the eight simulations had about six cores between them for its 50 minutes (build/cores/usage.log of /tmp/ci25).
- Every bench run starts with the sign-off and waits for cores, so a bench's time-out counts its wait: a bench of a few minutes of CPU needs a time-out longer than the whole run, or a rank that gets it a core early.
- Order matters where a bench waits for another's run: a run that holds a shared result's lock while it waits for a core stalls every bench behind it (attempt 4).
