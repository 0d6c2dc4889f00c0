# Loop logic

The loop logic is synthesisable SystemVerilog in rtl/, one module a file, with flebo_ctrl as its top. It calibrates the DCO from reset, closes the loop with a PI filter and a 3-bit delta-sigma dither, follows temperature across coarse bands, watches the reference and drives the enable of the output clock gate. Every clock of the output path stays in transistors.

Two clocks run it. The reference domain (250 MHz) holds the registers, the sequencer, the band search, the gain trim, the lock detector and the PI filter. The tap domain (j3 of the divide-by-8 tap, up to about 700 MHz in lock) holds the tap counters, the dither, the watchdog, the start-up timeout and the gate enable. The DCO starts at the preset band as soon as reset is released, so the tap domain runs and can flag a missing reference before any reference edge arrives.

| Module | Job |
|---|---|
| flebo_ctrl | top, reset synchronisers, frequency-counter sharing |
| regs | register block |
| sequencer | start-up, calibration, acquisition gears, tracking, hold and relock |
| freq_count | output cycles over a window of reference cycles |
| band_search | 5-step binary search, then the nearer of the two bands around the target |
| gain_trim | DCO gain, first fine code, band step, KP and KI, and KP adaptation in tracking |
| divider | sequential divider, shared by the two divisions of gain_trim |
| pi_filter | integral path, proportional bank, gears, band handover, retimed thermometer codes |
| dsm | first-order 3-bit delta-sigma of one fine cell by fine[2:0], on the tap clock |
| lock_detect | lock and loss of lock from the frequency count and the detector balance |
| ref_watchdog | reference loss, freeze of the codes and the start-up timeout |
| out_gate | en_gate for the ICG cell in the output buffer |

## Start-up

After reset the sequencer waits 32 reference cycles for the bias and the ring, closes the gate, searches the band, trims the gains, restarts the divider on a reference edge and acquires lock in falling gears. The plan budgets 538 cycles (2.15 us). A cold start in the closed-loop testbench (tb_flebo_ctrl, Icarus) took 528 cycles, 2.11 us against the 3 us of the lock_time row.

