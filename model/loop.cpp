#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace flebo::model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;
constexpr long configure_edge = 4;  // reference edges that arrive before the first register write
constexpr long warm_edge = 40;      // after the sequencer's 32 settling cycles, which ignore register events
constexpr long lock_limit = 10000;  // reference edges from reset to the lock flag

}  // namespace

LoopSettings loop_settings(const Parameters& parameters)
{
    LoopSettings settings;
    settings.reference.frequency = parameters.get("ref.frequency_hz");
    settings.reference.step = parameters.get("ref.step_ps", 0.0) * ps;
    settings.reference.step_time = parameters.get("ref.step_us", 0.0) * 1e-6;
    settings.reference.amplitude = parameters.get("ref.pm_ps", 0.0) * ps;
    settings.reference.modulation = parameters.get("ref.pm_hz", 0.0);
    settings.reference.loss_time = parameters.get("ref.loss_us", -1.0) * 1e-6;
    settings.reference.loss_cycles = parameters.get_int("ref.loss_cycles", 0);

    settings.detector.offset = parameters.get("pd.offset_ps") * ps;
    settings.detector.window = parameters.get("pd.window_ps") * ps;
    settings.detector.noise = parameters.get("pd.noise_ps") * ps;
    settings.detector.clock_to_q = parameters.get("pd.clk_to_q_ps") * ps;

    settings.dco = dco_settings(parameters);
    settings.environment.temperature = parameters.get("env.temp_c", settings.dco.table_temperature);
    settings.environment.temperature_end = parameters.get("env.temp_end_c", settings.environment.temperature);
    settings.environment.supply = parameters.get("env.vdd", settings.dco.table_supply);
    settings.environment.supply_end = parameters.get("env.vdd_end", settings.environment.supply);
    settings.environment.ramp = parameters.get("env.ramp_us", 0.0) * 1e-6;

    settings.divider_delay = parameters.get("div.delay_ps") * ps;
    settings.tap_delay = parameters.get("tap.delay_ps") * ps;
    settings.code_delay = parameters.get("dco.code_delay_ps") * ps;
    settings.settle_cycles = parameters.get_int("loop.settle_cycles", 16);
    settings.seed = static_cast<std::uint64_t>(parameters.get_int("noise.seed", 1));

    if (!settings.dco.noise)
        settings.detector.noise = 0.0;
    if (!(settings.reference.frequency > 0.0))
        throw ModelError("ref.frequency_hz must be positive");
    if (settings.detector.window < 0.0 || settings.detector.noise < 0.0)
        throw ModelError("pd.window_ps and pd.noise_ps must not be negative");
    if (settings.reference.loss_cycles < 0 || settings.reference.step_time < 0.0)
        throw ModelError("ref.loss_cycles and ref.step_us must not be negative");
    if (settings.settle_cycles < 4)
        throw ModelError("loop.settle_cycles must be at least 4");
    return settings;
}

Loop::Loop(const LoopSettings& settings, const DcoTable& table, int ratio, const Gains& gains,
           const DcoCode& preset, double start_error, bool keep_output)
    : settings_(settings),
      dco_(table, settings.dco, settings.seed),
      ratio_(ratio),
      start_error_(start_error),
      keep_output_(keep_output),
      active_ratio_(ratio),
      random_(settings.seed * 7919 + 17)
{
    if (ratio < 10 || ratio > 16)
        throw ModelError("the division ratio must be 10 to 16, got " + std::to_string(ratio));

    // RESET
    logic_.reset(true);
    logic_.reset(false);
    applied_ = logic_.outputs().code;
    dco_.set_code(0.0, applied_);
    const EnvironmentSettings& environment = settings_.environment;
    dco_.set_environment(0.0, environment.temperature, environment.supply);
    pending_codes_.clear();
    preset_ = preset;
    gains_ = gains;

    // FIRST EDGES
    origin_ = 0.5 / settings_.reference.frequency;
    schedule(dco_.next_edge(0.0), Kind::dco_edge);
    schedule(reference_edge(0), Kind::reference_rise);
}

