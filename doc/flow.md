# Logic through the OpenROAD flow

The loop logic (flebo_ctrl and the modules under it) goes through the stock OpenROAD flow of the kit's asap7 platform, from the RTL to a routed and merged GDS. `flow/run.sh` drives it with the design configuration `flow/config.mk` and the constraints `flow/flebo_ctrl.sdc`, and reads the figures of the rows flow_setup, flow_hold and flow_routing from the flow's own reports. `make flow` runs it in build/flow, and bench flow in signoff/flebo.toml runs it in the bench's run folder. Nothing that the flow writes is kept in the repository.

The run covers the logic alone. The DCO, header, dividers, detector and buffer are transistor schematics and have no layout on ASAP7, so no figure here says anything about them.

## Setup

- Synthesis reads the RTL with read_slang, flattens it and maps it to the RVT cells at the slow library corner (`CORNER = WC`). Yosys's own ABC pass inside synth is skipped (`SYNTH_ARGS = -noabc`), because it had run for over 13 minutes of CPU without finishing on the multipliers that gain_trim then had (run folder /tmp/runs/flow-try1). The flow's ABC pass then maps the whole design, and synthesis takes about 2 minutes.
- Placement, clock-tree synthesis, repair and routing time two library corners at once (`CORNERS = slow fast`): slow is the platform's WC libraries (SS, 0.63 V, 100 C) and fast its BC libraries (FF, 0.77 V, 25 C).
- The core is sized for 30 % utilisation and placed at a density of 0.45, with the platform's default grid, tap cells and pin layers. Setup is repaired to a margin of 40 ps and hold to 20 ps.
- The final report extracts the routed nets with the platform's RCX rules. `flow/corners.tcl`, hooked after that report, writes the worst slack of each path group at each corner to 6_corners.rpt.

## Constraints

Times are in ps, as the ASAP7 libraries give them.

| Clock | Port | Period | Reason |
|---|---|---|---|
| clk_ref | clk_ref | 4000 ps | 250 MHz reference |
| clk_tap | clk_tap | 1250 ps | j3 of the divide-by-8 tap with the DCO at 6.4 GHz, above the 6.19 GHz that the dco bench read on the top band at ff |

Every delay is derated by 5 % (1.05 late, 0.95 early), clock trees included. The register port gets 20 % of the reference period on each side. up is launched by the detector's retiming flop on the falling reference edge, so its input delay is 100 ps after that edge, an allowance for the flop and its wire. The code lines (ct, fc, pp), p, s, restart and reg_rdata must arrive 20 % of the reference period before the next edge, and dith and en_gate 20 % of the tap period before theirs. bias_en, dco_en, locked, fail and no_reference are levels that are read asynchronously and get no output delay. The flow reports them as five unconstrained endpoints.

The two clocks are asynchronous, but they are not declared as clock groups. Each crossing is declared on its own cells, so a crossing that the RTL does not synchronise is still timed and shows up as a violation:

| Crossing | From | To | Constraint |
|---|---|---|---|
| reset | rst_n | ref_reset_sync, tap_reset_sync, watchdog.ref_half | false path |
| reset level | tap_reset_sync | restart | false path |
| reference toggle | watchdog.ref_half | watchdog.half_sync[0] | false path |
| lock state | watchdog.locked | watchdog.locked_sync[0] | false path |
| dither enable | control.dither_enable | dither.enable_sync[0] | false path |
| gate request | control.gate_request | gate.request_meta | false path |
| gate state | gate.en_gate | gate.open_meta | false path |
| freeze | watchdog.no_reference | watchdog.freeze_sync (set), watchdog.locked (clear) | false path |
| STATUS flags | clk_tap | reg_rdata | false path |
| Johnson state | j | counter.j_sample | false path |
| tap counts | counter.rise_count, counter.fall_count | counter.rise_sample, counter.fall_sample | max delay of 312.5 ps with clock latency, no hold check |
| bits below the fine cells | filter.fine | dither.fine_sample | max delay of 1250 ps without clock latency, no hold check |

The tap counts are not synchronised in the usual sense. The frequency counter reads a counter only when the sampled Johnson state shows that it has been at rest for two output cycles, so the count must reach its sample flop within two output cycles of its tap edge, tap clock tree included. At 6.4 GHz that is 312.5 ps. The next change of that counter comes at least three output cycles after the last phase that reads it, so a hold check across the clocks would say nothing.

fine[2:0] enters the tap domain through one sample flop with no synchroniser. The dsm module accepts one mixed word when a tap edge meets a change, which is an error below one fine cell for one tap cycle, but only while all three bits settle within one tap period. The max delay holds them to that. The pattern filter.fine also names the seven upper bits, which have no path to the sample flop.

The lock flag's clear from no_reference can end at any time against the reference clock. Its D input is tracking && !freeze, and freeze stays high for two more reference edges after no_reference falls, so the flop's input and output are both low when the clear ends, and no recovery check is needed there.

Every exception finds its cells through a pattern, and the SDC stops the flow if a pattern finds nothing. `flow/run.sh` also fails if the derate is missing from the final SDC, if any step's log is missing, if the final report does not give exactly one worst setup and one worst hold slack, or if the router's violation count is missing or disagrees with its DRC report.

## Cell counts

The gain trim first had a multiplier for every product and now shares one multiplier and one divider (see the logic notes). `flow/cell_count.sh` counts the generic cells of each module before technology mapping, with Yosys's synth and no ABC, the hierarchy kept. It was run on the RTL of commit fe1e369, the last with the parallel products, and on the shared datapath. The counts are of each module's own cells, without those of its submodules.

