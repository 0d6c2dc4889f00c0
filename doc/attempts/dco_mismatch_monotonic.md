# Monotonic fine code under mismatch

The row needs every band above the one below it and every one of the 1023 fine steps positive in each of the eight named seeds of the dco_mismatch bench, which gives every header device its own threshold offset of 15 mV sigma and reads every cell's current at the top code into the ring-like load. Bands pass. The fine code does not, and the row stays unmet. Its best figure is the present header's, since no attempt below was taken into the tree: fine_step_min_lsb = -5.16 at code 896 (seed 7). The closest attempt (4) reached -0.12 LSB at the top code with two of the eight seeds reversing, and -0.68 LSB with five reversing near the lock point. Every run below is a schematic run at tt.

## Analysis

The specification gives the offset per device whatever its size, so a device's current sigma is a fixed share of its current. The base run (/tmp/finedac/base) gives 11.0 % for the 1-fin fine cells, 10.7 % for the 17-fin coarse cells, 10.4 % for the proportional cells and 12.6 % for the l=390n cells. A step that turns some devices on and others off therefore has a sigma of about 0.11 times the root sum of the squared device weights. In LSB a fin at l=40n (8 LSB) carries 0.88 LSB of sigma, and a 1-LSB cell 0.11 LSB. With about twenty distinct carries a seed, as in the present header, a 1-LSB step needs a sigma under about 0.3 LSB to keep the chance of any reversal near 5 %. No carry that trades one fin for other devices meets that, so every 8-LSB carry must either be positive by construction or be built from cells of about 2 LSB or less.

The present header has these carries (measured reversals from the base run):

| Carry | Devices on / off | Sigma (LSB) | Distinct per seed | Seeds reversed |
|---|---|---|---|---|
| segment, code 64k | 8 fins / 7 fins and 7 l=390n cells | 3.4 | 15 | 8 of 8, worst -5.16 |
| bit 5 | 4 fins / 3 fins and 7 cells | 2.3 | 1 | 1, -0.58 |
| bit 4 | 2 fins / 1 fin and 7 cells | 1.5 | 1 | 1, -0.99 |
| bit 3 | 1 fin / 7 cells | 0.93 | 1 | none |
| bit 2 | 4 cells / 3 cells | 0.29 | 1 | none |

Note that at the top code the bench reads an l=390n cell as 0.84 LSB, so the bit-3 and segment carries step 2.1 LSB nominally. A scratch copy of the base deck with the load widened to 2200 fins (vddr 0.332 V, near the 4 GHz lock point, /tmp/finedac/lowload) reads the cell as 0.91 LSB and gives a worst step of -5.95 LSB. The dco_dac bench reads the same cell as 0.99 LSB at the lowest code.

Nesting the segments makes the segment carries positive by construction. The six lower bits then switch the groups of the next segment, so that the step at code 64k is exactly that segment's spare unit. It does not help the bit carries inside a segment, which become sixteen distinct draws a seed instead of one. A shared divider for the next segment still weights bit 5 against bits 4 to 0 through 63 branches, and its branches need a bias below vddr and about 0.1 V of their own headroom, which the top bands do not leave under a 0.7 V supply. The fine lines fl5 to fl3 can drive a thermometer without new lines, because "code at least i" is a positive function of the three bits and so can be built from NMOS switches in series and parallel in each cell's drain path.

A Monte Carlo of the cell weights alone (20000 draws, 11 % a device, ideal weights, /tmp/finedac/analysis/mc.py, not a simulation) ranks the structures:

| Structure | Lines | Header devices | Worst carry sigma (LSB) | Eight seeds monotonic |
|---|---|---|---|---|
| present | kept | 499 | 3.4, segment | 0 % |
| bits 5 to 3 from 1-LSB cells (attempt 1) | kept | 551 | 2.6, segment | 0 % |
| nested, groups from fins (attempt 2) | kept | 854 | 2.3, bit 5 in each segment | 0 % |
| nested, groups from 1-LSB cells (attempt 3) | kept | 1686 | 0.87, bit 5 in each segment | 0 % |
| nested, shared divider of 64 branches at 11 % | kept | about 600 | 0.87, bit 5 | 20 % |
| 127 unary fins from switch networks, bits 2 to 0 binary (attempt 4) | kept | 886 | 0.93, every fin | 0 % |
| 127 unary fins, next fin divided eight ways for bits 2 to 0 | kept, with networks | about 1150 | 0.29, bit 2 in the divider | 99.9 % |
| 255 unary cells of four 1-LSB devices, bits 1 and 0 binary | row and column decode | about 2900 | 0.24 | 75 % |
| 1023 unary 1-LSB cells | row and column decode | about 5000 | by construction | 100 % |

Only the last three meet the row with fair odds. The divided fin needs the divider bias that the supply does not leave room for, and the other two need 2900 devices or more.

A carry can also be made positive by margin, with lower bits that add up to less than the weight they hand over to. At the 8-LSB carries that needs bits 2 to 0 at about 0.6 LSB a cell, which leaves a gap of about 3 LSB at every eighth code. The dither and the band handover take the fine LSB as uniform, so we did not try it.

## CPU

The header is about two thirds of the transistors in the dco and noise decks and about half of those in the loop deck, and each of them runs it in every transient. We measured the cost on the dco_dac bench, whose transients carry the header into a single load device:

