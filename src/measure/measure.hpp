#pragma once

#include <cstddef>
#include <vector>

#include "waveform.hpp"

namespace flebo::measure {

struct Window {
    double from;
    double to;  // both ends inclusive
};

enum class Edge { rising, falling };

Window record_window(const std::vector<double>& time);
void check_window(Window window, Window record);

// CROSSINGS

std::vector<double> crossings(const Trace& trace, double threshold, Edge edge);

std::vector<double> within(const std::vector<double>& times, Window window);

// PERIOD AND HALF-PERIODS

struct Period {
    double mean;       // s, mean of complete periods between rising crossings
    double frequency;  // Hz
    std::size_t count;
};

Period mean_period(const std::vector<double>& rising, Window window);

struct HalfPeriods {
    double period;         // s
    double shortest_high;  // s, rising to next falling crossing
    double shortest_low;   // s, falling to next rising crossing
    double high_percent;   // of the mean period
    double low_percent;
};

HalfPeriods half_periods(const std::vector<double>& rising, const std::vector<double>& falling,
                         Window window);

// EDGE ERROR

struct EdgeErrors {
    std::vector<double> time;   // reference edges
    std::vector<double> error;  // t_fb - t_ref, positive when the feedback is late
    double max_abs;
    double mean;
};

// The record window bounds where a feedback edge could have been seen. An error whose
// nearer alternative edge could lie outside the record is not measurable and fails.
EdgeErrors edge_errors(const std::vector<double>& reference, const std::vector<double>& feedback,
                       Window window, Window record);

// Time from start to the first reference edge after which every error stays within
// +-band. At least hold in-band errors must follow that edge, or it fails as unsettled.
// Rising edges of a fast clock in each whole period of a slow one, counted from each slow edge
// in the window up to the next; the window must hold at least two slow edges.
struct EdgeRatio {
    long minimum;
    long maximum;
    std::size_t periods;
};

EdgeRatio edge_ratio(const std::vector<double>& fast, const std::vector<double>& slow, Window window);

double settling_time(const EdgeErrors& errors, double band, double start, std::size_t hold);

// STEP RESPONSE

// The settling run and the loop model judge a phase step by this one rule. The limit cycle is the
// largest error over the last step_limit_edges edges, the band three times that and at least 1 ps,
// and the step has settled from the first edge after which every error stays in the band, with at
// least step_hold_edges of them. Times count from the first edge.
constexpr std::size_t step_limit_edges = 51;
constexpr std::size_t step_hold_edges = 10;

struct StepFigures {
    double limit_cycle;  // s
    double band;         // s
    double settle;       // s
    double excursion;    // s, largest error of either sign, the step included
    double overshoot;    // s, largest error against the sign of the first
};

StepFigures step_figures(const EdgeErrors& errors);

// |model - transistors| / |transistors|, in percent
double agreement_percent(double model, double transistors);

// DETECTOR FIT

// The decision of each reference edge is the level of up just before the next rising reference
// edge, where the logic samples it. The flip point is placed in the middle of the widest gap that
// splits the errors with the fewest decisions out of order. The latency is the mean delay from a
// falling reference edge to a change of up within the same period.
struct DetectorFit {
    double flip;            // s, up when t_fb - t_ref exceeds it
    double gap;             // s, between the errors either side of the flip point
    std::size_t misfits;    // decisions on the wrong side of it
    std::size_t decisions;
    double latency;         // s
};

DetectorFit fit_detector(const EdgeErrors& errors, const std::vector<double>& falling, const Trace& up,
                         double threshold);

// SUPPLY POWER

// ngspice reports the current of a voltage source as flowing into its positive node, so a
// supply that delivers power reads negative. Power is vdd times the negated current, and a
// negative average fails because it means a reversed source or the wrong vector.
double average_power(const Trace& current, double vdd, Window window);

// DIGITAL CODE

struct CodeRange {
    long minimum;
    long maximum;
};

// Bits are given MSB first and read high above vdd/2. A code value counts only when it
// holds for at least hold seconds, which drops the short codes seen while bits switch.
// Without weights the lines are binary; with them each line adds its own weight, so a
// thermometer segment is a run of equal weights.
CodeRange code_range(const std::vector<double>& time, const std::vector<const std::vector<double>*>& bits,
                     double vdd, Window window, double hold, const std::vector<long>& weights = {});

// Largest code of the lines: 2^n - 1 for n binary lines, else the sum of the weights.
long code_full_scale(std::size_t lines, const std::vector<long>& weights);

// LOCK DECISION

struct LockLimits {
    std::size_t cycles = 50;
    double max_error = 5e-12;  // s
    double max_ppm = 200.0;
};

struct LockInputs {
    Trace reference;
    Trace feedback;
    Trace output;
    std::vector<Trace> supplies;
    std::vector<const std::vector<double>*> fine;  // MSB first
    double vdd;
    double threshold;
    double target;     // Hz
    double code_hold;  // s
    std::vector<long> weights;  // empty for binary lines
};

struct LockResult {
    bool locked;
    Window window;
    EdgeErrors errors;
    Period output;
    double ppm;
    CodeRange fine;
    double power;  // W
};

LockResult decide_lock(const LockInputs& inputs, const LockLimits& limits);

}  // namespace flebo::measure