Loop::Loop(const LoopSettings& settings, const DcoTable& table, int ratio, const ColdStart& cold,
           double start_error, bool keep_output)
    : Loop(settings, table, ratio, Gains{0, 0}, DcoCode{}, start_error, keep_output)
{
    cold_ = true;
    cold_start_ = cold;
    origin_ += cold.phase;
    if (cold.from_reset && settings.dco.step)
        throw ModelError("dco.step_lsb needs a loop that closes after lock, and this run records from reset");
    if (cold.from_reset) {
        closed_index_ = 0;
        record_.closed = reference_edge(0);
    }
    events_ = {};
    schedule(dco_.next_edge(0.0), Kind::dco_edge);
    schedule(reference_edge(0), Kind::reference_rise);
}

void Loop::schedule(double time, Kind kind)
{
    events_.push({time, order_++, kind});
}

// REFERENCE

bool Loop::reference_missing(long k) const
{
    for (const auto& [first, back] : outages_)
        if (k >= first && k < back)
            return true;
    const ReferenceSettings& reference = settings_.reference;
    if (closed_index_ < 0 || reference.loss_time < 0.0)
        return false;
    const long first = closed_index_ + static_cast<long>(std::ceil(reference.loss_time * reference.frequency));
    return k >= first && k < first + reference.loss_cycles;
}

double Loop::ideal_edge(long k) const
{
    return origin_ + static_cast<double>(k) / settings_.reference.frequency;
}

double Loop::reference_edge(long k) const
{
    const ReferenceSettings& reference = settings_.reference;
    double t = ideal_edge(k);
    if (closed_index_ < 0 || k < closed_index_)
        return t;
    const double since = static_cast<double>(k - closed_index_) / reference.frequency;
    if (since >= reference.step_time)
        t += reference.step;
    return t + reference.amplitude * std::sin(2 * pi * reference.modulation * since);
}

void Loop::reference_rise(double t)
{
    const long k = reference_index_;
    if (reference_missing(k)) {
        schedule_next_reference(k + 1);
        return;
    }
    logic_.reference(true);
    sample_logic(t);
    sample_time_ = t;
    if (watching_ && closed_index_ >= 0 && k >= closed_index_)
        watch_.edges.push_back({t, k, logic_.status(), logic_.outputs().ratio, logic_.codes()});

    // RECORD
    if (closed_index_ >= 0 && k >= closed_index_) {
        record_.reference.push_back(t);
        record_.ideal.push_back(ideal_edge(k));
        record_.fine.push_back(applied_.fine);
        record_.band.push_back(applied_.band);
        const EnvironmentSettings& environment = settings_.environment;
        if (environment.ramp > 0.0) {
            const double share = std::min(1.0, (t - record_.closed) / environment.ramp);
            dco_.set_environment(t, environment.temperature + share * (environment.temperature_end - environment.temperature),
                                 environment.supply + share * (environment.supply_end - environment.supply));
        }
    }

    // START
    // The register writes wait for the reset synchronisers, which only reference edges that arrive
    // can clear. Once the lock flag has been up for the settling cycles, the reference is moved so
    // that its next edge leads the feedback by the start error, as the transistor bench starts, and
    // the record starts on that edge.
    const long arrival = arrived_++;
    if (arrival == configure_edge) {
        if (cold_)
            logic_.start_cold(ratio_, cold_start_.trim);
        else
            logic_.configure(ratio_, gains_, preset_);
    }
    if (!cold_ && arrival == warm_edge)
        logic_.warm_start();
    if (record_.locked < 0.0 && logic_.outputs().locked) {
        record_.locked = t;
        locked_index_ = k;
    }
    if (closed_index_ < 0 && locked_index_ < 0 && k >= lock_limit)
        throw ModelError("the logic raised no lock flag within " + std::to_string(lock_limit) + " reference cycles");
    if (closed_index_ < 0 && locked_index_ >= 0 && k == locked_index_ + settings_.settle_cycles) {
        if (feedback_window_.empty())
            throw ModelError("no feedback edge before the loop closes; the divider never left restart");
        const double period = 1.0 / settings_.reference.frequency;
        const double feedback_period = ratio_ / dco_.frequency(t);
        double next = feedback_window_.back();
        for (int step = 0; step < 64 && next - start_error_ < t + 0.75 * period; ++step)
            next += feedback_period;
        origin_ = next - start_error_ - static_cast<double>(k + 1) * period;
        closed_index_ = k + 1;
    }
    if (settings_.dco.step && record_.step_code < 0 && closed_index_ >= 0 && k + 1 == closed_index_ + settings_.step_cycles)
        place_step(t);

    schedule(t + 0.5 / settings_.reference.frequency, Kind::reference_fall);
    schedule_next_reference(k + 1);
}