| Header | Devices | dco_mismatch (s) | dco_dac bench CPU (s) | Run |
|---|---|---|---|---|
| present | 499 | 22 | 331 | /tmp/finedac/cpu/dac_base |
| attempt 1 | 551 | 32 | | /tmp/finedac/a1 |
| attempt 2 | 854 | 45 | 628 | /tmp/finedac/cpu/dac_a2 |
| attempt 3 | 1686 | 93 | | /tmp/finedac/a3 |
| attempt 4 | 886 | | operating points failed | /tmp/finedac/a4, /tmp/finedac/cpu/dac_a4 |

At 1.7 times the devices the header bench took 1.9 times the CPU, so the dco, noise and loop decks would take about 1.5 to 1.6 times theirs (the dco bench used 2703 s of CPU at ff and the loop bench 2962 s at tt). We take a header of about 900 devices as the most those benches can carry. Every structure above that meets the row needs 1150 to 5000 devices, which puts the dco and loop decks at 2 to 8 times their present CPU, so the row is out of reach within the present lines and budget.

## Attempts

Each attempt ran bench dco_mismatch at tt on a copy of the tree with the header's ports and code lines unchanged. Where the structure changed, the copy's bench summed the cells to codes the same way as the header switches them.

| Attempt | Header | Devices | Run | Worst fine step (LSB) | Monotonic |
|---|---|---|---|---|---|
| base | present header | 499 | /tmp/finedac/base | -5.16 at 896, seed 7 | no |
| 1 | bits 5, 4 and 3 from 32, 16 and 8 l=390n cells, each bit with its own cascode and steered like bits 2 to 0 | 551 | /tmp/finedac/a1 | -0.57 at 544, seed 8 | no |
| 2 | 16 nested segments (the last switched by ft14), each of 4, 2 and 1 fins for bits 5 to 3 and 4, 2, 1 and one spare l=390n cell, every group switched in the drain by its segment's line or by its bit line in series with the line below | 854 | /tmp/finedac/a2 | -3.48 at 352, seed 7 | no |
| 3 | as attempt 2 with every group built from l=390n cells (32, 16, 8, 4, 2, 1 and one spare) | 1686 | /tmp/finedac/a3 | -4.05 at 416, seed 5 | no |
| 4 | 16 segments of eight fins, each fin on its own drain. Fin i of the next segment is switched by NMOS in series and parallel on fl5 to fl3 that conduct when bits 5 to 3 exceed i, in series with the line below. Bits 2 to 0 and the dither as now | 886 | /tmp/finedac/a4 | -0.12 at 984, seed 5 | no, 3 steps in seeds 5 and 7 |

- Attempt 1 reverses only on bit carries (bit 5 at -0.57, bit 4 and bit 3 at -0.01 and -0.03). Its segment carries stay positive only because at the top code the 63 cells read 53.5 LSB, 11 LSB short of a segment, which is a gap in the code. At vddr 0.332 V (/tmp/finedac/lowload) the gap shrinks to 6.6 LSB and seeds 1 and 7 reverse at segment carries, worst -3.34 LSB.
- In attempts 2 and 3 all 120 segment carries were positive (0.67 to 1.23 LSB), as nesting promises. The bit-5 carries inside the segments reversed in every seed of both, and the bit-4 carries in most.
- In attempt 3 a group of 32 cells varied by 5.0 % where 1.9 % would be expected from its cells alone. At the top code the l=390n cells have only 0.13 V across them (the cascode node of bit 2 sits at 0.569 V in the base deck), so the threshold of the group's one cascode moves all its cells together. A cascode for each cell would restore the averaging at twice the devices.
- Its groups of 1-LSB cells also shrank the fine range to 1.61 coarse units, below the 1.8 that *FLEBO architecture* (Analog blocks) sets, and the worst overlap fell to 27.5 %.
- On the dco_dac bench attempt 2 left 23.6 LSB of error 4 ns after the 480 to 543 fine step, against -0.19 for the present header, because its groups switch in the drain on the bit lines, which carry no compensation. Its nominal 511 to 512 carry read 0.15 LSB where the spare cell alone should give about 1, so a group does not pass the same current through both of its paths. The mismatch bench turns every line on and cannot see that.
- Attempt 4 keeps the lines and turns on exactly one more fin at every 8-LSB step, so the only carries left are the 127 fin carries, each a fin against the seven l=390n cells of bits 2 to 0 (0.93 LSB sigma, 2.1 LSB nominal at the top code). Six of the eight seeds were monotonic. The Monte Carlo gives a seed a 63 % chance of a reversal at the top-code weights and 94 % at vddr 0.332 V (/tmp/finedac/analysis/a4mc.py), so six clean seeds were fortunate and the structure cannot meet the row. Its nominal operating point did not converge (gmin stepping, source stepping and the transient op all failed) while the eight seeds did, so the bench gave no figure, and the steps above come from the seeds' currents summed the bench's way. A second nominal operating point appended to the deck failed the same way (/tmp/finedac/a4nom), and so did the nominal operating points of the dco_dac bench, which was stopped after 779 s of CPU with no figure (/tmp/finedac/cpu/dac_a4), so its settling is not known. With the load widened to 2200 fins (vddr 0.329 to 0.335 V, /tmp/finedac/lowload) every operating point converged, and five of the eight seeds reversed, worst -0.68 LSB at code 104 (seed 7).

## Met by the unary array

The fine code is now a unary array of 127 one-fin cells with the dither on the next cell (see *DCO header*). Every step of the integral's word is one cell, and the mismatch run reads every fine step positive over the eight seeds, 5.370 to 11.273 LSB a cell and 0.707 to 1.485 LSB at a cell boundary of the dithered code, with 38.17 % worst overlap (bench dco_mismatch at tt, run /tmp/fine/mm-tt4 of commit ddb352a, header currents). The header grew from about 500 to about 830 devices.
