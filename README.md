# FLEBO

FLEBO is the core clock PLL of a many-core accelerator. It is an integer-N digital bang-bang PLL on ASAP7 at 0.7 V that multiplies a 250 MHz reference by N = 10 to 16 to give 2.5 to 4.0 GHz on a 20 fF clock spine. Its oscillator is a five-stage ring of bootstrapped inverters whose boost capacitors are FinFET gate varactors, after *A Low Supply Voltage All-Digital Phase-Locked Loop With a Bootstrapped and Forward Interpolation Digitally Controlled Oscillator* (Section II). A current-DAC header of equal unit cells tunes the ring: 31 thermometer coarse units, a fine array of 127 equal cells of 8 LSB in thermometer order, whose next cell a 3-bit delta-sigma modulator dithers for the three lower bits of the 10-bit fine code, and a bank of 32 quarter-LSB cells for the proportional path. Every device carries its source and drain junctions (see *Junctions*). A sense-amplifier bang-bang detector compares the reference with the divided clock. The logic calibrates the DCO from reset (band search, gain trim), closes the loop with a PI filter, follows drift across bands, detects lock and reference loss and gates the output.

```
ref_in ─► BBPD (StrongARM, SR latch, retiming flop) ─ up ─► logic: PI filter ─► fc[126:0] ─────────────┐
            ▲ fb, fbb                                        │         └─ fine[2:0] ► DSM ► dith ────┤
            │                                                ├─ ct[30:0] ────────────────────────────┤
            │                                                └─ pp[31:0] (proportional bank) ────────┤
  pcount ◄─ 2/3 prescaler ◄─┐                                                                        ▼
  Johnson /8 tap ─► j[3:0] ◄┴── clk_loc ◄── level-restoring buffer ◄── bootstrapped ring ◄── DAC header ◄── bias
       (to the logic)                          └─► ICG (en_gate) ─► spine driver ─► 20 fF
```

Every analog block is a hand-written ngspice subcircuit in `circuits/`, and the logic is SystemVerilog in `rtl/`. In the loop deck the logic runs inside ngspice through d_cosim, and every one of its 200 outputs reaches its line through a kit inverter. The loop model in `model/` runs the same logic, Verilated, in an event-driven C++17 simulation of the loop.

## Results

Every figure is a schematic simulation in ngspice (no block is drawn on ASAP7), except where a row says it comes from the loop model or the flow. The figures below come from the whole CI run of commit 6770d17 on a clean clone (folder /tmp/ci13), which ended in SIGNOFF OPEN after 5164 s of rows and 166 s of planted faults on 8 cores. "bench X" is `signoff sim signoff/flebo.toml X --corner C`. Rows marked open are on the open list with their reasons. The column "tt, wire = 2" comes from the wire-load study at tt with every stated wire load doubled (*Doubled wire loads*, runs /tmp/s13/wires-tt, schematic and model). The study has not been run at ss and ff yet, and the logic and flow benches, which no wire load reaches, are not rerun.

