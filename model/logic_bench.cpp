#include "logic_bench.hpp"

#include <algorithm>
#include <cmath>
#include <memory>
#include <sstream>

namespace flebo::model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double us = 1e-6;
constexpr double relock_limit = 3 * us;  // the specification's lock time, held for every relock too
constexpr double late_limit = 20 * us;   // a relock that misses 3 us is still awaited, so later cases start in lock
constexpr double flag_limit = 4;         // reference periods
constexpr double hold_limit = 0.02;
constexpr double dco_fault = 0.35;       // a DCO 35 % fast cannot reach 2.5 GHz from its lowest code
constexpr int parked_band = 16;          // reset codes of flebo_ctrl
constexpr int parked_fine = 512;
constexpr double latency = 2.5;          // reference cycles from the sampling edge to the DAC, at most
constexpr double warm_near = 0.003;      // inside the frequency check's 3 cycles in 32 N at every N
constexpr double warm_far = 0.06;        // about 55 C of the ring's slope
constexpr double ring_slope = 0.0011;    // per C at a fixed code, where the parameters give none
constexpr double cold_c = -40.0;
constexpr double hot_c = 125.0;
constexpr int ramp_settle = 10000;       // reference periods in lock before the ramp, over two adaptation windows
constexpr int count_window = 64;         // reference cycles of a gain-trim window
constexpr double count_limit = 1.5;      // counts of that window, first code against N f_ref
constexpr double report_limit = 6 * us;  // a band-edge start that misses 3 us is followed this far for its report
constexpr double late_start = 3 * us;    // reference held low from reset at ratio 10

// The band edges scale the table so that N f_ref lies on an edge, which rounding can leave a few
// parts in 1e16 outside it, so every frequency comparison allows a part in 1e9.
constexpr double rounding = 1e-9;

bool holds(double low, double target, double high)
{
    return low * (1 - rounding) <= target && target <= high * (1 + rounding);
}

std::string fixed(double value, int decimals)
{
    std::ostringstream text;
    text.setf(std::ios::fixed);
    text.precision(decimals);
    text << value;
    return text.str();
}

std::string percent(double share)
{
    return (share > 0 ? "+" : "") + fixed(share * 100, 1) + " %";
}

bool gate_must_be_closed(int state)
{
    namespace s = sequencer_state;
    return state != s::track && state != s::hold && state != s::close;
}

bool running(int state)
{
    namespace s = sequencer_state;
    return state == s::acquire || state == s::locking || state == s::track;
}

std::string state_name(int state)
{
    static const char* const names[] = {"settle", "close", "search", "trim", "check", "restart", "acquire", "locking",
                                        "track", "hold", "fail", "override", "preset", "warm", "power down"};
    return state >= 0 && state < 15 ? names[state] : "state " + std::to_string(state);
}

// KP/KI in reference cycles as pi_filter applies it: KP shifted left by the gear, KI by 0, 2, 4 or 5
// bits and held to 32 times the geared KP. The proportional step is KP/8 LSB either side of the
// integral and the integral step KI/2048 LSB, so the ratio is 256 KP/KI.
double geared_ratio(const LogicStatus& status)
{
    static const int shifts[] = {0, 2, 4, 5};
    const long kp = static_cast<long>(std::min(status.kp, 32)) << status.gear;
    const long ki = std::min(static_cast<long>(status.ki) << shifts[status.gear & 3], 32 * kp);
    return ki == 0 ? HUGE_VAL : 256.0 * kp / ki;
}

LoopSettings shifted(LoopSettings settings, double dco_offset)
{
    settings.dco.offset += dco_offset;
    return settings;
}

// Band and first code at the first acquisition edge, against the table.
struct FirstCode {
    bool found = false;
    DcoCode code;
    double low = 0.0;    // Hz, the band's range in this run
    double high = 0.0;
    bool holds = false;
    double error = 0.0;   // LSB from the table's code
    double counts = 0.0;  // frequency at the first code less N f_ref, in counts of a gain-trim window
    LogicStatus status{};
};

// ONE RUN OF THE LOOP

// A cold start from reset with every output watched. Cases run one after another on the same loop,
// so each starts from what the last one left.
class Scenario {
public:
    Scenario(const Setup& setup, LogicBenchResult& result, const std::string& name, int ratio, double phase,
             double dco_offset = 0.0)
        : Scenario(setup, result, name, ratio, phase, shifted(setup.loop, dco_offset))
    {
    }

    Scenario(const Setup& setup, LogicBenchResult& result, const std::string& name, int ratio, double phase,
             const LoopSettings& settings)
        : setup_(setup), result_(result), name_(name), ratio_(ratio), period_(1.0 / setup.loop.reference.frequency),
          offset_(settings.dco.offset), supply_(settings.environment.supply)
    {
        loop_ = std::make_unique<Loop>(settings, setup.table, ratio,
                                       ColdStart{trim_registers(setup.parameters), phase * period_, true}, 0.0, true);
        loop_->watch();
    }

    void check(const std::string& name, bool passed, const std::string& detail)
    {
        result_.checks.push_back({name_ + ", " + name, passed, detail});
    }

    Loop& loop() { return *loop_; }
    double now() const { return loop_->now(); }
    LogicOutputs outputs() const { return loop_->logic().outputs(); }
    int state() const { return loop_->watched().edges.empty() ? -1 : loop_->watched().edges.back().status.state; }

    void run_for(double span) { loop_->advance(now() + span); }