| Step | Planned cycles | Cold start in tb_flebo_ctrl |
|---|---|---|
| reset synchronisers, bias settle | 32 | 35 |
| gate closed and confirmed | | 7 |
| band search | 122 | 145, each step waits 4 cycles (2 for the DAC, 2 for the counter's sampling pipeline) |
| gain measurement, first code, KP and KI | 132 + 28 | 238, three 64-cycle windows and 27 cycles after the last count |
| divider restart | | 2 |
| acquisition and gear-down | 160 | 161 |
| lock detector | 64 | 1, its windows ran during the gear-down |
| total | 538 | 589 |

The closed-loop testbench has a behavioural DCO, divider and detector and no noise, and at N = 16 it took 2.37 us from reset to lock. This is an RTL figure, not one from the loop model.

The acquisition is sensitive to the cycle of the restart. The gears step on 16-cycle balance windows, so a restart one cycle earlier can cost or save whole windows. With the first datapath the trim took one cycle more, and the same cold start acquired in 97 cycles and locked at 2.12 us. A scratch copy of the shared datapath whose done waits that one cycle gave 97 cycles and 2.12 us again, and its testbench log matched that of the first datapath line for line except for two frequency readings after the DCO drifts (2.5010 and 2.5000 GHz against 2.4990 GHz twice), where KI now follows an adapted KP 27 cycles later.

## Frequency count

Each tap edge steps one of two counters, the rising one on j3 rising and the falling one on j3 falling. On a reference edge the logic samples both counters and j[3:0], then synchronises them. The Johnson state gives the output cycle within the tap cycle (j3 rises entering 1000). Only the counter that has been at rest for at least two output cycles is used, so a count is never read while it moves, and one count is one output cycle. A window is the difference of two such totals W reference cycles apart.

## Band search and gain trim

The search measures the band under trial at fine code 512 for 16 cycles on bits 4 to 2 and for 32 cycles on bits 1 and 0, keeping the largest band below the target. The band just above the result was always the last one rejected, so both neighbours of the target have a count, and the search ends on the one whose mid-code count is nearer.

The gain trim then counts 64 cycles at fine code 512 in that band, then at code 128 if the target lies under that count and at code 896 if not, and last at code 512 in the next band up (band 30 for band 31). The fine curve bows, most in the low bands where vddr is lowest. At fast devices, 125 C and 0.665 V a line through codes 128 and 896 of band 0 passes 8.7 MHz under code 512, which put the first code for 2.5 GHz 15 LSB high. The first code and the gain therefore come from the half of the band that holds the target. With Δcount the count difference across that half (384 codes) and T = 64 N:

- first code = 512 + (T - count at 512) × 384 / Δcount
- band step = |count of the next band - count at 512| × 384 / Δcount, valid from 128 to 768 LSB
- KP = 8 Δf_p / K_DCO in cells of a quarter LSB, with Δf_p = 2π N f_ref f_u sin(PM0) σ_j / sqrt(2/π), PM0 = atan(f_u / f_z) and K_DCO = Δcount f_ref / (64 × 384)
- KI = KP × 256 × 2π f_z / f_ref in steps of 1/2048 LSB, so the zero sits at f_z with the KP actually applied

f_ref cancels out of KP, so the logic computes KP = 51951 N g σ_j / (2^29 Δcount), with g = f_u² / sqrt(f_u² + f_z²) in kHz and σ_j in 1/16 ps. K_DCO is the slope of the half that the loop will run in, not the mean over the band. A first code outside 0 to 1023 moves the band by one and measures again. A second miss, or no gain at all (Δcount under 2), ends the attempt. Band 0 and band 31 have no band beyond them, so there a code past the end by at most 5/3 count (640/Δcount LSB) is clamped to the end code, and a target beyond every code fails in acquisition instead.

None of this arithmetic is needed within a cycle, so it shares one multiplier and one divider. The multiplier is 30 by 22 bits. It takes two bits of its second operand a cycle, with three times the first operand formed as the operands load, so every product takes 12 cycles. The divider is the 26-bit restoring divider of the divider module. The steps run while the windows count:

| Step | Work | While |
|---|---|---|
| registers | f_u², f_z², the square root (14 cycles), g = f_u² / root, N g, N g σ_j | first and second windows |
| first two counts | 2^20 / Δcount beside N g σ_j × 51951, then KP, f_z × 107945, KI and the first code | third window |
| third count | band step | after the last count |

Every product is exact and each word is rounded as before, so result, first code, band step, KP and KI are the same words that the first datapath gave, which had a multiplier for every product. done now comes 27 cycles after the last count, one cycle sooner than before. Each term reads N and the registers as it starts, so a register written during a trim can reach some terms and not others.

In tracking, gain_trim counts equal consecutive decisions over 4096 reference cycles. Above ADAPT_TARGET + 32 the loop is too slow and KP rises by an eighth (at least one cell). Below ADAPT_TARGET - 32 it falls by an eighth. KI is recomputed from the new KP on the shared multiplier and follows it 27 cycles later. Adaptation runs only in gear 0 and can be turned off in CTRL.

## Loop filter

The integral word has 10 integer and 11 guard bits. The code word is rounded to a whole fine LSB. The header's fine array has 127 equal cells of 8 LSB in thermometer order, driven by fc from fine[9:3], and one more cell on dith, which the DSM switches so that it adds fine[2:0] LSB on average over 8 tap cycles. No binary carry sits under the integral path, so every step of the code moves whole cells. The detector's decision is taken on the rising edge after its retiming flop, and the codes leave a retiming stage on the next edge, so the latency from the sampling edge is 2 reference cycles. The proportional bank has 32 equal cells of a quarter LSB. The first KP cells are on while up is high, and all are off otherwise. The thermometer lines ct, fc and pp come straight from the retiming flops.

| Gear | KP | KI | KP/KI with the trimmed gains |
|---|---|---|---|
| 3 | 8 KP | 32 KI | 8.3 cycles |
| 2 | 4 KP | 16 KI | 8.3 cycles |
| 1 | 2 KP | 4 KI | 16.6 cycles |
| 0 | KP | KI | 33.2 cycles |

The dither samples fine[2:0] on the tap clock with a single flop and no synchroniser. A tap edge that meets a change of those bits can take one mixed word, and the accumulator keeps the error as a phase step of under one cell for one tap cycle. The sample feeds only the accumulator's adder, and dith is a second flop that takes the carry, so a metastable sample has a whole tap cycle to settle before it reaches the header's dither line. The fc cells move on the reference edge, but dith follows new fine[2:0] bits only from the second tap edge after it, one to two tap cycles later (up to 4 ns at N = 16 and 6.4 ns at N = 10). Until then the code is off by the change of fine[2:0], which is 7 LSB when a one-LSB step crosses a cell boundary. In the model's typical table (tests/cases/logic/tt_params.txt) one LSB is 182 kHz at 4 GHz and 280 kHz at 2.5 GHz, so such a crossing is a phase step of up to 1.3 ps at N = 16 and 5.0 ps at N = 10, which the loop absorbs like any other disturbance. These are figures of the table, not of a run. Only those three bits take this path.

The dither runs in every state except the band search, the gain trim and power-down. The trial codes of the search and the trim (512, then 512, 128 or 896, and 512) are whole cells, so their counts see the cells alone and the gain is measured across exactly 48 cells. Every other code, from the first code of a trim to a warm, override or reset code, needs the dither to be set to one LSB, so it also runs in the frequency check, in a hold and during a handover. Its enable is on from reset, because a preset start (RESET_RUN) runs at its reset code before any reference edge has clocked the sequencer.

The bank carries KP cells in every gear and the rest of a geared proportional step goes into the code word. The word also sits half the whole step under the integral, so the DAC swings by KP/8 LSB (times the gear's factor) either side of the integral and the calibrated first code holds without correction. KI is held to at most KP_total × 32, so KP/KI never falls below 8 cycles whatever the registers hold. Acquisition starts in gear 3. Two balanced 16-cycle windows in a row (4 to 12 decisions up) take the loop down a gear, and three one-sided windows in a row take it up again while it is still acquiring. One balanced window is not enough, because a loop slewing through zero phase gives one on its way past. Tracking never gears up, because random jitter alone gives one-sided windows there.

When the integral reaches the top eighth of the fine range (896) the filter steps coarse up by one and takes the band step off the integral on the same edge. The bottom eighth (128) does the reverse. Landing lies at least 128 LSB from the other end, which is the hysteresis.

The filter keeps one band step for each direction, because a step up always leaves from the top of the fine curve and a step down from the bottom. Both are set to the calibrated band step on every load. After each handover the filter keeps the integral code it left, and once the loop has spent 256 cycles in gear 0 it reads the integral again. The distance the integral has really moved replaces the step for that direction if it lies within 128 to 768 LSB. The error left at the next handover is then the difference between neighbouring band steps, plus the few LSB that the ramp moves the integral while the reading waits.

A band step estimate can still be about 70 LSB off, which in gear 2 takes hundreds of cycles to slew out when KP has adapted low. The landing therefore uses two pairs of fixed gains, chosen for a step error of up to about 100 LSB whatever KP and KI hold:

| Landing | Proportional step | Integral step | KP/KI |
|---|---|---|---|
| first | 64 LSB either side | 4 LSB a cycle | 16 cycles |
| second | 16 LSB either side | 1/2 LSB a cycle | 32 cycles |

An error below the first pair's proportional step never slews. The second pair brings the ripple of the integral down to a few LSB, so that gear 2 takes over without a slew even at KP = 4. Each pair holds for at least 64 cycles and until two balanced windows in a row, counted from the handover, and the loop then gears down from gear 2 as in acquisition. STATUS shows gear 2 during the landing. Adaptation and the band step reading wait for gear 0.

## Lock, watchdog and gate

The lock detector counts 32-cycle frequency windows and 16-cycle balance windows. Lock needs two windows within one output cycle of 32 N and a balanced last window. Lock is lost after two windows more than four cycles off, or 16 one-sided windows in a row (256 cycles). The one-sided limit is long because a 4 MHz loop that follows random jitter shows runs of one sign a few tens of cycles long, and a frequency error shows up sooner in the count.

The watchdog divides the reference by 2 and watches that toggle in the tap domain through a two-flop synchroniser. Without an edge for 3 tap cycles in lock (8 before lock, when the DCO may run near 7 GHz) it raises no_reference. That flag sets freeze in the reference domain asynchronously, and freeze is released on the second reference edge after the reference returns. The filter holds every code while freeze is high.

The lock flag is a reference-domain flop in the watchdog, because the watchdog's own tap-domain synchroniser samples it to choose between the two limits. The flop follows the sequencer's tracking flop, is cleared at once by whatever sets freeze, and rises on the first reference edge after freeze is released. The flag therefore drops with no_reference, with no reference edge needed, and stays down through the hold. A start-up timeout of 4095 tap cycles without lock raises fail from a tap flop, so both flags work with no reference at all.

The timeout counts only while the lock flag is down and the gate is closed. A reference lost in tracking leaves the gate open and the held clock on the spine, and that is not a calibration that cannot succeed, so fail stays down however long the outage lasts and no_reference alone reports it. When the reference returns, the gate closes for the relock and the timeout starts again from zero, so a relock that brings no lock within 4095 tap cycles raises fail as at start-up. A reference lost before lock, with the gate closed, raises fail after the timeout as a missing reference from reset does. Without this rule an outage from tracking raised fail after 8.2 us at N = 16 and 10.1 us at N = 13, where the count ran on into the relock.

en_gate comes from a tap-domain flop behind a two-flop synchroniser. The sequencer closes it before every band search, gain measurement and relock, waits until the closed state has come back into the reference domain, and opens it only in tracking. It stays open through a reference-loss hold.

## Events

| Event | Path |
|---|---|
| reset | settle, band search, gain trim, restart, acquisition |
| reference lost | hold with codes frozen; gate open and fail held down if it was tracking |
| reference back, loss of lock, write of N | gate closed, one 32-cycle frequency check, restart and acquisition; band search if the check is more than 3 cycles off |
| warm start | gate closed, warm codes and gains loaded, then as above |
| failed attempt (trim, acquisition over 1024 cycles, lock over 512) | band search again; after the second attempt the fail status |
| override | gate closed, codes from OVERRIDE, loop open |
| power down | gate closed, bias and DCO off |

In fail the codes are parked at the reset band and fine code, and lock is never raised. With RESET_RUN set the logic starts in tracking from its reset codes, with lock raised as soon as the watchdog has seen the reference. The transistor loop deck uses this mode.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_ref | in | 1 | 250 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low |
| clk_tap | in | 1 | j3 of the divide-by-8 tap |
| j | in | 4 | Johnson state of the tap |
| up | in | 1 | retimed detector decision, high when feedback is late |
| reg_write, reg_addr, reg_wdata | in | 1, 4, 16 | register port, reference domain |
| reg_rdata | out | 16 | read data, combinational from the address |
| bias_en, dco_en | out | 1 | bias reference and ring enables |
| ct | out | 31 | coarse band b as ct[b-1:0] high |
| fc | out | 127 | fine[9:3] as cells of 8 LSB, fc[k] high when fine[9:3] > k |
| dith | out | 1 | one more cell of 8 LSB, dithered by fine[2:0] |
| pp | out | 32 | proportional bank |
| p, s | out | 4, 1 | divider ratio N = 2P + S |
| restart | out | 1 | divider restart, held until the tap leaves reset |
| en_gate | out | 1 | enable of the output ICG cell |
| locked, fail, no_reference | out | 1 | status flags |

The reset codes, gains and N, and RESET_RUN, are parameters.

## Registers

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0x0 | CTRL | [0] power down, [1] warm start, [2] recalibrate, [3] adapt, [4] override | [1] and [2] are pulses and read 0 | adapt 1 |
| 0x1 | NDIV | [4:0] N, clamped to 10 to 16; a write starts a relock | read and write | RESET_N |
| 0x2 | CROSSOVER | [12:0] target crossover in kHz | read and write | 4000 |
| 0x3 | ZERO | [12:0] target zero in kHz | read and write | 1200 |
| 0x4 | SIGMA_J | [7:0] detector jitter in 1/16 ps | read and write | 64 |
| 0x5 | ADAPT_TARGET | [11:0] equal consecutive decisions in 4096 | read and write | 3460 |
| 0x6 | WARM_COARSE | [4:0] | read and write | RESET_COARSE |
| 0x7 | WARM_FINE | [9:0] | read and write | RESET_FINE |
| 0x8 | WARM_GAINS | [5:0] KP, [15:6] KI | read and write | RESET_KP, RESET_KI |
| 0x9 | OVERRIDE | [4:0] coarse, [14:5] fine | read and write | reset codes |
| 0xA | STATUS | [0] lock, [1] fail, [2] no reference, [3] en_gate, [7:4] state, [9:8] gear | read only | |
| 0xB | CODES | [4:0] coarse, [14:5] fine | read only | |
| 0xC | GAINS | [5:0] KP, [15:6] KI | read only | |
| 0xD | BAND_STEP | [9:0] band step in LSB, [10] valid | read only | |
| 0xE | COUNT | [11:0] last frequency count | read only | |

STATUS reads the tap-domain flags directly, so it can be read with no reference.

## Verification

`make test` lints every module with Verilator -Wall and runs each testbench in tests/rtl/ in Verilator and Icarus. The figures in the first table come from those RTL runs with behavioural DCO, divider and detector models, not from the loop model or a schematic.

| Testbench | What it checks | Result |
|---|---|---|
| tb_freq_count | counts against the exact cycle count from 2.3 to 7 GHz, windows of 16, 32 and 64, the sampling phase swept, tap 60 ps behind j | every count within one cycle |
| tb_band_search | targets within 1 % of the bottom and top of six bands at N = 10 and 16, window phase moved | nearer band every time, first code within 21 LSB of the true code |
| tb_gain_trim | KP, KI, first code and band step against a double-precision calculation from the same counts, seven cases; two bands bowed as band 0 at the fast, hot crossing, with the target in either half; out of range and no gain; adaptation steps. The first datapath runs beside the shared one as a reference: 2000 random trims (registers over their whole range, counts near a real trim, anywhere in 12 bits or around the no-gain limit, windows of 64 to 80 cycles), 100 trims cancelled before their last count and followed by another, 40 adaptations from loaded gains, and 100 trims repeated with windows of 0 to 6 cycles | every word within rounding, the first code on a bowed band within one count of the true code; 2366 sets of words equal to the reference's, and the same words with short windows; windows and trial codes in the same cycles; done 0 to 12 cycles before the reference's |
| tb_pi_filter | bank, the code word rounded to whole LSB both ways, fc as a thermometer of fine[9:3] from 0 to 127 cells, latency of 2 cycles, guard bits, each gear's KP/KI (32, 16, 8, 8 cycles), both landing gains at KP = 4 and 32, KI limit, handover both ways, a learned step up of 350 LSB against a calibrated 300 while the step down keeps 300, the calibrated step back after a load, no learning in gear 2, hold, saturation | pass |
| tb_ref_watchdog | flag, freeze and lock flag after the first missing edge at N = 10, 13 and 16, no false flag at 7 GHz, release on a reference edge, lock flag back one edge after the release, timeout | 3.78 reference periods at worst |
| tb_lock_detect, tb_out_gate, tb_regs, tb_divider, tb_dsm, tb_sequencer | the module's own rules, every sequencer path in the events table, the dither off only in the band search, the gain trim and power-down and on from reset | pass |
| tb_flebo_ctrl | cold start, write of N, reference loss and return, warm start, an outage inside a band-search window, a 4 % drift one way and 8 % back through three handovers, KP adaptation with ring period jitter of 0.4 and 0.8 ps, a cold start with jitter, a DCO range above the target, the reference held low from reset, gate closed in every search and acquisition | lock 2.11 us after reset (2.30 us with 0.4 ps of period jitter), relocks 1.03 to 2.41 us, output held at 2.5000 GHz against 2.4990 GHz in lock, KP from 13 to 22 when the jitter doubles, fail status 3.1 us after a recalibration that cannot succeed (Icarus, with the 8-LSB fine cells and their dither) |
| tb_preset | RESET_RUN start as in the transistor loop deck: 40 ns pre-roll without reference, then the reference 20 ps ahead of the feedback | lock raised within 8 cycles, phase held within 2 ps after 80 cycles, on the behavioural DCO's 1 ps edge grid |

The Icarus reset test (benches/logic_reset.sh) closes the logic around the code-following DCO model (dco_codes in tests/rtl/dco_model.sv, with the band curve of tb_flebo_ctrl), a divider and a detector. It starts cold at N = 16 and locks, asserts reset in lock between clock edges and locks again, and then holds the reference low from reset for 9 us. Every output bit, and reg_rdata at an address that steps after each test, is tested 1 ps after every edge of the reference, the tap clock and reset, and a bit counts once if it is ever unknown. The test also requires lock within 3 us after both releases of reset, the gate closed and the lock flag down at once in reset, and no_reference, fail and a closed gate without a reference. A failed check stops the bench, because reset_unknowns would then not cover the edges it names.

In bench logic run /tmp/w20/logic-a the test covered 16959 edges with 0 unknown output bits, and locked 2.109 us after reset and 2.495 us after the reset in lock. These are Icarus figures of the RTL around behavioural models, not figures of the loop model or a schematic.

### Band handover on the model

The model's ramp run (`flebo-model ramp`, each ramp over 2 ms) closes the Verilated logic around the loop model with its noise on. We ran it with the DCO table of tests/cases/logic/tt_params.txt, the DCO phase noise 12 dB lower and slopes of 0.0011 per degree and 1.4 per volt (parameter file /tmp/ramps/quiet12db_params.txt). The figures below are model figures, before the landing gains and the learned band step (run /tmp/handover/basecount) and after them (run /tmp/handover/final-count). A drop counts every fall of the lock flag after the loop closed.

| N | Ramp | Handovers | Drops and searches, before | Drops and searches, after | Worst edge error after, ps |
|---|---|---|---|---|---|
| 10 | -40 to 125 C | 3 | 3 and 383 | 0 and 0 | 138 |
| 10 | 125 to -40 C | 3 | 2 and 0 | 0 and 0 | 114 |
| 10 | 0.735 to 0.665 V | 1 | 0 and 0 | 0 and 0 | 101 |
| 10 | 0.665 to 0.735 V | 1 | 1 and 0 | 0 and 0 | 115 |
| 16 | -40 to 125 C | 7 | 0 and 0 | 0 and 0 | 65 |
| 16 | 125 to -40 C | 7 | 1 and 0 | 0 and 0 | 49 |
| 16 | 0.735 to 0.665 V | 4 | 1 and 0 | 0 and 0 | 48 |
| 16 | 0.665 to 0.735 V | 4 | 0 and 0 | 0 and 0 | 47 |

Noise seeds 2 and 3 gave no drop and no search in any of these runs, with 122 ps of edge error at worst (run /tmp/handover/final-count/seeds). The landings missed by 3 to 78 LSB, which is the difference between neighbouring band steps of the model's table. In the same runs with the lock detector's counters read out (run /tmp/handover/v2), the detector saw at most 7 one-sided windows in a row within 1500 cycles of a handover, against its limit of 16, and no frequency window more than four cycles off.

With the DCO noise of tt_params.txt itself, seven of the eight ramps still drop lock once (run /tmp/handover/final-count). Each of these drops comes before the first handover or at least 25000 cycles after one, and the same file drops lock at 25 C with no ramp at all (run /tmp/handover/v1, N = 10 and 16, noise seed 1). They belong to the noise of the bias reference and not to the handover.

### Logic bench on the model

Bench logic (benches/logic.sh) runs the reset test and then `flebo-model logic`, which closes the Verilated flebo_ctrl around the loop model and checks what it does. Its parameters are the typical corner's, in tests/cases/logic/tt_params.txt. That file is the parameter file that the model bench wrote from its block runs at tt (run /tmp/model/model-tt on commit 195d8fd), copied unchanged, so every figure below comes from the model with those typical parameters and the DCO's noise on, not from a schematic. Because the bench closes its loops around fixed parameters, no corner bears on it. The model bench itself needs ngspice, so the file is renewed only when that bench is run again.

Each ratio from 10 to 16 starts cold from reset at its own reference phase, and then goes through these cases in order:

- eight reference outages of 16 periods, whose first missing edge steps through eight positions against the tap, then one of 2500 periods (10 us)
- a write of N to another ratio (16 to 10, 15 to 11, 14 to 12, 13 to 16, 12 to 14, 11 to 13, 10 to 15)
- four warm starts at the new ratio, each from the table's band and fine code for N f_ref with the gains in use. The first keeps the DCO as it is. For the other three the DCO moves by +0.3 %, -6 % and +6 % once the gate has closed, as it would if the codes had been stored at another temperature (6 % is about 55 C of the ring's slope). The frequency check takes 0.3 % at every N and rejects 6 %.
- at 16 only, after the write to 10, a recalibration during which the DCO moves 35 % fast once the gate has closed, so that no band reaches 2.5 GHz, and then a warm start from that fail status with the DCO still 35 % fast

Four more runs follow: a cold start at N = 10 with the DCO 35 % fast from reset, the reference held low for 12 us from reset at N = 16 and then started, the reference held low for 3 us from reset at N = 10, and an outage of 16 periods inside the band search of a cold start at N = 13. The register block needs reference edges to release its reset synchronisers, so the model sends its writes from the fifth reference edge that arrives. In the late start at N = 10 the divider must therefore leave its reset ratio of 16 for the written 10.

Band edges are swept at N = 10 and 16. For the bottom (fine 0) and the top (fine 1023) of each of the 32 bands, the whole table is scaled so that N f_ref lies -1, -0.5, -0.2, 0, +0.2, +0.5 or +1 % from that edge. Each of these targets starts cold at four reference phases, which step the counting windows by a quarter of an output cycle at the target (phase k (N + 1)/(4 N) of a period, k = 0 to 3). That gives 3584 cold starts, each judged at its first acquisition edge and at its lock flag. A target counts as reachable when some band's range holds it to a part in 1e9, because the scaled table can leave an edge a few parts in 1e16 beside the target it was scaled onto. The scales run from about 0.46 to 2.0, far beyond the 0.79 to 1.24 of tt that the corners give, because every edge is swept.

Two temperature ramps close the bench, at N = 10 and 16. Each starts cold at -40 C, stays in lock for 10000 periods (40 us), and then ramps linearly to 125 C in 1 ms and back to -40 C in 1 ms, with the temperature set at every reference period. The parameter file carries no temperature slope, so the ramp uses the ring's 0.11 % a degree (*FLEBO architecture*, Analog blocks), which moves the DCO by 19.5 % over the range. The loop then has to cross about five bands each way by handover.

| Check | Rule |
|---|---|
| lock | lock flag within 3 us of reset, of the first reference edge after an outage, of a write of N, or of a warm start |
| calibration | the chosen band holds N f_ref, the table's frequency at the first code lies within 1.5 counts of a 64-cycle window (f_ref/64, 3.9 MHz a count) of N f_ref, KP lies within 6 % and one cell of a double-precision trim from the table's gain, KI sets the zero with the KP applied |
| frequency | mean output over 64 periods after lock within one cycle in 32 N of N f_ref |
| reference loss | no_reference and freeze within 4 periods of the first missing edge, lock flag down from then to the return, gate held open, output within 2 % of N f_ref in every window of 8 periods, codes unchanged from the first missing edge until the sequencer leaves its hold, fail flag down through the outage and the relock |
| warm start | starts in tracking, gate closed and lock flag down, then the frequency check and the restart without a band search for codes within the check, or a band search after the check for codes beyond it, with calibration and frequency as above |
| calibration that cannot succeed | fail status and flag, lock flag never raised, gate closed, codes parked at band 16 and fine code 512; a warm start from the fail status must leave it and come back to it in the same way |
| gears | after every cold start and warm start, and through each ramp, KP/KI of the gear in use at least 7.5 reference cycles (three times the latency of 2.5 cycles), at the first edge of acquisition or tracking and at every change of gear, KP or KI |
| band edges | for each edge and N, every chosen band holds N f_ref, every first code lies within 1.5 counts as above, and every start locks within 3 us of reset; a target beyond every band must end in the fail status, with the lock flag never raised and the codes parked |
| temperature ramp | lock flag held, tracking at every reference edge, no band search, output within one cycle in 32 N of N f_ref in every window of 32 periods, every band change a single step in tracking, at least three bands crossed, and the gear rule above |
| no reference from reset | no_reference within 0.2 us, fail from the start-up timeout, gate and lock flag down, lock within 3 us once the reference starts, fail cleared in lock |
| reference from 3 us after reset | no_reference within 0.2 us, gate and lock flag down until the reference starts, lock within 3 us of its first edge, the divider at N = 10, calibration and frequency as above, fail never raised |
| gate | closed at every reference edge of every band search and gain measurement, and of every other state but tracking, hold and the closing itself; while open, every reference period of output within 2 % of the frequency locked before it opened |

The first code interpolates two counts, each within one count of the truth, so it lies within one count from code 128 to code 896. Beyond them it extrapolates its half by up to a third, and at the ends of the fine range the worst case is 5/3 count, past the bench's 1.5-count bar. One count is 37 to 73 LSB in the narrow upper bands, so a bar in LSB cannot serve every band.

The geared KP/KI is read from STATUS and GAINS with the gear rule of the filter. The proportional step is KP_g/8 LSB either side of the integral and the integral step KI_g/2048 LSB, so KP/KI in reference cycles is 256 KP_g/KI_g, with KP_g = KP shifted left by the gear and KI_g = KI shifted left by 0, 2, 4 or 5 bits and held to 32 KP_g.

The bench prints failures (failed checks), refloss_periods (worst time from the first missing edge to the flag, with the codes frozen), refloss_drift_pct (worst window of the held output against N f_ref), edge_starts, gear_ratio_worst (lowest geared KP/KI seen, in cycles) and handovers (band changes under the ramps). A failed check stays in the count. The results below come from bench logic in run /tmp/w20/logic-a (`signoff sim signoff/flebo.toml logic`, the logic and model of commit edadad1), on the model with the typical parameters:

| Figure | Result | Row |
|---|---|---|
| checks, failed | 1312, 6 | logic_bench, at most 0 |
| reference outages in lock, band searches | 63, 40 | |
| flag after the first missing edge, worst | 3.80 periods | reference_loss_flag, at most 4 |
| held output against N f_ref, worst | 0.035 % | reference_loss_hold, at most 2 % |
| slowest cold start that locked, slowest relock | 2.56 us, 2.56 us | |
| cold starts at band edges, reachable, locked within 3 us | 3584, 3536, 3520 (slowest 2.95 us) | |
| first code of a band-edge start, worst | 1.13 counts | |
| lowest KP/KI of a gear | 8.21 cycles | |
| band changes under the two ramps | 21 | |
| reset test, unknown output bits | 0 | logic_reset, at most 0 |

| Failed checks | Count | Cause |
|---|---|---|
| start on the end code of the whole range locks within 3 us (bottom of band 0 and top of band 31, N = 10 and 16) | 4 | in each, the 4 starts with the target exactly on the end code never lock: the geared proportional step can only swing inward, acquisition sees one-sided windows and ends in a new band search |
| temperature ramp at N = 10, lock flag held and tracking at every edge | 2 | lock lost in tracking at 746.2 us into the ramp, with KP adapted to its floor, and regained through the frequency check without a band search |

Every other check passed, among them every cold start, warm start, write of N, reference loss, gate and gear check, the late reference at N = 10 and the fail status for targets beyond every band. With the first code judged in counts, the narrow upper bands no longer miss. *Design failures* (Logic) gives each open case.

An earlier run of the bench, before the range-end rule and the kp_wrap fix (`--out /tmp/logicbench/logic2`), failed 41 of 1108 checks. Its ramp at N = 10 left the lock window after handovers by up to 4.03 cycles in a 32-period window, which the notes below explain.

The ramps crossed bands 4 to 1 and back to 3 at N = 10, and 18 to 11 and back to 18 at N = 16, without a relock. At N = 10 the output left the lock window after handovers, by up to 4.03 cycles in a 32-period window. The band step comes from bands 4 and 5 during calibration at -40 C, where the table's band 5 is interpolated between the measured bands 4 and 8. The step between the measured bands 3 and 4 is about 540 LSB at the handover's code, and the handover moved the integral by about 465 LSB, so the loop landed about 0.8 % slow. It slipped cycles against the reference until the integral caught up, and the lock detector, which drops lock only after two windows more than four cycles off, held the flag. Between the measured bands 15 and 16 the step reads 536 LSB, close to that of bands 3 and 4, while the table's log-frequency interpolation gives about 480 LSB between bands 4 and 5. The error may therefore come from the table's interpolated bands rather than from the header, whose equal coarse and fine cells should give one step in LSB everywhere.

Three scratch runs of the same bench, which no row reads, bear on the ramps:

- Before the fix to the gear count at a handover (*Design failures*, Logic), run /tmp/logicbench/run1 lost lock at N = 16 1693 us into the ramp and read 4.34 cycles at N = 10. That run also had two faults of the bench itself, since mended.
- With both DCO noise coefficients 12 dB lower (white 5.673e3 rad^2 Hz, flicker 3.151e9 rad^2 Hz^2, run /tmp/logicbench/scratch-lownoise), N = 10 lost lock at its first handover from band 4 to band 3, 86 us into the ramp, and relocked through a band search. Adaptation had taken KP down to 6 in the quieter loop, so gear 2 had a proportional step of 3 LSB against a landing error of about 75 LSB, and the loop grew into a relay oscillation. N = 16 held lock with 1.47 cycles at worst. Both cold-start lock times and the warm start then passed, and 30 band-edge checks failed.
- A copy of the bench with the temperature held at -40 C (run /tmp/logicbench/scratch-flat-cold) lost lock at N = 16 after 667 us with no handover at all, so the DCO's noise alone can end lock in tracking at N = 16. The loss in run /tmp/logicbench/run1 came the same way, between handovers. There the runs of equal decisions grew from 10 to 25 cycles to over 150 within about 1 us, with KP at the 32 cells of the bank and KI at 247. Beyond about 66 cycles (512 KP/KI) a run moves the integral further than the whole proportional swing, and the loop ended in 16 one-sided windows. The N = 16 ramp above held lock, but that pass rests on the noise seed.

On the first datapath of the gain trim, before these cases were added, we also ran the 590-check bench by hand with other noise seeds, and with the DCO's noise cut by 12 dB. These are scratch runs and no row reads them. Seeds 2 to 5 failed 2 to 5 checks each, every one a cold start or a relock after a write of N that took over 3 us, with flags at 3.61 to 3.80 periods and holds within 0.151 %. With both noise coefficients cut by 12 dB (white 5.673e3 rad^2 Hz, flicker 3.151e9 rad^2 Hz^2), seeds 1 to 3 passed all 590 checks, with cold starts within 2.76 us and relocks within 2.63 us. That bench gave 590 checks and 2 failures on both datapaths (runs /tmp/runs/trim-logic and /tmp/runs/logic-bench-tt1), the cold starts at N = 16 and 14 on the shared datapath.

### Planted faults

Two faults in signoff/flebo.toml plant a slip in a copy of the logic:

- `logic_gate_reset` takes the reset off the gate-enable flops of out_gate. In a patched copy run by hand, bench logic gave reset_unknowns = 2, against 0 on the clean logic.
- `watchdog_limit` lets the watchdog wait four tap cycles in lock instead of three, and the copy rebuilds the model. In a patched copy run by hand, the logic bench gave refloss_periods = 4.60 at N = 10 and failed five flag checks, all at N = 10, against 3.80 and none on the clean logic.

The signoff fault check itself has not been run on either, because it also reruns the divider's transistor bench.

## What the loop model needs

The model runs the Verilated flebo_ctrl with the ports above, clk_tap equal to j[3], and j stepping once per output cycle in the order 0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001. It reads ct, fc, dith and pp as the header does: one band per ct line, 8 LSB per fc line and for dith, and a quarter LSB per pp cell. It must restart its divider while restart is high and count N output cycles from the falling edge. It writes CROSSOVER, ZERO, SIGMA_J and ADAPT_TARGET through the register port, and the exact ADAPT_TARGET for 4 MHz has to come from its own runs.
