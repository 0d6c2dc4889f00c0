# Bias reference

The bias reference sets vbias, the gate line of every header cell. It is a self-biased beta multiplier: an NMOS pair in weak inversion with a 16:1 fin ratio and a resistor under the wide device, and a PMOS mirror whose diode (Nm4) drives vbias. The diode is an LVT PMOS at l=40n with 8 uA a fin, the flavour, length and current density of the header cells. The current is n kT ln(16) / R, and its rise with temperature offsets the resistor corners, so it stays within 3 % over tt, ss and ff.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V supply and ground |
| en | in | high runs the reference, low holds vbias at vdd so the header is off |
| vbias | out | gate line of the header, about 1 pF of gate load |

## Noise and power

The header turns any noise on vbias into ring current at its whole transconductance, about 87 mS at tt, so the reference set 99.8 % of the DCO's phase noise in its first cut (32 uA a branch). The noise voltage on vbias falls with the square root of the branch current at a fixed vbias, so each branch now carries 0.77 mA, 24 times the first cut, with every fin count scaled to match. The pair ratio went from 8 to 16, which lowers the gain from the pair's own noise to vbias. The resistor was then set to 107.5 ohm to hold vbias at the first cut's level.

We compared the options with `.noise` of v(vbias) on the bias bench's header at its operating point (scratch runs in /tmp/bias/scratch, schematic):

| Bias reference | vbias noise at 10 kHz (nV/rtHz) | at 1 MHz (nV/rtHz) | Its power at tt (mW) |
|---|---|---|---|
| First cut, 32 uA a branch, ratio 8 | 129 | 22.6 | 0.045 |
| Scaled by 24, ratio 8 | 26.4 | 4.61 | 1.08 |
| Scaled by 24, ratio 16 (as built) | 23.5 | 4.00 | 1.07 |
| Scaled by 24, ratio 32 | 21.7 | 3.61 | 1.07 |

A ratio of 32 is quieter still, but its current departs from the first cut by 1.7 % at ss, which the header would follow, so we kept 16. An NMOS pair at l=80n gave slightly more noise at a ratio of 8 (4.80 against 4.61 nV/rtHz at 1 MHz, with 10 % more current), so the pair stays at l=40n. The figure of merit from the noise bench is in *Ring DCO phase noise*.

## Start-up and enable

With en low, Nmen holds vbias at vdd and Nms4 keeps the start-up path shut. Nmen has 32 fins because the loop can start by itself while vdd ramps, and it must then win over Nm2 (see the failures note). When en rises, st is high and pulls vbias into na through Nms3 and Nms4 until na trips Nms2. The diode's transconductance of about 5.8 mS into the 1 pF on vbias gives a time constant of about 0.3 ns, so the reference settles within a few ns of en and recovers from a code step of the header within about 2 ns.

## Results

All figures are schematic simulations with the wire loads at 1x. The bias bench (`signoff sim signoff/flebo.toml bias --corner C`) ramps vdd over 20 ns with en low, raises en at 40 ns and drops it at 250 ns. Its settling times count from the rising edge of en: the header current to within 1 % of its mean over 200 to 240 ns, and vbias to within 0.1 mV of its value at 240 ns.

| Figure | tt | ss | ff |
|---|---|---|---|
| Run | /tmp/bias/bias-tt | /tmp/bias/bias-ss | /tmp/bias/bias-ff |
| vbias with en low, end of ramp (V) | 0.698 | 0.657 | 0.734 |
| Header current with en low (uA) | 0.03 | 2.69 | 0.08 |
| vbias running (V) | 0.23757 | 0.16188 | 0.29860 |
| Bias current (mA) | 1.535 | 1.524 | 1.556 |
| Bias power (mW) | 1.074 | 1.013 | 1.144 |
| Header current (mA) | 12.491 | 11.432 | 13.057 |
| Header current within 1 % (ns) | 3.41 | 4.05 | 2.44 |
| vbias within 0.1 mV (ns) | 4.48 | 5.51 | 3.09 |
| vbias 50 ns after en falls (V) | 0.699 | 0.658 | 0.734 |

