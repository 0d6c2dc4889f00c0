#pragma once

#include <cstdint>
#include <deque>
#include <queue>
#include <random>
#include <vector>

#include "dco.hpp"
#include "logic.hpp"
#include "parameters.hpp"

namespace flebo::model {

// REFERENCE

// Edge k lies at origin + k T, plus a phase step after step_time, plus a sinusoidal phase modulation.
// Edges from loss_time on are missing for loss_cycles periods.
struct ReferenceSettings {
    double frequency;
    double step = 0.0;        // s, positive delays the reference
    double step_time = 0.0;   // s, after the loop closes
    double amplitude = 0.0;   // s, phase modulation
    double modulation = 0.0;  // Hz
    double loss_time = -1.0;  // s, after the loop closes; negative for none
    int loss_cycles = 0;
};

struct DetectorSettings {
    double offset;      // s, flip point: up when t_fb - t_ref exceeds it
    double window;      // s, metastable width around the flip point
    double noise;       // s rms, input-referred
    double clock_to_q;  // s, after the falling reference edge
};

struct EnvironmentSettings {
    double temperature;
    double temperature_end;
    double supply;
    double supply_end;
    double ramp;  // s, from loop closing; zero for none
};

struct LoopSettings {
    ReferenceSettings reference;
    DetectorSettings detector;
    EnvironmentSettings environment;
    DcoSettings dco;
    double divider_delay;  // s, DCO edge to fb
    double tap_delay;      // s, DCO edge to the tap clock
    double code_delay;     // s, logic clock edge to the header
    int settle_cycles;     // reference cycles from warm load to loop closing
    int step_cycles = 0;   // closed reference cycles before a fine cell is placed
    std::uint64_t seed;
};

LoopSettings loop_settings(const Parameters& parameters);

// RECORD

struct Record {
    std::vector<double> reference;   // rising edges as sent, loop closed
    std::vector<double> ideal;       // the same edges without step and modulation
    std::vector<double> feedback;    // rising fb edges
    std::vector<double> output;      // rising DCO edges, when asked for
    std::vector<int> fine;           // fine cells on at each reference edge, in LSB
    std::vector<int> band;
    std::vector<bool> decisions;     // detector's up, loop closed
    double closed = -1.0;            // first reference edge of the closed loop
    double locked = -1.0;            // first reference edge that finds the lock flag up
    int step_code = -1;              // first code that dithers the placed cell, with dco.step_lsb or dco.step_cell
};

// What the logic bench watches, from the loop closing: the status at every reference edge, and the
// time of every change of the flags and of the held code (band, fine code and cells; the dither bit
// moves every tap cycle and is left out).
struct Watch {
    struct Edge {
        double time;
        long index;
        LogicStatus status;
        int ratio;
        DcoCode word;  // CODES, so the fine code keeps its three dithered bits
    };
    struct Flags {
        double time;
        bool en_gate;
        bool locked;
        bool fail;
        bool no_reference;
    };
    struct Code {
        double time;
        DcoCode code;
    };
    std::vector<Edge> edges;
    std::vector<Flags> flags;
    std::vector<Code> codes;
};

// LOOP

// From reset with no warm codes: the logic calibrates itself from its trim registers.
struct ColdStart {
    TrimRegisters trim;
    double phase = 0.0;       // s, reference delay after its usual first edge
    bool from_reset = false;  // record from the first reference edge and close at once, for the lock time
};

class Loop {
public:
    // Warm codes and gains through the register port, then the logic's own warm start. Once the lock
    // flag has been up for settle_cycles, the reference is moved so that its next edge leads the
    // feedback by the start error, and the record starts there.
    Loop(const LoopSettings& settings, const DcoTable& table, int ratio, const Gains& gains,
         const DcoCode& preset, double start_error, bool keep_output);

    // The same after a cold start, unless the record runs from reset.
    Loop(const LoopSettings& settings, const DcoTable& table, int ratio, const ColdStart& cold,
         double start_error, bool keep_output);

    // Runs until the loop has been closed for the given number of reference cycles, or until the lock
    // flag rises when asked to stop there.
    void run(int cycles, bool stop_at_lock = false);

    const Record& record() const { return record_; }
    Gains gains() { return logic_.gains(); }
    double reference_period() const { return 1.0 / settings_.reference.frequency; }

    // HOOKS FOR THE LOGIC BENCH
    // Runs every event up to a time. Reference edges from first on, count of them, never come, and
    // first must not lie before the next edge due. shift_dco moves the whole table from now on, and
    // set_environment sets the temperature and supply from now on, over the table's slopes.
    void advance(double until);
    double now() const { return now_; }
    long next_reference() const { return reference_index_; }
    double ideal_reference(long k) const { return ideal_edge(k); }
    void drop_reference(long first, int count);
    void shift_dco(double fraction);
    void set_environment(double temperature, double supply);
    void watch() { watching_ = true; }
    const Watch& watched() const { return watch_; }
    Logic& logic() { return logic_; }

private:
    enum class Kind { dco_edge, feedback_rise, johnson_change, reference_rise,
                      reference_fall, up_change, code_change };
    struct Event {
        double time;
        std::uint64_t order;
        Kind kind;
        bool operator>(const Event& other) const
        {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    void schedule(double time, Kind kind);
    void handle(const Event& event);
    void dco_edge(double t);
    void reference_rise(double t);
    void reference_fall(double t);
    void schedule_next_reference(long next);
    void sample_logic(double t);
    void note(double t);
    void place_step(double t);
    double reference_edge(long k) const;
    double ideal_edge(long k) const;
    bool reference_missing(long k) const;

    LoopSettings settings_;
    Dco dco_;
    Logic logic_;
    int ratio_;
    bool cold_ = false;
    ColdStart cold_start_;
    Gains gains_;
    DcoCode preset_;
    double start_error_;
    bool keep_output_;
    Record record_;
    bool watching_ = false;
    Watch watch_;
    double now_ = 0.0;
    std::vector<std::pair<long, long>> outages_;  // first missing edge and the first one back

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
    std::uint64_t order_ = 0;
    std::deque<DcoCode> pending_codes_;
    std::deque<bool> pending_ups_;
    std::deque<int> pending_johnson_;
    DcoCode applied_;

    // reference
    long reference_index_ = 0;
    long arrived_ = 0;          // reference edges that have come, the writes count these
    double origin_ = 0.0;
    long closed_index_ = -1;    // first edge of the closed loop
    long locked_index_ = -1;   // first edge that found the lock flag up
    double sample_time_ = 0.0;
    double position_sum_ = 0.0;  // table position at every DCO edge before the placement
    long position_count_ = 0;

    // divider and tap
    int count_ = 0;
    int johnson_ = 0;
    int active_ratio_;
    std::vector<double> feedback_window_;  // recent fb rises for the detector

    // detector
    std::mt19937_64 random_;
    std::normal_distribution<double> gauss_;
    std::uniform_int_distribution<int> coin_{0, 1};
};

}  // namespace flebo::model
