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

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, and judges every figure with it: `signoff run signoff/flebo.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open list in `signoff/pending`, which holds every row not met yet with its best figure and every part of the specification not built yet. `signoff/flebo.limits.toml` is the specification's locked limits file, copied unchanged.

`.ci/run` is the CI script. It installs the compilers, builds everything from source, runs the tests, prints the open list and then runs the whole sign-off.

## Use

The kit is found through `$PDK_ROOT` (ASAP7 models, BSIM-CMG OSDI and the standard-cell netlists). ngspice 45 with d_cosim, Verilator, Icarus Verilog and signoff must be on the path.

| Command | What it does |
|---|---|
| `make loop-tt` | builds the measurement tool and runs the closed loop on transistors at tt |
| `make test` | lints the logic, runs its testbenches in Verilator and Icarus, and runs the measurement tests |

Other targets: `make dco-tt` runs the DCO sweep at tt, and `make signoff` runs the whole sign-off.

## Tree

| Folder | Contents |
|---|---|
| `circuits/` | analog blocks, one subcircuit a file |
| `rtl/` | loop logic |
| `benches/` | block benches, the DCO sweep, the loop bench and its deck pieces, the d_cosim wrapper |
| `src/measure/` | waveform measurement tool (C++17) |
| `tests/` | logic testbenches, measurement tests and their cases |
| `signoff/` | sign-off configuration, locked limits and the open list |
| `doc/` | design review and design failures |
