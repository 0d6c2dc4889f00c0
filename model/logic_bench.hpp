#pragma once

#include <cmath>
#include <string>
#include <vector>

#include "runs.hpp"

namespace flebo::model {

// SELF-CHECKING BENCH OF THE LOGIC

// The logic closed around the model, from cold starts at N = 10 to 16 through reference loss, writes of
// N, warm starts and calibrations that cannot succeed, then targets at every band edge and temperature
// ramps in lock. Every check is kept, passed or not.
struct BenchCheck {
    std::string name;
    bool passed;
    std::string detail;
};

struct LogicBenchResult {
    std::vector<BenchCheck> checks;
    double refloss_periods = 0.0;  // worst, first missing reference edge to the flag with the codes frozen
    double refloss_drift = 0.0;    // worst |f/f_locked - 1| in windows of 8 periods while the reference is missing
    double lock_worst = 0.0;       // s, reset to the lock flag, among the cold starts that locked
    double relock_worst = 0.0;     // s, return, write of N or warm start to the lock flag, among the relocks that came
    int outages = 0;               // reference losses while locked
    int searches = 0;              // band searches seen
    int edge_starts = 0;           // cold starts with the target near a band edge
    double gear_ratio_worst = HUGE_VAL;  // reference cycles, lowest geared KP/KI in acquisition and tracking
    int handovers = 0;             // band changes under the temperature ramps

    int failures() const;
};

LogicBenchResult logic_bench(const Setup& setup);

// MEASUREMENTS

// Reference periods from the first missing edge to the first record, at or after it, with no_reference
// raised. Throws when no such record exists.
double flag_delay(const std::vector<Watch::Flags>& flags, double missing, double period);

// Largest |f/target - 1| over consecutive windows of the given length from start to end, each frequency
// from the first and last rising output edge inside it. Throws when a window holds fewer than three edges
// or the span holds no whole window.
double worst_drift(const std::vector<double>& edges, double start, double end, double window, double target);

}  // namespace flebo::model
