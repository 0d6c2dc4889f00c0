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

Every figure is a schematic simulation in ngspice (no block is drawn on ASAP7), except where a row says it comes from the loop model or the flow. Each was read from the bench logs of one run of `.ci/run` on a clean clone of commit 878bc04 with an empty HOME (folder /tmp/ci3, started 21:21 UTC on 2026-12-21), which took 3549 s on 8 cores and ended SIGNOFF OPEN; "bench X" is `signoff sim signoff/flebo.toml X --corner C`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low (lowest code) | at most 2.5 GHz | 1.986 GHz | 2.015 GHz | 1.950 GHz | bench dco |
| range_high (highest code) | at least 4.0 GHz | 5.326 GHz | 4.444 GHz | 5.868 GHz | bench dco |
| band_overlap (worst adjacent pair) | at least 25 % | 47.1 % | 48.9 % | 46.7 % | bench dco |
| dco_coarse_settle (one unit, to 0.1 %) | at most 8 ns | 2.0 ns | 2.5 ns | 1.5 ns | bench dco |
| dco_fine_settle (63 LSB, to one LSB) | at most 4 ns | 3.17 ns | 4.84 ns, open | 2.47 ns | bench dco |
| dco_device_voltage | at most 1.0 V | 0.618 V | 0.615 V | 0.585 V | bench dco |
| dco_boost_low, dco_boost_high | at most 0.15 V | 0.122, 0.122 V | 0.124, 0.102 V | 0.109, 0.125 V | bench dco |
| dco_mismatch_overlap (8 seeds, 15 mV) | at least 25 % | 38.4 % | | | bench dco_mismatch at tt |
| dco_mismatch_monotonic | 1 | 0, open (fine code) | | | bench dco_mismatch at tt |
| half_period (across a band handover) | at least 40 % | 49.78 % | 49.18 % | 49.53 % | bench crossing |
| divider_ratio (errors over N = 10 to 16 at 4.4 GHz) | 0 | 0 | 0 | 0 | bench divider |
| lock_transistors_tt (two-run form) | 1 | 1 | | | bench loop |
| lock_transistors (two-run form) | 1 | 1 | 1 | no value, open (second pre-roll stopped at 20.6 ns) | bench loop |
| power at 4.0 GHz | at most 12 mW | 8.82 mW over the ten transistor cycles | 9.16 mW | | bench loop |
| ring_fom | at most -146 dB | -134.09 dB, open | | | bench noise |
| lock_time (model) | at most 3 us | 4.86 us, open | 3.78 us, open | no value | bench model |
| bandwidth at N = 10, 13, 16 (model) | 2.5 to 5 MHz | 5.14, 3.04, 1.58 MHz, open | 9.05, 5.83, 2.66 MHz, open | no value | bench model |
| phase_margin at N = 10, 13, 16 (model) | at least 50 degrees | 59.9, 64.7, 85.0 | 33.9, 48.6, 59.4, open | no value | bench model |
| jitter (model, estimate from device noise) | at most 5 ps | 17.6 ps, open | 6.43 ps, open | no value | bench model |
| reference_spur (model) | at most -35 dBc | -85.2 dBc | -94.1 dBc | no value | bench model |
| logic_reset (Icarus) | 0 | 0 | | | bench logic |
| logic_bench (model) | 0 failures | 2 of 590, open | | | bench logic |
| reference_loss_flag, reference_loss_hold (model) | at most 4 periods, 2 % | 3.70, 0.118 % | | | bench logic |
| flow_setup, flow_hold, flow_routing (flow on the RTL) | no negative slack, no violation | 0.7 ps, 20.1 ps, 0 | | | bench flow |

The model bench stopped at ff in its operating sweep at 0.95 ns, during the walk up from band 0, so it gives no ff figure. The agreement rows (model against transistors after the phase step) print no figure yet. Every open row is listed with its reason in `signoff/pending`.

## Loop on transistors

The loop bench (*Loop bench*) runs the specification's two-run form at every corner, because the whole deck takes about two hours of CPU a corner: ten reference cycles on the whole transistor deck, started near lock with the feedback 5 ps late, and a settling run of 100 cycles from a 20 ps step with a behavioural oscillator and dividers fitted to the corner. It reads its preset from the loop deck itself, with pre-rolls of the whole deck, and starts the ten cycles beside the pre-roll of each new code. `make loop-full CORNER=tt` runs the whole deck instead.

In the CI run above the loop locked at tt and at ss (locked = 1 at both). At tt (bench loop, cpu_s = 2962 s of ngspice analysis over the pre-rolls, the ten cycles and the settling run) the preset was band 15 and fine 369, found by two pre-rolls from the sweep's fine 364 (216 ppm slow), and read 4000.077 MHz. The settling run locked with a largest edge error of 1.65 ps over its last 50 cycles (max_error_ps) and settled in 108 ns, and the ten transistor cycles showed 16 output periods in every feedback period with the error falling from 3.16 to -0.39 ps, at 8.82 mW. At ss (band 21, fine 645) the settling run locked with 3.76 ps and the transistor cycles went from 6.40 to 1.96 ps. At ff the second pre-roll stopped at 20.6 ns with a time step too small, so ff has no figure.

The stops that kept the loop from locking came from ngspice's time stepping at the detector's reference edge: where the step grew to 5 ps while the detector's reference buffer switched, no smaller step converged. Four pulse sources on nodes of their own now place a time point every 2 ps around each reference edge. *Lock on transistors at tt* in doc/attempts keeps every run, and *Design failures* the causes.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, and judges every figure with it: `signoff run signoff/flebo.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open list in `signoff/pending`, which holds every row not met yet with its best figure and every part of the specification not built yet. `signoff/flebo.limits.toml` is the specification's locked limits file, copied unchanged.

`.ci/run` is the CI script. It installs the compilers, builds everything from source, runs the tests, prints the open list and then runs the whole sign-off. Most of its time goes to the benches on the DCO deck, whose header alone holds some 500 BSIM-CMG devices, at every corner. To fit the CI's two hours on 8 cores, the benches run their independent transients side by side (the DCO bench's two band sweeps and step deck, the model bench's two band sweeps and detector runs, the divider's seven chain decks, the noise bench's three pairs of kicked runs), and the loop bench starts its ten transistor cycles beside its last pre-roll. Readings that no row needs are make targets: `make dco-limit CORNER=C` reads one code at a 2 ps step limit, and `make loop-full CORNER=C` runs the whole transistor loop. The whole CI took 3549 s on 8 cores in the run of *Results*, 3190 s of it in the specification's rows and 149 s in the planted faults.

## Use

The kit is found through `$PDK_ROOT` (ASAP7 models, BSIM-CMG OSDI and the standard-cell netlists). ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow (`$FLOW_HOME`), KLayout and signoff must be on the path.

| Command | What it does |
|---|---|
| `make loop-tt` | builds the measurement tool and runs the closed loop on transistors at tt |
| `make test` | lints the logic, runs its testbenches in Verilator and Icarus, and runs the measurement and model tests |

Other targets: `make dco-tt` runs the DCO bench at tt, `make dco-limit CORNER=tt` the same bench with one code also read at a 2 ps step limit, `make loop-full CORNER=tt` the whole transistor loop in place of the two-run form (about two hours a corner), `make flow` takes the logic through the stock OpenROAD flow, and `make signoff` runs the whole sign-off.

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
