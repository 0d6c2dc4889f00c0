# FLEBO

FLEBO is the core clock PLL of a many-core accelerator. It is an integer-N digital bang-bang PLL on ASAP7 at 0.7 V that multiplies a 250 MHz reference by N = 10 to 16 to give 2.5 to 4.0 GHz on a 20 fF clock spine. Its oscillator is a five-stage ring of bootstrapped inverters whose boost capacitors are FinFET gate varactors, after *A Low Supply Voltage All-Digital Phase-Locked Loop With a Bootstrapped and Forward Interpolation Digitally Controlled Oscillator* (Section II). A current-DAC header of equal unit cells tunes the ring: 31 thermometer coarse units, a 10-bit fine code as 15 thermometer segments of 64 LSB and six steered binary bits, a one-LSB dither cell driven by a 3-bit delta-sigma modulator, and a bank of 32 quarter-LSB cells for the proportional path. A sense-amplifier bang-bang detector compares the reference with the divided clock. The logic calibrates the DCO from reset (band search, gain trim), closes the loop with a PI filter, follows drift across bands, detects lock and reference loss and gates the output.

```
ref_in ─► BBPD (StrongARM, SR latch, retiming flop) ─ up ─► logic: PI filter ─► ft[14:0], fl[5:0] ────┐
            ▲ fb, fbb                                        │         └─ frac ─► DSM ─► dith ───────┤
            │                                                ├─ ct[30:0] ────────────────────────────┤
            │                                                └─ pp[31:0] (proportional bank) ────────┤
  pcount ◄─ 2/3 prescaler ◄─┐                                                                        ▼
  Johnson /8 tap ─► j[3:0] ◄┴── clk_loc ◄── level-restoring buffer ◄── bootstrapped ring ◄── DAC header ◄── bias
       (to the logic)                          └─► ICG (en_gate) ─► spine driver ─► 20 fF
```

Every analog block is a hand-written ngspice subcircuit in `circuits/`, and the logic is SystemVerilog in `rtl/`. In the loop deck the logic runs inside ngspice through d_cosim, and every one of its 94 outputs reaches its line through a kit inverter. The loop model in `model/` runs the same logic, Verilated, in an event-driven C++17 simulation of the loop.

## Results

Every figure is a schematic simulation in ngspice (no block is drawn on ASAP7), except where a row says it comes from the loop model or the flow. Each names its run: "bench X at C" is `signoff sim signoff/flebo.toml X --corner C` on the tree as committed with this README unless a note says otherwise. `.ci/run` runs all of them again; it has not been run whole on this tree.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low (lowest code) | at most 2.5 GHz | 1.984 GHz | 2.015 GHz | 1.950 GHz | bench dco |
| range_high (highest code) | at least 4.0 GHz | 5.299 GHz | 4.444 GHz | 5.868 GHz | bench dco |
| band_overlap (worst adjacent pair) | at least 25 % | 47.5 % | 49.0 % | 45.9 % | bench dco |
| dco_coarse_settle (one unit, to 0.1 %) | at most 8 ns | 2.0 ns | 2.5 ns | 1.5 ns | bench dco |
| dco_fine_settle (63 LSB, to one LSB) | at most 4 ns | 3.26 ns | 4.84 ns, open | 2.47 ns | bench dco |
| dco_device_voltage | at most 1.0 V | 0.621 V | 0.615 V | 0.585 V | bench dco |
| dco_boost_low, dco_boost_high | at most 0.15 V | 0.125, 0.125 V | 0.124, 0.103 V | 0.109, 0.126 V | bench dco |
| dco_mismatch_overlap (8 seeds, 15 mV) | at least 25 % | 38.4 % | | | bench dco_mismatch at tt |
| dco_mismatch_monotonic | 1 | 0, open (worst fine step -5.16 LSB) | | | bench dco_mismatch at tt |
| half_period (across a band handover) | at least 40 % | 49.78 % | 49.18 % | 49.53 % | bench crossing |
| divider_ratio (errors over N = 10 to 16 at 4.4 GHz) | 0 | 0 | 0 | 0 | bench divider (*Divider bench*) |
| lock_transistors_tt (whole loop on transistors) | 1 | no value, open (stopped at 170.9 ns) | | | bench loop at tt |
| lock_transistors (two-run form at ss and ff) | 1 | as above | 1 | no value, open (stopped at 0.538 ns) | bench loop |
| power at 4.0 GHz | at most 12 mW | 8.82 mW unlocked, open | | | bench loop at tt, 120 to 170 ns |
| ring_fom | at most -146 dB | -133.89 dB, open | | | bench noise at tt |
| lock_time (model) | at most 3 us | 4.80 us, open | 3.40 us, open | | bench model at tt and ss (/tmp/runs/dcoff-model-ss) |
| bandwidth at N = 10, 13, 16 (model) | 2.5 to 5 MHz | 5.34, 3.45, 1.62 MHz, open | 8.97, 5.99, 2.56 MHz, open | | bench model at tt and ss (/tmp/runs/dcoff-model-ss) |
| phase_margin (model) | at least 50 degrees | 61.6, 73.1, 81.2 | 33.9, 47.6, 64.9, open | | bench model at tt and ss (/tmp/runs/dcoff-model-ss) |
| jitter (model, estimate from device noise) | at most 5 ps | 17.4 ps, open | 6.35 ps, open | | bench model at tt and ss (/tmp/runs/dcoff-model-ss) |
| reference_spur (model) | at most -35 dBc | -87.1 dBc | -93.7 dBc | | bench model at tt and ss (/tmp/runs/dcoff-model-ss) |
| logic_reset (Icarus) | 0 | 0 | | | bench logic |
| logic_bench (model) | 0 failures | 2 of 590, open | | | bench logic |
| reference_loss_flag, reference_loss_hold (model) | at most 4 periods, 2 % | 3.70, 0.118 % | | | bench logic |
| flow_setup, flow_hold, flow_routing (flow on the RTL) | no negative slack, no violation | 0.7 ps, 20.1 ps, 0 | | | bench flow (/tmp/runs/trim-flow2) |