| Row | Limit | tt | ss | ff | tt, wire = 2 | Bench |
|---|---|---|---|---|---|---|
| range_low (lowest code) | at most 2.5 GHz | 1.984 GHz | 2.009 GHz | 1.939 GHz | 1.981 GHz | dco |
| range_high (highest code) | at least 4.0 GHz | 5.326 GHz | 4.441 GHz | 5.848 GHz | 5.319 GHz | dco |
| band_overlap (worst adjacent pair) | at least 25 % | 47.47 % | 48.93 % | 46.9 % | 47.92 % | dco |
| dco_coarse_settle (one unit, to 0.1 %) | at most 8 ns | 2.0 ns | 2.5 ns | 1.5 ns | 2.0 ns | dco |
| dco_fine_settle (63 LSB, to one LSB) | at most 4 ns | 3.21 ns | 4.117 ns, open | 2.48 ns | 3.04 ns | dco |
| dco_device_voltage | at most 1 V | 0.618 V | 0.615 V | 0.584 V | 0.618 V | dco |
| dco_boost_low, dco_boost_high (beyond vss and vddr) | at most 0.15 V | 0.122, 0.122 V | 0.124, 0.102 V | 0.109, 0.125 V | 0.122, 0.122 V | dco |
| dco_mismatch_overlap (8 seeds, 15 mV) | at least 25 % | 38.38 % |  |  | 38.38 % | dco_mismatch |
| dco_mismatch_monotonic | 1 | 0, open (fine code) |  |  | 0, open | dco_mismatch |
| half_period (across a band handover) | at least 40 % | 49.78 % | 49.19 % | 49.51 % | 49.79 % | crossing |
| divider_ratio (errors over N = 10 to 16 at 4.4 GHz) | 0 | 0 | 0 | 0 | 0 | divider |
| ring_fom (estimate from device noise) | at most -146 dB | -148.85 dB |  |  | -148.83 dB | noise |
| lock_time (model) | at most 3 us | 2.69 us | 2.69 us | 2.81 us | 2.75 us | model |
| bandwidth at N = 10, 13, 16, nominal table (model) | 2.5 to 5 MHz | 3.07, 2.95, 3.02 | 3.12, 3.33, 3.46 | 3.99, 4.12, 3.98 | 3.17, 3.05, 2.95 | model |
| bandwidth on the largest fine step of the mismatch run (model) | 2.5 to 5 MHz | 12.31, 11.30, 9.46, open | 11.52, 10.01, 7.42, open | 6.90, 6.44, 5.97, open | 12.15, 11.32, 9.35, open | model |
| phase_margin at N = 10, 13, 16, nominal table (model) | at least 50 degrees | 65.8, 64.4, 66.5 | 63.7, 61.8, 62.4 | 58.0, 58.5, 58.6 | 67.9, 69.9, 65.3 | model |
| phase_margin on the largest fine step (model) | at least 50 degrees | 24.9, 23.1, 24.4, open | 25.1, 37.3, 46.5, open | 9.5, 14.2, 18.6, open | 20.3, 22.7, 25.5, open | model |
| jitter (model, estimate from device noise) | at most 5 ps | 2.35 ps | 0.84 ps | 2.78 ps | 2.36 ps | model |
| reference_spur (model, worst untrimmed detector offset) | at most -35 dBc | -91.7 dBc | -98.9 dBc | -88.0 dBc | -94.0 dBc | model |
| handover_ramps (model) | 0 | 0 | 0 | 385, open | 0 | model |
| lock_transistors_tt, lock_transistors | 1 | 1 | 1 | 1 | 1 | loop |
| power at 4.0 GHz (ten transistor cycles) | at most 12 mW | 9.84 mW | 10.10 mW | 10.19 mW | 9.89 mW | loop |
| agreement_settling (model against the settling run) | at most 20 % | 0 % | 26.32 %, open | 3.12 % | 5.56 % | loop |
| agreement_excursion | at most 20 % | 0.39 % | 0.52 % | 0.31 % | 0.66 % | loop |
| logic_reset (Icarus) | 0 | 0 |  |  | not rerun | logic |
| logic_bench (model, typical parameters) | 0 failures | 26 of 1171, open |  |  | not rerun | logic |
| reference_loss_flag, reference_loss_hold (model) | at most 4 periods, 2 % | 3.60, 0.036 % |  |  | not rerun | logic |
| flow_setup, flow_hold, flow_routing (flow on the RTL) | no negative slack, no violation | 188 ps, 21.9 ps, 0 |  |  | not rerun | flow |

The bandwidth and margin rows hold on the nominal table and on the smallest fine step at every corner. They miss on the largest step of the header's mismatch run, where the integral path has that many times its gain. handover_ramps misses at ff because the ramp to 125 C runs the DCO off the bottom of its range at N = 10 (see the open item range_low_fast_hot).

## Loop on transistors

The loop bench (*Loop bench*) runs the specification's two-run form at every corner, because the whole deck takes about two hours of CPU a corner: ten reference cycles on the whole transistor deck, started near lock with the feedback 5 ps late, and a settling run of 100 cycles from a 20 ps step with a behavioural oscillator and dividers fitted to the corner. It reads its preset from the loop deck itself, with pre-rolls of the whole deck, and starts the ten cycles beside the pre-roll of each new code. At ff both runs use a 3 ps step limit, where 5 ps stopped ngspice on the dividers' edges. The noiseless loop model repeats the settling run with the same preset, gains, stand-in fit and logic build, and the bench prints the agreement of settling time and peak excursion. `make loop-full CORNER=tt` runs the whole deck instead.