    // Steps one reference period at a time until the condition holds or the limit has passed.
    template <typename Condition>
    bool run_until(Condition condition, double limit)
    {
        const double end = now() + limit;
        while (!condition()) {
            if (now() >= end)
                return false;
            loop_->advance(std::min(end, now() + period_));
        }
        return true;
    }

    // Time of the latest rise of the lock flag, or -1 when it is down.
    double lock_rise() const
    {
        const auto& flags = loop_->watched().flags;
        if (flags.empty() || !flags.back().locked)
            return -1.0;
        std::size_t k = flags.size() - 1;
        while (k > 0 && flags[k - 1].locked)
            --k;
        return flags[k].time;
    }

    double wait_lock(double limit)
    {
        run_until([&] { return outputs().locked; }, limit);
        return lock_rise();
    }

    // CASES

    // The reference returns after it was held low from reset: the gate and the lock flag stayed down
    // meanwhile, and the loop locks within 3 us of the first edge. Returns the lock flag's rise.
    double reference_returns(int missing)
    {
        const double back = loop_->ideal_reference(missing);
        loop_->advance(back - 0.25 * period_);
        bool touched = false;
        for (const Watch::Flags& entry : loop_->watched().flags)
            touched = touched || entry.en_gate || entry.locked;
        check("gate and lock flag down without a reference", !touched, "");
        const double rise = wait_lock(relock_limit);
        check("lock within 3 us of the first reference edge", rise >= 0.0,
              rise < 0.0 ? "no lock" : fixed((rise - back) / us, 3) + " us");
        return rise;
    }

    void cold_start()
    {
        const double rise = wait_lock(relock_limit + late_limit);
        check("cold start: lock flag within 3 us of reset", rise >= 0.0 && rise <= relock_limit,
              rise < 0 ? "no lock within 23 us" : fixed(rise / us, 3) + " us");
        if (rise < 0.0)
            return;
        calibration("cold start");
        gear_ratios("cold start", 0.0);
        frequency_after_lock("cold start", rise);
        check("cold start: gate open 64 periods after lock", outputs().en_gate, "");
        result_.lock_worst = std::max(result_.lock_worst, rise);
    }

    FirstCode first_code() const
    {
        namespace s = sequencer_state;
        FirstCode first;
        const auto& edges = loop_->watched().edges;
        std::size_t k = edges.size();
        while (k-- > 1)
            if (edges[k].status.state == s::acquire && edges[k - 1].status.state == s::restart)
                break;
        if (k == 0 || k >= edges.size())
            return first;
        first.found = true;
        first.code = edges[k].word;
        first.status = edges[k].status;
        const double reference = setup_.loop.reference.frequency;
        const double target = ratio_ * reference;
        const double scale = 1 + offset_;
        first.low = setup_.table.frequency(first.code.band, 0) * scale;
        first.high = setup_.table.frequency(first.code.band, 1023) * scale;
        first.holds = holds(first.low, target, first.high);
        first.counts = (setup_.table.frequency(first.code.band, first.code.fine) * scale - target) * count_window / reference;

        double lo = 0.0, hi = 1023.0;
        for (int step = 0; step < 40; ++step) {
            const double mid = 0.5 * (lo + hi);
            (setup_.table.frequency(first.code.band, mid) * scale < target ? lo : hi) = mid;
        }
        first.error = first.code.fine - 0.5 * (lo + hi);
        return first;
    }

    // Band and first code against the table, and KP and KI against a double-precision trim, at the
    // first acquisition edge after the last gain measurement.
    void calibration(const std::string& label)
    {
        const FirstCode first = first_code();
        if (!first.found) {
            check(label + ": calibration reached acquisition", false, "no restart followed by acquisition");
            return;
        }
        const DcoCode code = first.code;
        const double target = ratio_ * setup_.loop.reference.frequency;
        const double scale = 1 + offset_;
        check(label + ": band holds the target", first.holds,
              "band " + std::to_string(code.band) + ", " + fixed(first.low / 1e9, 4) + " to " + fixed(first.high / 1e9, 4) + " GHz");
        check(label + ": first code within 1.5 counts of the 64-cycle window", first.holds && std::fabs(first.counts) <= count_limit,
              "code " + std::to_string(code.fine) + ", " + fixed(first.counts, 2) + " counts, " + fixed(first.error, 1) +
                  " LSB from the table's code");

        const TrimRegisters trim = trim_registers(setup_.parameters);
        const double crossover = trim.crossover_khz * 1e3;
        const double zero = trim.zero_khz * 1e3;
        const double sigma = trim.sigma_j / 16.0 * 1e-12;
        const double middle = setup_.table.frequency(code.band, 512);
        const double end = setup_.table.frequency(code.band, middle > target / scale ? 128 : 896);
        const double gain = std::fabs(end - middle) * scale / 384;
        const double step_hz = 2 * pi * target * crossover * std::sin(std::atan2(crossover, zero)) * sigma / std::sqrt(2 / pi);
        const double kp = 8 * step_hz / gain;
        const LogicStatus status = first.status;
        check(label + ": KP within 6 % and one cell of the double-precision trim", std::fabs(status.kp - kp) <= 0.06 * kp + 1,
              "KP " + std::to_string(status.kp) + " against " + fixed(kp, 2));
        const double ki = std::min(1023.0, status.kp * 256 * 2 * pi * zero / setup_.loop.reference.frequency);
        check(label + ": KI sets the zero with the KP applied", std::fabs(status.ki - ki) <= 0.01 * ki + 1,
              "KI " + std::to_string(status.ki) + " against " + fixed(ki, 2));
    }

