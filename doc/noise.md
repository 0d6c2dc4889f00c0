# Ring DCO phase noise

The noise bench (bench `noise`, `benches/noise.sh`) estimates the phase noise of the ring DCO near 4.0 GHz from the schematic of the ring, the equal-unit current-DAC header and the bias reference. ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure here is an estimate from simulated impulse sensitivities and device noise. None is a measurement of random jitter.

## Method

The bench runs in three steps at the signoff corner.

- **Code.** Short transients (20 ns each, at most seven, at a 5 ps step limit) find a band and fine code within 0.25 % of 4.0 GHz. The band is chosen at mid fine code, then the fine code by secant steps. Every header code line is a DC source through 2 kohm with its 1 fF wire load, as in the DCO sweep, and the proportional bank and the dither cell are off. As in the DCO sweep, equal header cells on lines at one level run as one instance a group (benches/dco/merge.py), the line that carries a group's gates driven as that many lines. The enables keep their kit inverters.
- **Impulse sensitivity.** Pairs of transients at that code, with a 2 ps step limit, differ only in the sign of their charge kicks of 5 fC, each a 2 ps current pulse, about 1 % of q_max on a ring node. Stage 2 is probed: its output (ph2), the front inverter node (x) and both boost nodes (p, q) get 16 kicks each, 6 cycles apart and stepping through the cycle (24 until the CI run of commit 6f2b6c2, which cut the kicked runs' CPU by a third; the ISF between kicks is interpolated), and vddr gets 8 kicks 16 cycles apart. The kicks are split into three groups (ph2 and x, p and q, vddr), and the three pairs run side by side from the same start, so they share the phase origin set before the first kick. The two runs of a pair match up to their first kick, and the growth of their timing difference across each kick gives that kick's phase step. Using both signs cancels the even-order part of the response. The runs in *Results* kicked every node in one pair of transients.
- **Device noise.** Each of the 11 devices of stage 2 is copied into a fixture for each of 24 bias points of the cycle, with every terminal held by a source at its voltage from the transient, and `.noise` gives its noise current (in the drain, or in the gate where source and drain are one node, as in the varactors and the load). The header is run through `.noise` up to 1 GHz with vddr held at its running level, once with the bias reference and once with a noiseless vbias at the bias reference's own operating point. The difference is the bias reference's share. These runs use the default sparse solver.

The C++ code (`flebo-measure isf` and `phasenoise`, see `src/measure/README.md`) fits each spectrum with a white and a 1/f term and combines them with the ISF after Hajimiri and Lee (*A General Theory of Phase Noise in Electrical Oscillators*, the sections on the impulse sensitivity function, cyclostationary sources and 1/f upconversion). White noise passes through the ISF's mean square and 1/f noise through its mean, both weighted at each phase by the noise at that bias point. Stage 2 stands for all five stages. The header and bias noise enters vddr, whose ISF is flat.

The figure of merit is FOM = L(1 MHz) + 10 log10(P / 1 mW) - 20 log10(f0 / 1 MHz) with P the ring and header power (supply `vdco`), so lower is better. The plan budgets -146 dB at 8.5 mW.

## Results

All figures come from the schematic and are estimates from device noise, as described above. The first column is the present tree, with the bias reference scaled to 0.77 mA a branch and a 16:1 pair (see *Bias reference*), in the run `signoff sim signoff/flebo.toml noise --corner tt --out /tmp/bias/noise-tt`. Its six kicked runs shared three cores of a loaded machine, which sets its CPU and wall time. In that run the bias reference's disable device Nmen had 2 fins, where the tree now has 32. It is off while en is high, and the run's header `.noise` deck gave the same spectrum within 0.001 % at 10 kHz, 1 MHz and 10 MHz with 32 fins (scratch run /tmp/bias/scratch/hdr). The second column is the equal-unit header with the first bias reference (32 uA a branch), in the run `--out /tmp/runs/ports-noise-tt`. The other three come from the first header, with binary coarse and fine codes, in runs `--out /tmp/runs/noise-C-3` (C = tt, ss, ff). That header's lines no longer exist, so those runs cannot be repeated. The ss and ff corners have not been run on the equal-unit header. The bench with its kicks split into three pairs and its search at 5 ps, run at tt (`--out /tmp/s/noise`), chose 15:417 at 4.007 GHz and read a figure of merit of -134.09 dB, -161.54 dB for the ring and header devices alone, -100.62 and -103.77 dBc/Hz at 1 MHz from the ring and the header devices, and the same shares, against the second column below. It took 926 s of wall time and 2897 s of CPU on a loaded machine.

| Figure | tt, scaled bias | tt, first bias | tt, binary header | ss, binary header | ff, binary header |
|---|---|---|---|---|---|
| Code (band, fine) | 15, 418 | 15, 395 | 14, 663 | 19, 785 | 13, 430 |
| Frequency (GHz) | 4.003 | 4.003 | 3.998 | 3.999 | 4.003 |
| Ring and header power (mW) | 8.73 | 8.74 | 8.69 | 9.02 | 8.96 |
| L at 100 kHz (dBc/Hz) | -60.2 | -45.4 | -45.3 | -52.2 | -44.3 |
| L at 1 MHz (dBc/Hz) | -86.2 | -71.3 | -71.2 | -78.3 | -69.6 |
| L at 10 MHz (dBc/Hz) | -107.8 | -93.8 | -93.7 | -101.4 | -91.2 |
| Figure of merit (dB) | -148.85 | -133.9 | -133.8 | -140.8 | -132.1 |
| Figure of merit, ring and header devices alone (dB) | -161.5 | -161.3 | -161.3 | -160.5 | -160.6 |
| L at 1 MHz from the ring devices (dBc/Hz) | -100.6 | -100.4 | -100.4 | -99.5 | -100.8 |
| L at 1 MHz from the header devices (dBc/Hz) | -103.7 | -103.6 | -103.5 | -103.2 | -101.4 |
| L at 1 MHz from the bias reference (dBc/Hz) | -86.5 | -71.3 | -71.2 | -78.4 | -69.6 |
| White coefficient (rad^2 Hz) | 3.20e3 | 1.01e5 | 1.03e5 | 1.90e4 | 1.63e5 |
| Flicker coefficient (rad^2 Hz^2) | 1.59e9 | 4.81e10 | 4.88e10 | 1.02e10 | 5.77e10 |
| 1/f^3 corner (kHz) | 497 | 474 | 474 | 537 | 355 |
| Period jitter of the white part (fs rms) | 158 | 889 | 898 | 386 | 1126 |
| DCO noise through a 4 MHz high-pass, 10 kHz to 125 MHz (ps rms) | 1.70 | 8.96 | 9.06 | 3.94 | 11.08 |
| White share: ring, header, bias (%) | 5.14, 1.21, 93.65 | 0.17, 0.04, 99.79 | 0.16, 0.04, 99.80 | 1.05, 0.41, 98.53 | 0.10, 0.05, 99.85 |
| Flicker share: ring, header, bias (%) | 0.65, 2.88, 96.47 | 0.03, 0.10, 99.87 | 0.03, 0.10, 99.87 | 0.21, 0.18, 99.61 | 0.02, 0.10, 99.88 |
| Gamma rms (ph2, x, p, q) | 1.04, 0.25, 0.27, 0.12 | 1.03, 0.27, 0.26, 0.12 | 1.02, 0.29, 0.26, 0.12 | 1.00, 0.18, 0.18, 0.11 | 1.01, 0.39, 0.31, 0.15 |
| Gamma dc (ph2, x, p, q) | 0.42, 0.14, 0.22, 0.05 | 0.41, 0.15, 0.21, 0.05 | 0.41, 0.15, 0.21, 0.05 | 0.34, 0.07, 0.13, 0.04 | 0.32, 0.25, 0.25, 0.04 |
| ISF of vddr (rad/pC) | 1.18 | 1.20 | 1.20 | 0.75 | 1.41 |
| Worst fit error (% of a source's peak) | 10.9 | 10.9 | 10.8 | 4.0 | 14.0 |
| CPU, sum of the ngspice runs (s) | 9307 | 4296 | 1234 | 1793 | 1176 |
| Wall time (s) | 2141 | 2367 | 705 | 1090 | 713 |

At tt the equal-unit header moves no phase noise figure by more than 0.1 dB and no coefficient or jitter figure by more than 2 %. Its devices give the same share as the binary header's, and the bias reference still sets the phase noise.

The loop model takes the white and flicker coefficients, S_phi(f) = white/f^2 + flicker/f^3, and the shares. Note that from about 10 MHz up the bias reference's noise is rolled off by the 1 pF on vbias, which the coefficients do not follow, so a model built on them overstates the DCO noise there. The L and jitter figures use the bias spectrum itself.

Two checks hold the ISF to the DC behaviour of the DCO. The ISF of vddr is flat, as a node with 60 pF of decoupling should be: on the binary header at tt seven of its eight kicks read 1.17 to 1.20 rad/pC, and the first reads 1.31 rad/pC because it also carries the tail of the last kick on q. It also matches the fine code. In the equal-unit run at tt the two search transients read 4.0196 GHz at 15:512 and 4.0001 GHz at 15:395, and their mean supply currents over the last 8 ns differ by 109.1 uA (0.93 uA an LSB). That is 2 pi x 1.79e11 Hz/A, or 1.13 rad/pC against the 1.20 rad/pC from the kicks. We computed this from the run's search waveforms by hand, and the bench does not print it.

Two more runs at tt on the binary header, from copies of the bench with one setting changed, test the kicks themselves. They are not part of the bench.

| Setting | FOM (dB) | Ring and header alone (dB) | L at 1 MHz, ring devices (dBc/Hz) | ISF rms, ph2 and q (rad/pC) |
|---|---|---|---|---|
| Bench as committed (5 fC, 2 ps step) | -133.84 | -161.32 | -100.39 | 2.047, 0.795 |
| Kicks halved to 2.5 fC | -133.87 | -161.44 | -100.56 | 2.060, 0.850 |
| Step limit 1 ps (the search took fine code 661) | -133.85 | -161.31 | -100.38 | 2.048, 0.796 |

With half the charge every ISF mean moves by under 0.6 %, while the rms values rise by up to 7 % (q), which is the timing noise of the runs growing against a smaller step. The phase noise figures move by 0.2 dB at most. Halving the step limit moves nothing by more than 0.1 % and costs 60 % more CPU (1977 s). The check runs are in /tmp/runs/noise-check-q and /tmp/runs/noise-check-step.

## Against the budget

With the scaled bias reference the ring meets the plan's budget at tt: -148.85 dB against -146 dB, a margin of 2.85 dB (run /tmp/bias/noise-tt). The DCO's own noise through a 4 MHz high-pass is 1.70 ps against the 3.9 ps that the jitter budget gives it. The header with the bias reference now puts 0.36 nA/rtHz at 1 MHz and 0.30 nA/rtHz at 10 MHz into the ring, and the bias reference still carries 93.7 % of the white and 96.5 % of the 1/f phase noise. The reference takes 1.07 mW at tt in its own bench, against the plan's 0.1 mW for it, so the loop's power would rise from 8.82 mW by about 1.03 mW, still under the 12 mW row (not yet run on the whole loop). The ss and ff corners have not been run with the scaled reference.

With the first bias reference (32 uA a branch) the ring missed the budget: -133.9 dB at tt with the equal-unit header, and -133.8 dB at tt, -140.8 dB at ss and -132.1 dB at ff with the binary one. The DCO's own noise through a 4 MHz high-pass was 9.0 ps at tt.

The ring was not the cause. Its devices and the header's give -161.3 dB at tt without the bias reference, 15 dB better than the budget (and -160.5 dB at ss and -160.6 dB at ff on the binary header). The first bias reference carried 99.8 % of the white and 99.9 % of the 1/f phase noise at tt.

- The header with the bias reference puts 2.0 nA/rtHz at 1 MHz and 1.5 nA/rtHz at 10 MHz into a ring current of 12.5 mA (run ports-noise-tt, and the same on the binary header in noise-tt-3). The header alone puts 49 pA/rtHz at 1 MHz.
- A separate `.noise` of the binary header's deck at tt (band 14, fine 200), with v(vbias) as its output, gave 23 nV/rtHz on vbias at 1 MHz and 17 nV/rtHz at 10 MHz. The ratio of the two spectra puts the header's transconductance at about 87 mS.
- At 1.20 rad/pC on vddr, 2.0 nA/rtHz gives -71.2 dBc/Hz at 1 MHz.

To meet -146 dB at 8.7 mW and 4.0 GHz, L(1 MHz) must reach -83.4 dBc/Hz. With the ring and header devices at -98.7 dBc/Hz, the bias reference may add at most -83.5 dBc/Hz, which is 12.2 dB below the first reference's share at tt. The same cut is needed from 4 to 20 MHz, where the loop passes the DCO noise.

We did not resize the ring and changed the bias reference instead. To see how far that goes, we reran only the two header `.noise` decks of noise-tt-3, on the binary header, with edited copies of the bias reference in the run's own netlist, and combined them with that run's ISF and ring noise. Its beta multiplier was scaled by k in every fin count and by 1/k in its resistor, which keeps vbias within 0.02 mV of the original and so leaves the header as it was. These are scratch runs outside the bench (/tmp/runs/noise-bias-*), at tt only.

| Bias reference | Its power (mW) | L at 1 MHz (dBc/Hz) | Figure of merit (dB) | DCO noise through 4 MHz high-pass (ps) |
|---|---|---|---|---|
| As built (k = 1, Cb = 1 pF) | 0.045 | -71.2 | -133.8 | 9.06 |
| Cb = 20 pF | 0.045 | -73.2 | -135.9 | 6.19 |
| k = 8 | 0.36 | -80.2 | -142.8 | 3.40 |
| k = 8, Cb = 10 pF | 0.36 | -80.2 | -142.8 | 3.23 |
| k = 16 | 0.72 | -83.1 | -145.8 | 2.43 |
| k = 24 | 1.08 | -84.8 | -147.5 | 2.00 |
| k = 32 | 1.43 | -86.0 | -148.7 | 1.74 |

The bias share falls by 10 log10(k), as its noise current into the ring scales with the mirror ratio for the same header current. A larger Cb alone does little at 1 MHz, which 20 pF barely reaches, and still leaves 6.2 ps. So the budget of -146 dB needs k of about 17, which costs about 0.7 mW over the plan's 0.1 mW for the bias. The tree takes k = 24 and raises the pair ratio from 8 to 16, which lowers the gain from the pair's own noise to vbias and gave 1.2 dB less noise on vbias at 1 MHz in a scratch `.noise` (see *Bias reference*). Start-up, enable and the corners are checked in the bias bench.

- Cb stays at 1 pF, because a larger Cb does little at 1 MHz and also slows the bias after a code step.
- The header and bias mirror devices stay at l = 40 nm, since both must keep their ratio. The flicker share of the bias is 96.5 %, so lengthening them together is the next step if more margin is needed.
- With the bias noise down, the ring and header devices leave about 15 dB of margin, so the 8.5 mW of the ring and header could be revisited rather than raised.

## Caveats

- The kit's model cards carry no noise parameters, so BSIM-CMG's defaults set every device's noise: flicker from NOIA = 6.25e39, NOIB = 3.125e24, NOIC = 8.75e7 and EF = 1, and thermal noise from the charge-based model (TNOIMOD = 0) without short-channel excess noise. The flicker figures are therefore not calibrated to any process, and the thermal figures are likely optimistic for 20 nm gates.
- The header and bias noise is taken with vddr held by a source. In the ring the 60 pF decoupling and the ring's 10 to 13.5 ohm roll it off above about 200 MHz, beyond the 125 MHz jitter band, which the estimate ignores.
- The noise at each bias point is treated as one process whose amplitude follows the cycle, as Hajimiri and Lee treat cyclostationary sources. For 1/f noise in a device that switches, this is an approximation.
- Ring spectra are fitted up to 100 MHz. The varactors' gate noise rises as f^2 above that but stays under 1e-25 A^2/Hz up to 10 GHz at tt, four orders below the switching devices, and is dropped at the harmonics.
- A kick on a ring node leaves a slow tail of about 1 ns through vddr. The 6-cycle spacing catches most of it and the rest falls into the next kick's step, so the ISF's mean holds while its shape is smoothed by about one kick.
- The output buffer is not simulated. Its input load of 0.23 fF is placed on ph0, and the probed stage 2 does not see it.
- The reference and the loop are not in this bench. `jitter_highpass_ps` only puts the DCO's own noise through a first-order 4 MHz high-pass from 10 kHz to 125 MHz, as the plan's jitter budget does.

## Running it

`signoff sim signoff/flebo.toml noise --corner tt --out DIR` (or `make noise-tt`) runs the bench at one corner. In `signoff run` it runs at tt for the row ring_fom, which is listed in signoff/pending while it misses. An argument to `benches/noise.sh` names another folder to work in, so the loop model's script can run it inside its own run. The header's code lines and the DCO instance are written by `benches/noise/dco.sh` alone.

The figures that the loop model needs are these, all as `noise.NAME`.

| Figure | Meaning |
|---|---|
| `white_rad2hz`, `flicker_rad2hz2` | coefficients of S_phi(f) = white/f^2 + flicker/f^3, single-sided |
| `share_ring_white_pct`, `share_header_white_pct`, `share_bias_white_pct` | each group's share of the white coefficient |
| `share_ring_flicker_pct`, `share_header_flicker_pct`, `share_bias_flicker_pct` | each group's share of the flicker coefficient |
| `period_jitter_fs` | rms period jitter of the white part |
| `freq_ghz`, `power_mw` | carrier and ring and header power of the run |
| `fom_db`, `pn_1mhz_dbc`, `jitter_highpass_ps` | figure of merit, L at 1 MHz and the high-passed DCO jitter, from the spectra themselves |

On the equal-unit header the bench took 40 minutes of wall time at tt (CPU 4296 s) with the machine running about eight simulations at once, almost all in the two kicked transients of 183 ns each at a 2 ps step, which cost 10.4 s of CPU a simulated ns. The code search adds 209 s a run and the `.noise` decks under 25 s each. The binary header cost 2.9 s a simulated ns and 12 to 18 minutes a corner.
