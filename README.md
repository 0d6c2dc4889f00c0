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

Every analog block is a hand-written ngspice subcircuit in `circuits/`, and the logic is SystemVerilog in `rtl/`. In the loop deck the logic runs inside ngspice through d_cosim, and each of its 200 outputs that can move in the run, or carries control, reaches its line through a kit inverter (every one in the whole form; see *Loop bench*). The loop model in `model/` runs the same logic, Verilated, in an event-driven C++17 simulation of the loop.

## Results

Every figure is a schematic simulation in ngspice (no block is drawn on ASAP7), except where a row says it comes from the loop model or the flow. The figures come from the whole CI run of commit 9240ede on a clean clone (folder /tmp/ci22), the first with the gain trim that reads the half of the band holding the target and with every simulation on a core of its own (see *Sign-off*). That run ended in SIGNOFF OPEN: every miss is on the open list. Every transistor figure in the table equals that of the CI run of commit 7996f6b (/tmp/ci16), read row by row; the rows of the model and the flow moved with the trim. "bench X" is `signoff sim signoff/flebo.toml X --corner C`. Rows marked open are on the open list with their reasons. The wire-load study has not been run on this design. In the CI run of commit 0b5460b (/tmp/ci25), whose DCO decks merge the header's held cells, the dco rows read the same to the digits given except band_overlap, which the table gives from that run.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| range_low (lowest code) | at most 2.5 GHz | 1.430 GHz | 1.523 GHz | 1.356 GHz | dco |
| range_high (highest code) | at least 4.0 GHz | 5.922 GHz | 4.837 GHz | 6.733 GHz | dco |
| range_low_fast_hot (ff, 125 C, 0.665 V) | at most 2.3 GHz | | | 2.169 GHz | model_lock |
| range_high_slow_cold (ss, -40 C, 0.665 V) | at least 4.4 GHz | | 4.818 GHz | | dco_ends |
| top code at tt with the full-perimeter junction bound (no row) | | 4.899 GHz | | | dco |
| band_overlap (worst adjacent pair, CI run /tmp/ci25) | at least 25 % | 47.15 % | 48.87 % | 46.28 % | dco |
| dco_coarse_settle (one unit, to 0.1 %) | at most 8 ns | 1.75 ns | 2.0 ns | 1.25 ns | dco |
| dco_fine_settle (eight cells, to one LSB) | at most 4 ns | 2.405 ns | 3.172 ns | 1.825 ns | dco |
| dco_device_voltage | at most 1 V | 0.579 V | 0.589 V | 0.541 V | dco |
| dco_boost_low, dco_boost_high (beyond vss and vddr) | at most 0.15 V | 0.107, 0.106 V | 0.097, 0.111 V | 0.118, 0.074 V | dco |
| dco_mismatch_overlap (8 seeds, 15 mV) | at least 25 % | 37.75 % | | | dco_mismatch |
| dco_mismatch_monotonic | 1 | 1 (cells 5.3 to 11.3 LSB) | | | dco_mismatch |
| half_period (across a band handover; 3 ps step, scratch runs /tmp/s25/cross-tt, cross-ss and cross-ff) | at least 40 % | 49.65 % | 48.70 % | 49.25 % | crossing |
| divider_ratio (errors over N = 10 to 16 at 4.4 GHz) | 0 | 0 | 0 | 0 | divider |
| ring_fom (estimate from device noise) | at most -146 dB | -150.29 dB | | | noise |
| lock_time (model, worst of noise seeds 1 to 6) | at most 3 us | 2.82 us | 2.82 us | 2.69 us | model |
| lock_time_fast_hot (model, ff, 125 C, 0.665 V, noise seeds 1 to 6) | at most 3 us | | | 2.75 us | model_lock |
| bandwidth at N = 10, 13, 16, nominal table (model) | 2.5 to 5 MHz | 2.99, 3.31, 2.92 | 3.19, 3.10, 3.55 | 2.68, 2.35, 3.43, open | model |
| bandwidth with the largest and smallest cell (model) | 2.5 to 5 MHz | 2.38 to 4.07, open | 2.98 to 4.16 | 1.79 to 4.72, open | model |
| phase_margin at N = 10, 13, 16, nominal table (model) | at least 50 degrees | 69.2, 59.5, 65.8 | 42.4, 53.6, 62.0, open | 44.2, 65.3, 65.3, open | model |
| phase_margin with the largest and smallest cell (model) | at least 50 degrees | 44.0 to 71.7, open | 35.6 to 66.1, open | 51.2 to 72.7 | model |
| jitter (model, estimate from device noise) | at most 5 ps | 2.73 ps | 1.07 ps | 2.94 ps | model |
| reference_spur (model, worst untrimmed detector offset) | at most -35 dBc | -67.7 dBc | -77.6 dBc | -61.5 dBc | model |
| handover_ramps (model) | 0 | 2754, open | 11, open | 3853, open | model |
| lock_transistors_tt, lock_transistors (see below) | 1 | 0, open | 1 | 1 | loop |
| power at 4.0 GHz (ten transistor cycles, see below) | at most 12 mW | 7.317 mW | 7.890 mW | 7.429 mW | loop |
| agreement_settling, agreement_excursion (see below) | at most 20 % | no figure, open | 8.70 %, 0.39 % | 6.90 %, 0.22 % | loop |
| logic_reset (Icarus) | 0 | 0 | | | logic |
| logic_bench (model, typical parameters) | 0 failures | 6 of 1312, open | | | logic |
| reference_loss_flag, reference_loss_hold (model) | at most 4 periods, 2 % | 3.80, 0.035 % | | | logic |
| flow_setup, flow_hold, flow_routing (flow on the RTL) | no negative slack, no violation | 159 ps, 23.4 ps, 0 | | | flow |

