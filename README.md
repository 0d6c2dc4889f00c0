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

Every figure is a schematic simulation in ngspice (no block is drawn on ASAP7), except where a row says it comes from the loop model or the flow. The tree changed in three ways since its last whole CI run on a clean clone (commit aeabf79, folder /tmp/ci6, SIGNOFF FAIL after 5006 s of rows): the vddr decoupling is back at 60 pF, because 40 pF let the DCO bench's readings at ff drift past its 300 ppm check; the PI filter forms both outcomes of a decision before up selects one, because the flow's setup slack at the slow corner read -129 ps there; and the model bench may run 120 minutes, because at tt and ff it passed its 60 minutes under the CI's load. Each figure below therefore names its own run: "CI" is that run of aeabf79, "bias" the bias reference's runs (/tmp/bias, 60 pF), "check" the model bench runs /tmp/check/model-tt, model-ss and model-ff on the scaled bias reference and 60 pF, with the loop model of the tree on their fits, and "loop60" the loop bench runs /tmp/loop60 of the tree with 60 pF. "bench X" is `signoff sim signoff/flebo.toml X --corner C`.

Runs of the tree after that CI run, all schematic: the loop bench locked at every corner with 60 pF and the fixes of this tree (/tmp/s12/loop-tt: settling 1.58 ps, ten cycles from 5.46 to 1.26 ps, 9.84 mW, agreement 0 % and 0.39 %; /tmp/s12/loop-ss2: 4.59 ps, ten cycles from 4.66 to 0.07 ps, 10.10 mW, agreement 26.32 %, open, and 0.52 %; /tmp/s12/loop-ff: 1.90 ps, ten cycles from 5.59 to 2.00 ps, 10.19 mW, agreement 3.12 % and 0.31 %). The dco bench at ff read 1.939 to 5.848 GHz, 46.9 % overlap, 1.5 and 2.48 ns of coarse and fine settling (/tmp/s12/dco-ff2). The model bench at tt with the mismatch seeds (/tmp/model12/tt) met lock time (2.75 us), jitter (2.43 ps) and spur (-91.5 dBc), and missed bandwidth and margin on the largest fine step (12.35 MHz, 21.8 degrees), which the open list holds. The flow on the logic of this tree gave 188 ps of setup and 21.9 ps of hold slack with no routing violation (/tmp/s12/flow).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low (lowest code) | at most 2.5 GHz | 1.986 GHz | 2.009 GHz | 1.950 GHz | bench dco; tt and ff in the CI run of 878bc04 with the first bias reference, ss in bias |
| range_high (highest code) | at least 4.0 GHz | 5.326 GHz | 4.441 GHz | 5.868 GHz | as above |
| band_overlap (worst adjacent pair) | at least 25 % | 47.1 % | 48.8 % | 46.7 % | as above |
| dco_coarse_settle (one unit, to 0.1 %) | at most 8 ns | 2.0 ns | 2.75 ns | 1.5 ns | as above |
| dco_fine_settle (63 LSB, to one LSB) | at most 4 ns | 3.17 ns | 4.117 ns, open | 2.47 ns | as above |
| dco_mismatch_overlap (8 seeds, 15 mV) | at least 25 % | 38.4 % | | | bench dco_mismatch, CI |
| dco_mismatch_monotonic | 1 | 0, open (fine code) | | | bench dco_mismatch, CI |
| half_period (across a band handover) | at least 40 % | 49.76 % | 49.19 % | 49.50 % | bench crossing, CI |
| divider_ratio (errors over N = 10 to 16 at 4.4 GHz) | 0 | 0 | 0 | 0 | bench divider, CI |
| ring_fom | at most -146 dB | -148.85 dB | | | bench noise, bias |
| lock_time (model) | at most 3 us | 2.62 us | 2.69 us | 2.82 us | check |
| bandwidth at N = 10, 13, 16 (model) | 2.5 to 5 MHz | 2.99, 3.11, 3.02 MHz | 3.01, 3.31, 3.50 MHz | 4.10, 4.12, 3.97 MHz | check |
| phase_margin at N = 10, 13, 16 (model) | at least 50 degrees | 68.0, 65.9, 66.9 | 63.6, 63.1, 62.6 | 58.0, 57.5, 57.1 | check |
| jitter (model, estimate from device noise) | at most 5 ps | 2.51 ps | 0.84 ps | 2.78 ps | check |
| reference_spur (model) | at most -35 dBc | -90.8 dBc | -99.2 dBc | -87.9 dBc | check, as the bench read it before ADAPT_TARGET moved to 3460 |
| handover_ramps (model) | 0 relocks | 1, open | 0 | lost lock at N = 10, open | check |
| logic_reset (Icarus) | 0 | 0 | | | bench logic, CI |
| logic_bench (model) | 0 failures | 28 of 1108, open | | | bench logic, CI |
| reference_loss_flag, reference_loss_hold (model) | at most 4 periods, 2 % | 3.60, 0.036 % | | | bench logic, CI |
| flow_setup, flow_hold, flow_routing (flow on the RTL) | no negative slack, no violation | 162 ps, 23.1 ps, 0 | | | bench flow, /tmp/check/flow3 |