void Loop::schedule_next_reference(long next)
{
    for (int step = 0; step < 1 << 20 && reference_missing(next); ++step)
        ++next;
    reference_index_ = next;
    if (closed_index_ == next)
        record_.closed = reference_edge(next);
    schedule(reference_edge(next), Kind::reference_rise);
}

// DETECTOR

// The decision is taken on the falling reference edge, when both neighbours of the sampling instant
// are known. The nearest feedback edge gives the timing error, and one farther than half a reference
// period reads as late.
void Loop::reference_fall(double t)
{
    const double s = sample_time_;
    const double half = 0.5 / settings_.reference.frequency;
    double error = half;
    for (double edge : feedback_window_)
        if (std::fabs(edge - s) < std::fabs(error))
            error = edge - s;

    const DetectorSettings& detector = settings_.detector;
    if (detector.noise > 0.0)
        error += detector.noise * gauss_(random_);
    bool up = error > detector.offset;
    if (std::fabs(error - detector.offset) < 0.5 * detector.window)
        up = coin_(random_) == 1;

    if (closed_index_ >= 0 && s >= record_.closed)
        record_.decisions.push_back(up);
    pending_ups_.push_back(up);
    schedule(t + detector.clock_to_q, Kind::up_change);
    logic_.reference(false);
    sample_logic(t);
}

// FINE STEP
// The cell goes where the DAC has dithered since the lock flag rose, with the mean of that span in its middle.
// It must land within a fraction of a cell of the loop's own position, which a span of 16 cycles after the
// flag does not give, so a run can let the closed loop dither for step_cycles first and average over those
// alone.
void Loop::place_step(double t)
{
    if (position_count_ == 0)
        throw ModelError("no DCO edge between the lock flag and the loop closing to place the fine step");
    record_.step_code = dco_.place_step(t, position_sum_ / static_cast<double>(position_count_));
}

// LOGIC OUTPUTS

void Loop::sample_logic(double t)
{
    const DcoCode code = logic_.outputs().code;
    const DcoCode& latest = pending_codes_.empty() ? applied_ : pending_codes_.back();
    if (code != latest) {
        pending_codes_.push_back(code);
        schedule(t + settings_.code_delay, Kind::code_change);
    }
    if (watching_)
        note(t);
}

void Loop::note(double t)
{
    const LogicOutputs outputs = logic_.outputs();
    const Watch::Flags flags{t, outputs.en_gate, outputs.locked, outputs.fail, outputs.no_reference};
    if (watch_.flags.empty() || watch_.flags.back().en_gate != flags.en_gate ||
        watch_.flags.back().locked != flags.locked || watch_.flags.back().fail != flags.fail ||
        watch_.flags.back().no_reference != flags.no_reference)
        watch_.flags.push_back(flags);
    DcoCode held = outputs.code;
    held.dith = 0;
    if (watch_.codes.empty() || watch_.codes.back().code != held)
        watch_.codes.push_back({t, held});
}