The tt column of the dco rows is the run of the bench with 6 ns a code in *DCO header*, from before the DCO sweep walked its coarse lines up at the start. The ss column is a run with 8 ns a code (/tmp/runs/dcoff-dco-ss) that was stopped after its band sweep, and its step figures come from the same step deck run outside sign-off (/tmp/runs/dcoff-s6ss). The ff column is a whole run of the bench (/tmp/runs/dcoff-dco-ff). The step deck used to stop at ff at 0.389 ns, because it released the stopped ring in a high band, and *DCO header* gives the cause and the new start. The crossing, noise, model, logic and flow figures are from the runs named in *Band-crossing bench*, *Ring DCO phase noise*, *Loop model*, *Loop logic* and *Logic through the OpenROAD flow*. Every open row is listed with its reason in `signoff/pending`.

## Loop on transistors

The loop bench (*Loop bench*) finds the preset from the loop deck itself: a band sweep, a fine sweep and three pre-rolls of the whole deck side by side, interpolating the code, the gains and the first reference edge between the two measured codes that bracket 4.0 GHz. It then closes the loop with the feedback 20 ps late. At tt the whole deck runs 100 cycles. At ss and ff, where that would take hours, ten transistor cycles started in lock and a settling run with a fitted behavioural oscillator and dividers serve in its place.

The loop has not locked on transistors yet:

- At tt (run /tmp/runs/main-loop-tt) the preset was band 15, fine 367, KP 21, KI 162. The codes stayed frozen for six cycles while the logic left its reference-loss hold, the DCO ran about 90 ppm slow as the bias reference settled, and the error rose from 20.0 to 22.2 ps. It then fell, ever faster as the integral grew, to 16.8 ps at cycle 32, when ngspice stopped at 170.9 ns with a time step too small as the logic's outputs switched (3268 s of CPU).
- At ss (run /tmp/runs/main-loop-ss, two-run form) the settling run locked with a largest error of 4.32 ps, 14.9 ppm slow, settled in 76 ns, and the ten transistor cycles showed 16 output periods in every feedback period and the error falling from 4.40 to 0.15 ps, so locked = 1 there (3029 s of CPU, 9.16 mW over the ten cycles).
- At ff (run /tmp/runs/main-loop-ff) the pre-roll at fine 533 stopped at 0.538 ns with a time step too small as the logic's outputs switched. The same stop ended the tt run, and a longer d_cosim delay got past it on the ff deck in a scratch run, which the bench has not taken up yet.

*Lock on transistors at tt* in doc/attempts keeps every run, and *Design failures* the causes found so far.

The loop on behavioural stand-ins for the oscillator, the dividers and the detector, with the same logic and code lines, locks: largest edge error 1.72 ps over the last 50 cycles, output 2.3 ppm slow, fine code 508 to 509, settled in 76 ns, 1111 s of CPU (bench loop_standin at tt, run /tmp/runs/main-standin, with the pre-roll of the previous commit, a single pass at fine 512).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, and judges every figure with it: `signoff run signoff/flebo.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open list in `signoff/pending`, which holds every row not met yet with its best figure and every part of the specification not built yet. `signoff/flebo.limits.toml` is the specification's locked limits file, copied unchanged.

`.ci/run` is the CI script. It installs the compilers, builds everything from source, runs the tests, prints the open list and then runs the whole sign-off. With the whole transistor loop at tt it takes some hours.

## Use

The kit is found through `$PDK_ROOT` (ASAP7 models, BSIM-CMG OSDI and the standard-cell netlists). ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow (`$FLOW_HOME`), KLayout and signoff must be on the path.

| Command | What it does |
|---|---|
| `make loop-tt` | builds the measurement tool and runs the closed loop on transistors at tt |
| `make test` | lints the logic, runs its testbenches in Verilator and Icarus, and runs the measurement and model tests |

Other targets: `make dco-tt` runs the DCO bench at tt, `make loop-full CORNER=tt` the whole transistor loop in place of the two-run form (about two hours a corner), `make flow` takes the logic through the stock OpenROAD flow, and `make signoff` runs the whole sign-off.

## Tree

| Folder | Contents |
|---|---|
| `circuits/` | analog blocks, one subcircuit a file |
| `rtl/` | loop logic |
| `model/` | event-driven loop model around the Verilated logic (C++17) |
| `benches/` | block benches, the DCO sweep, the loop bench and its deck pieces, the d_cosim wrapper, the model and logic benches |
| `flow/` | the logic's script, configuration and constraints for the stock OpenROAD flow |
| `src/measure/` | waveform measurement tool (C++17) |
| `tests/` | logic testbenches, measurement and model tests, their cases and the planted faults |
| `signoff/` | sign-off configuration, locked limits and the open list |
| `doc/` | design notes, design review, design failures and the attempts on open rows |