    // Mean output frequency over the 64 periods after the lock flag, within one output cycle in the
    // lock detector's 32-period window.
    void frequency_after_lock(const std::string& label, double rise)
    {
        loop_->advance(std::max(now(), rise + 64 * period_));
        const double target = ratio_ * setup_.loop.reference.frequency;
        const double measured = mean_frequency(rise, rise + 64 * period_);
        const double error = measured / target - 1;
        check(label + ": output at N f_ref after lock", std::fabs(error) <= 1.0 / (32 * ratio_),
              fixed(measured / 1e9, 5) + " GHz, " + fixed(error * 1e6, 0) + " ppm");
    }

    // Reference edges first to first + count - 1 never come. The codes must hold from the first missing
    // edge until the sequencer leaves its hold after the return, the gate must stay open and the lock
    // flag down, and the loop must lock again within 3 us of the return.
    void outage(int count, int offset)
    {
        namespace s = sequencer_state;
        const std::string label = "outage of " + std::to_string(count) + " periods at offset " + std::to_string(offset);
        const long first = loop_->next_reference() + 1 + offset;
        const double missing = loop_->ideal_reference(first);
        const double back = loop_->ideal_reference(first + count);
        const bool tracking = state() == s::track && outputs().locked;
        const bool gate_open = outputs().en_gate;
        const std::size_t edge_mark = loop_->watched().edges.size();
        check(label + ": starts in tracking with the gate open", tracking && gate_open, "");
        loop_->drop_reference(first, count);
        loop_->advance(back - 0.25 * period_);

        // FLAG
        const auto& flags = loop_->watched().flags;
        bool flagged = true;
        double periods = count;
        try {
            periods = flag_delay(flags, missing, period_);
        } catch (const ModelError&) {
            flagged = false;
        }
        const double raised = missing + periods * period_;
        bool lock_down = true;
        bool gate_held = true;
        for (const Watch::Flags& entry : flags) {
            if (entry.time < missing)
                continue;
            if (entry.time >= raised && entry.locked)
                lock_down = false;
            if (!entry.en_gate)
                gate_held = false;
        }
        check(label + ": flag and freeze within 4 periods of the first missing edge", flagged && periods <= flag_limit,
              flagged ? fixed(periods, 2) + " periods" : "no flag");
        check(label + ": lock flag down from the flag to the return", flagged && lock_down && !outputs().locked, "");
        check(label + ": gate held open", gate_held && outputs().en_gate, "");
        result_.refloss_periods = std::max(result_.refloss_periods, periods);
        ++result_.outages;

        // HOLD
        const double drift = worst_drift(loop_->record().output, missing, back, 8 * period_,
                                         ratio_ * setup_.loop.reference.frequency);
        check(label + ": output within 2 % of the locked frequency", drift <= hold_limit, fixed(drift * 100, 4) + " %");
        result_.refloss_drift = std::max(result_.refloss_drift, drift);

        // RETURN
        bool hold_seen = false;
        const bool left = run_until([&] {
            const auto& edges = loop_->watched().edges;
            for (std::size_t k = edge_mark; k < edges.size(); ++k)
                if (edges[k].time > back - 0.5 * period_ && edges[k].status.state == s::hold)
                    hold_seen = true;
            return hold_seen && state() != s::hold;
        }, 64 * period_);
        const double released = loop_->watched().edges.back().time;
        bool frozen = left;
        for (const Watch::Code& entry : loop_->watched().codes)
            if (entry.time >= missing && entry.time < released)
                frozen = false;
        check(label + ": codes frozen through the hold", hold_seen && frozen,
              hold_seen ? (left ? "" : "the hold did not end within 64 periods") : "no hold after the return");

        double rise = wait_lock(relock_limit - (now() - back));
        check(label + ": relock within 3 us of the return", rise >= 0.0,
              rise < 0.0 ? "no lock" : fixed((rise - back) / us, 3) + " us");
        if (rise < 0.0)
            rise = wait_lock(late_limit);

        // The held clock stays on the spine, so the outage is no failed calibration.
        double fail_at = -1.0;
        for (const Watch::Flags& entry : loop_->watched().flags)
            if (entry.time >= missing && entry.fail && fail_at < 0.0)
                fail_at = entry.time;
        check(label + ": fail flag down through the outage and the relock", fail_at < 0.0,
              fail_at < 0.0 ? "" : "raised " + fixed((fail_at - missing) / us, 3) + " us after the first missing edge");

        if (rise >= 0.0) {
            result_.relock_worst = std::max(result_.relock_worst, rise - back);
            run_for(64 * period_);
        }
    }

    void write_ratio(int ratio)
    {
        const std::string label = "write of the ratio from " + std::to_string(ratio_) + " to " + std::to_string(ratio);
        loop_->logic().write_ratio(ratio);
        const double written = now();
        const bool dropped = run_until([&] { return !outputs().locked; }, 16 * period_);
        check(label + ": lock flag drops", dropped, "");
        ratio_ = ratio;
        double rise = wait_lock(relock_limit - (now() - written));
        check(label + ": relock within 3 us of the write", rise >= 0.0,
              rise < 0.0 ? "no lock" : fixed((rise - written) / us, 3) + " us");
        if (rise < 0.0)
            rise = wait_lock(late_limit);
        if (rise < 0.0)
            return;
        result_.relock_worst = std::max(result_.relock_worst, rise - written);
        bool searched = false;
        for (const Watch::Edge& edge : loop_->watched().edges)
            searched = searched || (edge.time > written && edge.status.state == sequencer_state::search);
        if (searched)
            calibration(label);
        frequency_after_lock(label, rise);
        run_for(64 * period_);
    }

