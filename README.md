# FLEBO

FLEBO is the core clock PLL of a many-core accelerator. It is an integer-N digital bang-bang PLL on ASAP7 at 0.7 V that multiplies a 250 MHz reference by N = 10 to 16 to give 2.5 to 4.0 GHz on a 20 fF clock spine. Its oscillator is a five-stage ring of bootstrapped inverters whose boost capacitors are FinFET gate varactors, after *A Low Supply Voltage All-Digital Phase-Locked Loop With a Bootstrapped and Forward Interpolation Digitally Controlled Oscillator* (Section II). A current-DAC header tunes the ring in 32 coarse bands and a 10-bit fine code with a 3-bit delta-sigma dither. A sense-amplifier bang-bang detector compares the reference with the divided clock, and the logic closes the loop with a PI filter.

```
ref_in ─► BBPD (StrongARM, SR latch, retiming flop) ─ up ─► PI filter ─► fine[9:0] ──────────┐
            ▲ fb, fbb                                       └─ frac[2:0] ─► DSM ─► dith ──────┤
            │                                                  coarse[4:0] ───────────────────┤
  pcount ◄─ 2/3 prescaler ◄─┐                                                                 ▼
  Johnson /8 tap ─► j[3:0] ◄┴── clk_loc ◄── level-restoring buffer ◄── bootstrapped ring ◄── DAC header ◄── bias
                                               └─► ICG (en_gate) ─► spine driver ─► 20 fF
```

Every analog block is a hand-written ngspice subcircuit in `circuits/`, and the logic is SystemVerilog in `rtl/`. In the loop deck the logic runs inside ngspice through d_cosim, and every code line leaves it through a kit inverter.

## Results

Every figure comes from a schematic simulation in ngspice (no block is drawn on ASAP7) and names the run that made it. The CI run is `.ci/run` on a clean clone of commit 255d575 with an empty HOME, which took 75 minutes and ended in SIGNOFF FAIL because the loop rows were not yet on the open list; the tree since differs in the open list, the documents, two deck comments and one guard in the loop bench's pre-roll, which keeps the last measured code when all four passes are used (the CI run needed three).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low (lowest band and code) | at most 2.5 GHz | 1.534 GHz | 1.626 GHz | 1.476 GHz | bench dco, CI run |
| range_high (highest band and code) | at least 4.0 GHz | 5.565 GHz | 4.586 GHz | 6.193 GHz | bench dco, CI run |
| band_overlap (worst adjacent pair) | at least 25 % | 38.4 % | 34.9 % | 39.2 % | bench dco, CI run |
| lock_transistors_tt (whole loop on transistors) | 1 | no value (ngspice stopped at 283 ns) | | | bench loop, CI run |
| lock_transistors | 1 | no value | 0 | no value | bench loop, CI run |
| power at 4.0 GHz in lock | at most 12 mW | not measured in lock | | | bench loop, CI run |

The dco figures come from the sweep's 5 ns a code, which R19 of the design review found too short for the frequency to settle, so they are not yet read in two agreeing windows. The loop bench measures the DCO at the corner, refines the fine code on the whole deck run open loop, and then closes the loop from that code with the feedback 20 ps late.

The loop has not locked on transistors yet, and both loop rows are open:

- At tt the preset was band 14, fine 655, 12 ppm above 4.0 GHz after three pre-rolls. The first integral steps crossed the binary carry 655 to 656, and the edge error rose from 20.8 to 28.6 ps within five cycles. It then fell at about 0.3 ps a cycle to 11 ps, when ngspice stopped at 283 ns on a reference edge with a time step too small (2135 s of CPU for 283 ns, about 750 s per 100 ns with five simulations sharing the machine). The analog supply drew 8.80 mW from 200 to 280 ns.
- At ss the run finished its 100 cycles (2570 s of CPU). The error grew to 25 ps while the integral caught up with a slow start, crossed zero at cycle 88 and ended at -5 ps, so locked = 0 (largest error 25.2 ps, output 150 ppm fast over the window).
- At ff the pre-roll stopped at 36 ps with a time step too small.

Each attempt is kept in the attempts note of the row lock_transistors_tt, and doc/failures.md has the causes found so far.

The first closed loop ran on behavioural stand-ins for the oscillator, the dividers and the detector, with the real logic (bench loop_standin at tt, `signoff sim signoff/flebo.toml loop_standin --corner tt`): locked = 1, largest edge error 1.85 ps over the last 50 cycles, output 6 ppm slow, fine code 510 to 514, settled within three times its limit cycle in 60 ns, 389 s of CPU.

Every other row of the specification is open and listed with its reason in `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, and judges every figure with it: `signoff run signoff/flebo.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open list in `signoff/pending`, which holds every row not met yet with its best figure and every part of the specification not built yet. `signoff/flebo.limits.toml` is the specification's locked limits file, copied unchanged.

`.ci/run` is the CI script. It installs the compilers, builds everything from source, runs the tests, prints the open list and then runs the whole sign-off.

## Use

The kit is found through `$PDK_ROOT` (ASAP7 models, BSIM-CMG OSDI and the standard-cell netlists). ngspice 45 with d_cosim, Verilator, Icarus Verilog and signoff must be on the path.

| Command | What it does |
|---|---|
| `make loop-tt` | builds the measurement tool and runs the closed loop on transistors at tt |
| `make test` | lints the logic, runs its testbenches in Verilator and Icarus, and runs the measurement tests |

Other targets: `make dco-tt` runs the DCO sweep at tt, `make flow` takes the logic through the stock OpenROAD flow (doc/flow.md), and `make signoff` runs the whole sign-off.

## Tree

| Folder | Contents |
|---|---|
| `circuits/` | analog blocks, one subcircuit a file |
| `rtl/` | loop logic |
| `benches/` | block benches, the DCO sweep, the loop bench and its deck pieces, the d_cosim wrapper |
| `flow/` | the logic's script, configuration and constraints for the stock OpenROAD flow |
| `src/measure/` | waveform measurement tool (C++17) |
| `tests/` | logic testbenches, measurement tests and their cases |
| `signoff/` | sign-off configuration, locked limits and the open list |
| `doc/` | design review, design failures and the attempts on open rows |