The loop rows marked "see below" come from the CI run /tmp/ci25 of commit 0b5460b (loop bench, schematic, the header's held cells merged). The ten transistor cycles counted 16 output periods in every feedback period at every corner and went from 7.951 to 8.792 ps at tt (preset fine 706, so the sign rule fails), 5.881 to 2.224 ps at ss (preset 713) and 5.100 to 4.032 ps at ff (preset 513). The settling run locked at ss and ff (largest error 2.812 and 3.206 ps) and at tt held a sawtooth (largest error 8.947 ps, fine code held at 704), so the agreement rows have no figure at tt. The last run of the loop bench at tt, in the CI run /tmp/ci26 of commit f682cea, printed the same: locked = 0, settle_max_error_ps = 8.947 and cpu_s = 3172.98 (ngspice's analysis time summed over the bench's transistor and settling decks, which counts wall time). The scratch runs of commit 3ce7f20 (/tmp/s24/loop-tt, loop-ss and loop-ff, whole header) had read the same presets with the settling run locked at every corner (2.962, 2.059 and 4.646 ps, agreement at tt 9.09 % and 0.31 %) and the ten cycles from 8.23 to 9.62 ps at tt, 4.97 to -0.77 ps at ss and 5.52 to 4.90 ps at ff.

The noise bench's figure of merit is an estimate from device noise at 4.002 GHz and 6.20 mW, in which the bias reference gives 91 % of the white and 96 % of the flicker noise at 1 MHz. The detector's trim is the gate of a dummy inverter, so its flip point follows the devices (+0.62, -0.44 and -0.03 ps at tt, ss and ff in the bbpd bench), and the settling run at ss now locks. Except the bandwidth at N = 13 at ff (2.35 MHz on the nominal table), the model rows that miss all miss at N = 10, on the nominal table or with the largest cell of the mismatch run, where the modulator dithers a whole 8-LSB cell with only 1.25 tap cycles a reference cycle. That pattern reaches the detector at 1.5 to 2.7 ps, and the gain adaptation reads it as a fast loop and takes KP down, so the bandwidth falls under 2.5 MHz, the margin under 50 degrees and the temperature ramps lose lock.

## Loop on transistors

The loop bench (*Loop bench*) runs the specification's two-run form at every corner, because the whole deck takes hours of CPU a corner: ten reference cycles on the whole transistor deck, started near lock with the feedback 5 ps late, and a settling run of 100 cycles from a 20 ps step with a behavioural oscillator and dividers fitted to the corner. It reads its preset from the loop deck itself, with pre-rolls of the whole deck, and starts the ten cycles beside the pre-roll of each new code. The noiseless loop model repeats the settling run with the same preset, gains, stand-in fit and logic build, and the bench prints the agreement of settling time and peak excursion. `make loop-full CORNER=tt` runs the whole deck instead.

In the CI runs /tmp/ci16 and /tmp/ci22, with the same figures, the ten transistor cycles counted 16 output periods in every feedback period at every corner and pulled the late feedback in: from 3.60 to 1.20 ps at tt, 5.05 to 0.65 ps at ss and 5.39 to 4.66 ps at ff, where the correction falls short of the bench's 1 ps sign rule. The settling run locked at ss (largest error 2.37 ps, the model within 3.6 % on settling time). At tt it held a sawtooth of about 40 cycles between +0.7 and -9.7 ps with the fine code inside one cell, where the CI run of commit 397caa5 had locked with the detector's ideal trim, and at ff its largest error was 5.33 ps against the lock rule's 5 ps. The cause at tt is not found yet (see Design failures). At tt the bench printed locked = 0 and settle_max_error_ps = 9.677 (schematic, settling run on behavioural oscillator and dividers); at ss locked = 1 and 2.374 ps; at ff locked = 0 and 5.326 ps. Its cpu_s figure adds ngspice's 'Total analysis time', which counts wall time: 6258 s at tt and 5407 s at ss in /tmp/ci22.

Every open row is listed with its reason in `signoff/pending`, and the attempts on each are in doc/attempts.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, and judges every figure with it: `signoff run signoff/flebo.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open list in `signoff/pending`, which holds every row not met yet with its best figure and every part of the specification not built yet. `signoff/flebo.limits.toml` is the specification's locked limits file, copied unchanged.

`.ci/run` is the CI script. It installs the compilers, builds everything from source, runs the tests, prints the open list and then runs the whole sign-off. Most of its time goes to the benches on the DCO deck at every corner, whose header holds 824 BSIM-CMG devices in 190 cells. In every transient deck of the DCO except the mismatch runs, the header cells whose lines hold through the run, and whose nodes are then the same, run as one instance a group with their devices multiplied, and the line that carries a group's gates is driven as that many lines (`benches/dco/merge.py`): on the first 28 ns of the tt band sweep at fine 1023 that took 63 s of CPU against 345 s, and read 3.3 ppm under the whole header at the same power once both decks dropped their 1 Gohm shunts (scratch decks /tmp/s25/mt). The loop bench fails if a held line moves. To fit the CI's time on 8 cores, the benches run their independent transients side by side (the DCO bench's four band sweeps and step deck, the model bench's detector run beside the ten seeds of the detector's mismatch run, the divider's seven chain decks, the noise bench's three pairs of kicked runs), the dco and model benches of a corner share one run of each band sweep (the sweep script keeps finished sweeps under build/sweeps, keyed by what their deck simulates), the model bench at tt and bench bbpd_mismatch share the runs of the detector's ten mismatch seeds the same way, and the loop bench starts its ten transistor cycles beside its last pre-roll. The loop bench's pre-rolls read their frequency from 16 ns and stop 1 ns after the reading, and in its transistor decks a kit inverter drives only the code lines that can move in the run or carry control (see *Loop bench*). The transient decks of the DCO, loop, crossing and noise benches use the KLU solver, which read a DCO sweep within 1e-7 of the sparse solver at tt for three quarters of its CPU time (scratch runs /tmp/sharetest/st5e-12 and klu); the .noise runs and the header's mismatch operating points keep the sparse solver, with which they converge. Readings that no row needs are make targets: `make dco-limit CORNER=C` reads one code at a 2 ps step limit, and `make loop-full CORNER=C` runs the whole transistor loop. Every simulation takes one of the machine's cores through `benches/core.sh`, which logs each one's wall and CPU time in build/cores/usage.log, so at most 8 run at once across the benches, and the loop bench's runs, whose chain sets the longest path, go ahead of any other waiting run, and the shared band sweeps, which the model bench waits for, ahead of the rest: 34 runs side by side on 8 cores had cost a DCO deck 40 % more CPU time. The sign-off is given 32 cores (`signoff run -j 32`), so that it starts every bench run at once and leaves the machine's cores to core.sh. Given the machine's 8 it had started the loop bench's three runs 13th to 15th, 37 to 42 minutes into the CI run of 9240ede (/tmp/ci22), which took 147 minutes. The settling run's behavioural oscillator reads the code bridges without the kit inverters, which had taken most of its CPU time. The CI run of 67f7e8b (/tmp/ci23) took 111 minutes on 8 cores, and the landing stopped its run of that tree at 120 minutes. The CI run of 0b5460b (/tmp/ci25), the first with the merged header, took 104 minutes, and two short benches timed out there while they waited for a core; since then the model bench and those two take the next free core after the loop bench's runs, the detector's mismatch seeds run at a 3 ps step and the crossing bench at 3 ps, and the CI run of f682cea (/tmp/ci26) took 92 minutes and ended SIGNOFF OPEN (see the open list and the attempts on CI time). The planted fault bias_unscaled reruns the model bench at every corner, so it runs only with `--release` (see *Bias reference*).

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