    // Once the gate has closed for the recalibration, the DCO moves 35 % fast, so no band reaches 2.5 GHz.
    // The attempt must end in the fail status with the gate closed, the lock flag down and the codes
    // parked at the reset band and fine code.
    void failed_recalibration()
    {
        const std::string label = "recalibration that cannot succeed";
        loop_->logic().recalibrate(true);
        const double asked = now();
        const bool closed = run_until([&] { return !outputs().en_gate; }, 16 * period_);
        check(label + ": gate closes before the search", closed && state() == sequencer_state::close, "");
        offset_ += dco_fault;
        loop_->shift_dco(offset_);
        expect_fail(label, asked);
    }

    void expect_fail(const std::string& label, double since)
    {
        namespace s = sequencer_state;
        const bool failed = run_until([&] { return state() == s::fail; }, 40 * us);
        const double reached = now();
        run_for(64 * period_);
        check(label + ": fail status and flag", failed && state() == s::fail && outputs().fail,
              failed ? fixed((reached - since) / us, 3) + " us" : "no fail status within 40 us");
        bool lock_seen = false;
        bool gate_seen = false;
        for (const Watch::Flags& entry : loop_->watched().flags)
            if (entry.time > since + 8 * period_) {
                lock_seen = lock_seen || entry.locked;
                gate_seen = gate_seen || entry.en_gate;
            }
        check(label + ": lock flag never raised", !lock_seen && !outputs().locked, "");
        check(label + ": gate closed", !gate_seen && !outputs().en_gate, "");
        const DcoCode code = outputs().code;
        check(label + ": codes parked at the reset band and fine code", code.band == parked_band && code.fine == parked_fine && code.cells == 0,
              "band " + std::to_string(code.band) + ", fine " + std::to_string(code.fine) + ", cells " + std::to_string(code.cells));
    }

    // At the first edge of acquisition or tracking and at every change of gear, KP or KI there, from a
    // time on. KP/KI must stay at least three times the latency in every gear.
    void gear_ratios(const std::string& label, double since)
    {
        double worst[4] = {HUGE_VAL, HUGE_VAL, HUGE_VAL, HUGE_VAL};
        int changes = 0;
        LogicStatus previous{-1, -1, -1, -1};
        for (const Watch::Edge& edge : loop_->watched().edges) {
            if (edge.time < since)
                continue;
            const LogicStatus& status = edge.status;
            if (running(status.state) && (!running(previous.state) || status.gear != previous.gear ||
                                          status.kp != previous.kp || status.ki != previous.ki)) {
                ++changes;
                worst[status.gear & 3] = std::min(worst[status.gear & 3], geared_ratio(status));
            }
            previous = status;
        }
        bool held = changes > 0;
        std::string detail;
        for (int gear = 3; gear >= 0; --gear) {
            result_.gear_ratio_worst = std::min(result_.gear_ratio_worst, worst[gear]);
            held = held && worst[gear] >= 3 * latency;
            detail += "gear " + std::to_string(gear) + " " +
                      (worst[gear] == HUGE_VAL ? std::string("not used") : fixed(worst[gear], 1)) + ", ";
        }
        check(label + ": KP/KI of every gear at least 3 times the 2.5-cycle latency", held,
              detail + "in cycles over " + std::to_string(changes) + " changes");
    }

    // Warm codes from the table for the DCO as it runs now, with the gains in use. Once the gate has
    // closed, the DCO moves by the share given, as it would if the codes had been stored at another
    // temperature. Codes inside the frequency check must go straight to the restart, and codes
    // beyond it through a band search.
    void warm_start(double shift, bool search_expected)
    {
        namespace s = sequencer_state;
        const std::string label = shift == 0.0 ? std::string("warm start from the table's codes")
                                                : "warm start from codes " + fixed(std::fabs(shift) * 100, 1) +
                                                      " % " + (shift > 0 ? "fast" : "slow");
        const double target = ratio_ * setup_.loop.reference.frequency;
        check(label + ": starts in tracking", state() == s::track && outputs().locked, "");
        loop_->logic().store_warm(loop_->gains(), setup_.table.preset(target / (1 + offset_)));
        loop_->logic().warm_start(trim_registers(setup_.parameters).adapt);
        const double asked = now();
        const std::size_t edge_mark = loop_->watched().edges.size();

        const bool closed = run_until([&] { return !outputs().en_gate && !outputs().locked; }, 16 * period_);
        check(label + ": gate closes and lock flag drops", closed, "");
        if (shift != 0.0) {
            offset_ += shift;
            loop_->shift_dco(offset_);
        }
        double rise = wait_lock(relock_limit - (now() - asked));
        check(label + ": lock within 3 us", rise >= 0.0, rise < 0.0 ? "no lock" : fixed((rise - asked) / us, 3) + " us");
        if (rise < 0.0)
            rise = wait_lock(late_limit);

        // PATH
        std::string path;
        int last = -1;
        bool checked = false, searched = false, restarted = false;
        const auto& edges = loop_->watched().edges;
        for (std::size_t k = edge_mark; k < edges.size(); ++k) {
            const int state = edges[k].status.state;
            if (state == last)
                continue;
            path += (path.empty() ? "" : ", ") + state_name(state);
            checked = checked || state == s::check;
            searched = searched || (checked && state == s::search);
            restarted = restarted || (checked && !searched && state == s::restart);
            last = state;
        }
        if (search_expected)
            check(label + ": band search after the frequency check", searched, path);
        else
            check(label + ": restart after the frequency check, no band search", restarted && !searched, path);
        if (rise < 0.0)
            return;

        result_.relock_worst = std::max(result_.relock_worst, rise - asked);
        if (searched)
            calibration(label);
        gear_ratios(label, asked);
        frequency_after_lock(label, rise);
        run_for(64 * period_);
    }

