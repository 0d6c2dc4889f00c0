#pragma once

#include <string>
#include <utility>
#include <vector>

#include "dco.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "parameters.hpp"
#include "response.hpp"

namespace flebo::model {

struct Setup {
    explicit Setup(const Parameters& parameters);

    const Parameters& parameters;
    DcoTable table;
    LoopSettings loop;
};

// Preset codes and gains for one division ratio. Without KP and KI given, the gains come from the
// trim equations: a sign detector of gain sqrt(2/pi)/sigma and f_u = K_PD df_p / (2 pi f0 sin PM0).
struct Start {
    int ratio;
    double target;  // Hz
    DcoCode preset;
    double kdco;    // Hz per fine LSB at the preset
    Gains gains;
};

Start prepare(const Setup& setup, int ratio);

// CROSSOVER, ZERO and SIGMA_J from the trim targets, and the adaptation from logic.adapt and
// logic.adapt_target. Runs with loop.cold = 1 start from reset with these and nothing else.
TrimRegisters trim_registers(const Parameters& parameters);

// STEP RESPONSE

// Noiseless, from preset codes with the feedback late by the step, judged as the transistor loop is.
struct StepResult {
    double settle;       // s, to a band of three times the limit cycle, at least 1 ps
    double excursion;    // s, largest edge error
    double overshoot;    // s, largest edge error against the step's sign
    double limit_cycle;  // s, largest edge error over the last 50 cycles (51 edges)
    std::vector<double> errors;  // s, every edge from the loop closing
};

StepResult step_response(const Setup& setup, int ratio, double step, int cycles);

// LOOP RESPONSE

struct Bandwidth {
    std::vector<Tone> tones;
    LoopFit fit;
    double crossover;  // Hz
    double margin;     // degrees
    double peaking;    // dB, largest measured closed-loop gain
    double equal_share;  // consecutive detector decisions that agree, over every tone
    Gains gains;         // the logic's KP and KI at the end of the last tone
    int step_code = -1;  // first code that dithers the cell that the first tone placed, with dco.step_lsb or dco.step_cell
    double on_step = 0.0;  // measured reference edges that dither the placed cell, over every tone
};

Bandwidth bandwidth(const Setup& setup, int ratio, const std::vector<double>& tones);

// RANDOM JITTER

struct Jitter {
    double total;                                      // s rms, 10 kHz to 125 MHz
    std::vector<std::pair<std::string, double>> parts;  // s rms, each source through the fitted loop
};

Jitter jitter(const Setup& setup, int ratio, const LoopFit& fit);

// REFERENCE SPUR

struct SpurResult {
    double level;  // dBc at the reference offset
    double floor;  // dBc, the same reading beside it
};

SpurResult reference_spur(const Setup& setup, int ratio);

// WARM START

struct Settling {
    int cases;
    int unsettled;
    double worst;  // s, among the cases that settled
    int worst_ratio;
    double worst_error;  // s, start error of the worst case
};

Settling warm_settling(const Setup& setup, const std::vector<int>& ratios, int phases);

// COLD START

// From reset to the lock flag, with the noise on, over every ratio and reference phases spread over one
// period. A case that has not locked within settle.max_cycles counts as failed.
struct LockTimes {
    int cases;
    int failed;
    double worst;  // s, among the cases that locked
    int worst_ratio;
    double worst_phase;  // s
};

LockTimes lock_times(const Setup& setup, const std::vector<int>& ratios, int phases);

// TEMPERATURE AND SUPPLY RAMP

struct Ramp {
    int fine_min;
    int fine_max;
    int band_min;
    int band_max;
    double max_error;      // s, after the first settling
    int lock_drops;        // falls of the lock flag once the loop has closed
    int searches;          // reference edges in band search or gain measurement once closed
    int handovers;         // band changes in tracking
    double window_cycles;  // worst output-cycle error in a 32-period window, the lock detector's
    int no_lock;           // 1 when the logic raised no lock flag at the ramp's start, every other figure 0
};

Ramp ramp(const Setup& setup, int ratio);

// REFERENCE LOSS

// Output frequency while the reference is missing, in windows of eight reference periods.
struct Loss {
    double drift;  // largest |f/f_target - 1|, as a share
    int windows;
};

Loss reference_loss(const Setup& setup, int ratio);

// CPU TIME

double cpu_per_microsecond(const Setup& setup, int ratio);

}  // namespace flebo::model