// LOGIC BENCH HOOKS

void Loop::advance(double until)
{
    const long budget = static_cast<long>((until - now_) * 40e9) + 1000;
    for (long count = 0; count < budget; ++count) {
        if (events_.top().time > until) {
            now_ = until;
            return;
        }
        const Event event = events_.top();
        events_.pop();
        handle(event);
    }
    throw ModelError("the loop did not reach " + std::to_string(until * 1e9) + " ns within " +
                     std::to_string(budget) + " events");
}

void Loop::drop_reference(long first, int count)
{
    if (first < reference_index_ || count < 1)
        throw ModelError("a reference outage must start at or after the next edge due and last at least one edge");
    outages_.emplace_back(first, first + count);
}

void Loop::shift_dco(double fraction)
{
    dco_.set_offset(now_, fraction);
}

void Loop::set_environment(double temperature, double supply)
{
    dco_.set_environment(now_, temperature, supply);
}

// DCO, DIVIDER AND TAP

void Loop::dco_edge(double t)
{
    if (keep_output_ && closed_index_ >= 0 && t >= record_.closed)
        record_.output.push_back(t);
    const bool averaging = settings_.step_cycles > 0 ? closed_index_ >= 0 && t >= record_.closed : locked_index_ >= 0;
    if (settings_.dco.step && averaging && record_.step_code < 0) {
        position_sum_ += dco_.position(applied_);
        ++position_count_;
    }

    // Johnson order 0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001, with j3 as the tap clock
    johnson_ = ((johnson_ >> 1) | ((~johnson_ & 1) << 3)) & 0xF;
    pending_johnson_.push_back(johnson_);
    schedule(t + settings_.tap_delay, Kind::johnson_change);

    const LogicOutputs outputs = logic_.outputs();
    if (outputs.restart) {
        count_ = 0;
        active_ratio_ = outputs.ratio;
    } else if (++count_ >= active_ratio_) {
        count_ = 0;
        active_ratio_ = outputs.ratio;
        schedule(t + settings_.divider_delay, Kind::feedback_rise);
    }

    schedule(dco_.next_edge(t), Kind::dco_edge);
}

void Loop::handle(const Event& event)
{
    const double t = event.time;
    now_ = t;
    switch (event.kind) {
    case Kind::dco_edge:
        dco_edge(t);
        break;
    case Kind::feedback_rise:
        feedback_window_.push_back(t);
        if (feedback_window_.size() > 4)
            feedback_window_.erase(feedback_window_.begin());
        if (closed_index_ >= 0 && t >= record_.closed - 0.5 / settings_.reference.frequency)
            record_.feedback.push_back(t);
        break;
    case Kind::johnson_change:
        if (logic_.johnson(pending_johnson_.front()))
            sample_logic(t);
        pending_johnson_.pop_front();
        break;
    case Kind::reference_rise:
        reference_rise(t);
        break;
    case Kind::reference_fall:
        reference_fall(t);
        break;
    case Kind::up_change:
        logic_.detector(pending_ups_.front());
        pending_ups_.pop_front();
        break;
    case Kind::code_change:
        applied_ = pending_codes_.front();
        pending_codes_.pop_front();
        dco_.set_code(t, applied_);
        break;
    }
}

void Loop::run(int cycles, bool stop_at_lock)
{
    const long budget = (static_cast<long>(cycles) + settings_.settle_cycles + lock_limit + 64) * (3L * ratio_ + 16);
    for (long count = 0; count < budget; ++count) {
        if (closed_index_ >= 0 && static_cast<long>(record_.reference.size()) >= cycles)
            return;
        if (stop_at_lock && record_.locked >= 0.0)
            return;
        const Event event = events_.top();
        events_.pop();
        handle(event);
    }
    throw ModelError("the loop did not reach " + std::to_string(cycles) + " closed reference cycles within " +
                     std::to_string(budget) + " events");
}

}  // namespace flebo::model