    // From the fail status, with the DCO still too fast for any band and the codes that the table gives
    // without the fault: the warm start must go back to the fail status.
    void failed_warm_start()
    {
        const std::string label = "warm start that cannot succeed";
        const double target = ratio_ * setup_.loop.reference.frequency;
        loop_->logic().store_warm(loop_->gains(), setup_.table.preset(target));
        loop_->logic().warm_start(trim_registers(setup_.parameters).adapt);
        const double asked = now();
        const bool left = run_until([&] { return state() != sequencer_state::fail; }, 16 * period_);
        check(label + ": leaves the fail status", left, left ? state_name(state()) : "");
        expect_fail(label, asked);
    }

    // In lock at -40 C, then a linear ramp to 125 C and back, the temperature set at every reference
    // period. The loop must follow in tracking across the bands by handover alone.
    void temperature_ramp(double span)
    {
        namespace s = sequencer_state;
        const std::string label = "ramp from -40 to 125 C and back";
        const double rise = wait_lock(relock_limit + late_limit);
        check("lock at -40 C", rise >= 0.0, rise < 0.0 ? "no lock within 23 us" : fixed(rise / us, 3) + " us");
        if (rise < 0.0)
            return;
        run_for(ramp_settle * period_);
        check(label + ": starts in tracking", state() == s::track && outputs().locked,
              "band " + std::to_string(outputs().code.band) + ", KP " + std::to_string(loop_->gains().kp));

        const Watch& watch = loop_->watched();
        const std::size_t edge_mark = watch.edges.size();
        const std::size_t flag_mark = watch.flags.size();
        const std::size_t code_mark = watch.codes.size();
        const double start = now();
        const long steps = std::lround(span / period_);
        for (long k = 1; k <= 2 * steps; ++k) {
            const double share = static_cast<double>(k <= steps ? k : 2 * steps - k) / steps;
            loop_->set_environment(cold_c + share * (hot_c - cold_c), supply_);
            loop_->advance(start + k * period_);
        }
        const double end = now();

        // LOCK AND STATE
        double dropped = -1.0;
        for (std::size_t k = flag_mark; k < watch.flags.size() && dropped < 0.0; ++k)
            if (!watch.flags[k].locked)
                dropped = watch.flags[k].time;
        check(label + ": lock flag held", dropped < 0.0 && outputs().locked,
              dropped < 0.0 ? "" : "down at " + fixed((dropped - start) / us, 1) + " us into the ramp");
        int outside = 0, searches = 0, previous = s::track;
        std::string first_outside;
        for (std::size_t k = edge_mark; k < watch.edges.size(); ++k) {
            const int state = watch.edges[k].status.state;
            if (state != s::track && outside++ == 0)
                first_outside = ", first " + state_name(state) + " at " + fixed((watch.edges[k].time - start) / us, 1) + " us";
            if (state == s::search && previous != s::search)
                ++searches;
            previous = state;
        }
        check(label + ": tracking at every reference edge, no relock", outside == 0,
              std::to_string(outside) + " edges out of tracking" + first_outside);
        check(label + ": no band search", searches == 0, std::to_string(searches) + " searches");

        // FREQUENCY
        const double target = ratio_ * setup_.loop.reference.frequency;
        const double drift = worst_drift(loop_->record().output, start, end, 32 * period_, target);
        check(label + ": output within the lock detector's window of one cycle in 32 N", drift * 32 * ratio_ <= 1.0,
              fixed(drift * 32 * ratio_, 3) + " cycles worst over 32 periods");

        // HANDOVER
        int band = code_at(start).band;
        int changes = 0, jumps = 0, highest = band, lowest = band, hot_band = band;
        const int first_band = band;
        for (std::size_t k = code_mark; k < watch.codes.size(); ++k) {
            const int next = watch.codes[k].code.band;
            if (next == band)
                continue;
            ++changes;
            if (std::abs(next - band) != 1 || state_at(watch.codes[k].time) != s::track)
                ++jumps;
            band = next;
            highest = std::max(highest, band);
            lowest = std::min(lowest, band);
            if (watch.codes[k].time <= start + span * (1 + 1e-9))
                hot_band = band;
        }
        result_.handovers += changes;
        check(label + ": band moves by single steps in tracking across at least 3 bands",
              jumps == 0 && highest - lowest >= 2,
              "band " + std::to_string(first_band) + " to " + std::to_string(hot_band) + " and back to " +
                  std::to_string(band) + ", " + std::to_string(changes) + " changes, " + std::to_string(jumps) + " not single steps in tracking");
        gear_ratios(label, start);
    }

    // GLOBAL CHECKS