The loop bench's rows come from the CI run of aeabf79, whose DCO had 40 pF of decoupling. With the tree's 60 pF the loop locked at tt (run /tmp/loop60/tt: settling run 1.61 ps and settled in 112 ns, ten transistor cycles from 4.93 to 0.78 ps, 9.84 mW, agreement 3.57 % and 0.39 %), and the loop bench at ss stopped in its first pre-roll, whose transient operating point failed with a time step too small (run /tmp/loop60/ss), so this tree has no loop figure at ss.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lock_transistors_tt, lock_transistors (two-run form) | 1 | 1 (loop60); 0 in CI | no value with 60 pF (loop60), open; 0 in CI | 1 (CI) | bench loop |
| power at 4.0 GHz | at most 12 mW | 9.84 mW over the ten transistor cycles | 10.12 mW | 10.19 mW | bench loop, CI |
| agreement_settling (model against the settling run) | at most 20 % | 6.90 % | 6.67 % | 3.57 % | bench loop, CI |
| agreement_excursion | at most 20 % | 0.40 % | 0.51 % | 0.32 % | bench loop, CI |

## Loop on transistors

The loop bench (*Loop bench*) runs the specification's two-run form at every corner, because the whole deck takes about two hours of CPU a corner: ten reference cycles on the whole transistor deck, started near lock with the feedback 5 ps late, and a settling run of 100 cycles from a 20 ps step with a behavioural oscillator and dividers fitted to the corner. It reads its preset from the loop deck itself, with pre-rolls of the whole deck, and starts the ten cycles beside the pre-roll of each new code. At ff both runs use a 3 ps step limit, where 5 ps stopped ngspice on the dividers' edges. The noiseless loop model repeats the settling run with the same preset, gains, stand-in fit and logic build, and the bench prints the agreement of settling time and peak excursion. `make loop-full CORNER=tt` runs the whole deck instead.

In the CI run of aeabf79 the loop locked at ff, with a largest settling error of 1.80 ps and 16 output periods in every feedback period of the ten transistor cycles. At ss the settling run held a limit cycle of 5.6 ps against the row's 5 ps. At tt the ten cycles started only 2.33 ps late and corrected by 0.8 ps, under the 1 ps that the row asks. The whole transistor deck took 10925 s of CPU for 1 us of loop time at ss in that run (transistor_cpu_s_per_us). The loop model's repeat of the settling run, timed by the model itself on the saved settling run of the tt loop bench run /tmp/agree/loop-tt, took 0.0047 s for 1 us against 13523 s for that run's transistor deck, a ratio of about 2.9e6; the bench prints both and their ratio as model_cpu_s_per_us and cpu_ratio. *Lock on transistors at tt* and *Lock on transistors* in doc/attempts keep every run, and *Design failures* the causes.

Every open row is listed with its reason in `signoff/pending`, and the attempts on each are in doc/attempts.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, and judges every figure with it: `signoff run signoff/flebo.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open list in `signoff/pending`, which holds every row not met yet with its best figure and every part of the specification not built yet. `signoff/flebo.limits.toml` is the specification's locked limits file, copied unchanged.

`.ci/run` is the CI script. It installs the compilers, builds everything from source, runs the tests, prints the open list and then runs the whole sign-off. Most of its time goes to the benches on the DCO deck, whose header alone holds some 500 BSIM-CMG devices, at every corner. To fit the CI's two hours on 8 cores, the benches run their independent transients side by side (the DCO bench's two band sweeps and step deck, the model bench's two band sweeps beside its detector run and the ten seeds of the detector's mismatch run, the divider's seven chain decks, the noise bench's three pairs of kicked runs), and the loop bench starts its ten transistor cycles beside its last pre-roll. Readings that no row needs are make targets: `make dco-limit CORNER=C` reads one code at a 2 ps step limit, and `make loop-full CORNER=C` runs the whole transistor loop. The CI run of aeabf79 in *Results* spent 5006 s on the rows and 176 s on the planted faults, on 8 cores. The planted fault bias_unscaled reruns the model bench at every corner, so it runs only with `--release` (see *Bias reference*).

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
