# Divider bench

The divider bench (`benches/divider.sh`, bench `divider`) runs the 2/3 prescaler, the programmable counter and the Johnson divide-by-8 tap on transistors at each corner. It prints `divider.ratio_errors`, the number of wrong or missing output periods, which the divider_ratio row holds at zero. The script writes two decks into the run folder and runs each once.

## Clock and loads

Both decks are clocked at 4.4 GHz. One PULSE source with 20 ps edges feeds every case through its own 1 kohm resistor and a copy of the clk_loc driver in the output buffer (a 3-fin SLVT pair), which drives the 0.5 fF clk_loc wire. The other block on the clk_loc branch is present as the charge of its clock pins: 1.5 fF for the tap in the chain deck and 1.4 fF for the prescaler in the tap deck (16 and 15 clock fins).

| Deck | Cases | Loads |
|---|---|---|
| chain | N = 10 to 16, one prescaler and counter each, all in one transient | pout drives the counter and mc the prescaler, fb and fbb drive a bbpd cell with a 250 MHz reference behind 50 ohm, and up drives a kit INVx1 |
| tap | one tap for each of the 16 start states, all in one transient | each j line drives a kit INVx1 |

P, S and restart come through kit INVx1 cells with 1 fF of wire, as in the loop deck.

## Counting

Both decks start from an operating point with a 1 Gohm shunt on every node, because the TSPC nodes float there. In the chain deck the operating point has restart asserted, which sets the counter's state. Restart is held through the first nanosecond and released 0.37 clock periods after a clock edge. Every rising fb edge and every falling fbb edge after the release is timed, and each interval between neighbours is rounded to whole clock periods. An interval that is not exactly N periods is one error, and so is an interval that lies more than a quarter period off the clock grid or that is missing because an edge never came. Five periods are counted at N = 16 and up to eight at N = 10. The restart latency, in clock periods from the release of restart to the first fb edge, is printed for each N and is not judged.

In the tap deck, each start state is set with `.ic` on the third-stage nodes, which hold the state while clk is low, and on j[3:0]. The taps get five clocks to reach the Johnson cycle, as R15 of the design review allows. After the fifth rising clock edge, three consecutive intervals between rising edges of every j line must each be eight clocks. Any other interval is one error.

The bench gives no figure and fails when ngspice exits with an error, prints an error other than a measure that found no edge, or ends its transient early, and when the log lacks any expected count.

## Results

Schematic runs of the bench as committed, `signoff sim signoff/flebo.toml divider --corner CORNER`. The chain deck runs with a 2 ps step limit and the tap deck with 4 ps. The runs below held the seven chains in one transient. The bench now writes one chain deck a ratio and runs the seven and the tap deck side by side, which shortens the divider fault's rerun at the end of the CI. At ff the split bench gave no error in 146 s of wall time and 387 s of CPU (run /tmp/s/divff2). The seven chains in one transient took 397 s of CPU at ff in a run beside it on the same machine (/tmp/s/divff, which then stopped on an edit of the script).

| Corner | ratio_errors | Restart latency (clocks) | CPU, chain and tap (s) |
|---|---|---|---|
| tt | 0 | 1.955 | 711, 157 |
| ss | 0 | 2.061 | 641, 122 |
| ff | 0 | 1.891 | 695, 149 |
| ss at -40 C (`--at temp=-40`) | 0 | 2.013 | 646, 132 |
| ff at 125 C and 0.665 V (`--at temp=125 --at vdd=0.665`) | 0 | 1.932 | 696, 146 |
| ff with the passives of ss (`--at cscale=1.2 --at rscale=1.2`) | 0 | 1.916 | 683, 137 |
| ss with the passives of ff (`--at cscale=0.8 --at rscale=0.8`) | 0 | 2.007 | 712, 137 |

The last rows are the crossings of the corner ranges, run once outside CI. The restart latency varies by under 0.001 clock over N in every run. The CPU times were taken while the machine ran about ten simulations at once.

With every device carrying its junctions (see *Junctions*) the divider still reads no error at every corner and at both crossings (schematic runs of commit 1e028b8, one deck at a time, runs in /tmp/blocks). No device was resized: the junctions add 0.07 to 0.2 fF on a divider node. The prescaler divides by 2 and by 3 at 4.4 and 7 GHz at ss with 28.3 ps from clk to pout, and the tap toggles at 10 GHz at every corner.

| Corner | Run | ratio_errors | Restart latency (clocks) | CPU, chain and tap (s) |
|---|---|---|---|---|
| tt | div_tt1 | 0 | 1.987 | 205.6, 64.7 |
| ss | div_ss2 | 0 | 2.108 | 207, 59.8 |
| ff | div_ff1 | 0 | 1.913 | 186.3, 60.8 |
| ff, 125 C, 0.665 V | div_ffhot1 | 0 | 1.961 | 192.9, 63.9 |
| ss, -40 C, 0.665 V | div_sscold1 | 0 | 2.053 | 198.2, 55.8 |

The block benches of the prescaler, the counter and the tap now load each block with its real neighbour: the tap on the prescaler's clock, a copy of the buffer's clk_loc driver on both, and the detector on the counter's fb and fbb.

## Planted fault

The fault `div8_correction` (`tests/faults/div8_correction.patch`) gives two devices of the j1 stage the gate j2 in place of j3, a slip of copying the j2 stage. The stage then takes plain j2, and the tap keeps an invalid cycle that it never leaves. The signoff fault check reruns the whole bench at every corner on a patched copy (`signoff run signoff/flebo.toml --only faults -j 2`). There, 8 of the 16 start states (2, 4, 5, 6, 9, 10, 11 and 13, the ones that a plain Johnson counter never brings into its cycle) gave 96 wrong periods at tt, ss and ff, while the chain deck counted no error. The same check then starts a clean run of every row, which includes the whole loop at each corner, and that run was stopped, so the check has not given its own verdict here.
