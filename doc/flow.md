# Logic through the OpenROAD flow

The loop logic (flebo_ctrl and the modules under it) goes through the stock OpenROAD flow of the kit's asap7 platform, from the RTL to a routed and merged GDS. `flow/run.sh` drives it with the design configuration `flow/config.mk` and the constraints `flow/flebo_ctrl.sdc`, and reads the figures of the rows flow_setup, flow_hold and flow_routing from the flow's own reports. `make flow` runs it in build/flow, and bench flow in signoff/flebo.toml runs it in the bench's run folder. Nothing that the flow writes is kept in the repository.

The run covers the logic alone. The DCO, header, dividers, detector and buffer are transistor schematics and have no layout on ASAP7, so no figure here says anything about them.

## Setup

- Synthesis reads the RTL with read_slang, flattens it and maps it to the RVT cells at the slow library corner (`CORNER = WC`). Yosys's own ABC pass inside synth is skipped (`SYNTH_ARGS = -noabc`), because it had run for over 13 minutes of CPU without finishing on the multipliers of gain_trim (run folder /tmp/runs/flow-try1). The flow's ABC pass then maps the whole design, and synthesis takes about 2 minutes.
- Placement, clock-tree synthesis, repair and routing time two library corners at once (`CORNERS = slow fast`): slow is the platform's WC libraries (SS, 0.63 V, 100 C) and fast its BC libraries (FF, 0.77 V, 25 C).
- The core is sized for 40 % utilisation, with the platform's default grid, tap cells and pin layers. Hold is repaired to 20 ps.
- The final report extracts the routed nets with the platform's RCX rules. `flow/corners.tcl`, hooked after that report, writes the worst slack of each path group at each corner to 6_corners.rpt.

## Constraints

Times are in ps, as the ASAP7 libraries give them.

| Clock | Port | Period | Reason |
|---|---|---|---|
| clk_ref | clk_ref | 4000 ps | 250 MHz reference |
| clk_tap | clk_tap | 1250 ps | j3 of the divide-by-8 tap with the DCO at 6.4 GHz, above the 6.19 GHz that the dco bench read on the top band at ff |

Every delay is derated by 5 % (1.05 late, 0.95 early), clock trees included. The register port gets 20 % of the reference period on each side. up is launched by the detector's retiming flop on the falling reference edge, so its input delay is 100 ps after that edge, an allowance for the flop and its wire. The code lines (ct, ft, fl, pp), p, s, restart and reg_rdata must arrive 20 % of the reference period before the next edge, and dith and en_gate 20 % of the tap period before theirs. bias_en, dco_en, locked, fail and no_reference are levels that are read asynchronously and get no output delay. The flow reports them as five unconstrained endpoints.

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
| fractional bits | filter.frac | dither.frac_sample | max delay of 1250 ps without clock latency, no hold check |

The tap counts are not synchronised in the usual sense. The frequency counter reads a counter only when the sampled Johnson state shows that it has been at rest for two output cycles, so the count must reach its sample flop within two output cycles of its tap edge, tap clock tree included. At 6.4 GHz that is 312.5 ps. The next change of that counter comes at least three output cycles after the last phase that reads it, so a hold check across the clocks would say nothing.

frac enters the tap domain through one sample flop with no synchroniser. The dsm module accepts one mixed word when a tap edge meets a change, which is an error below one fine LSB for one tap cycle, but only while all three bits settle within one tap period. The max delay holds them to that.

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

One run of `flow/run.sh` in the run folder /tmp/runs/flow-run1 with two threads. The figures come from the stock flow on the RTL, with the routed nets extracted by the flow's RCX rules. They are not from a layout of the analog blocks, which have none.

| Row | Limit | Figure | Where it was read |
|---|---|---|---|
| flow_setup | at least 0 ns | 0.0237 ns (slow corner, up to filter.sum_code[4]) | 6_report.json, finish__timing__setup__ws, and the worst slack of 6_finish.rpt |
| flow_hold | at least 0 ns | 0.0221 ns (fast corner, a clk_ref path) | 6_report.json, finish__timing__hold__ws |
| flow_routing | at most 0 | 0 | the router's last "Number of violations" in 5_2_route.log, with an empty 5_route_drc.rpt |

Worst slack of each path group from 6_corners.rpt, in ps:

| Group | Setup at slow | Setup at fast | Hold at slow | Hold at fast |
|---|---|---|---|---|
| clk_ref | 23.67 | 262.20 | 51.29 | 22.14 |
| clk_tap | 656.93 | 859.68 | 54.14 | 23.36 |
| path delay (frac) | 937.04 | 1107.04 | | |
| asynchronous (reset recovery and removal) | 387.93 | 524.53 | 68.83 | 28.41 |

Other figures of the same run:

- 17,486 cells after synthesis and 19,225 instances at the end, 2021 um² of cells in a 71.4 um square die (42 % utilisation).
- The tightest path starts at up, launched on the falling reference edge, and runs through the proportional and integral sums of pi_filter to sum_code. It has 1.9 ns at the slow corner and is met by 23.7 ps.
- The worst tap count path (counter.rise_count[6] to counter.rise_sample[6]) arrives at 277.2 ps at the slow corner, tap clock tree included, with 31.9 ps of setup. The max delay also credits the 184 ps of reference clock tree in front of the sample flop, which the j_sample flops share, so that credit is optimistic. Without it the path still fits in 312.5 ps by 3.3 ps, read from a separate OpenSTA session on 6_final.odb, 6_final.sdc and 6_final.spef.
- 6992 s of CPU (6720 s user, 272 s system) and 4131 s of elapsed time, 2834 s of it in detailed routing. The router started from 2710 violations and ended at 0. Peak memory was 4.95 GB.
- The flow's vectorless power report, at its default activity on every net, gives 8.8 mW at the slow corner and 14.5 mW at the fast corner. It is not a figure for the power row, which needs the activity of a locked loop.

The flow ran once, with the configuration, constraints and hook as committed, except for one comment of the SDC and the hook's label, which were reworded after the run. The script's reading part was rewritten after that run, because the first version looked in 6_finish.rpt for a worst hold slack, which the report does not print (it stopped on a syntax error before it got there, since the script file was edited while the flow ran). The reports of the same run folder were then read with `flow/run.sh --reports`, which skips the flow and runs the committed reading code. Bench flow has not yet been run whole through `signoff sim` or `signoff run`.

The logic changed after that run. The lock flag became a flop in the watchdog, and the dither gained a sample flop in front of its accumulator, with the SDC's exceptions moved to the new cells. A synthesis and floorplan of the changed logic with one thread (run folder /tmp/runs/logic-flow-syn) read the SDC with every pattern matched. OpenSTA on that unplaced netlist, at both library corners, found the fraction's max-delay path to dither.frac_sample as the only timed path from clk_ref to clk_tap, and no timed path from the lock flag to its synchroniser. The placed and routed flow has not been run on the changed logic, so the figures above are those of the earlier logic. A temporary configuration whose bench ran `flow/run.sh --reports` on a copy of those reports, through `signoff sim` (run folder /tmp/runs/flow-sigout), printed the three figures above and judged the three rows met.