    // Over the whole run: the gate is closed at every reference edge of a band search, gain measurement,
    // frequency check, restart or acquisition, and while it is open the output stays within 2 % of the
    // frequency locked before it opened.
    void finish()
    {
        namespace s = sequencer_state;
        const Watch& watch = loop_->watched();
        int searches = 0, search_open = 0, other_open = 0, previous = -1;
        for (const Watch::Edge& edge : watch.edges) {
            const int state = edge.status.state;
            if (state == s::search && previous != s::search)
                ++searches;
            previous = state;
            if (gate_must_be_closed(state) && gate_at(edge.time))
                ++((state == s::search || state == s::trim) ? search_open : other_open);
        }
        result_.searches += searches;
        check("gate closed at every edge of every band search and gain measurement", search_open == 0,
              std::to_string(searches) + " searches, " + std::to_string(search_open) + " edges open");
        check("gate closed at every other edge outside tracking and hold", other_open == 0,
              std::to_string(other_open) + " edges open");

        double worst = 0.0;
        const std::vector<double>& output = loop_->record().output;
        for (std::size_t k = 0; k < watch.flags.size(); ++k) {
            if (!watch.flags[k].en_gate || (k > 0 && watch.flags[k - 1].en_gate))
                continue;
            const double opened = watch.flags[k].time;
            double closed = now();
            for (std::size_t j = k + 1; j < watch.flags.size(); ++j)
                if (!watch.flags[j].en_gate) {
                    closed = watch.flags[j].time;
                    break;
                }
            const int ratio = ratio_at(opened);
            const double locked = ratio * setup_.loop.reference.frequency;
            auto edge = std::lower_bound(output.begin(), output.end(), opened);
            for (; edge + ratio < output.end() && *(edge + ratio) <= closed; edge += ratio)
                worst = std::max(worst, std::fabs(ratio / (*(edge + ratio) - *edge) / locked - 1));
        }
        check("output within 2 % of the locked frequency whenever the gate is open", worst <= hold_limit,
              fixed(worst * 100, 4) + " % worst over one reference period");
    }

private:
    double mean_frequency(double from, double to) const
    {
        const std::vector<double>& output = loop_->record().output;
        const auto first = std::lower_bound(output.begin(), output.end(), from);
        const auto last = std::lower_bound(first, output.end(), to);
        if (last - first < 3)
            throw ModelError("too few output edges to measure a frequency");
        return static_cast<double>(last - first - 1) / (*(last - 1) - *first);
    }

    bool gate_at(double t) const
    {
        bool open = false;
        for (const Watch::Flags& entry : loop_->watched().flags) {
            if (entry.time > t)
                break;
            open = entry.en_gate;
        }
        return open;
    }

    DcoCode code_at(double t) const
    {
        DcoCode code;
        for (const Watch::Code& entry : loop_->watched().codes) {
            if (entry.time > t)
                break;
            code = entry.code;
        }
        return code;
    }

    int state_at(double t) const
    {
        int state = -1;
        for (const Watch::Edge& edge : loop_->watched().edges) {
            if (edge.time > t)
                break;
            state = edge.status.state;
        }
        return state;
    }

    int ratio_at(double t) const
    {
        int ratio = ratio_;
        for (const Watch::Edge& edge : loop_->watched().edges) {
            if (edge.time > t)
                break;
            ratio = edge.ratio;
        }
        return ratio;
    }

    const Setup& setup_;
    LogicBenchResult& result_;
    std::string name_;
    int ratio_;
    double period_;
    double offset_;
    double supply_;
    std::unique_ptr<Loop> loop_;
};

}  // namespace

double flag_delay(const std::vector<Watch::Flags>& flags, double missing, double period)
{
    for (const Watch::Flags& entry : flags)
        if (entry.time >= missing && entry.no_reference)
            return (entry.time - missing) / period;
    throw ModelError("no_reference was never raised after the first missing edge");
}

double worst_drift(const std::vector<double>& edges, double start, double end, double window, double target)
{
    if (!(window > 0.0) || !(target > 0.0) || start + window > end * (1 + 1e-12))
        throw ModelError("the span holds no whole window");
    double worst = 0.0;
    for (double from = start; from + window <= end * (1 + 1e-12); from += window) {
        const auto first = std::lower_bound(edges.begin(), edges.end(), from);
        const auto last = std::lower_bound(first, edges.end(), from + window);
        if (last - first < 3)
            throw ModelError("too few output edges in a window of the hold");
        const double frequency = static_cast<double>(last - first - 1) / (*(last - 1) - *first);
        worst = std::max(worst, std::fabs(frequency / target - 1));
    }
    return worst;
}

