# Ring DCO phase noise

The noise bench (bench `noise`, `benches/noise.sh`) estimates the phase noise of the ring DCO near 4.0 GHz from the schematic of the ring, the current-DAC header and the bias reference. ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure here is an estimate from simulated impulse sensitivities and device noise. None is a measurement of random jitter.

## Method

The bench runs in three steps at the signoff corner.

- **Code.** Short transients (20 ns each, at most seven) find a band and fine code within 0.25 % of 4.0 GHz. The band is chosen at mid fine code, then the fine code by secant steps.
- **Impulse sensitivity.** Two transients at that code differ only in the sign of 104 charge kicks of 5 fC, each a 2 ps current pulse, about 1 % of q_max on a ring node. Stage 2 is probed: its output (ph2), the front inverter node (x) and both boost nodes (p, q) get 24 kicks each, 6 cycles apart and stepping through the cycle, and vddr gets 8 kicks 16 cycles apart. The two runs match up to the first kick, and the growth of their timing difference across each kick gives that kick's phase step. Using both signs cancels the even-order part of the response.
- **Device noise.** Each of the 11 devices of stage 2 is copied into a fixture for each of 24 bias points of the cycle, with every terminal held by a source at its voltage from the transient, and `.noise` gives its noise current (in the drain, or in the gate where source and drain are one node, as in the varactors and the load). The header is run through `.noise` with vddr held at its running level, once with the bias reference and once with a noiseless vbias at the same voltage. The difference is the bias reference's share. These runs use the default sparse solver.

The C++ code (`flebo-measure isf` and `phasenoise`, see `src/measure/README.md`) fits each spectrum with a white and a 1/f term and combines them with the ISF after Hajimiri and Lee (*A General Theory of Phase Noise in Electrical Oscillators*, the sections on the impulse sensitivity function, cyclostationary sources and 1/f upconversion). White noise passes through the ISF's mean square and 1/f noise through its mean, both weighted at each phase by the noise at that bias point. Stage 2 stands for all five stages. The header and bias noise enters vddr, whose ISF is flat.

The figure of merit is FOM = L(1 MHz) + 10 log10(P / 1 mW) - 20 log10(f0 / 1 MHz) with P the ring and header power (supply `vdco`), so lower is better. The plan budgets -146 dB at 8.5 mW.

## Results

RESULTS_TABLE

## Against the budget

BUDGET_TEXT

## Caveats

- The kit's model cards carry no noise parameters, so BSIM-CMG's defaults set every device's noise: flicker from NOIA = 6.25e39, NOIB = 3.125e24, NOIC = 8.75e7 and EF = 1, and thermal noise from the charge-based model (TNOIMOD = 0) without short-channel excess noise. The flicker figures are therefore not calibrated to any process, and the thermal figures are likely optimistic for 20 nm gates.
- The header and bias noise is taken with vddr held by a source. In the ring the 60 pF decoupling and the ring's 10 to 13.5 ohm roll it off above about 200 MHz, beyond the 125 MHz jitter band, which the estimate ignores.
- The noise at each bias point is treated as one process whose amplitude follows the cycle, which is the usual assumption for 1/f noise in a switching device.
- Ring spectra are fitted up to 100 MHz. The varactors' gate noise rises as f^2 above that but stays under 1e-25 A^2/Hz up to 10 GHz, four orders below the switching devices, and is dropped at the harmonics.
- A kick on a ring node leaves a slow tail of about 1 ns through vddr. The 6-cycle spacing catches most of it and the rest falls into the next kick's step, so the ISF's mean holds while its shape is smoothed by about one kick.
- The output buffer is not simulated. Its input load of 0.23 fF is placed on ph0, and the probed stage 2 does not see it.
- The reference and the loop are not in this bench. `jitter_highpass_ps` only puts the DCO's own noise through a first-order 4 MHz high-pass from 10 kHz to 125 MHz, as the plan's jitter budget does.

## Running it

`signoff sim signoff/flebo.toml noise --corner tt --out DIR` runs the bench at one corner. An argument to `benches/noise.sh` names another folder to work in, so the loop model's script can run it inside its own run. The header's code lines and the DCO instance are written by `benches/noise/dco.sh` alone.

CPU_TEXT