| Module | Instance | Parallel products | Shared datapath |
|---|---|---|---|
| gain_trim | trim | 16,008 | 4,133 |
| divider | trim's dividers | 274 + 318 | 318 |
| pi_filter | filter | 2007 | 2007 |
| sequencer | control | 1566 | 1566 |
| regs | registers | 620 | 620 |
| freq_count | counter | 500 | 500 |
| band_search | search | 457 | 457 |
| lock_detect | lock | 361 | 361 |
| ref_watchdog | watchdog | 138 | 138 |
| dsm | dither | 25 | 25 |
| out_gate | gate | 4 | 4 |
| flebo_ctrl | top | 32 | 32 |
| total | | 22,310 | 10,161 |
| flip-flops in the total | | 1035 | 989 |

The trim with its dividers fell from 16,600 to 4451 generic cells. After the flow's own synthesis and mapping the logic has 8070 cells (1071 um²), against 17,486 before (run folders /tmp/runs/trim-flow and /tmp/runs/flow-run1).

## Results

The figures come from the stock flow on the RTL, with the routed nets extracted by the flow's RCX rules, through `FLOW_THREADS=2 signoff sim signoff/flebo.toml flow`. They are not from a layout of the analog blocks, which have none. The shared datapath of the gain trim went through the flow twice: first with the configuration that the earlier logic had (core at 40 %, placement density 0.60), then with a sparser core and placement and a setup margin (core at 30 %, density 0.45, `SETUP_SLACK_MARGIN = 40`), which is the one committed. The run of the earlier logic with parallel products (/tmp/runs/flow-run1, read with `flow/run.sh --reports`) is given beside them.

| Figure | Parallel products, 40 %, 0.60 | Shared datapath, 40 %, 0.60 | Shared datapath, 30 %, 0.45, margin 40 ps | Row |
|---|---|---|---|---|
| run folder | /tmp/runs/flow-run1 | /tmp/runs/trim-flow | /tmp/runs/trim-flow2 | |
| worst setup slack | 23.7 ps | -7.9 ps | 0.7 ps | flow_setup, at least 0 |
| worst hold slack | 22.1 ps | 20.0 ps | 20.1 ps | flow_hold, at least 0 |
| routing violations | 0 | 0 | 0 | flow_routing, at most 0 |
| cells after synthesis | 17,486 | 8070 | 8070 | |
| instances at the end, cell area | 19,225, 2021 um² | 9672, 1160 um² | 9801, 1171 um² | |
| die | 71.4 um square | 53.7 um square | 61.8 um square | |
| wall time of the bench | 4131 s | 3065 s | 2957 s | |
| CPU time of the flow | 6992 s | 5228 s | 5028 s | |
| detailed routing, wall | 2834 s | 2146 s | 1955 s | |
| violations after the router's first pass | 2710 | 1860 | 1824 | |
| peak memory | 4.95 GB | 3.85 GB | 3.63 GB | |

Worst slack of each path group from 6_corners.rpt of the committed configuration (/tmp/runs/trim-flow2), in ps:

| Group | Setup at slow | Setup at fast | Hold at slow | Hold at fast |
|---|---|---|---|---|
| clk_ref | 0.74 | 266.28 | 47.04 | 20.14 |
| clk_tap | 659.61 | 862.87 | 54.48 | 22.96 |
| path delay (frac) | 1096.21 | 1182.11 | | |
| asynchronous (reset recovery and removal) | 494.50 | 567.20 | 67.79 | 29.71 |

Notes on these runs:

- On the shared datapath with the earlier configuration, setup failed by 7.9 ps at the slow corner on the same path that limited the earlier logic. It starts at up, launched on the falling reference edge, and runs through the proportional and integral sums of pi_filter to filter.sum_code[12], in 1.9 ns. The path does not touch the gain trim, and on the earlier logic it had 23.7 ps. Hold was limited at the fast corner by counter.fall_sample[10] to counter.fall_sync[10], at the 20 ps that the hold repair aims for.
- With the committed configuration every row is met. Setup is met by only 0.7 ps, on the same path from up to filter.sum_code[10], so the 40 ps margin that the repair aimed for was mostly lost between the global-route estimates and the extracted wires. Hold is limited at the fast corner by watchdog.freeze_sync, at the repair's 20 ps.
- Detailed routing still takes most of the time. In the run at 40 % its passes took 644, 721, 283 and 58 s, going from 1860 violations to 157, 62 and 1, and a last pass on stubborn tiles cleared the last one in 216 s. Most violations after the first pass are on M2 (657 end-of-line keep-out, 397 recheck, 143 shorts), around the cells' pins. With the core at 30 % and the density at 0.45 the first pass left 1824, of the same kinds on the same layers, and took 718 s, so the sparser placement did not change what the router has to mend. Its passes took 718, 682, 279 and 57 s (1824, 154, 77, then 0 violations) and it needed no pass on stubborn tiles, so detailed routing fell by 191 s and the bench by 108 s. The violations scale with the number of cells and their pins rather than with how tightly they are packed. Halving the logic cut the bench from 4131 to about 3000 s, and a further cut would have to come from the router's own settings or from fewer cells.
- The machine was fully loaded during the first of the two runs (a load of about 8 on 8 cores), and the router used about 1.9 of its two threads in both.
- The flow's vectorless power report, at its default activity on every net, gives 1.27 mW at the slow corner and 2.04 mW at the fast corner for the shared datapath at 40 %, against 8.8 and 14.5 mW for the earlier logic. It is not a figure for the power row, which needs the activity of a locked loop.
- The tap count paths were not read again in a separate OpenSTA session on these runs. Their max delay is met in both (clk_tap and path delay groups above).
- `SYNTH_ARGS = -noabc` was kept, although the multipliers that made Yosys's ABC pass hang are gone, so that synthesis is the same as in the earlier run.