namespace {

// TARGETS AT THE BAND EDGES

// The table is scaled so that N f_ref lies a share away from one edge of one band, and each cold start
// is judged at its first acquisition edge and at its lock flag. The phase of the reference, and so of
// every counting window, steps by a quarter of an output cycle at the target from one start to the
// next. A target beyond the whole range must end in the fail status instead.
void band_edges(const Setup& setup, LogicBenchResult& result, int ratio)
{
    namespace s = sequencer_state;
    const double target = ratio * setup.loop.reference.frequency;
    const DcoTable& table = setup.table;
    const double shares[] = {-0.01, -0.005, -0.002, 0.0, 0.002, 0.005, 0.01};
    const int phases = 4;

    for (int band = table.lowest_band(); band <= table.highest_band(); ++band)
        for (const int edge : {0, 1023}) {
            const std::string name = "band edges at ratio " + std::to_string(ratio) + ", " +
                                     (edge == 0 ? "bottom" : "top") + " of band " + std::to_string(band);
            int starts = 0, wrong = 0, far = 0, late = 0, beyond = 0, unfailed = 0, low_band = 99, high_band = -1;
            double worst = 0.0, worst_lsb = 0.0, slowest = 0.0;
            std::string worst_at = "none", first_wrong, first_late, first_unfailed;
            for (const double share : shares)
                for (int step = 0; step < phases; ++step) {
                    const double phase = std::fmod(step * (ratio + 1.0) / (phases * ratio), 1.0);
                    const double scale = target / (table.frequency(band, edge) * (1 + share));
                    const std::string where = percent(share) + " and phase " + fixed(phase, 3);
                    bool reachable = false;
                    for (int other = table.lowest_band(); other <= table.highest_band(); ++other)
                        reachable = reachable || holds(table.frequency(other, 0) * scale, target,
                                                       table.frequency(other, 1023) * scale);

                    LogicBenchResult scratch;
                    Scenario scenario(setup, scratch, name, ratio, phase, scale - 1 - setup.loop.dco.offset);
                    ++result.edge_starts;
                    if (!reachable) {
                        ++beyond;
                        const bool failed = scenario.run_until([&] { return scenario.state() == s::fail; }, 40 * us);
                        scenario.run_for(16 / setup.loop.reference.frequency);
                        bool lock_seen = false;
                        for (const Watch::Flags& entry : scenario.loop().watched().flags)
                            lock_seen = lock_seen || entry.locked;
                        const DcoCode code = scenario.outputs().code;
                        const bool parked = code.band == parked_band && code.fine == parked_fine;
                        if ((!failed || lock_seen || !parked) && unfailed++ == 0)
                            first_unfailed = ", first at " + where + ": " + state_name(scenario.state()) +
                                             (lock_seen ? ", lock raised" : "");
                        continue;
                    }

                    // FIRST CODE
                    ++starts;
                    scenario.run_until([&] { return running(scenario.state()) || scenario.state() == s::fail; }, 40 * us);
                    const FirstCode first = scenario.first_code();
                    if (!first.found || !first.holds) {
                        ++wrong;
                        ++far;
                        if (first_wrong.empty())
                            first_wrong = ", first at " + where + ": " +
                                          (first.found ? "band " + std::to_string(first.code.band) + ", " +
                                                             fixed(first.low / 1e9, 4) + " to " + fixed(first.high / 1e9, 4) + " GHz"
                                                       : state_name(scenario.state()) + " without acquisition");
                    } else {
                        low_band = std::min(low_band, first.code.band);
                        high_band = std::max(high_band, first.code.band);
                        if (std::fabs(first.counts) > count_limit)
                            ++far;
                        if (std::fabs(first.counts) >= std::fabs(worst)) {
                            worst = first.counts;
                            worst_lsb = first.error;
                            worst_at = where;
                        }
                    }

                    // LOCK
                    const double rise = scenario.wait_lock(report_limit - scenario.now());
                    if (rise >= 0.0 && rise <= relock_limit)
                        slowest = std::max(slowest, rise);
                    else if (late++ == 0)
                        first_late = ", first at " + where + ": " +
                                     (rise < 0.0 ? "no lock within 6 us, " + state_name(scenario.state())
                                                 : "lock at " + fixed(rise / us, 3) + " us");
                }

            const std::string count = " of " + std::to_string(starts) + " starts";
            if (starts > 0) {
                result.checks.push_back({name + ": band holds the target", wrong == 0,
                                         wrong == 0 ? std::to_string(starts) + " starts, bands " + std::to_string(low_band) +
                                                          " to " + std::to_string(high_band)
                                                    : std::to_string(wrong) + count + " missed" + first_wrong});
                result.checks.push_back({name + ": first code within 1.5 counts of the 64-cycle window", far == 0,
                                         std::to_string(far) + count + " beyond, worst " + fixed(worst, 2) + " counts (" +
                                             fixed(worst_lsb, 1) + " LSB) at " + worst_at});
                result.checks.push_back({name + ": every start locks within 3 us of reset", late == 0,
                                         late == 0 ? std::to_string(starts) + " starts, slowest " + fixed(slowest / us, 3) + " us"
                                                   : std::to_string(late) + count + " late" + first_late});
            }
            if (beyond > 0)
                result.checks.push_back({name + ": fail status with the target beyond every band", unfailed == 0,
                                         std::to_string(unfailed) + " of " + std::to_string(beyond) +
                                             " starts without it" + first_unfailed});
        }
}

}  // namespace

int LogicBenchResult::failures() const
{
    return static_cast<int>(std::count_if(checks.begin(), checks.end(), [](const BenchCheck& c) { return !c.passed; }));
}