The header current moves by -0.05 % at tt, -0.43 % at ss and -0.63 % at ff against the first cut in the same bench (runs /tmp/bias/base-bias-C). The header current with en low is the leakage of the header cells at vbias near vdd (2.2 uA at ss in the first cut). In the old form of the bench, with en rising along with vdd, the first cut took 51.9, 65.5 and 33.7 ns from the end of the ramp to bring the header current within 1 %.

At 0.665 V the bias current is 55 % above its tt value at ff, 125 C, and 35 % below it at ss, -40 C, against 57 % and 36 % for the first cut (scratch operating points in /tmp/bias/scratch). Scratch copies of the bias bench's start-up at ss, -40 C brought vbias within 0.1 mV in 6.43 ns at 0.665 V and 5.77 ns at 0.735 V. At 0.735 V vbias settled at 0.28817 V against 0.28762 V for the first cut. A plain operating point of the deck with the present reference did not converge there (gmin and source stepping failed), so that comparison comes from the transient.

The dco bench at ss (run /tmp/bias/dco-ss2) read 2.75 ns for the coarse step to settle within 0.1 % and 4.12 ns for the fine step to settle within one LSB, against 2.5 and 4.84 ns with the first cut. The fine step now lifts vbias by about 6 uV, and vbias is back within 1 uV about 2 ns after the step, so the bias reference no longer sets the figure. What is left is vddr's own time constant at ss (10.6 ohm of ring into 72 pF, about 0.8 ns). The same run read 2.009 to 4.441 GHz with 48.81 % worst overlap, so the range rows at ss hold with the new reference.

## Planted fault

The fault `bias_unscaled` (`tests/faults/bias_unscaled.patch`) puts the beta multiplier back at the first cut's devices and resistor (32 uA a branch, pair ratio 8), as when the cell is copied back from an older view after the scaled edit. We chose it over a single fin count left unscaled because it leaves the DC levels alone, so only a noise check can catch it. In scratch operating points of the header at band 15, fine 512 at tt (/tmp/fault12/scratch-noise, schematic), the patched reference held vbias at 0.23753 V against 0.23757 V and the header current at 12.588 against 12.584 mA, while the header's current noise at 1 MHz rose 31 times in power. A single slip moves vbias far enough for the range rows and the bias bench to see it first:

| Device left at its first-cut fins | vbias (V) | Header current (mA) |
|---|---|---|
| None (as built) | 0.238 | 12.58 |
| Nm3 and Nm4 at 4 | 0.080 | 22.19 |
| Nm1 and Nm2 at 40 and 640 | 0.164 | 18.47 |
| Nm4 at 4 | 0.011 | 23.04 |
| Nm3 at 4 | 0.309 | 6.82 |

The fault names the jitter row. Its check reruns the model bench at tt, ss and ff on a patched copy, which adds about an hour to CI, so the entry runs only with `--release`. The signoff fault check itself has not been run on it. The model bench at tt on a patched copy and on a clean copy of the same tree gave the figures below (`signoff sim signoff/flebo.toml model --corner tt`, runs /tmp/fault12/faulted-tt and /tmp/fault12/clean-tt, model on the schematic's block fits, each on two cores).

| Figure | Clean | bias_unscaled |
|---|---|---|
| DCO white phase noise (rad^2 Hz) | 3.09e3 | 9.12e4 |
| DCO flicker phase noise (rad^2 Hz^2) | 1.61e9 | 5.06e10 |
| jitter, at most 5 ps | 2.43 ps | 17.76 ps, missed |
| lock_time, at most 3 us | 2.75 us | 5.51 us, missed |
| bandwidth at N = 10, 13, 16, 2.5 to 5 MHz | 3.11, 2.99, 3.07 MHz | 6.45, 3.40, 1.35 MHz, missed |
| phase_margin at N = 10, 13, 16, at least 50 degrees | 66.5, 69.9, 66.1 | 60.5, 73.4, 83.4 |
| reference_spur, at most -35 dBc | -91.4 dBc | -85.3 dBc |
| handover_ramps, 0 relocks | 1 (open) | 6 |
| Wall time, CPU time | 1032 s, 1516 s | 1220 s, 1795 s |

With the first cut's noise the adaptation takes KP to the full bank of 32 cells at every ratio, against 3 to 10 cells on the clean copy. With KP held there the crossover spreads from 6.45 MHz at N = 10 to 1.35 MHz at N = 16, so bandwidth and lock time fail along with jitter.