In the CI run of 6770d17 the loop locked at every corner. Over the ten transistor cycles the feedback error went from 5.46 to 1.26 ps at tt, from 4.66 to 0.07 ps at ss and from 5.59 to 2.00 ps at ff, with 16 output periods in every feedback period. The settling runs held their largest errors to 1.58, 4.59 and 1.90 ps. At tt the bench printed locked = 1, settle_max_error_ps = 1.579 and cpu_s = 3369 (schematic, CI run /tmp/ci13). The last loop bench run at tt is that of the wire-load study with every wire load doubled (run /tmp/s13/wires-tt/loop-tt, schematic, commit b569202): locked = 1, settle_max_error_ps = 4.062 and cpu_s = 2351. The whole transistor deck took 12908 s of CPU for 1 us of loop time at tt (transistor_cpu_s_per_us), and the model's repeat of the settling run took 0.0056 s, a ratio of about 2.3e6; the bench prints both and their ratio. *Lock on transistors at tt* and *Lock on transistors* in doc/attempts keep every run, and *Design failures* the causes.

Every open row is listed with its reason in `signoff/pending`, and the attempts on each are in doc/attempts.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, and judges every figure with it: `signoff run signoff/flebo.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open list in `signoff/pending`, which holds every row not met yet with its best figure and every part of the specification not built yet. `signoff/flebo.limits.toml` is the specification's locked limits file, copied unchanged.

`.ci/run` is the CI script. It installs the compilers, builds everything from source, runs the tests, prints the open list and then runs the whole sign-off. Most of its time goes to the benches on the DCO deck, whose header alone holds some 500 BSIM-CMG devices, at every corner. To fit the CI's two hours on 8 cores, the benches run their independent transients side by side (the DCO bench's two band sweeps and step deck, the model bench's two band sweeps beside its detector run and the ten seeds of the detector's mismatch run, the divider's seven chain decks, the noise bench's three pairs of kicked runs), and the loop bench starts its ten transistor cycles beside its last pre-roll. Readings that no row needs are make targets: `make dco-limit CORNER=C` reads one code at a 2 ps step limit, and `make loop-full CORNER=C` runs the whole transistor loop. The CI run of 6770d17 in *Results* spent 5164 s on the rows and 166 s on the four planted faults, on 8 cores. The planted fault bias_unscaled reruns the model bench at every corner, so it runs only with `--release` (see *Bias reference*).

## Use

The kit is found through `$PDK_ROOT` (ASAP7 models, BSIM-CMG OSDI and the standard-cell netlists). ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow (`$FLOW_HOME`), KLayout and signoff must be on the path.

| Command | What it does |
|---|---|
| `make loop-tt` | builds the measurement tool and runs the closed loop on transistors at tt |
| `make test` | lints the logic, runs its testbenches in Verilator and Icarus, and runs the measurement and model tests |

Other targets: `make dco-tt` runs the DCO bench at tt, `make dco-limit CORNER=tt` the same bench with one code also read at a 2 ps step limit, `make loop-full CORNER=tt` the whole transistor loop in place of the two-run form (about two hours a corner), `make flow` takes the logic through the stock OpenROAD flow, `make wires` runs the wire-load study, and `make signoff` runs the whole sign-off.

The wire-load study (`make wires`, `benches/wires.sh`) needs a finished sign-off run in `build/signoff/flebo`. It runs every bench that a row reads again at each corner of that row with wire = 2, which doubles every stated wire load, three benches at a time (`WIRES_JOBS`) with the longest first. It then writes the note *Doubled wire loads* (`doc/wire_loads.md`), which gives each row's worst figure and margin at both loads and the model bench's KDCO, KP and KI at both, so the trim of the loop for the heavier loads can be read there. The logic and flow benches are not run again, because no wire load reaches them. A run that gives no value for a row makes the target fail once the file is written. The loop, DCO and model benches at three corners set the length of the study, which takes hours.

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