LogicBenchResult logic_bench(const Setup& setup)
{
    LogicBenchResult result;
    const double period = 1.0 / setup.loop.reference.frequency;
    const int outages = setup.parameters.get_int("logic.outages", 8);
    const int long_outage = setup.parameters.get_int("logic.long_outage", 2500);
    if (outages < 1 || long_outage < 16)
        throw ModelError("logic.outages must be at least 1 and logic.long_outage at least 16");

    // LOCK, REFERENCE LOSS AND WRITES OF N
    // Every ratio from its own start phase. The losses step the first missing edge through eight
    // positions against the tap.
    const struct {
        int ratio;
        double phase;  // reference periods
        int next_ratio;
        bool fail_after;
    } runs[] = {{16, 0.0, 10, true},    {15, 0.13, 11, false}, {14, 0.29, 12, false}, {13, 0.37, 16, false},
                {12, 0.52, 14, false}, {11, 0.66, 13, false}, {10, 0.71, 15, false}};
    for (const auto& run : runs) {
        Scenario scenario(setup, result, "ratio " + std::to_string(run.ratio), run.ratio, run.phase);
        scenario.cold_start();
        if (scenario.outputs().locked) {
            for (int offset = 0; offset < outages && scenario.outputs().locked; ++offset)
                scenario.outage(16, offset);
            if (scenario.outputs().locked)
                scenario.outage(long_outage, 0);
            scenario.write_ratio(run.next_ratio);
            scenario.warm_start(0.0, false);
            scenario.warm_start(warm_near, false);
            scenario.warm_start(-warm_far, true);
            scenario.warm_start(warm_far, true);
            if (run.fail_after) {
                scenario.failed_recalibration();
                scenario.failed_warm_start();
            }
        }
        scenario.finish();
    }

    // COLD START THAT CANNOT SUCCEED
    {
        Scenario scenario(setup, result, "cold start at ratio 10 with the DCO 35 % fast", 10, 0.2, dco_fault);
        scenario.expect_fail("from reset", 0.0);
        scenario.finish();
    }

    // REFERENCE HELD LOW FROM RESET, THEN STARTED
    {
        Scenario scenario(setup, result, "no reference from reset at ratio 16", 16, 0.5);
        const int missing = 3000;
        scenario.loop().drop_reference(0, missing);
        scenario.run_for(0.2 * us);
        scenario.check("no_reference within 0.2 us of reset", scenario.outputs().no_reference, "");
        scenario.run_until([&] { return scenario.outputs().fail; }, 11 * us);
        scenario.check("fail from the start-up timeout without a reference", scenario.outputs().fail,
                       fixed(scenario.now() / us, 3) + " us");
        scenario.reference_returns(missing);
        scenario.run_for(64 * period);
        scenario.check("fail cleared in lock", !scenario.outputs().fail, "");
        scenario.finish();
    }

    // REFERENCE FROM 3 US AFTER RESET
    // The register writes wait for reference edges that arrive, so N must reach 10 although the
    // reset value is 16, and the start-up timeout must not have run out before lock.
    {
        Scenario scenario(setup, result, "reference from 3 us after reset at ratio 10", 10, 0.5);
        const int missing = static_cast<int>(std::lround(late_start / period));
        scenario.loop().drop_reference(0, missing);
        scenario.run_for(0.2 * us);
        scenario.check("no_reference within 0.2 us of reset", scenario.outputs().no_reference, "");
        const double rise = scenario.reference_returns(missing);
        scenario.check("divider at ratio 10", scenario.outputs().ratio == 10, "N " + std::to_string(scenario.outputs().ratio));
        if (rise >= 0.0) {
            scenario.calibration("after the late reference");
            scenario.frequency_after_lock("after the late reference", rise);
        }
        bool failed = false;
        for (const Watch::Flags& entry : scenario.loop().watched().flags)
            failed = failed || entry.fail;
        scenario.check("fail flag never raised", !failed, "");
        scenario.finish();
    }

    // OUTAGE INSIDE THE BAND SEARCH
    {
        namespace s = sequencer_state;
        Scenario scenario(setup, result, "outage in the band search at ratio 13", 13, 0.6);
        const long first = 100;
        const int count = 16;
        scenario.loop().drop_reference(first, count);
        const double back = scenario.loop().ideal_reference(first + count);
        scenario.loop().advance(back - 0.25 * period);
        const auto& edges = scenario.loop().watched().edges;
        const bool in_search = !edges.empty() && (edges.back().status.state == s::search || edges.back().status.state == s::trim);
        scenario.check("outage starts in the band search", in_search, "state " + std::to_string(scenario.state()));
        const double rise = scenario.wait_lock(relock_limit);
        bool search_again = false;
        for (const Watch::Edge& edge : scenario.loop().watched().edges)
            search_again = search_again || (edge.time > back && edge.status.state == s::search);
        scenario.check("search starts again after the return", search_again, "");
        scenario.check("lock within 3 us of the return", rise >= 0.0,
                       rise < 0.0 ? "no lock" : fixed((rise - back) / us, 3) + " us");
        if (rise >= 0.0)
            scenario.calibration("after the return");
        scenario.finish();
    }

    // BAND EDGES
    for (const int ratio : {10, 16})
        band_edges(setup, result, ratio);

    // TEMPERATURE RAMP IN LOCK
    // The ring's slope of the architecture stands in while the parameters carry none.
    const double ramp = setup.parameters.get("logic.ramp_us", 1000.0) * us;
    if (!(ramp >= 10 * us))
        throw ModelError("logic.ramp_us must be at least 10");
    for (const int ratio : {10, 16}) {
        LoopSettings settings = setup.loop;
        if (settings.dco.temperature_slope == 0.0) {
            settings.dco.temperature_slope = ring_slope;
            settings.dco.temperature_known = true;
        }
        settings.environment.temperature = cold_c;
        settings.environment.ramp = 0.0;
        Scenario scenario(setup, result, "temperature ramp at ratio " + std::to_string(ratio), ratio, 0.4, settings);
        scenario.temperature_ramp(ramp);
        scenario.finish();
    }
    return result;
}

}  // namespace flebo::model
